* wento_dac: pass device with its range segment, base mirror and 8-bit binary mirror array
.subckt wento_dac VDD VSS VG VRP IOUT T0 T1 T2 T3 T4 T5 T6 T7 RANGE

* pass device, fixed part
XMP0 VRP VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=64 mult=64  $ 121 units: the mirror's input at RANGE = 0; m with the kit's mult = N units, N draws
XMP1 VRP VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=32 mult=32
XMP2 VRP VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=16 mult=16
XMP3 VRP VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=8 mult=8
XMP4 VRP VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=1 mult=1

* pass device, range segment
XMR0 VRP VG SR VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=32 mult=32  $ 60 units: k falls by r = 181/121 = 1.50 at RANGE = 1
XMR1 VRP VG SR VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=16 mult=16
XMR2 VRP VG SR VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=8 mult=8
XMR3 VRP VG SR VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4 mult=4
XSR VDD RANGE SR VSS sky130_fd_pr__nfet_01v8 w=25.2 l=0.5 as=7.31 ad=7.31 ps=51.0 pd=51.0  $ 0.42 um a unit, as the bits; VDDD off is RANGE 0

* base mirror
XBA0 IOUT VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=256 mult=256  $ 336 units: B in k = (B + code)/MP, the 0.3 % step at code 255
XBA1 IOUT VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=64 mult=64
XBA2 IOUT VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=16 mult=16

* bit groups
XB0 IOUT VG S0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=1 mult=1  $ W*L = 20 um2: sigma(unit) ~ 5 %, 772 units keep C_VG ~ 30 pF
XB1 IOUT VG S1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=2 mult=2
XB2 IOUT VG S2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4 mult=4
XB3 IOUT VG S3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=8 mult=8
XB4 IOUT VG S4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=16 mult=16
XB5 IOUT VG S5 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=32 mult=32
XB6 IOUT VG S6 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=64 mult=64
XB7 IOUT VG S7 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=128 mult=128

* bit switches
XS0 VDD T0 S0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ 0.42 um a unit: the same drop on every unit; VDDD off is code 0
XS1 VDD T1 S1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XS2 VDD T2 S2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XS3 VDD T3 S3 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
XS4 VDD T4 S4 VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 as=1.949 ad=1.949 ps=14.02 pd=14.02
XS5 VDD T5 S5 VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.5 as=3.898 ad=3.898 ps=27.46 pd=27.46
XS6 VDD T6 S6 VSS sky130_fd_pr__nfet_01v8 w=26.88 l=0.5 as=7.795 ad=7.795 ps=54.34 pd=54.34
XS7 VDD T7 S7 VSS sky130_fd_pr__nfet_01v8 w=53.76 l=0.5 as=15.59 ad=15.59 ps=108.1 pd=108.1

* off-source pull-downs
XD0 VSS T0 S0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ pulls an off bit's source low: afloat, its wiring drains through the off units into IOUT for milliseconds
XD1 VSS T1 S1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XD2 VSS T2 S2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XD3 VSS T3 S3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XD4 VSS T4 S4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XD5 VSS T5 S5 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XD6 VSS T6 S6 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XD7 VSS T7 S7 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XDR VSS RANGE SR VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends wento_dac
