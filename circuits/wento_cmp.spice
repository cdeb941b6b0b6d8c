* wento_cmp: subthreshold two-stage comparator, OUT to VDD when INP (the ramp) rises above INN (VREF)
.subckt wento_cmp VDD VSS INP INN OUT VBN

* tail
XMT1  T   VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ twelve VBN units, ~47 nA at tt: the stage draws it only near the crossing
XMT2  T   VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMT3  T   VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMT4  T   VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMT5  T   VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMT6  T   VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMT7  T   VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMT8  T   VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMT9  T   VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMT10 T   VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMT11 T   VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMT12 T   VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* input pair
* its own p-well (PW) over deep n-well; the deep n-well and its n-well ring sit on VDD
XM1  D   INP T   PW sky130_fd_pr__nfet_01v8_lvt w=6 l=0.42 as=1.74 ad=1.74 ps=12.58 pd=12.58  $ forward body lets 0.3 V on the gates carry the tail at ss_cold; ~10 fF on the ramp
XM2  S1  INN T   PW sky130_fd_pr__nfet_01v8_lvt w=6 l=0.42 as=1.74 ad=1.74 ps=12.58 pd=12.58  $ 4.9 mV sigma for the pair; INN carries gates only
XQW  VDD PW  T   VSS sky130_fd_pr__npn_05v5_W1p00L1p00  $ the well's vertical NPN (n+ source, p-well, deep n-well); its B-C junction stands for the p-well/deep-n-well diode

* p-well feed
* I_B/128 bounds the body's current, and its junction's forward bias falls when hot; I_B/64 drops
* the first stage under 20 dB at ss_cold
XMW1 WB  VBN W1  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ four VBN units stacked: I_B/4
XMW2 W1  VBN W2  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMW3 W2  VBN W3  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMW4 W3  VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMW5 WB  WB  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=8 mult=8  $ eight units in parallel
XMW6 PW  WB  W4  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ four stacked: a thirty-second of XMW5
XMW7 W4  WB  W5  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMW8 W5  WB  W6  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMW9 W6  WB  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* mirror load
XM3  D   D   VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=2 as=0.87 ad=0.87 ps=6.58 pd=6.58  $ diode on the ramp side: with the ramp low it carries nothing and the stage idles
XM4  S1  D   VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=2 as=0.87 ad=0.87 ps=6.58 pd=6.58  $ W L = 6 um2: 6.3 mV sigma for the pair of loads; S1 waits low, near T, a short swing to D

* second stage
XM5  N2  S1  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ small gate on S1; its mismatch is divided by the first stage's gain
XM6  Y   D   VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ replica of XM5 at balance: N2's threshold follows the tail
XM7  Y   Y   VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XM8  N2  Y   VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 as=0.24 ad=0.24 ps=2.26 pd=2.26  $ twice XM7: N2 falls sooner; moves the threshold by n UT ln2 / gain, ~1 mV

* inverter and feedback
XM9  N3  N2  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ minimum gates on N2
XM10 N3  N2  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26  $ wide: the threshold sits high, so the falling N2 trips it early
XMF1 NF  VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ one VBN unit snaps N2 once N3 rises
XMF2 N2  N3  NF  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ off before the crossing: no shift of the threshold

* output buffer
XM11 N4  N3  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42
XM12 N4  N3  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ L = 1: on most of the cycle, little leakage
XM13 OUT N4  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ drives the latch input, ~10 fF
XM14 OUT N4  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 as=0.24 ad=0.24 ps=2.26 pd=2.26  $ W = 0.84 for the rising edge at ss_cold
.ends wento_cmp
