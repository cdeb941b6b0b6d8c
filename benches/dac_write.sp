* dac_write: V-to-I loop and DAC in a transient, settings written as the trim register drives them

* the top: R and RS lengths
.include circuits/wento_osc.spice

* solver tolerances
* A write is judged to 2e-5 of a current of 25 to 70 nA (0.5 pA): abstol sits three decades
* under that, and the held setting before the first write checks the transient against its op.
* Gear, because trapezoidal integration rings in the held source's current (+-20 % on alternate
* steps after a write) while every node voltage stands still.
.options reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-18 method=gear

* loop as at the top
VDD vdd 0 {vdd}
VREF0 vref0 0 {vref}
RREF vref0 vref 10k  $ the patch's source
XBIAS vdd 0 vbp vbn wento_bias
XAMP vdd 0 vr vref vg vrp vbp vbn wento_opamp
XDAC vdd 0 vg vrp iout t0 t1 t2 t3 t4 t5 t6 t7 range wento_dac
XRS vrp vr 0 sky130_fd_pr__res_xhigh_po w=0.35 l={wento_rs_l}
XR vr 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={wento_r_l}
VIOUT iout 0 0.15  $ mid-ramp

* written settings, 5 ns edges
* 0 R0, then at 1.0 ms 255, 3.1 ms 0, 5.2 ms 128, 7.3 ms 127, 9.4 ms 128,
* 11.5 ms RANGE 1, 13.6 ms RANGE 0; each write is read 2 ms later
* low6 carries bits 0 to 6, high7 bit 7; each is 0 or 1, scaled to the register's rail
.param tr = 5n
VLOW low6 0 dc 0 pwl(0 0 1m 0 {1m+tr} 1 3.1m 1 {3.1m+tr} 0 7.3m 0 {7.3m+tr} 1 9.4m 1 {9.4m+tr} 0)
VHIGH high7 0 dc 0 pwl(0 0 1m 0 {1m+tr} 1 3.1m 1 {3.1m+tr} 0 5.2m 0 {5.2m+tr} 1 7.3m 1 {7.3m+tr} 0 9.4m 0 {9.4m+tr} 1)
VRSEL rsel 0 dc 0 pwl(0 0 11.5m 0 {11.5m+tr} 1 13.6m 1 {13.6m+tr} 0)
ELOW lows 0 low6 0 {vdig}
EHIGH highs 0 high7 0 {vdig}
ERANGE ranges 0 rsel 0 {vdig}
RT0 lows t0 1k  $ the register's output
RT1 lows t1 1k
RT2 lows t2 1k
RT3 lows t3 1k
RT4 lows t4 1k
RT5 lows t5 1k
RT6 lows t6 1k
RT7 highs t7 1k
RRANGE ranges range 1k

.control
save i(viout) v(vr) v(vref)

* each setting's DC value
alter vlow dc = 0
alter vhigh dc = 0
alter vrsel dc = 0
op
set pc0 = $curplot
alter vlow dc = 1
alter vhigh dc = 1
op
set pc255 = $curplot
alter vlow dc = 0
op
set pc128 = $curplot
alter vrsel dc = 1
op
set pc128r1 = $curplot
alter vrsel dc = 0
alter vlow dc = 1
alter vhigh dc = 0
op
set pc127 = $curplot
alter vlow dc = 0

* the writes in one transient
tran 1u 15.6m
let iw = i(viout)
let idc = vector(8)
let wt = vector(8)
let idc[0] = {$pc0}.viout#branch
let idc[1] = {$pc255}.viout#branch
let idc[2] = {$pc0}.viout#branch
let idc[3] = {$pc128}.viout#branch
let idc[4] = {$pc127}.viout#branch
let idc[5] = {$pc128}.viout#branch
let idc[6] = {$pc128r1}.viout#branch
let idc[7] = {$pc128}.viout#branch
let wt[1] = 1m
let wt[2] = 3.1m
let wt[3] = 5.2m
let wt[4] = 7.3m
let wt[5] = 9.4m
let wt[6] = 11.5m
let wt[7] = 13.6m

* an op that missed (res_xhigh_po can settle volts off) voids the run; VR sits within the op-amp's offset
let vre = abs({$pc0}.vr - {$pc0}.vref) + abs({$pc128r1}.vr - {$pc128r1}.vref)
if vre > 50e-3
  echo "error: an op's VR misses VREF by $&vre V"
  quit 1
end

* error 2 ms after each write against the new setting's DC value, and the time it stays within 0.02 %
* write 0 is the op setting held to 1 ms, a check on the solver
let err = vector(8)
let settle = vector(8)
let k = 0
while k < 8
  let tw = wt[k]
  let tm = tw + 2m
  if k = 0
    let tm = 1m - 1u
  end
  let iout_read_a = -1
  meas tran iout_read_a find iw at=$&tm
  if iout_read_a < 0
    echo "error: no current read at $&tm s"
    quit 1
  end
  let err[k] = (iout_read_a/idc[k] - 1)*100
  let over = (abs(iw/idc[k] - 1)*100 gt 0.02)*(time gt tw)*(time le tm)
  let settle[k] = vecmax(over*(time - tw))
  let k = k + 1
end

let hold_error_pct = err[0]
let w0_255_error_pct = err[1]
let w255_0_error_pct = err[2]
let w0_128_error_pct = err[3]
let w128_127_error_pct = err[4]
let w127_128_error_pct = err[5]
let wr0_1_error_pct = err[6]
let wr1_0_error_pct = err[7]
let error_max_pct = vecmax(abs(err))
let settle_max_us = vecmax(settle)*1e6
let i0_r0_na = idc[0]*1e9
let i128_r1_na = idc[6]*1e9
print hold_error_pct w0_255_error_pct w255_0_error_pct w0_128_error_pct w128_127_error_pct
print w127_128_error_pct wr0_1_error_pct wr1_0_error_pct error_max_pct settle_max_us i0_r0_na i128_r1_na
.endc
.end
