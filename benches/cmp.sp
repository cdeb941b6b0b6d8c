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

* ramp: iramp into a kit 2 pF MIM from v0 (39 nA: 19.5 mV/us, the typical DAC current);
* VIN holds INP at VREF through RSW for op and ac, and RSW opens for the transients
.param iramp=39n v0=0.1 rsw=1
IR vddx inp {iramp}
XC inp 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
VIN vin 0 dc {vref} ac 1
RSW vin inp {rsw}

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

* step 3: the real ramp (19.5 mV/us) from 0.1 V: delay from VREF to OUT at VDD/2, and the
* supply current below VREF (1-7 us) and through the crossing and the high output (8-20 us)
alterparam rsw=1e15
reset
tran 5n 20u
let tx = -1e30
let to = -1e30
let iq = -1e30
let iqt = -1e30
meas tran tx when v(inp)=v(vref) cross=1
meas tran to when v(out)=0.5*v(vddc) cross=1
meas tran iq avg i(VDDC) from=1u to=7u
meas tran iqt avg i(VDDC) from=8u to=20u
foreach m tx to iq iqt
  let chk = $m
  if chk < -1e29
    echo "ERROR: measure $m failed (step 3)"
    set bad = 1
  end
end
if $bad = 0
  let td_us = (to - tx)*1e6
  let iq_na = -iq*1e9
  let iq_trip_na = -iqt*1e9
  echo "td_us = $&td_us"
  echo "iq_na = $&iq_na"
  echo "iq_trip_na = $&iq_trip_na"
end

* step 4: offset on a slow ramp, 1 nA into 2 pF (0.5 mV/us: t_d of about 0.5 us adds 0.25 mV),
* from VREF - 50 mV; INP at OUT's rising edge minus INN
alterparam iramp=1n
alterparam v0=0.25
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
