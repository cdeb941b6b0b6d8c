* cmp bench: one wento_cmp on a 2 pF ramp, INN at VREF through 10 kohm, OUT loaded by the latch
.include circuits/wento_cmp.spice
.include circuits/wento_ramp.spice
.include circuits/wento_latch.spice

* supplies: VDDC feeds the comparator alone; VDDX the bias, the latch and its switches
VDDC vddc 0 {vdd}
VDDX vddx 0 {vdd}
VREF vref0 0 {vref}
RREF vref0 vref 10k
XBIAS vddx 0 vbp vbn wento_bias

* ramp
* iramp into a kit 2 pF MIM, held at 0 until thold by a kit switch like the ramp block's discharge
* device; VIN holds INP at VREF through RSW for op and ac, and RSW opens for the transients
.param iramp=20n v0=0 rsw=1 thold=20u vhold={vdd}
IR vddx inp {iramp}
XC inp 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
VIN vin 0 dc {vref} ac 1
RSW vin inp {rsw}
VHOLD hold 0 pwl(0 {vhold} {thold} {vhold} {thold+10n} 0)
XHOLD inp hold 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.42 as=0.29 ad=0.29 ps=2.58 pd=2.58

* device under test and its load: the CMPA input of the latch (CMPB low), whose switches
* sit on a ramp pair held by the latch, and 20 fF on CLK
XU vddc 0 inp vref out vbn wento_cmp
Xlatch vddx 0 out 0 sa da sb db clk wento_latch
Xramp  vddx 0 iox cax cbx sa da sb db wento_ramp
RIOX iox 0 10meg
CCLK clk 0 20f

.ic v(inp)={v0} v(xlatch.q)={vdd} v(xlatch.qb)=0

.control
set bad = 0

* step 1: first-stage operating point, INP = INN = VREF
op
let s1_mv = v(xu.s1)*1e3
echo "stage1_out_mv = $&s1_mv"

* step 2: first-stage low-frequency gain, INP to S1, at that operating point
ac dec 5 0.1 1e6
let g = db(v(xu.s1)/v(inp))
let stage1_gain_db = g[0]
echo "stage1_gain_db = $&stage1_gain_db"

* step 3: the ramp held at 0 (0-20 us), then released at 20 nA (~10 mV/us) through VREF.
* Currents are read over 10-20 us, held, and over the ramp's 0.1-0.2 V, rising; the junction
* voltages over the whole run from 10 us
alterparam rsw=1e15
reset
tran 5n 60u
let tlo = -1e30
let thi = -1e30
let tx = -1e30
let ih = -1e30
let ir = -1e30
let rh = -1e30
let rr = -1e30
let fs = -1e30
let fd = -1e30
let fn = -1e30
let fw = -1e30
meas tran tlo when v(inp)=0.1 cross=1
meas tran thi when v(inp)=0.2 cross=1
meas tran tx when v(inp)=v(vref) cross=1
meas tran ih avg i(VDDC) from=10u to=20u
meas tran rh avg i(VREF) from=10u to=20u
if tlo > 20u
  meas tran ir avg i(VDDC) from=$&tlo to=$&thi
  meas tran rr avg i(VREF) from=$&tlo to=$&thi
end

* forward bias of each p-well junction: sources (T), drains (D, S1) and the deep n-well (VDD)
let pw_t = v(xu.pw) - v(xu.t)
let pw_d = v(xu.pw) - v(xu.d)
let pw_s1 = v(xu.pw) - v(xu.s1)
let pw_dnw = v(xu.pw) - v(vddc)
meas tran fs max pw_t from=10u to=60u
meas tran fd max pw_d from=10u to=60u
meas tran fn max pw_s1 from=10u to=60u
meas tran fw max pw_dnw from=10u to=60u
foreach m tlo thi tx ih rh ir rr fs fd fn fw
  let chk = $m
  if chk < -1e29
    echo "ERROR: measure $m failed (step 3)"
    set bad = 1
  end
end
if $bad = 0
  let idle_na = -ih*1e9
  let idle_ramp_na = -ir*1e9
  let vref_load_held_na = -2*rh*1e9
  let vref_load_ramp_na = -2*rr*1e9
  let vref_load_na = max(vref_load_held_na, vref_load_ramp_na)
  let forward_mv = max(max(fs, fd), max(fn, fw))*1e3
  echo "idle_na = $&idle_na"
  echo "idle_ramp_na = $&idle_ramp_na"
  echo "vref_load_held_na = $&vref_load_held_na"
  echo "vref_load_ramp_na = $&vref_load_ramp_na"
  echo "vref_load_na = $&vref_load_na"
  echo "forward_mv = $&forward_mv"
end

* step 4: offset on a slow ramp, 1 nA into 2 pF (0.5 mV/us: t_d of about 0.5 us adds 0.25 mV),
* from VREF - 50 mV; INP at OUT's rising edge minus INN
alterparam iramp=1n
alterparam v0=0.25
alterparam vhold=0
reset
tran 20n 200u
let tt = -1e30
let vtrip = -1e30
let vinn = -1e30
meas tran tt when v(out)=0.5*v(vddc) cross=1
meas tran vtrip find v(inp) when v(out)=0.5*v(vddc) cross=1
meas tran vinn find v(vref) when v(out)=0.5*v(vddc) cross=1
foreach m tt vtrip vinn
  let chk = $m
  if chk < -1e29
    echo "ERROR: measure $m failed (step 4)"
    set bad = 1
  end
end
if $bad = 0
  let offset_mv = (vtrip - vinn)*1e3
  echo "offset_mv = $&offset_mv"
end

if $bad = 1
  quit 1
end
quit 0
.endc
.end
