* wento_latch: cross-coupled NOR latch, per-ramp non-overlapping switch drives, CLK
* buffer (hand-written).  Q high = ramp A charging; CMPA high resets Q, CMPB resets QB.
*   Q  = NOR(CMPA, QB)    pull-up W = 1.68: the dominant side, so (0,0) with both inputs
*   QB = NOR(CMPB, Q)     pull-up W = 1.26; low resolves to Q = 1 every time (and in ngspice)
* When both ramps were above VREF, the comparators release one after the other; ramp B's
* weaker discharge switch (wento_ramp) and a dummy gate on CMPB make A release first, so
* that case resolves to Q = 1 as well.
* Per ramp (A shown; B the same with QB):
*   SA = NAND(Q, NOT DA)  PMOS steer gate, low = on: on only while Q = 1 and discharge A's
*                         gate is low; Q falling opens the steer through one gate
*   DA = NOR(Q, NOT SA)   NMOS discharge gate, high = on: on only while Q = 0 and the
*                         steer's gate is high
* Both interlocks read the switch gate nets themselves, so steer and discharge of a ramp
* are never on together; in (0,0) both steers are off and both ramps discharge.
* Logic devices: nfet_01v8_lvt L = 0.42 (0.3 uA/um on at ss_cold, < 15 pA/um off at
* ff_hot); pfet_01v8_lvt L = 1 (100 nA/um on at ss_cold; 2 nA/um off at ff_hot, where
* L = 0.35 would leak 100 nA/um).  Widths above the minimum (0.42) only on the path from
* a comparator edge to the steer gates and on the CLK buffer.  All at VDD (0.55-0.65 V).
.subckt wento_latch VDD VSS CMPA CMPB SA DA SB DB CLK
* ---- latch ----
* Q = NOR(CMPA, QB), dominant (1.33x the pull-up of QB's NOR)
XQP1 QM  CMPA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.68 L=1 as=0.49 ad=0.49 ps=3.94 pd=3.94
XQP2 Q   QB   QM  VDD sky130_fd_pr__pfet_01v8_lvt W=1.68 L=1 as=0.49 ad=0.49 ps=3.94 pd=3.94
XQN1 Q   CMPA VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42
XQN2 Q   QB   VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42
* QB = NOR(CMPB, Q)
XBP1 QBM CMPB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.26 L=1 as=0.37 ad=0.37 ps=3.1 pd=3.1
XBP2 QB  Q    QBM VDD sky130_fd_pr__pfet_01v8_lvt W=1.26 L=1 as=0.37 ad=0.37 ps=3.1 pd=3.1
XBN1 QB  CMPB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42
XBN2 QB  Q    VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42
* dummy gate (W = 1.68 - 1.26) on CMPB so both comparators see the same load and release
* together when both ramps are discharged from above VREF
XBPD VDD CMPB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
* ---- ramp A drives ----
* SA = NAND(Q, DAN): parallel pull-ups W = 1.26 open the steer (~35 fF of gate) fast;
* series pull-downs W = 1.68 close it without a long (0,0) gap (IOUT rises meanwhile)
XAN1 SA  Q    VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.26 L=1 as=0.37 ad=0.37 ps=3.1 pd=3.1
XAN2 SA  DAN  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.26 L=1 as=0.37 ad=0.37 ps=3.1 pd=3.1
XAN3 SA  Q    ASN VSS sky130_fd_pr__nfet_01v8_lvt W=1.68 L=0.42 as=0.49 ad=0.49 ps=3.94 pd=3.94
XAN4 ASN DAN  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.68 L=0.42 as=0.49 ad=0.49 ps=3.94 pd=3.94
* gate sense: SAK = NOT SA
XAK1 SAK SA   VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42
XAK2 SAK SA   VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
* DA = NOR(Q, SAK): drives the discharge gate (W = 1, ~1 fF)
XAR1 ARM Q    VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XAR2 DA  SAK  ARM VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XAR3 DA  Q    VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42
XAR4 DA  SAK  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42
* gate sense: DAN = NOT DA (pull-up W = 0.84: it releases the steer after DA falls)
XAE1 DAN DA   VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42
XAE2 DAN DA   VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1 as=0.24 ad=0.24 ps=2.26 pd=2.26
* ---- ramp B drives (same, from QB) ----
XBN5 SB  QB   VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.26 L=1 as=0.37 ad=0.37 ps=3.1 pd=3.1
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
* ---- CLK buffer: QN = NOT Q, CLK = NOT QN; 2x devices on CLK for 20 fF + one inv_1 ----
XCI1 QN  Q    VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42
XCI2 QN  Q    VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XCK1 CLK QN   VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.42 as=0.24 ad=0.24 ps=2.26 pd=2.26
XCK2 CLK QN   VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1 as=0.24 ad=0.24 ps=2.26 pd=2.26
* matching load on QB (QBN and CKD are left open), so Q and QB see the same load
XCD1 QBN QB   VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42
XCD2 QBN QB   VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XCD3 CKD QBN  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.42 as=0.24 ad=0.24 ps=2.26 pd=2.26
XCD4 CKD QBN  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1 as=0.24 ad=0.24 ps=2.26 pd=2.26
.ends wento_latch
