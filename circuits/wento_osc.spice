* wento_osc: top of the Wento 32.768 kHz RC relaxation oscillator (hand-written).
* Not a listed cell: decks and bench drivers .include this file; the leaf blocks are the listed
* cells of signoff/wento.toml. Nets between blocks: docs/blocks.md.
*
*   T/2 = (C + C_p) * VREF / I_dac + t_d = (C + C_p) * R / k(code) + t_d,  f ~ k / (2 R C)
*
* Ports: supplies VDD/VSS (0.55-0.65 V), VREF (0.3 V, the patch's reference), trim code T0..T7
* (0 or VDDD; only 1.8 V gates see them), CLK (0/VDD, to the sleep counter on VDD), VDDD (the trim
* register's always-on rail; no analog device of this netlist draws from it).
.subckt wento_osc VDD VSS VREF T0 T1 T2 T3 T4 T5 T6 T7 RANGE CLK VDDD

* Bias: weak-inversion beta multiplier; VBP/VBN feed the op-amp and the comparators.
Xbias VDD VSS VBP VBN wento_bias

* V-to-I loop: VR is the non-inverting input (R1): VR up -> VG up -> MP conducts less -> VR down.
Xamp VDD VSS VR VREF VG VRP VBP VBN wento_opamp
Xdac VDD VSS VG VRP IOUT T0 T1 T2 T3 T4 T5 T6 T7 RANGE wento_dac

* Level shift RS = R/3 between MP's drain (VRP) and VR: VRP = VREF*(1 + RS/R) = VREF + 0.1 V,
* a resistor ratio, so the pair replica's source sits 0.1 V above VREF at every corner (R13).
XRS VRP VR VSS sky130_fd_pr__res_xhigh_po w=0.35 l={wento_rs_l}
* Timing resistor: one res_xhigh_po. l chosen from the full T/2 above (R4): see the .param below.
XR VR VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l={wento_r_l}

* Ramps, comparators, latch.
Xramp VDD VSS IOUT CA CB SA DA SB DB wento_ramp
XcmpA VDD VSS CA VREF CMPA VBP VBN wento_cmp
XcmpB VDD VSS CB VREF CMPB VBP VBN wento_cmp
Xlatch VDD VSS CMPA CMPB SA DA SB DB CLK wento_latch

* Estimated wire loads of the schematic (metal 1-2 over field, ~0.1 fF/um with fringe), dropped
* for a block once it is drawn and extracted.
Cw_vg   VG   VSS 150f   $ gate line across the DAC array, ~1.5 mm of metal 2
Cw_iout IOUT VSS 60f    $ IOUT bus along the array's drains and to the steering switches
Cw_vr   VR   VSS 20f    $ VR from the resistor to the op-amp's INP well
Cw_vrp  VRP  VSS 20f
Cw_ca   CA   VSS 15f    $ ramp to comparator gate, equal for both ramps
Cw_cb   CB   VSS 15f
Cw_vref VREF VSS 40f    $ VREF to the op-amp well and both comparator gates
Cw_clk  CLK  VSS 10f
.ends wento_osc

* Timing resistor length (um at w = 0.35, about 7.4 kohm/um at tt): set from the whole circuit's
* trim, T/2 with C_p and t_d included (R4): 2700 um trimmed to code 150 at tt; 2700 x 452/486 =
* 2511 um to code 117. The process corners at 27 C, 0.6 V then trim to the two ends of the range,
* so R splits what is left between them: 2508 um gives ss code 255 (0.116 %), tt code 115
* (0.098 %) and ff code 0 (0.210 %) (`signoff sim signoff/wento.toml trim`, 2026-12-25). RS = R/3.
.param wento_r_l = 3067
.param wento_rs_l = {wento_r_l/3}
