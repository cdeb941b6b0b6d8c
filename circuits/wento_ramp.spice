* wento_ramp: the two timing capacitors with their steering and discharge switches
.subckt wento_ramp VDD VSS IOUT CA CB SA DA SB DB

* timing capacitors
XCA CA VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6  $ 2.02 pF with the 0.15 um edge growth; top plate is the ramp
XCB CB VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* steering switches
XSA CA SA IOUT IOUT sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58  $ PMOS: Vsg = V(IOUT); W = 16 keeps IOUT <= VDD - 0.1 V at 52 nA, ss_cold; L = 0.35 leaks at ff_hot
XSB CB SB IOUT IOUT sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58

* discharge switches
XDA  CA DA  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.42 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ ~0.3 uA at ss_cold: empties 2 pF well within a half period
XDB  CB DB  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ 2.4x slower than A: with both ramps above VREF, A releases first (Q = 1)
XDBD CB VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.58 L=0.42 as=0.17 ad=0.17 ps=1.74 pd=1.74  $ off dummy: CB carries the same junction and overlap as CA
.ends wento_ramp
