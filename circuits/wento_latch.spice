* wento_latch: cross-coupled NOR latch, non-overlapping switch drives of each ramp, CLK buffer
.subckt wento_latch VDD VSS CMPA CMPB SA DA SB DB CLK

* latch
XQP1 QM  CMPA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.68 L=1 as=0.49 ad=0.49 ps=3.94 pd=3.94  $ Q = NOR(CMPA, QB); pull-up 1.33x QB's: (0,0) resolves to Q = 1
XQP2 Q   QB   QM  VDD sky130_fd_pr__pfet_01v8_lvt W=1.68 L=1 as=0.49 ad=0.49 ps=3.94 pd=3.94  $ lvt L = 1: 2 nA/um off at ff_hot, where L = 0.35 leaks 100 nA/um
XQN1 Q   CMPA VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ lvt L = 0.42: 0.3 uA/um on at ss_cold, < 15 pA/um off at ff_hot
XQN2 Q   QB   VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42
XBP1 QBM CMPB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.26 L=1 as=0.37 ad=0.37 ps=3.1 pd=3.1  $ QB = NOR(CMPB, Q)
XBP2 QB  Q    QBM VDD sky130_fd_pr__pfet_01v8_lvt W=1.26 L=1 as=0.37 ad=0.37 ps=3.1 pd=3.1
XBN1 QB  CMPB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42
XBN2 QB  Q    VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42
XBPD VDD CMPB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ dummy gate: CMPB carries the same load as CMPA

* ramp A drives
XAN1 SA  Q    VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.26 L=1 as=0.37 ad=0.37 ps=3.1 pd=3.1  $ SA = NAND(Q, DAN): W = 1.26 opens the ~70 fF steer gate fast
XAN2 SA  DAN  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.26 L=1 as=0.37 ad=0.37 ps=3.1 pd=3.1
XAN3 SA  Q    ASN VSS sky130_fd_pr__nfet_01v8_lvt W=1.68 L=0.42 as=0.49 ad=0.49 ps=3.94 pd=3.94  $ series W = 1.68: closes the steer without a long (0,0) gap
XAN4 ASN DAN  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.68 L=0.42 as=0.49 ad=0.49 ps=3.94 pd=3.94
XAK1 SAK SA   VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ SAK = NOT SA: the steer gate as it is
XAK2 SAK SA   VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XAR1 ARM Q    VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ DA = NOR(Q, SAK): discharge only while the steer gate is off
XAR2 DA  SAK  ARM VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XAR3 DA  Q    VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42
XAR4 DA  SAK  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42
XAE1 DAN DA   VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ DAN = NOT DA: the discharge gate as it is
XAE2 DAN DA   VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1 as=0.24 ad=0.24 ps=2.26 pd=2.26  $ W = 0.84: releases the steer soon after DA falls

* ramp B drives
XBN5 SB  QB   VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.26 L=1 as=0.37 ad=0.37 ps=3.1 pd=3.1  $ ramp B, the same from QB
XBN6 SB  DBN  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.26 L=1 as=0.37 ad=0.37 ps=3.1 pd=3.1
XBN7 SB  QB   BSN VSS sky130_fd_pr__nfet_01v8_lvt W=1.68 L=0.42 as=0.49 ad=0.49 ps=3.94 pd=3.94
XBN8 BSN DBN  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.68 L=0.42 as=0.49 ad=0.49 ps=3.94 pd=3.94
XBK1 SBK SB   VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42
XBK2 SBK SB   VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XBR1 BRM QB   VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XBR2 DB  SBK  BRM VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XBR3 DB  QB   VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42
XBR4 DB  SBK  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42
XBE1 DBN DB   VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42
XBE2 DBN DB   VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1 as=0.24 ad=0.24 ps=2.26 pd=2.26

* CLK buffer
XCI1 QN  Q    VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ QN = NOT Q
XCI2 QN  Q    VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XCK1 CLK QN   VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.42 as=0.24 ad=0.24 ps=2.26 pd=2.26  $ 2x devices: 20 fF plus one kit inverter on CLK
XCK2 CLK QN   VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1 as=0.24 ad=0.24 ps=2.26 pd=2.26

* matching load on QB
XCD1 QBN QB   VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ the same load on QB as on Q
XCD2 QBN QB   VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XCD3 CKD QBN  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.42 as=0.24 ad=0.24 ps=2.26 pd=2.26
XCD4 CKD QBN  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1 as=0.24 ad=0.24 ps=2.26 pd=2.26
.ends wento_latch
