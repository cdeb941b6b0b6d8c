* wento_ramp: the two timing capacitors with their steering and discharge switches
* (hand-written).  SA/SB: steer gates, active low (PMOS); DA/DB: discharge gates, active
* high (NMOS).  The gate drives, with break-before-make, come from wento_latch.
*   steer:     pfet_01v8_lvt, source and n-well on IOUT.  An NMOS steer has only
*              VDD - 0.3 V of Vgs with 0.3 V of source-body bias at the end of a ramp and
*              needs W of mm at ss_cold; the PMOS sees Vsg = V(IOUT) instead, so IOUT sits
*              near 0.3 V at the start of a ramp and a few tens of mV above the ramp at
*              its end (IOUT <= VDD - 0.1 V at ss_cold, 52 nA).
*   discharge: nfet_01v8_lvt, W = 1: dumps 2 pF from 0.3 V in well under 1 us at ss_cold.
* Both ramps are built the same way, so C_p (switch junctions and overlaps plus the
* comparator gate) is the same on CA and CB.
.subckt wento_ramp VDD VSS IOUT CA CB SA DA SB DB
* timing capacitors: 2 fF/um2, w = l = 31.6 um (+0.15 um edge growth) = 2.02 pF at tt;
* top plate (c0) is the ramp node, bottom plate to VSS
XCA CA VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCB CB VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
* steering switches: W = 8, L = 0.5.  With the gate at VSS, Vsg = V(IOUT): at ss_cold,
* 0.55 V, IOUT ends a ramp ~0.09 V above it (0.39-0.41 V, only logarithmic in W); the
* drain adds ~5 fF to C_p.  Off (gate at VDD, Vsg ~ -0.3 V) they leak ~0.1 nA at ff_hot;
* L = 0.35 leaks several times more
XSA CA SA IOUT IOUT sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
XSB CB SB IOUT IOUT sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
* discharge switches: W = 1, L = 0.42: ~0.3 uA at ss_cold, off leakage <= 15 pA at ff_hot
XDA CA DA VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.42 as=0.29 ad=0.29 ps=2.58 pd=2.58
XDB CB DB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.42 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends wento_ramp
