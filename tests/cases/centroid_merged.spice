.subckt wento_dac VDD VSS VG VRP IOUT T0 T1 T2 T3 T4 T5 T6 T7 RANGE
X0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=1.49 ps=13.2 w=1 l=20 m=146 mult=146
X1 IOUT VG VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=20 m=336 mult=336
X2 VRP VG VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=20 m=121 mult=121
X3 VRP VG sr VDD sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=20 m=60 mult=60
X4 IOUT VG s0 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=20 m=1 mult=1
X5 IOUT VG s1 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=20 m=2 mult=2
X6 IOUT VG s2 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=20 m=4 mult=4
X7 IOUT VG s3 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=20 m=8 mult=8
X8 IOUT VG s4 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=20 m=16 mult=16
X9 IOUT VG s5 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=20 m=32 mult=32
X10 IOUT VG s6 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=20 m=64 mult=64
X11 IOUT VG s7 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=20 m=128 mult=128
X20 VDD RANGE sr VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.5 m=1 mult=1
X21 VDD T0 s0 VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.5 m=1 mult=1
X22 VDD T1 s1 VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.5 m=1 mult=1
X23 VDD T2 s2 VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.5 m=1 mult=1
X24 VDD T3 s3 VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.5 m=1 mult=1
X25 VDD T4 s4 VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.5 m=1 mult=1
X26 VDD T5 s5 VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.5 m=1 mult=1
X27 VDD T6 s6 VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.5 m=1 mult=1
X28 VDD T7 s7 VSS sky130_fd_pr__nfet_01v8
+ ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.5 m=1 mult=1
Cw0 IOUT VDD 1.3347e-12
.ends wento_dac
