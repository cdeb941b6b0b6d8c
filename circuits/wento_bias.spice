* wento_bias: weak-inversion beta multiplier with its own start-up; VBN and VBP for the other blocks
.subckt wento_bias VDD VSS VBP VBN

* core
XMN1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ the VBN unit: every sink copies this W = 1 L = 2
XMN2A VPC VBN NS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ K = 8 copies: I*R_B = n*U_T*ln(8), ~71 mV at tt
XMN2B VPC VBN NS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMN2C VPC VBN NS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMN2D VPC VBN NS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMN2E VPC VBN NS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMN2F VPC VBN NS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMN2G VPC VBN NS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMN2H VPC VBN NS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRB NS VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1800  $ ~13.3 Mohm: I_B = 5 nA at tt, the same resistor as the timing one
XMP4 VPC VPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58  $ wide: VSG 0.36 V lets XMP4 + XMN2 + R_B fit 0.55 V at ss_cold
XMP3 VBN VPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58

* VBP line
XMN5 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ one VBN unit into the VBP diode
XMP5 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ the VBP unit: every source copies this W = 1 L = 2

* start-up
XMS VPC X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ pulls the PMOS gate line down while X is high: tens of nA
XMXN X VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ a VBN unit: once running, pulls X to VSS within ~20 us; quiet after
XMXP X VBN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ pA pull-up while VBN is low: a stopped core restarts
XCK VDD X sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ ~0.2 pF: the supply ramp lifts X to ~0.9 VDD
.ends wento_bias
