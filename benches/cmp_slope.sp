* cmp_slope: whole oscillator at each corner's trimmed setting, comparator delay at the ramp's own slope
.include circuits/wento_osc.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies
VDD  vdd  0 {vdd}
VDDD vddd 0 {vdig}
VREF vrefs 0 {vref}
RREF vrefs vref 10k  $ the patch's source

* trim setting
* The setting each corner trims to, picked by the corner's supply (0.55 V ss_cold, 0.6 V tt, 0.65 V
* ff_hot): RANGE 0 code 143, RANGE 0 code 28, RANGE 1 code 69. A few codes off move the slope at
* VREF by under 1 % a code.
.param code = {vdd < 0.575 ? 143 : (vdd > 0.625 ? 69 : 28)}
.param rng = {vdd > 0.625 ? 1 : 0}
.param b0 = {floor(code/1) - 2*floor(code/2)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b3 = {floor(code/8) - 2*floor(code/16)}
.param b4 = {floor(code/16) - 2*floor(code/32)}
.param b5 = {floor(code/32) - 2*floor(code/64)}
.param b6 = {floor(code/64) - 2*floor(code/128)}
.param b7 = {floor(code/128) - 2*floor(code/256)}
VT0 s0 0 {b0*vdig}
VT1 s1 0 {b1*vdig}
VT2 s2 0 {b2*vdig}
VT3 s3 0 {b3*vdig}
VT4 s4 0 {b4*vdig}
VT5 s5 0 {b5*vdig}
VT6 s6 0 {b6*vdig}
VT7 s7 0 {b7*vdig}
VRANGE sr 0 {rng*vdig}
RT0 s0 t0 1k  $ the register's output
RT1 s1 t1 1k
RT2 s2 t2 1k
RT3 s3 t3 1k
RT4 s4 t4 1k
RT5 s5 t5 1k
RT6 s6 t6 1k
RT7 s7 t7 1k
RRANGE sr range 1k
VCODE kcode 0 {code}  $ the setting, echoed
VRNG krng 0 {rng}

* device under test
Xdut vdd 0 vref t0 t1 t2 t3 t4 t5 t6 t7 range clk vddd wento_osc

* CLK load
CL clk 0 20f  $ wire
Xload clk 0 0 vdd vdd clkb sky130_fd_sc_hd__inv_1  $ one kit inverter on VDD

* stated start
* latch Q high (ramp A charging), both ramps empty, as in the trim runs
.ic v(xdut.xlatch.q)={vdd} v(xdut.xlatch.qb)=0 v(xdut.ca)=0 v(xdut.cb)=0
.tran 0.1u 140u 0 0.1u
.save v(kcode) v(krng) v(vdd) v(vddd) v(vrefs) v(vref) i(VDD) i(VDDD) i(VREF) v(xdut.ca) v(xdut.cb) v(xdut.cmpa) v(xdut.cmpb)

.control
run
set bad = 0
let thr = v(vdd)[0]/2

* crossings
* ramp A's and ramp B's fourth crossing of VREF (three cycles discarded), then each comparator's
* output through VDD/2
let ta = -1e30
let oa = -1e30
let tb = -1e30
let ob = -1e30
let va1 = -1e30
let va2 = -1e30
let t2 = -1e30
let qdd = -1e30
let qddd = -1e30
let qref = -1e30
meas tran t2 when v(xdut.ca)=v(vref) rise=2
meas tran ta when v(xdut.ca)=v(vref) rise=4
meas tran tb when v(xdut.cb)=v(vref) rise=4
if ta > 0
  meas tran oa when v(xdut.cmpa)=$&thr rise=1 td=$&ta
  let ta1 = ta - 0.5u
  let ta2 = ta
  meas tran va1 find v(xdut.ca) at=$&ta1
  meas tran va2 find v(xdut.ca) at=$&ta2
end
if t2 > 0
  meas tran qdd integ i(VDD) from=$&t2 to=$&ta
  meas tran qddd integ i(VDDD) from=$&t2 to=$&ta
  meas tran qref integ i(VREF) from=$&t2 to=$&ta
end
if tb > 0
  meas tran ob when v(xdut.cmpb)=$&thr rise=1 td=$&tb
end
foreach m t2 ta oa tb ob va1 va2 qdd qddd qref
  let chk = $m
  if chk < -1e29
    echo "ERROR: measure $m failed"
    set bad = 1
  end
end
if $bad = 1
  quit 1
end

* ramp A's slope over the 0.5 us before the crossing (after it the latch starts the discharge);
* delays to each output at VDD/2
let slope_mv_us = (va2 - va1)*2e3
let td_us = (oa - ta)*1e6
let td_b_us = (ob - tb)*1e6
let code = v(kcode)[0]
let range = v(krng)[0]
echo "code = $&code"
echo "range = $&range"
echo "slope_mv_us = $&slope_mv_us"
echo "td_us = $&td_us"
echo "td_b_us = $&td_b_us"

* mean power of every supply over the two periods before the crossing, at this setting and corner
* (a source's current flows into its + node: drawn charge reads negative)
let span = ta - t2
let power_nw = -(qdd*v(vdd)[0] + qddd*v(vddd)[0] + qref*v(vrefs)[0])/span*1e9
let f_khz = 2/span/1e3
echo "power_nw = $&power_nw"
echo "f_khz = $&f_khz"
quit 0
.endc
.end
