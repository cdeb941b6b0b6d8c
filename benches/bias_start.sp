* bias_start: beta multiplier started by a 100 us supply ramp, settling against a steady copy

* supplies
VA vdda 0 PWL(0 0 100u {vdd})  $ copy A: ramped, every node from 0 V
VB vddb 0 {vdd}  $ copy B: steady, the running state

* devices under test
XA vdda 0 vbpa vbna wento_bias
XB vddb 0 vbpb vbnb wento_bias

* bias loads, copy A
* as in the circuit; drains at the far rail, so they draw from the supply
XLPA 0 vbpa vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=13  $ the op-amp's 13
XLNA vdda vbna 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=26  $ two comparators, 13 each
XLRA vdda vbna 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ op-amp replica feed
CWPA vbpa 0 20f  $ wire
CWNA vbna 0 20f  $ wire

* bias loads, copy B
XLPB 0 vbpb vddb vddb sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=13
XLNB vddb vbnb 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=26
XLRB vddb vbnb 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
CWPB vbpb 0 20f
CWNB vbnb 0 20f

* output current probes
* a unit sink at VBN and a unit source at VBP, each to half the supply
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

* start-up branch replicas
* XMS and XMXP of wento_bias on copy A's nets; keep in step with the cell
EGS gs 0 xa.x 0 1
EDS ds 0 xa.vpc 0 1
VSU ds dsu 0
XMSR dsu gs 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ as XMS
EXN xg 0 vbna 0 1
EXX xx 0 xa.x 0 1
VSX xxd xx 0
XMXPR xxd xg vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ as XMXP

.control
* transient
tran 1u 2000u
* settling: last time outside 1 % of the steady copy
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
* currents at the end
let last = length(time) - 1
let startup_na = (i(vsu)[last] + i(vsx)[last])*1e9
let iout_na = i(vnb)[last]*1e9
* a steady copy that never started
* under 1 nA is no reference: the run reads its full length
if iout_na < 1
  let settle_us = 2000
end
print settle_us startup_na iout_na settle_n_us settle_p_us
.endc
.end
