* wento_bias: weak-inversion beta multiplier with its own start-up (hand-written)
*
*   .subckt wento_bias VDD VSS VBP VBN
*   VBN: an nfet_01v8_lvt W=1 L=2 (source VSS) at VBN sinks I_B; VBP: a pfet_01v8_lvt W=1 L=2
*   (source VDD) at VBP sources I_B; I_B = 5.0 nA at tt (docs/blocks.md). Mirror users should
*   repeat W=1 L=2 instances: a wider device is not proportional in the kit's model (a
*   pfet_01v8_lvt W=11 L=2 carries 0.36 x 11 units at tt; an nfet_01v8_lvt W=20 L=4 about 2.2x
*   what W/L predicts). w=N nf=N is proportional at tt, but the kit scales each corner's Vt
*   shift by the total width, so at ss and ff it drifts off the W=1 reference.
*
* Core: XMN1 (W=1 L=2, diode) gives VBN directly; XMN2A..H are K = 8 copies of it whose common
* source carries XRB, so I*R_B = n*U_T*ln(8) (about 71 mV at tt). All lvt, all weak inversion.
* The PMOS mirror XMP3/XMP4 is wide (W=16 L=2, a sixteenth of the unit's density) so that the
* stack XMP4 + XMN2 + R_B fits 0.55 V at ss_cold: VSG 0.36 V + VDS(XMN2) 0.12 V + I*R_B 0.06 V.
* XMN5/XMP5 copy the current into the VBP line (a W=1 L=2 diode). At ss_cold the diode takes
* 0.43 V, so XMN5 runs at VDS = 0.12 V (5 U_T); the VBP line then gives 0.77 x the VBN line's
* current there (4.4 against 5.0 nA at tt).
* Currents at tt: 3 x 5 nA = about 13.4 nA from VDD (budget 20 nA). I_B over the corners:
* 3.3 nA (ss_cold), 5.0 (tt), 9.4 (ff_hot); it is PTAT/R (R without its TC in ngspice).
*
* R_B: res_xhigh_po w=0.35 l=1800, about 13.3 Mohm (the kit resistor, as the timing resistor).
*
* Start-up: the zero-current state is only weakly unstable (loop gain K = 8 at pA currents, so
* from leakage it takes many ms), hence a start-up branch that pulls the PMOS gate line down:
*   XMS   nfet_01v8_lvt W=1 L=1, drain VPC, gate X: sinks tens of nA from VPC while X is high.
*   XCK   cap_mim_m3_1 10 x 10 um (~0.2 pF) from VDD to X: the supply ramp lifts X to ~0.9 VDD.
*   XMXN  nfet_01v8_lvt W=1 L=2 at VBN: once the core runs it sinks up to 5 nA and pulls X to
*         VSS within ~20 us, which turns XMS off (quiet: VGS = 0, a few pA at ff_hot).
*   XMXP  pfet_01v8 W=0.42 L=1, gate VBN: a weak DC pull-up of X (pA) that stays on while VBN
*         is low, so a core that stopped with the supply steady still restarts, slowly.
* Quiet once running: benches/bias_start.sp prints the branch current (XMS + XMXP): under 0.04 nA
* at every corner, below 1 % of I_B. Settling after a 100 us ramp: 101 .. 114 us over the corners
* at 0.55 and 0.65 V; with a 5 ms ramp it follows the ramp and is settled by its end.
*
* Every MOSFET has as, ad, ps, pd (W x 0.29 um, 2(W + 0.29) um).

.subckt wento_bias VDD VSS VBP VBN
* core
XMN1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMN2A VPC VBN NS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMN2B VPC VBN NS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMN2C VPC VBN NS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMN2D VPC VBN NS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMN2E VPC VBN NS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMN2F VPC VBN NS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMN2G VPC VBN NS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMN2H VPC VBN NS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRB NS VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1800
XMP4 VPC VPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
XMP3 VBN VPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
* VBP line
XMN5 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMP5 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
* start-up
XMS VPC X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMXN X VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMXP X VBN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XCK VDD X sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
