* bias_start: beta multiplier alone, loaded as in the circuit, started by a 100 us supply ramp
* Copy A: supply ramped 0 -> {vdd} in 100 us with every node at 0 V (the operating point at t = 0
* has the supply at 0; no .ic). Copy B: the same cell on a steady supply, started from its own
* operating point, the running state. Both run in one transient of 2000 us.
* settle_us: time from the start of the ramp after which copy A's output currents (a unit sink at
* VBN and a unit source at VBP) stay within 1 % of copy B's; a run that never gets there reads its
* full length, 2000 us (the last time outside the band, so an end outside the band reads 2000).
* startup_na: current of the start-up branch (XMS and XMXP of wento_bias) at the end of copy A's
* run, from bench replicas of those two devices driven by the cell's own nets through ideal
* followers (device probes are renumbered in sign-off runs; keep the replicas in step with the
* cell). iout_na: copy B's VBN unit current, for reference.

VA vdda 0 PWL(0 0 100u {vdd})
VB vddb 0 {vdd}
XA vdda 0 vbpa vbna wento_bias
XB vddb 0 vbpb vbnb wento_bias

* Loads on each copy's bias lines, as in the circuit (bench devices, m= on kit devices):
*   VBP: op-amp 13 units (tail 2, second stage 11) + an estimate of 16 units for the two
*        comparators (up to 40 nA each) = 29 units of pfet_01v8_lvt W=1 L=2;
*   VBN: op-amp replica feed (nfet_01v8_lvt W=0.42 L=20) + an estimate of 16 units for the
*        comparators; 20 fF of wire on each line.
* The loads' drains sit at the far rail: they take their current from the supply, not the bias.
XLPA 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=29
XLNA vdda vbna 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=16
XLRA vdda vbna 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
CWPA vbpa 0 20f
CWNA vbna 0 20f
XLPB 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=29
XLNB vddb vbnb 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=16
XLRB vddb vbnb 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
CWPB vbpb 0 20f
CWNB vbnb 0 20f

* Output currents: a unit sink at VBN and a unit source at VBP, each through an ammeter to half
* the supply.
XONA ona vbna 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XOPA opa vbpa vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XONB onb vbnb 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XOPB opb vbpb vddb vddb sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
EHA hma 0 vdda 0 0.5
EHB hmb 0 vddb 0 0.5
VNA hma ona 0
VPA opa hma 0
VNB hmb onb 0
VPB opb hmb 0

* Start-up branch replicas (XMS: nfet_01v8_lvt W=1 L=1, drain VPC, gate X, source VSS;
* XMXP: pfet_01v8 W=0.42 L=1, source VDD, gate VBN, drain X), on copy A's nets
EGS gs 0 xa.x 0 1
EDS ds 0 xa.vpc 0 1
VSU ds dsu 0
XMSR dsu gs 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
EXN xg 0 vbna 0 1
EXX xx 0 xa.x 0 1
VSX xxd xx 0
XMXPR xxd xg vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

.control
tran 1u 2000u
let errn = abs(i(vna)/i(vnb) - 1)
let errp = abs(i(vpa)/i(vpb) - 1)
let badn = errn gt 0.01
let badp = errp gt 0.01
let settle_n_us = vecmax(time*badn)*1e6
let settle_p_us = vecmax(time*badp)*1e6
let settle_us = settle_n_us
if settle_p_us > settle_n_us
  let settle_us = settle_p_us
end
let last = length(time) - 1
let startup_na = (i(vsu)[last] + i(vsx)[last])*1e9
let iout_na = i(vnb)[last]*1e9
* R9: a steady copy that never started (unit current under 1 nA; a running bias gives 3.3 to
* 9.4 nA over the corners) is no reference, so the run reads its full length.
if iout_na < 1
  let settle_us = 2000
end
print settle_us startup_na iout_na settle_n_us settle_p_us
.endc
.end
