* dac_alone: the drawn DAC array in its V-to-I loop at DC, IOUT held at mid-ramp, every code of both ranges
.include circuits/wento_osc.spice
.include circuits/wento_bias.spice
.include circuits/wento_opamp.spice
.options reltol=1e-5 abstol=1e-15 vntol=1e-9

* loop as at the top
VDD vdd 0 {vdd}
VREF0 vref0 0 {vref}
RREF vref0 vref 10k
XBIAS vdd 0 vbp vbn wento_bias
XAMP vdd 0 vr vref vg vrp vbp vbn wento_opamp
XDAC vdd 0 vg vrp iout t0 t1 t2 t3 t4 t5 t6 t7 range wento_dac
XRS vrp vr 0 sky130_fd_pr__res_xhigh_po w=0.35 l={wento_rs_l}
XR vr 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={wento_r_l}
VIOUT iout 0 0.15

* code decoder, swept as one control voltage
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

* range bit, from the register's rail
VRSEL rsel 0 0
ERANGE ranges 0 rsel 0 {vdig}
RRANGE ranges range 1k

.control
* step 1: sweep every code in each range
foreach sel 0 1
  alter vrsel dc = $sel
  dc vcode 0 255 1
  let idac = i(viout)
  let st = abs(idac[1,255]/idac[0,254] - 1)*100
  let smax = vecmax(st)
  let scode = -1
  let k = 0
  while k < 255
    if st[k] = smax
      let scode = k
    end
    let k = k + 1
  end
  let i0 = idac[0]*1e9
  let i128 = idac[128]*1e9
  let i255 = idac[255]*1e9
  let sdown = (1 - idac[0]/idac[128])*100
  let sup = (idac[255]/idac[128] - 1)*100
  if $sel = 0
    set p0 = $curplot
  else
    set p1 = $curplot
  end
end

* step 2: each range's figures
let step_max_r0_pct = {$p0}.smax
let step_code_r0 = {$p0}.scode
let span_down_r0_pct = {$p0}.sdown
let span_up_r0_pct = {$p0}.sup
let i0_r0_na = {$p0}.i0
let i128_r0_na = {$p0}.i128
let i255_r0_na = {$p0}.i255
let step_max_r1_pct = {$p1}.smax
let step_code_r1 = {$p1}.scode
let span_down_r1_pct = {$p1}.sdown
let span_up_r1_pct = {$p1}.sup
let i0_r1_na = {$p1}.i0
let i128_r1_na = {$p1}.i128
let i255_r1_na = {$p1}.i255
let range_ratio = {$p0}.i128/{$p1}.i128
let overlap_pct = ({$p1}.i255/{$p0}.i0 - 1)*100

* step 3: the worse range
let step_max_pct = step_max_r0_pct
if step_max_r1_pct > step_max_pct
  let step_max_pct = step_max_r1_pct
end
let span_down_pct = span_down_r0_pct
if span_down_r1_pct < span_down_pct
  let span_down_pct = span_down_r1_pct
end
let span_up_pct = span_up_r0_pct
if span_up_r1_pct < span_up_pct
  let span_up_pct = span_up_r1_pct
end
print step_max_pct span_down_pct span_up_pct range_ratio overlap_pct
print step_max_r0_pct step_code_r0 span_down_r0_pct span_up_r0_pct i0_r0_na i128_r0_na i255_r0_na
print step_max_r1_pct step_code_r1 span_down_r1_pct span_up_r1_pct i0_r1_na i128_r1_na i255_r1_na
.endc
.end
