* wento_cmp: subthreshold two-stage comparator, one per ramp (hand-written).
* OUT goes to VDD when INP (the ramp) rises above INN (VREF, 0.3 V).
*   stage 1: nfet_01v8_lvt pair whose p-well is tied to INN (forward body bias; the pair sits in
*            its own p-well over deep n-well, whose junctions this schematic does not model), PMOS
*            diode loads: X1/X2 move only tens of mV about VDD - Vsg (log loads, a few fF
*            each), so they follow the ramp with a lag of about C*n*UT/I (0.05-0.07 us).
*   stage 2: X1/X2 mirrored (x1.5) into N2 through an NMOS mirror; N2 integrates
*            1.5*(I1 - I2) and swings rail to rail.
*   output:  inverter N2 -> N3 with a 5 nA positive feedback (MF1/MF2) that snaps N2 once
*            N3 starts to fall, then an inverter to OUT that drives the latch input.
* Supply current, ramp below VREF (benches/cmp.sp): with an ideal 5 nA bias 33 nA at tt, 21 nA
* at ss_cold (tail in triode, below), 38 nA at ff_hot (PMOS leakage); with the circuit's own
* wento_bias (CI run on 56c6038, 2026-12-25) 29.9 nA at tt, 16.2 nA at ss_cold and 58.0 nA at
* ff_hot, where the beta multiplier's PTAT/R current is 9.4 nA a unit: the tail plus ~1.25x of
* it in the M6/M7 branch.
.subckt wento_cmp VDD VSS INP INN OUT VBP VBN
* tail: one W=3 L=2 device at VBN: 17 nA at tt, 1.16 x three W = 1 units (another W bin of the
* kit; ngspice .op at tt, 2026-12-25)
XMT  T   VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=2 as=0.87 ad=0.87 ps=6.58 pd=6.58
* input pair: L = 0.42 (kit minimum for lvt).  With 0.3 V on the gates an lvt device
* needs Vgs ~ 0.3 V at ss_cold even with its body at 0.3 V, so T sits at ~20 mV there and
* the tail runs in triode.  W = 6: W = 4 starves it more (t_d 0.55 us at ss_cold),
* W = 8 puts 14 fF of gate (mostly gate-to-body in weak inversion) on the ramp, 0.7 % of
* C by itself (C_p budget 1 %).  Body at INN: body-source forward bias <= 0.3 V, pA.
XM1  X1  INP T   INN sky130_fd_pr__nfet_01v8_lvt W=6 L=0.42 as=1.74 ad=1.74 ps=12.58 pd=12.58
XM2  X2  INN T   INN sky130_fd_pr__nfet_01v8_lvt W=6 L=0.42 as=1.74 ad=1.74 ps=12.58 pd=12.58
* diode loads: pfet lvt L = 1 (L = 0.75 let M5 leak 4 nA at ff_hot, 43 nA in all);
* W = 0.8 keeps Vsg ~ 0.44 V at ss_cold so the pair keeps ~90 mV (3.8 UT) of Vds
XM3  X1  X1  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.8 L=1 as=0.23 ad=0.23 ps=2.18 pd=2.18
XM4  X2  X2  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.8 L=1 as=0.23 ad=0.23 ps=2.18 pd=2.18
* stage 2: mirror ratio 1.5 (1.2/0.8); higher ratios load X1/X2 with gate area and slow
* them more than the extra current speeds N2
XM5  N2  X1  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.2 L=1 as=0.35 ad=0.35 ps=2.98 pd=2.98
XM6  Y   X2  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.2 L=1 as=0.35 ad=0.35 ps=2.98 pd=2.98
* NMOS mirror: narrow, L = 1, for small N2/Y capacitance and some output resistance
XM7  Y   Y   VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XM8  N2  Y   VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
* inverter 1: minimum gates on N2; its PMOS (L = 0.5) is on while the ramp is below VREF,
* so its ff_hot leakage only flows during the short high phase of N2
XM9  N3  N2  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42
XM10 N3  N2  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
* positive feedback: when N3 falls, MF2 adds up to 5 nA (MF1, one VBP unit) into N2.
* Off (N3 high) before the crossing, so it does not move the threshold; 5 nA is well below
* what M8 sinks when the ramp is discharged, so the comparator resets.  In the first
* sizing it cut t_d at ff_hot from 0.65 to 0.41 us.
XMF1 NF  VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMF2 N2  N3  NF  VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
* inverter 2: drives the latch input (~10 fF of NOR gates); PMOS L = 1 because it is off
* most of the time, W = 0.84 for the rising edge at ss_cold
XM11 OUT N3  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42
XM12 OUT N3  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1 as=0.24 ad=0.24 ps=2.26 pd=2.26
.ends wento_cmp
