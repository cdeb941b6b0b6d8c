* dac: V-to-I loop + DAC at DC, IOUT held at mid-ramp (0.15 V), all 256 codes
* The whole loop as at the top: bias, op-amp, DAC, RS and R; VREF through 10 kohm. The trim bits
* come from {vdig} through 1 kohm (the register's output); here their levels follow one swept
* control voltage (code = 0 .. 255, a .dc sweep, each point starting from the last), decoded by
* bench sources: bit k = {vdig} * (floor((code + 0.5)/2^k) mod 2). DC has no edges.
* Tolerances are tightened (reltol 1e-5) because a 0.3 % step must be resolved to well under
* 0.01 %; at the default reltol = 1e-3 the steps read up to 0.01 % wrong.
* Prints step_max_pct = max over the 255 steps of |I(n+1)/I(n) - 1| * 100 (step_max_code = the
* lower code n of that step), i0_na, i116_na, i128_na, i255_na, span_down_pct =
* (1 - I0/I128)*100, span_up_pct = (I255/I128 - 1)*100.
* Note: ngspice's gmin (1e-12 S across every junction) puts about 0.3 nA of junction "leakage"
* from the units' n-wells into IOUT at 0.15 V (1 % of I0); real junction leakage is far less.

* RS and R take their lengths from the top (wento_r_l, wento_rs_l), so they match the circuit.
.include circuits/wento_osc.spice
.options reltol=1e-5 abstol=1e-15 vntol=1e-9
VDD vdd 0 {vdd}
VREF0 vref0 0 {vref}
RREF vref0 vref 10k
XBIAS vdd 0 vbp vbn wento_bias
XAMP vdd 0 vr vref vg vrp vbp vbn wento_opamp
XDAC vdd 0 vg vrp iout t0 t1 t2 t3 t4 t5 t6 t7 wento_dac
XRS vrp vr 0 sky130_fd_pr__res_xhigh_po w=0.35 l={wento_rs_l}
XR vr 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={wento_r_l}
VIOUT iout 0 0.15
VCODE cv 0 0
BT0 t0s 0 V = {vdig}*(floor((v(cv)+0.5)/1)-2*floor((v(cv)+0.5)/2))
BT1 t1s 0 V = {vdig}*(floor((v(cv)+0.5)/2)-2*floor((v(cv)+0.5)/4))
BT2 t2s 0 V = {vdig}*(floor((v(cv)+0.5)/4)-2*floor((v(cv)+0.5)/8))
BT3 t3s 0 V = {vdig}*(floor((v(cv)+0.5)/8)-2*floor((v(cv)+0.5)/16))
BT4 t4s 0 V = {vdig}*(floor((v(cv)+0.5)/16)-2*floor((v(cv)+0.5)/32))
BT5 t5s 0 V = {vdig}*(floor((v(cv)+0.5)/32)-2*floor((v(cv)+0.5)/64))
BT6 t6s 0 V = {vdig}*(floor((v(cv)+0.5)/64)-2*floor((v(cv)+0.5)/128))
BT7 t7s 0 V = {vdig}*(floor((v(cv)+0.5)/128)-2*floor((v(cv)+0.5)/256))
RT0 t0s t0 1k
RT1 t1s t1 1k
RT2 t2s t2 1k
RT3 t3s t3 1k
RT4 t4s t4 1k
RT5 t5s t5 1k
RT6 t6s t6 1k
RT7 t7s t7 1k

.control
dc vcode 0 255 1
let idac = i(viout)
let st = abs(idac[1,255]/idac[0,254] - 1)*100
let step_max_pct = vecmax(st)
let step_max_code = 0
let k = 0
while k < 255
  if st[k] = step_max_pct
    let step_max_code = k
  end
  let k = k + 1
end
let i0_na = idac[0]*1e9
let i116_na = idac[116]*1e9
let i128_na = idac[128]*1e9
let i255_na = idac[255]*1e9
let span_down_pct = (1 - idac[0]/idac[128])*100
let span_up_pct = (idac[255]/idac[128] - 1)*100
print step_max_pct step_max_code i0_na i116_na i128_na i255_na span_down_pct span_up_pct
.endc
.end
