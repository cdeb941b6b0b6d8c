* wento_opamp: body-driven two-stage Miller op-amp of the V-to-I loop (hand-written)
*
*   .subckt wento_opamp VDD VSS INP INN OUT VSR VBP VBN
*   top: INP = VR, INN = VREF, OUT = VG, VSR = VRP (= VREF*(1 + RS/R), about VREF + 0.1 V)
*
* Technique (the references, cited by translated title and section):
*   "Design and Fabrication of 0.5 V Two Stage Operational Amplifier Using Body-driven
*   Differential Input Stage and Self-cascode Structure" (2013), section 2.1: a PMOS pair whose
*   signal is on the bodies, g_mb = g_m*gamma/(2*sqrt(2*Phi_F + V_SB)), avoids the threshold
*   limit at 0.5 V; section 2.3: two stages, the first into an NMOS load, the second a common-
*   source NMOS. Here the load is a plain NMOS mirror (no self-cascode, as the plan asks).
*   "Design of OP-AMP using MOSFET of Sub-threshold Region" (2016), section II, Table 1: in
*   weak inversion g_m = I_D/(m*V_T) and g_mb = lambda_B*I_D/(m*V_T), so gain per stage is set
*   by geometry, not current; section III: Miller capacitor for phase margin at a 33 nA tail.
*
* Polarity (R1): raising a pfet's body raises |Vt|, so INP (the body of XMA) up -> less current
* in XMA -> X1 down (the mirror copies XMB's current) -> XM2 sinks less -> OUT up. INP to OUT is
* non-inverting; at the top VR up -> VG up -> MP conducts less -> VR down (negative feedback).
*
* Currents at tt, 0.6 V (benches/body.sp prints them): tail 2 units = 8.5 nA, second stage
* 11 units = 48 nA, replica 0.26 nA: about 57 nA (budget 65 nA). Bias lines: one unit is a
* pfet_01v8_lvt W=1 L=2 at VBP (docs/blocks.md). Ratios are repeated W=1 instances, not wider
* devices: in the kit's model a pfet_01v8_lvt W=11 L=2 carries only 0.36 of 11 units at tt
* (narrow-width and bin terms), so "W = 11" would not give 11 x 5 nA; w=11 nf=11 is right at tt
* but its corner Vt shift is scaled by the total width, unlike the W=1 reference's.
*
* Headroom (ss_cold, 0.55 V, pfet_01v8_lvt |Vt| ~ 0.6 V): tail VSD = VDD - VS = 0.14 V; pair
* VSD = VS - X1 = 0.41 - 0.29 = 0.12 V; NMOS load VGS 0.26 V (W/L = 5 at 2.5 nA keeps it low);
* XM2 VDS = VG = 0.16 V. At ff_hot VG sits 63 mV under VDD (the DAC units' VSG there), which
* leaves the second-stage load 2.1 U_T: that is what sets the loop gain at ff_hot (54 dB; the
* op-amp's own A0 is 56 dB at tt, 53 at ss_cold, 39 at ff_hot, under the plan's 60 dB).
*
* Pair gate bias (R13): XMR is a replica of a pair device, its n-well at VREF (INN), its source
* at VSR = VREF + 0.1 V, diode-connected; its gate/drain VGB is the pair's gate bias. The pair's
* common source then sits near VSR: 0.38 .. 0.42 V over the corners, so the pair's p+ stays
* within 0.125 V above its n-well at 70 C (benches/body.sp). XMR is narrower and shorter than a
* pair device (W=0.42 L=8 against W=13.4 L=8) so that a 0.26 nA feed gives the pair's current
* density; the feed is one long nfet at VBN (XMRS). Cost in k: the replica's current is drawn
* from VRP, so MP carries I_R + I_rep and the DAC, a copy of MP, gives k*(1 + I_rep/I_R):
* I_rep = 0.26 / 0.11 / 0.47 nA at tt / ss_cold / ff_hot, +1.6 %, +0.8 %, +2.5 % of k with R of
* l = 2505 (an offset of k that the trim absorbs; its spread, about +-0.9 %, comes out of the
* 1.3 % the plan leaves for systematic offsets).
*
* Compensation (R3): Miller XCC (cap_mim_m3_1 55 x 55 um, ~6 pF) in series with the nulling
* resistor XRZ (res_xhigh_po w=0.35 l=1000, ~7.4 Mohm). The gate line C_VG (MP + base + units)
* is about 30 pF; gm2 = 48 nA/(1.3 U_T) ~ 1.4 uS at tt, so the second pole is gm2/C_VG ~ 7 kHz;
* Rz is set near 1.7*(1 + C_VG/Cc)/gm2, which puts the zero a little under that pole and lets
* the loop cross at 2.7 .. 12.7 kHz with 75 .. 91 deg of margin (benches/loop.sp). Slew of VG is
* I_tail/Cc ~ 1.4 V/ms at tt, 0.9 V/ms at ss_cold.
*
* Matching (R7): pair W*L = 107 um^2 (sigma Vt 1.05 mV, /(n-1) ~ 1.3 mV body-referred per
* device); NMOS load W*L = 80 um^2 (sigma Vt 0.6 mV, ~2.3x when referred to the bodies):
* sigma(Vos) ~ 2.8 mV body-referred, about 0.9 % of VREF (estimate from the kit's A_vt).
*
* Every MOSFET has as, ad, ps, pd (W x 0.29 um, 2(W + 0.29) um). The input devices each sit in
* their own n-well (body = INP, INN); XMR has its own n-well at INN.

.subckt wento_opamp VDD VSS INP INN OUT VSR VBP VBN
* tail: 2 unit sources at VBP (10 nA nominal)
XMT1 VS VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMT2 VS VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
* body-driven input pair, gates at VGB, signal on the n-wells
XMA X1 VGB VS INP sky130_fd_pr__pfet_01v8_lvt w=13.4 l=8 as=3.89 ad=3.89 ps=27.38 pd=27.38
XMB Y1 VGB VS INN sky130_fd_pr__pfet_01v8_lvt w=13.4 l=8 as=3.89 ad=3.89 ps=27.38 pd=27.38
* plain NMOS mirror load, diode on the INN side, first-stage output X1 on the INP side
XMLB Y1 Y1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMLA X1 Y1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58
* second stage: common-source NMOS, load of 11 unit sources at VBP (55 nA nominal)
XM2 OUT X1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1 as=23.2 ad=23.2 ps=160.58 pd=160.58
XM2L1 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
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
* Miller capacitor with nulling resistor, X1 -> Z -> OUT
XRZ X1 Z VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1000
XCC Z OUT sky130_fd_pr__cap_mim_m3_1 w=55 l=55
* pair-gate replica (R13): n-well at VREF, source at VSR, diode-connected, fed ~0.26 nA from VBN
XMR VGB VGB VSR INN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMRS VGB VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends
