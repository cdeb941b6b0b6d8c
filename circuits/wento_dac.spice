* wento_dac: pass device, base mirror and 8-bit binary mirror array (hand-written)
*
*   .subckt wento_dac VDD VSS VG VRP IOUT T0 T1 T2 T3 T4 T5 T6 T7
*   VG: the op-amp's output (gate line); VRP: MP's drain (then RS to VR, R to VSS at the top);
*   IOUT: to the ramp's steering switches; Tk: trim bits, 0 or VDDD (1.6 .. 1.95 V).
*
* One unit geometry throughout: pfet_01v8_lvt W=1 L=20, source to VDD (through a bit switch for
* the bits), n-well at VDD. A group of N units is one kit device of the unit with m = N and the
* kit's own mult = N: m copies the unit N times (the same model bin and the same corner Vt shift
* as one unit), and mult divides the kit's mismatch sigma by sqrt(N), so the group's one draw has
* the spread of N independent units summed. Measured here (ngspice, 2026-12-25): m = 4 mult = 4
* carries 1.000 of four W = 1 instances at tt, ss_cold and ff_hot, and over 30 tt mismatch seeds
* its current spreads 2.32 % (sigma/mean) against 2.35 % for four separate instances (m = 4 alone:
* 4.51 %, one shared draw). m sits on the kit's device, never on a subcircuit of the project's.
* Forms measured and not used:
*   - one finger of W = N: another W bin; at L = 20 a W = 8 device carries 0.44-0.48 of 8 units;
*   - N fingers (w = N, nf = N): right at tt (0.995 of N units), but the kit scales each corner's
*     Vt shift by (0.008*7/w + 0.992) with w the total width: at ss_cold four fingers carry 1.065
*     of four units, at ff_hot 0.952, and the array's nominal step_max read 0.394 % at ss_cold
*     (code 31 -> 32) and 0.327 % at ff_hot, against 0.2945 % and 0.2948 % with 772 separate
*     instances (signoff sim dac, --samples 0);
*   - 772 separate instances: right, but each whole-circuit run spends about 6 s expanding them.
*
*   MP   181 units (128+32+16+4+1), drain VRP: the pass device and the mirror's input.
*   base 336 units (256+64+16), drain IOUT, always on.
*   bit k = 2^k units, drain IOUT, sources S_k switched to VDD by XS_k.
*   I_dac = Iu*(336 + code) with Iu = I_MP/181: code 0 -> 255 spans 591/336 = 1.759 in steps of
*   1/(336 + code) <= 0.298 %; k(116) = 452/181 = 2.50. At tt Iu ~ 86 pA and I_dac(116) ~ 39 nA
*   with R of l = 2700 (about 42 nA with the top's l = 2505).
*
* Matching (R5): unit W*L = 20 um^2, sigma(Vt) = 10.9/sqrt(20) = 2.4 mV; with the unit's n*U_T
* of 46 mV (measured slope at this density) sigma(unit) ~ 5.3 % (7.2 % with the plan's 34 mV).
* Gate line: 772 units x 20 um^2; C_VG measured by .ac at the operating point: 30 pF at tt,
* 30 pF at ss_cold, 31 pF at ff_hot (within 2 % between codes 0 and 255). Limit 50 pF.
* Headroom: the units' VSG at 86 pA is 0.39 V at ss_cold, 0.24 V at tt, 0.06 V at ff_hot;
* units stay saturated for IOUT up to 0.3 V: VSD >= 0.25 V at 0.55 V (>= 10 U_T).
*
* Bit switches (source side, R2): nfet_01v8 between VDD and the bit's common source, gate Tk;
* W = 2^k x 0.42 um, L = 0.5 um, so every unit sees the same switch drop (estimated ~1 uV at
* VDDD = 1.6 V). Tk = 0 leaves S_k floating below VDD and the bit off; VDDD off reads as code 0.
* IOUT's capacitance does not change with code: the drains are always there.

.subckt wento_dac VDD VSS VG VRP IOUT T0 T1 T2 T3 T4 T5 T6 T7
* MP: 181 units
XMP0 VRP VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=128 mult=128
XMP1 VRP VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=32 mult=32
XMP2 VRP VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=16 mult=16
XMP3 VRP VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4 mult=4
XMP4 VRP VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=1 mult=1
* base mirror: 336 units
XBA0 IOUT VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=256 mult=256
XBA1 IOUT VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=64 mult=64
XBA2 IOUT VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=16 mult=16
* bits: 2^k units each, sources S_k
XB0 IOUT VG S0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=1 mult=1
XB1 IOUT VG S1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=2 mult=2
XB2 IOUT VG S2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4 mult=4
XB3 IOUT VG S3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=8 mult=8
XB4 IOUT VG S4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=16 mult=16
XB5 IOUT VG S5 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=32 mult=32
XB6 IOUT VG S6 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=64 mult=64
XB7 IOUT VG S7 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=128 mult=128
* bit switches, source side
XS0 VDD T0 S0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
XS1 VDD T1 S1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 as=0.244 ad=0.244 ps=2.26 pd=2.26
XS2 VDD T2 S2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 as=0.487 ad=0.487 ps=3.94 pd=3.94
XS3 VDD T3 S3 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 as=0.974 ad=0.974 ps=7.30 pd=7.30
XS4 VDD T4 S4 VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 as=1.949 ad=1.949 ps=14.02 pd=14.02
XS5 VDD T5 S5 VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.5 as=3.898 ad=3.898 ps=27.46 pd=27.46
XS6 VDD T6 S6 VSS sky130_fd_pr__nfet_01v8 w=26.88 l=0.5 as=7.795 ad=7.795 ps=54.34 pd=54.34
XS7 VDD T7 S7 VSS sky130_fd_pr__nfet_01v8 w=53.76 l=0.5 as=15.59 ad=15.59 ps=108.1 pd=108.1
.ends
