* wento_osc: top of the Wento 32.768 kHz RC relaxation oscillator (decks include it; not a listed cell)
.subckt wento_osc VDD VSS VREF T0 T1 T2 T3 T4 T5 T6 T7 RANGE CLK VDDD

* bias
Xbias VDD VSS VBP VBN wento_bias

* V-to-I loop
Xamp VDD VSS VR VREF VG VRP VBP VBN wento_opamp  $ VR on the non-inverting input: VR up, VG up, MP conducts less
Xdac VDD VSS VG VRP IOUT T0 T1 T2 T3 T4 T5 T6 T7 RANGE wento_dac
XRS VRP VR VSS sky130_fd_pr__res_xhigh_po w=0.35 l={wento_rs_l}  $ R/3: VRP = VREF + 0.1 V, the pair replica's source
XR VR VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l={wento_r_l}  $ the timing resistor: I_R = VREF/R

* ramps, comparators, latch
Xramp VDD VSS IOUT CA CB SA DA SB DB wento_ramp
XcmpA VDD VSS CA VREF CMPA VBN wento_cmp
XcmpB VDD VSS CB VREF CMPB VBN wento_cmp
Xlatch VDD VSS CMPA CMPB SA DA SB DB CLK wento_latch

* estimated wire loads
Cw_vr   VR   VSS 20f   $ VR from the resistor to the op-amp's INP well
Cw_vrp  VRP  VSS 20f
Cw_ca   CA   VSS 15f   $ ramp to comparator gate, equal for both ramps
Cw_cb   CB   VSS 15f
Cw_vref VREF VSS 40f   $ VREF to the op-amp well and both comparator gates
Cw_clk  CLK  VSS 10f
.ends wento_osc

* timing resistor
.param wento_r_l = 3067  $ um at w = 0.35 (~7.4 kohm/um): centred on the geometric mean of the ss and ff needs
.param wento_rs_l = {wento_r_l/3}
