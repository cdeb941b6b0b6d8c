* wento_ramp: the two timing capacitors with their steering and discharge switches
* (hand-written).  SA/SB: steer gates, active low (PMOS); DA/DB: discharge gates, active
* high (NMOS).  The gate drives, with break-before-make, come from wento_latch.
*   steer:     pfet_01v8_lvt, source and n-well on IOUT.  An NMOS steer has only
*              VDD - 0.3 V of Vgs with 0.3 V of source-body bias at the end of a ramp and
*              needs W of mm at ss_cold; the PMOS sees Vsg = V(IOUT) instead, so IOUT sits
*              at its Vsg (0.1-0.4 V by corner) while a ramp starts and ~0.1 V above the
*              ramp at its end.  Highest IOUT at ss_cold, 0.55 V (benches/ramp.sp): 0.44 V
*              at 39 nA, 0.46 V at 52 nA, against VDD - 0.1 V = 0.45 V for the DAC units.
*   discharge: nfet_01v8_lvt, sizes below.
* Both ramps carry the same devices on their nodes, so C_p (switch junctions and overlaps
* plus the comparator gate, 15-17 fF, <= 0.95 % of C at every corner) is the same on CA
* and CB.
.subckt wento_ramp VDD VSS IOUT CA CB SA DA SB DB
* timing capacitors: 2 fF/um2, w = l = 31.6 um (+0.15 um edge growth) = 2.02 pF at tt;
* top plate (c0) is the ramp node, bottom plate to VSS
XCA CA VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCB CB VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
* steering switches: W = 8, L = 0.5.  With the gate at VSS, Vsg = V(IOUT): at ss_cold,
* 0.55 V, IOUT ends a ramp ~0.1 V above it (0.39-0.42 V, only logarithmic in W); the
* drain adds ~5 fF to C_p.  Off (gate at VDD, Vsg ~ -0.3 V) they leak ~0.1 nA at ff_hot;
* L = 0.35 leaks several times more
XSA CA SA IOUT IOUT sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
XSB CB SB IOUT IOUT sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
* discharge switches: nfet lvt L = 0.42; A: W = 1 (~0.3 uA at ss_cold), B: W = 0.42 plus an
* off dummy of W = 0.58 on CB (gate at VSS), so both ramps carry the same drain junction
* and overlap (C_p of CA and CB agree within 0.01 fF).  B discharges ~2.4x slower (both
* leave |V| < 0.2 mV by the end of the half period at every corner): when both ramps
* are above VREF (R6), CA falls below VREF first, comparator A releases first and the
* latch resolves to Q = 1, its dominant side, at tt, ss_cold and ff_hot (with equal
* discharge switches it resolved to Q = 0 at ff_hot).  Off leakage <= 15 pA at ff_hot.
XDA  CA DA  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.42 as=0.29 ad=0.29 ps=2.58 pd=2.58
XDB  CB DB  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42
XDBD CB VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.58 L=0.42 as=0.17 ad=0.17 ps=1.74 pd=1.74
.ends wento_ramp
