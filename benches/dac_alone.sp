* dac_alone: the drawn DAC in its V-to-I loop at DC, IOUT at mid-ramp (0.15 V), 256 codes in each range
* The loop is benches/dac.sp's: bias, op-amp, RS and R from the schematic (not cells of this
* configuration, so included here), VREF through 10 kohm, trim bits and RANGE from {vdig} through
* 1 kohm. The code is one swept control voltage decoded by bench sources, RANGE a second one.
* Prints step_max_pct = max over both ranges and all 255 steps of |I(n+1)/I(n) - 1| * 100, and per
* range r0/r1: step_max, its lower code, i0_na, i128_na, i255_na, span_down = (1 - I0/I128) * 100,
* span_up = (I255/I128 - 1) * 100; k_range = I(code 128, RANGE 0) / I(code 128, RANGE 1).

.include circuits/wento_osc.spice
.include circuits/wento_bias.spice
.include circuits/wento_opamp.spice
.options reltol=1e-5 abstol=1e-15 vntol=1e-9
VDD vdd 0 {vdd}
VREF0 vref0 0 {vref}
RREF vref0 vref 10k
XBIAS vdd 0 vbp vbn wento_bias
XAMP vdd 0 vr vref vg vrp vbp vbn wento_opamp
XDAC vdd 0 vg vrp iout t0 t1 t2 t3 t4 t5 t6 t7 range wento_dac
XRS vrp vr 0 sky130_fd_pr__res_xhigh_po w=0.35 l={wento_rs_l}
XR vr 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={wento_r_l}
VIOUT iout 0 0.15

* code and range decoders
VCODE cv 0 0
VRSEL rsel 0 0
BT0 t0s 0 V = {vdig}*(floor((v(cv)+0.5)/1)-2*floor((v(cv)+0.5)/2))
BT1 t1s 0 V = {vdig}*(floor((v(cv)+0.5)/2)-2*floor((v(cv)+0.5)/4))
BT2 t2s 0 V = {vdig}*(floor((v(cv)+0.5)/4)-2*floor((v(cv)+0.5)/8))
BT3 t3s 0 V = {vdig}*(floor((v(cv)+0.5)/8)-2*floor((v(cv)+0.5)/16))
BT4 t4s 0 V = {vdig}*(floor((v(cv)+0.5)/16)-2*floor((v(cv)+0.5)/32))
BT5 t5s 0 V = {vdig}*(floor((v(cv)+0.5)/32)-2*floor((v(cv)+0.5)/64))
BT6 t6s 0 V = {vdig}*(floor((v(cv)+0.5)/64)-2*floor((v(cv)+0.5)/128))
BT7 t7s 0 V = {vdig}*(floor((v(cv)+0.5)/128)-2*floor((v(cv)+0.5)/256))
BRG rgs 0 V = {vdig}*v(rsel)
RT0 t0s t0 1k
RT1 t1s t1 1k
RT2 t2s t2 1k
RT3 t3s t3 1k
RT4 t4s t4 1k
RT5 t5s t5 1k
RT6 t6s t6 1k
RT7 t7s t7 1k
RRG rgs range 1k

.control
dc vcode 0 255 1
let idac = i(viout)
let st = abs(idac[1,255]/idac[0,254] - 1)*100
let smax = vecmax(st)
let scode = 0
let k = 0
while k < 255
  if st[k] = smax
    let scode = k
  end
  let k = k + 1
end
let r0_step_max_pct = smax
let r0_step_max_code = scode
let r0_i0_na = idac[0]*1e9
let r0_i128_na = idac[128]*1e9
let r0_i255_na = idac[255]*1e9
let r0_span_down_pct = (1 - idac[0]/idac[128])*100
let r0_span_up_pct = (idac[255]/idac[128] - 1)*100
print r0_step_max_pct r0_step_max_code r0_i0_na r0_i128_na r0_i255_na r0_span_down_pct r0_span_up_pct
alter vrsel dc = 1
dc vcode 0 255 1
let idac = i(viout)
let st = abs(idac[1,255]/idac[0,254] - 1)*100
let smax = vecmax(st)
let scode = 0
let k = 0
while k < 255
  if st[k] = smax
    let scode = k
  end
  let k = k + 1
end
let r1_step_max_pct = smax
let r1_step_max_code = scode
let r1_i0_na = idac[0]*1e9
let r1_i128_na = idac[128]*1e9
let r1_i255_na = idac[255]*1e9
let r1_span_down_pct = (1 - idac[0]/idac[128])*100
let r1_span_up_pct = (idac[255]/idac[128] - 1)*100
print r1_step_max_pct r1_step_max_code r1_i0_na r1_i128_na r1_i255_na r1_span_down_pct r1_span_up_pct
let step_max_pct = r1_step_max_pct
if dc1.r0_step_max_pct > r1_step_max_pct
  let step_max_pct = dc1.r0_step_max_pct
end
let k_range = dc1.r0_i128_na/r1_i128_na
print step_max_pct k_range
.endc
.end
