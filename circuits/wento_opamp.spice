* wento_opamp: body-driven two-stage Miller op-amp of the V-to-I loop
.subckt wento_opamp VDD VSS INP INN OUT VSR VBP VBN

* tail
XMT1 VS VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ two bias units, 10 nA: repeated, since a wider device is another W bin
XMT2 VS VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* body-driven input pair
XMA X1 VGB VS INP sky130_fd_pr__pfet_01v8_lvt w=32.8 l=19.6 as=9.512 ad=9.512 ps=66.18 pd=66.18  $ own n-well = INP; W*L = 643 um2: sigmaVt 0.43 mV, x2.9 body-referred
XMB Y1 VGB VS INN sky130_fd_pr__pfet_01v8_lvt w=32.8 l=19.6 as=9.512 ad=9.512 ps=66.18 pd=66.18  $ own n-well = INN; W/L 1.67 keeps the pair's source near VSR

* first-stage load
XMLB Y1 Y1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=9.6 as=13.92 ad=13.92 ps=96.58 pd=96.58  $ plain mirror; W/L = 5 keeps VGS ~ 0.26 V at ss_cold; 461 um2 for offset
XMLA X1 Y1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=9.6 as=13.92 ad=13.92 ps=96.58 pd=96.58

* second stage
XM2 OUT X1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1 as=23.2 ad=23.2 ps=160.58 pd=160.58  $ common source; wide for gm2 against the 30 pF gate line
XM2L1 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ eleven bias units, ~50 nA: second pole gm2/C_VG ~ 7 kHz
XM2L2 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM2L3 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM2L4 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM2L5 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM2L6 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM2L7 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM2L8 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM2L9 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM2L10 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM2L11 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Miller compensation
XRZ X1 Z VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1000  $ ~7.4 Mohm: zero just under the second pole
XCC Z OUT sky130_fd_pr__cap_mim_m3_1 w=70 l=70  $ ~9.8 pF: 67 deg at ff_hot with the large pair's well on VR

* pair gate replica
XMR VGB VGB VSR INN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ n-well at VREF, source at VREF + 0.1 V: the pair's gate bias at every corner
XMRS VGB VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ ~0.26 nA feed: the pair's current density in the narrow replica

* power-on clamp
XCPO VDD PO sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ ~0.2 pF: the supply ramp lifts PO near VDD
XMPO PO VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ ~0.26 nA: PO falls over ~0.4 ms at tt
XMCL VGB PO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ holds VGB low while PO is high, so the gate line never waits above its level
.ends wento_opamp
