* wento_latch: cross-coupled NOR latch, per-ramp non-overlapping switch drives, CLK
* buffer (hand-written).  Q high = ramp A charging; CMPA high resets Q, CMPB resets QB.
*   Q  = NOR(CMPA, QB)    pull-up W = 1.68: the dominant side, so (0,0) with both inputs
*   QB = NOR(CMPB, Q)     pull-up W = 1.26; low resolves to Q = 1 every time (and in ngspice)
* Per ramp (A shown; B the same with QB):
*   sA = NOR(QN, DA)      steer A on only while Q = 1 and discharge A's gate is low
*   SA = NOT sA           PMOS steer gate (low = on)
*   DA = NOR(Q, NOT SA)   discharge A on only while Q = 0 and the steer's gate is high
* Both interlocks read the switch gate nets themselves, so steer and discharge of a ramp
* are never on together; in (0,0) both steers are off and both ramps discharge.
* Logic devices: nfet_01v8_lvt W = 0.42 L = 0.42 (0.13 uA on at ss_cold, < 10 pA off at
* ff_hot); pfet_01v8_lvt L = 1 (100 nA/um on at ss_cold; 2 nA/um off at ff_hot, where
* L = 0.35 would leak 100 nA/um).  Series pull-ups on the path from a comparator edge
* to the steer switches (latch NORs, sA/sB NORs) are W = 1.26-1.68 and QN/QBN W = 0.84,
* so the (0,0) handover is short at ss_cold and IOUT rises little while both steers are
* off (IOUT must stay below VDD - 0.1 V at 52 nA); W = 0.42 elsewhere.  All at VDD (0.55-0.65 V).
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
* ---- ramp A drives ----
* QN = NOT Q
XAI1 QN  Q    VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42
XAI2 QN  Q    VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1 as=0.24 ad=0.24 ps=2.26 pd=2.26
* sA = NOR(QN, DA)
XAS1 ASM QN   VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.26 L=1 as=0.37 ad=0.37 ps=3.1 pd=3.1
XAS2 SAP DA   ASM VDD sky130_fd_pr__pfet_01v8_lvt W=1.26 L=1 as=0.37 ad=0.37 ps=3.1 pd=3.1
XAS3 SAP QN   VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42
XAS4 SAP DA   VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42
* SA = NOT sA: drives the steer gate (~25 fF); pull-up 3x so the steer opens fast
* (charge that reaches CA before it opens is lost and adds to t_d)
XAD1 SA  SAP  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.42 as=0.24 ad=0.24 ps=2.26 pd=2.26
XAD2 SA  SAP  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.26 L=1 as=0.37 ad=0.37 ps=3.1 pd=3.1
* gate sense: NOT SA
XAK1 SAK SA   VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42
XAK2 SAK SA   VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
* DA = NOR(Q, NOT SA)
XAR1 ARM Q    VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XAR2 DA  SAK  ARM VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XAR3 DA  Q    VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42
XAR4 DA  SAK  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42
* ---- ramp B drives (same, from QB) ----
XBI1 QBN QB   VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42
XBI2 QBN QB   VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1 as=0.24 ad=0.24 ps=2.26 pd=2.26
XBS1 BSM QBN  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.26 L=1 as=0.37 ad=0.37 ps=3.1 pd=3.1
XBS2 SBP DB   BSM VDD sky130_fd_pr__pfet_01v8_lvt W=1.26 L=1 as=0.37 ad=0.37 ps=3.1 pd=3.1
XBS3 SBP QBN  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42
XBS4 SBP DB   VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42
XBD1 SB  SBP  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.42 as=0.24 ad=0.24 ps=2.26 pd=2.26
XBD2 SB  SBP  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.26 L=1 as=0.37 ad=0.37 ps=3.1 pd=3.1
XBK1 SBK SB   VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42
XBK2 SBK SB   VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XBR1 BRM QB   VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XBR2 DB  SBK  BRM VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XBR3 DB  QB   VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42
XBR4 DB  SBK  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42
* ---- CLK buffer: CLK = NOT QN (= Q), 2x devices for 20 fF + one inv_1 ----
XCK1 CLK QN   VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.42 as=0.24 ad=0.24 ps=2.26 pd=2.26
XCK2 CLK QN   VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1 as=0.24 ad=0.24 ps=2.26 pd=2.26
* matching load on QBN (its output CKD is left open), so Q and QB see the same load
XCD1 CKD QBN  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.42 as=0.24 ad=0.24 ps=2.26 pd=2.26
XCD2 CKD QBN  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1 as=0.24 ad=0.24 ps=2.26 pd=2.26
.ends wento_latch
