# Wento blocks and the nets between them

One file a block in circuits/. Decks and scripts `.include circuits/wento_osc.spice` for the whole
circuit; the leaf blocks are the listed cells of signoff/wento.toml.

## Top: wento_osc (circuits/wento_osc.spice)

    .subckt wento_osc VDD VSS VREF T0 T1 T2 T3 T4 T5 T6 T7 RANGE CLK VDDD

| instance | block | nets |
|---|---|---|
| Xbias  | wento_bias  | VDD VSS VBP VBN |
| Xamp   | wento_opamp | VDD VSS INP=VR INN=VREF OUT=VG VSR=VRP VBP VBN |
| Xdac   | wento_dac   | VDD VSS VG VRP IOUT T0..T7 RANGE |
| XRS    | res_xhigh_po | VRP - VR, RS = R/3: VRP = VREF·(1 + RS/R) = VREF + 0.1 V, the pair replica's source (R13) |
| XR     | res_xhigh_po | VR - VSS, the timing resistor R: I_R = VREF/R |
| Xramp  | wento_ramp  | VDD VSS IOUT CA CB SA DA SB DB |
| XcmpA  | wento_cmp   | VDD VSS INP=CA INN=VREF OUT=CMPA VBN |
| XcmpB  | wento_cmp   | VDD VSS INP=CB INN=VREF OUT=CMPB VBN |
| Xlatch | wento_latch | VDD VSS CMPA CMPB SA DA SB DB CLK |

The latch's state nodes are named Q and QB inside wento_latch (probe v(x.xlatch.q)); Q high means
ramp A is charging.

## Bias lines
VBN is the gate of an nfet_01v8_lvt W = 1 L = 2 (source at VSS) that sinks I_B = 5 nA at tt; VBP
is the gate of a pfet_01v8_lvt W = 1 L = 2 (source at VDD) that sources I_B. Every mirror of them
repeats that W = 1 L = 2 device: a wider device is not proportional in the kit's binned model (a
pfet_01v8_lvt W = 11 L = 2 carries 0.36 of 11 units at tt; an nfet_01v8_lvt W = 3 L = 2 1.16 of
three). The comparator's tail is twelve such units; VBP feeds the op-amp alone.

## Trim bits
T0..T7 are 0 or VDDD (1.6–1.95 V); only nfet_01v8 gates see them (the DAC's source-side bit
switches between VDD and each bit's sources). 0 is off, so VDDD off reads as code 0.
RANGE is a trim bit of the same kind, stored with the code: at VDDD it switches the DAC's range
segment (60 of the pass device's 181 units) on through its own source switch, so VDDD off reads as
RANGE 0, code 0.
