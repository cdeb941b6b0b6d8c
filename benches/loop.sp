* loop: V-to-I loop gain and phase margin at codes 0 and 255 of both ranges, by double injection

* the top: R and RS lengths
.include circuits/wento_osc.spice

* supplies
VDD vdd 0 {vdd}
VREF0 vref0 0 {vref}
RREF vref0 vref 10k  $ the patch's source

* loop as at the top
* the probe sits between the op-amp's output (vo) and the DAC gate line (vg)
XBIAS vdd 0 vbp vbn wento_bias
XAMP vdd 0 vr vref vo vrp vbp vbn wento_opamp
VPRB vo vg dc 0 ac 0  $ voltage injection, set in .control
IPRB 0 vg dc 0 ac 0  $ current injection into vg, set in .control
XDAC vdd 0 vg vrp iout t0 t1 t2 t3 t4 t5 t6 t7 range wento_dac
XRS vrp vr 0 sky130_fd_pr__res_xhigh_po w=0.35 l={wento_rs_l}
XR vr 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={wento_r_l}
VIOUT iout 0 0.15  $ mid-ramp

* code select
* csel 0: code 0; csel 1: code 255
VCSEL csel 0 0
ET0 t0s 0 csel 0 {vdig}
ET1 t1s 0 csel 0 {vdig}
ET2 t2s 0 csel 0 {vdig}
ET3 t3s 0 csel 0 {vdig}
ET4 t4s 0 csel 0 {vdig}
ET5 t5s 0 csel 0 {vdig}
ET6 t6s 0 csel 0 {vdig}
ET7 t7s 0 csel 0 {vdig}
RT0 t0s t0 1k  $ the register's output
RT1 t1s t1 1k
RT2 t2s t2 1k
RT3 t3s t3 1k
RT4 t4s t4 1k
RT5 t5s t5 1k
RT6 t6s t6 1k
RT7 t7s t7 1k

* range select
* rsel 0: RANGE 0; rsel 1: RANGE 1
VRSEL rsel 0 0
ERANGE ranges 0 rsel 0 {vdig}
RRANGE ranges range 1k  $ the register's output

.control
* codes 0 and 255 in each range
foreach rng 0 1
alter vrsel dc = $rng
foreach sel 0 1
  alter vcsel dc = $sel
* voltage injection, and the operating point
  alter @vprb[acmag] = 1
  alter @iprb[acmag] = 0
  op
  let vre = (v(vr) - v(vref))*1000
  let iout = i(viout)*1e9
  set pop = $curplot
  ac dec 20 1e-4 1e7
  let tv = -v(vo)/v(vg)
  let a0 = db(abs(v(vo)[0]/(v(vr)[0] - v(vref)[0])))
  let amp = db(abs(v(vr)[0]/v(vg)[0]))
  set pv = $curplot
* current injection
  alter @vprb[acmag] = 0
  alter @iprb[acmag] = 1
  ac dec 20 1e-4 1e7
  let ti = -i(vprb)/(1 + i(vprb))
* loop gain T
  let tv = {$pv}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  let mag = abs(t)
  let ph = cph(t)*180/pi
  let n = length(mag)
* unity-gain crossing
* none, or positive feedback: pm -180, gain -100
  let g = db(mag[0])
  let pm = -180
  let fu = 0
  if real(t[0]) > 0
    let m = 0
    let done = 0
    while m < n - 1
      if done = 0
        if mag[m] >= 1
          if mag[m+1] < 1
            let fr = ln(mag[m])/(ln(mag[m]) - ln(mag[m+1]))
            let pm = 180 + ph[m] + fr*(ph[m+1] - ph[m])
            let fu = real(frequency[m])*exp(fr*ln(real(frequency[m+1])/real(frequency[m])))
            let done = 1
          end
        end
      end
      let m = m + 1
    end
    if done = 0
      let g = -100
    end
  else
    let g = -100
  end
* keep this setting's plot
  let vre = {$pop}.vre
  let iout = {$pop}.iout
  let a0 = {$pv}.a0
  let amp = {$pv}.amp
  if $rng = 0
    if $sel = 0
      set pa = $curplot
    else
      set pb = $curplot
    end
  else
    if $sel = 0
      set pc = $curplot
    else
      set pd = $curplot
    end
  end
end
end

* each setting's figures
* r0c0: RANGE 0 code 0, and so on
let gain_r0c0_db = {$pa}.g
let pm_r0c0_deg = {$pa}.pm
let ugf_r0c0_hz = {$pa}.fu
let vre_r0c0_mv = {$pa}.vre
let iout_r0c0_na = {$pa}.iout
let gain_r0c255_db = {$pb}.g
let pm_r0c255_deg = {$pb}.pm
let ugf_r0c255_hz = {$pb}.fu
let vre_r0c255_mv = {$pb}.vre
let iout_r0c255_na = {$pb}.iout
let gain_r1c0_db = {$pc}.g
let pm_r1c0_deg = {$pc}.pm
let ugf_r1c0_hz = {$pc}.fu
let vre_r1c0_mv = {$pc}.vre
let iout_r1c0_na = {$pc}.iout
let gain_r1c255_db = {$pd}.g
let pm_r1c255_deg = {$pd}.pm
let ugf_r1c255_hz = {$pd}.fu
let vre_r1c255_mv = {$pd}.vre
let iout_r1c255_na = {$pd}.iout
let amp_a0_db = {$pc}.a0
let mp_gain_db = {$pc}.amp

* the worst of the four
let gain_db = gain_r0c0_db
let pm_deg = pm_r0c0_deg
let vr_error_mv = vre_r0c0_mv
if gain_r0c255_db < gain_db
  let gain_db = gain_r0c255_db
end
if pm_r0c255_deg < pm_deg
  let pm_deg = pm_r0c255_deg
end
if abs(vre_r0c255_mv) > abs(vr_error_mv)
  let vr_error_mv = vre_r0c255_mv
end
if gain_r1c0_db < gain_db
  let gain_db = gain_r1c0_db
end
if pm_r1c0_deg < pm_deg
  let pm_deg = pm_r1c0_deg
end
if abs(vre_r1c0_mv) > abs(vr_error_mv)
  let vr_error_mv = vre_r1c0_mv
end
if gain_r1c255_db < gain_db
  let gain_db = gain_r1c255_db
end
if pm_r1c255_deg < pm_deg
  let pm_deg = pm_r1c255_deg
end
if abs(vre_r1c255_mv) > abs(vr_error_mv)
  let vr_error_mv = vre_r1c255_mv
end
if pm_deg = -180
  let gain_db = -100
end
print gain_db pm_deg vr_error_mv
print gain_r0c0_db pm_r0c0_deg ugf_r0c0_hz vre_r0c0_mv iout_r0c0_na
print gain_r0c255_db pm_r0c255_deg ugf_r0c255_hz vre_r0c255_mv iout_r0c255_na
print gain_r1c0_db pm_r1c0_deg ugf_r1c0_hz vre_r1c0_mv iout_r1c0_na
print gain_r1c255_db pm_r1c255_deg ugf_r1c255_hz vre_r1c255_mv iout_r1c255_na
print amp_a0_db mp_gain_db
.endc
.end
