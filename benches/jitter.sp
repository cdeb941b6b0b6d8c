* jitter: cycle jitter, an estimate from .noise of the comparators and the V-to-I loop (no periodic noise analysis)

* an estimate
* ngspice has no periodic noise analysis and its devices are silent in transient: every figure is
* from small-signal .noise at operating points (docs/jitter.md). Four disjoint circuits: one
* res_xhigh_po alone, one comparator as in benches/cmp.sp, the V-to-I loop and DAC as in dac.sp,
* and the ramps with both comparators and the latch, whose transient gives the slope at the crossing.

* the top: R and RS lengths
.include circuits/wento_osc.spice

* solver
* .noise runs on Sparse 1.3: KLU breaks .noise (known traps), and signoff's header asks for no KLU
.options sparse

* noise injectors
* res_xhigh_po's body is a behavioural resistor (a B source in ngspice) and makes no thermal noise;
* only its two ~110 ohm heads do. Each injector below is an ordinary resistor RN* shorted by a 0 V
* source, whose short-circuit noise current 4kT/RN is copied by an F source across a res_xhigh_po's
* terminals: no DC or AC change, only the body's missing thermal noise. RN* start at 1e15 ohm
* (silent); the control section sets them to the body's resistance when the check finds the body
* silent. Lengths: R and RS from wento_osc.spice, R_B 1800 um (wento_bias.spice), R_Z 1000 um
* (wento_opamp.spice), all w = 0.35.

* resistor check
* the timing resistor's geometry alone, fed about the timing current (0.3 V across it); RCREF is
* an ordinary resistor set to the same value, to check the 4kT/R reference itself
XRC rc 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={wento_r_l}
IRC 0 rc dc 13n ac 1
RNC nc 0 1e15
VNC nc 0 0
FNC rc 0 VNC 1
RCREF rcr 0 1e15
IRCR 0 rcr dc 0 ac 1
BTK tk 0 V = temper  $ the run's temperature, for kT
BLR lrl 0 V = {wento_r_l}  $ R's length, to scale the injectors

* comparator, as in benches/cmp.sp
* one wento_cmp, INN at VREF through the patch's 10 kohm, bias from wento_bias, OUT loaded by the
* latch's CMPA input and its ramp pair; INP held at VREF by VCIN through 1 ohm on a kit 2 pF MIM
VDDC cvddc 0 {vdd}
VDDCX cvddx 0 {vdd}
VCREF cvref0 0 {vref}
RCREF0 cvref0 cvref 10k  $ the patch's source
XCBIAS cvddx 0 cvbp cvbn wento_bias
XCC cinp 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6  $ the ramp's capacitor, as in wento_ramp
CWC cinp 0 15f  $ the top's wire estimate on a ramp (Cw_ca)
VCIN cvin 0 dc {vref} ac 1
RCSW cvin cinp 1
XU cvddc 0 cinp cvref cout cvbn wento_cmp
XCLATCH cvddx 0 cout 0 csa cda csb cdb cclk wento_latch
XCRAMP cvddx 0 ciox ccax ccbx csa cda csb cdb wento_ramp
RCIOX ciox 0 10meg
CCCLK cclk 0 20f
RNCB ncb 0 1e15  $ injector: the bias's R_B
VNCB ncb 0 0
FNCB xcbias.ns 0 VNCB 1

* V-to-I loop, as in benches/dac.sp
* bias, op-amp, DAC, RS and R; IOUT held at mid-ramp by VLIOUT, its current read as a voltage by
* the noiseless HLIOUT (1 V per nA)
VLDD lvdd 0 {vdd}
VLREF0 lvref0 0 dc {vref} ac 1
RLREF lvref0 lvref 10k  $ the patch's source
XLBIAS lvdd 0 lvbp lvbn wento_bias
XLAMP lvdd 0 lvr lvref lvg lvrp lvbp lvbn wento_opamp
XLDAC lvdd 0 lvg lvrp liout lt0 lt1 lt2 lt3 lt4 lt5 lt6 lt7 lrange wento_dac
XLRS lvrp lvr 0 sky130_fd_pr__res_xhigh_po w=0.35 l={wento_rs_l}
XLR lvr 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={wento_r_l}
VLIOUT liout 0 0.15  $ mid-ramp
HLIOUT lnio 0 VLIOUT 1e9
RNLR nlr 0 1e15  $ injector: R
VNLR nlr 0 0
FNLR lvr 0 VNLR 1
RNLS nls 0 1e15  $ injector: RS
VNLS nls 0 0
FNLS lvrp lvr VNLS 1
RNLB nlb 0 1e15  $ injector: the bias's R_B
VNLB nlb 0 0
FNLB xlbias.ns 0 VNLB 1
RNLZ nlz 0 1e15  $ injector: the op-amp's R_Z
VNLZ nlz 0 0
FNLZ xlamp.x1 xlamp.z VNLZ 1

* ramp slope
* ramps, both comparators and the latch fed the trimmed DAC current by ISDAC beside IOUT's
* capacitance CSIOUT (both set in the control section from the loop above): once the steer is in
* triode IOUT charges with the ramp, so the slope at VREF is about half of I/C
VSDD svdd 0 {vdd}
VSREF svref0 0 {vref}
RSREF svref0 svref 10k  $ the patch's source
XSBIAS svdd 0 svbp svbn wento_bias
ISDAC svdd siout dc 0
CSIOUT siout 0 1p
XSRAMP svdd 0 siout sca scb ssa sda ssb sdb wento_ramp
XSCMPA svdd 0 sca svref scmpa svbn wento_cmp
XSCMPB svdd 0 scb svref scmpb svbn wento_cmp
XSLATCH svdd 0 scmpa scmpb ssa sda ssb sdb sclk wento_latch
CSWA sca 0 15f  $ the top's wire estimates on the ramps
CSWB scb 0 15f
CSCLK sclk 0 20f

* code decoder, as in benches/dac.sp
VLCODE lcv 0 0
BLT0 lt0s 0 V = {vdig}*(floor((v(lcv)+0.5)/1)-2*floor((v(lcv)+0.5)/2))
BLT1 lt1s 0 V = {vdig}*(floor((v(lcv)+0.5)/2)-2*floor((v(lcv)+0.5)/4))
BLT2 lt2s 0 V = {vdig}*(floor((v(lcv)+0.5)/4)-2*floor((v(lcv)+0.5)/8))
BLT3 lt3s 0 V = {vdig}*(floor((v(lcv)+0.5)/8)-2*floor((v(lcv)+0.5)/16))
BLT4 lt4s 0 V = {vdig}*(floor((v(lcv)+0.5)/16)-2*floor((v(lcv)+0.5)/32))
BLT5 lt5s 0 V = {vdig}*(floor((v(lcv)+0.5)/32)-2*floor((v(lcv)+0.5)/64))
BLT6 lt6s 0 V = {vdig}*(floor((v(lcv)+0.5)/64)-2*floor((v(lcv)+0.5)/128))
BLT7 lt7s 0 V = {vdig}*(floor((v(lcv)+0.5)/128)-2*floor((v(lcv)+0.5)/256))
RLT0 lt0s lt0 1k  $ the register's output
RLT1 lt1s lt1 1k
RLT2 lt2s lt2 1k
RLT3 lt3s lt3 1k
RLT4 lt4s lt4 1k
RLT5 lt5s lt5 1k
RLT6 lt6s lt6 1k
RLT7 lt7s lt7 1k
VLRSEL lrsel 0 0
ELRANGE lranges 0 lrsel 0 {vdig}
RLRANGE lranges lrange 1k  $ the register's output

.ic v(xclatch.q)={vdd} v(xclatch.qb)=0 v(xslatch.q)={vdd} v(xslatch.qb)=0 v(sca)=0 v(scb)=0

.control
set bad = 0
echo "NOTE: cycle jitter is an estimate from .noise at operating points (no periodic noise analysis in ngspice)"

* integration band and timing
* flo 1 Hz: slower noise is a frequency error that the recalibration at each wake takes out
* (assumed at least once a second); fhi 1 GHz for S1, 10 MHz for IOUT: far past their poles and
* the half period's averaging (checked below)
set flo = 1
set fhi = 1e9
set fhil = 1e7
* the trimmed period; t_d is cmp.td_us at tt (0.33 to 0.65 us over the corners: under 2 % on the slope)
let tper = 1/32768
let td = 0.4e-6
let kb = 1.380649e-23

* integration
* trap: trapezoids of y over the sweep x; wwin: a window tau's averaging, (sin(pi f tau)/(pi f))^2,
* with sin^2 at its mean 1/2 above 4/tau, where the log sweep is too coarse to follow it
define trap(y, x) mean((x[1,length(x)-1] - x[0,length(x)-2])*(y[1,length(y)-1] + y[0,length(y)-2])/2)*(length(x) - 1)
define wwin(x, tau) (x le 4/tau)*(sin(pi*x*tau)/(pi*x))^2 + (x gt 4/tau)/(2*(pi*x)^2)

* step 1: operating points and the ramp's capacitance
* C + C_p: the MIM, the comparator's input and the 15 fF wire, from INP's admittance at 10 kHz
op
let tk = v(tk) + 273.15
let rchk = v(rc)/13e-9
let lr = v(lrl)
let vrefv = v(cvref)
let s1_mv = v(xu.s1)*1e3
set tk = "$&tk"
set rchk = "$&rchk"
set lr = "$&lr"
set vrefv = "$&vrefv"
set s1_mv = "$&s1_mv"
if s1_mv < 1
  echo "ERROR: comparator operating point: S1 = $&s1_mv mV"
  set bad = 1
end
if rchk < 1e6
  echo "ERROR: resistor check operating point: R = $&rchk ohm"
  set bad = 1
end
ac lin 1 10k 10k
let ctot = abs(imag(i(vcin)))/(2*pi*10e3)
set ctot = "$&ctot"
let ramp_c_pf = ctot*1e12
echo "ramp_c_pf = $&ramp_c_pf"
if ctot < 1e-12
  echo "ERROR: ramp capacitance $&ctot F"
  set bad = 1
end

* step 2: the setting that the trimmed ramp needs
* I = (C + C_p) VREF/(T/2 - t_d); the DAC is linear in the code within a range (RANGE 0 the
* higher currents), so the code is interpolated between the two end codes of the range that holds I
let itgt = $ctot*$vrefv/(tper/2 - td)
set itgt = "$&itgt"
alter vlrsel dc = 0
alter vlcode dc = 0
op
let x = i(vliout)
set i00 = "$&x"
alter vlcode dc = 255
op
let x = i(vliout)
set i0f = "$&x"
alter vlrsel dc = 1
alter vlcode dc = 0
op
let x = i(vliout)
set i10 = "$&x"
alter vlcode dc = 255
op
let x = i(vliout)
set i1f = "$&x"
let rsel = 0
let cfr = ($itgt - $i00)/($i0f - $i00)*255
if $itgt < $i00
  let rsel = 1
  let cfr = ($itgt - $i10)/($i1f - $i10)*255
end
let code = floor(cfr + 0.5)
if code < 0
  echo "WARNING: the trimmed current $itgt A lies under RANGE 1's span: code 0"
  let code = 0
end
if code > 255
  echo "WARNING: the trimmed current $itgt A lies over RANGE 0's span: code 255"
  let code = 255
end
set rsel = "$&rsel"
set code = "$&code"
alter vlrsel dc = $rsel
alter vlcode dc = $code
op
let idac = i(vliout)
let vr_err_mv = (v(lvr) - v(lvref))*1e3
set idac = "$&idac"
if abs(vr_err_mv) > 5
  echo "ERROR: loop operating point: VR - VREF = $&vr_err_mv mV"
  set bad = 1
end
if idac < 1e-9
  echo "ERROR: loop operating point: I_dac = $&idac A"
  set bad = 1
end
let loop_range = $rsel
let loop_code = $code
let loop_idac_na = $idac*1e9
echo "loop_range = $&loop_range"
echo "loop_code = $&loop_code"
echo "loop_idac_na = $&loop_idac_na"

* step 2b: the ramp's slope at VREF, over its last 10 mV below, third charge of ramp A
* IOUT's capacitance at 1 MHz with IOUT's own source the only excitation of the loop
alter vliout acmag = 1
alter vlref0 acmag = 0
ac lin 1 1meg 1meg
let ciout = abs(imag(i(vliout)))/(2*pi*1e6)
alter vliout acmag = 0
alter vlref0 acmag = 1
set ciout = "$&ciout"
let iout_c_pf = ciout*1e12
echo "iout_c_pf = $&iout_c_pf"
if ciout < 1e-13
  echo "ERROR: IOUT's capacitance $&ciout F"
  set bad = 1
end
alter isdac dc = $idac
alter csiout = $ciout
tran 0.05u 110u
let tlo = -1e30
let thi = -1e30
let vlo = $vrefv - 0.01
set vlo = "$&vlo"
meas tran tlo when v(sca)=$vlo rise=3
meas tran thi when v(sca)=$vrefv rise=3
if tlo < -1e29
  echo "ERROR: measure of the ramp's slope failed"
  set bad = 1
  quit 1
end
if thi < -1e29
  echo "ERROR: measure of the ramp's slope failed"
  set bad = 1
  quit 1
end
let slope = 0.01/(thi - tlo)
set slope = "$&slope"
* the ramps idle again, so that the later operating points hold no charging ramp
alter isdac dc = 0
let ramp_slope_mv_us = slope*1e-3
let ramp_slope_ic_mv_us = $idac/$ctot*1e-3
echo "ramp_slope_mv_us = $&ramp_slope_mv_us"
echo "ramp_slope_ic_mv_us = $&ramp_slope_ic_mv_us"

* step 3: res_xhigh_po's noise against 4kT/R, and an ordinary resistor's as the reference
destroy all
set nn = 0
noise v(rc) irc dec 10 $flo 1e3
setplot previous
let nn = length(onoise_spectrum)
set nn = "$&nn"
let ratio = onoise_spectrum[0]^2/(4*kb*$tk*$rchk)
set ratio = "$&ratio"
let res_vn_nv = onoise_spectrum[0]*1e9
let res_4ktr_nv = sqrt(4*kb*$tk*$rchk)*1e9
let res_r_mohm = $rchk*1e-6
echo "res_r_mohm = $&res_r_mohm"
echo "res_vn_nv = $&res_vn_nv"
echo "res_4ktr_nv = $&res_4ktr_nv"
if $nn < 2
  echo "ERROR: .noise of the resistor check"
  set bad = 1
end
alter rcref = $rchk
destroy all
set nn = 0
noise v(rcr) ircr dec 10 $flo 1e3
setplot previous
let nn = length(onoise_spectrum)
set nn = "$&nn"
let res_ref_ratio = onoise_spectrum[0]^2/(4*kb*$tk*$rchk)
set refratio = "$&res_ref_ratio"
if $nn < 2
  echo "ERROR: .noise of the reference resistor"
  set bad = 1
end
let res_noise_ratio = $ratio
echo "res_noise_ratio = $&res_noise_ratio"
echo "res_ref_ratio = $&res_ref_ratio"
if abs(res_ref_ratio - 1) > 0.02
  echo "ERROR: an ordinary resistor's noise is not 4kT/R: the reference is wrong"
  set bad = 1
end

* the body's thermal noise, added where it is silent (the injectors, body resistance from the
* check scaled by length; the ~110 ohm heads are left out of the scaling)
let res_noise_added = 0
if res_noise_ratio < 0.5
  let res_noise_added = 1
  let rpl = $rchk/($lr - 0.0592)
  let rr = rpl*($lr - 0.0592)
  let rs = rpl*($lr/3 - 0.0592)
  let rb = rpl*(1800 - 0.0592)
  let rz = rpl*(1000 - 0.0592)
  set rr = "$&rr"
  set rs = "$&rs"
  set rb = "$&rb"
  set rz = "$&rz"
  echo "NOTE: res_xhigh_po's body is silent in .noise: its thermal noise is added by the bench's injectors"
else
  echo "NOTE: res_xhigh_po's body makes noise in .noise: no injector is set"
end
set added = "$&res_noise_added"
echo "res_noise_added = $&res_noise_added"
if $added = 1
  alter rnc = $rr
  destroy all
  set nn = 0
  noise v(rc) irc dec 10 $flo 1e3
  setplot previous
  let nn = length(onoise_spectrum)
  set nn = "$&nn"
  let res_added_ratio = onoise_spectrum[0]^2/(4*kb*$tk*$rchk)
  if $nn < 2
    echo "ERROR: .noise of the resistor check with its injector"
    set bad = 1
  end
  echo "res_added_ratio = $&res_added_ratio"
  if abs(res_added_ratio - 1) > 0.05
    echo "ERROR: the injector does not give 4kT/R"
    set bad = 1
  end
  alter rncb = $rb
end

* step 4: the comparator, input-referred over the first stage's noise bandwidth
* S1's output noise integrated from flo to fhi (trapezoids on the log sweep), over the
* low-frequency gain A0 squared: vn^2 = int(S_o df)/A0^2 = S_in over ENBW = int(|H|^2 df)/A0^2
destroy all
set nn = 0
noise v(xu.s1) vcin dec 50 $flo $fhi
setplot previous
let nn = length(onoise_spectrum)
set nn = "$&nn"
if $nn < 2
  echo "ERROR: .noise of the comparator"
  set bad = 1
  quit 1
end
let f = real(frequency)
let n = length(f)
let so2 = onoise_spectrum^2
let g2 = so2/inoise_spectrum^2
let a02 = g2[0]
let vo2 = trap(so2, f)
let enbw = trap(g2, f)/a02
let tail = so2[n-1]*f[n-1]/vo2
* known answer on the same sweep: one pole at 100 kHz has a noise bandwidth of pi/2 x 100 kHz
let ka = trap(1/(1 + (f/1e5)^2), f)/(pi/2*1e5)
if abs(ka - 1) > 0.01
  echo "ERROR: the integration's known answer (one pole) reads $&ka of pi/2 fp"
  set bad = 1
end
let vn = sqrt(vo2/a02)
let k = 0
let fp = 0
while k < n
  if fp = 0
    if g2[k] < a02/2
      let fp = f[k]
    end
  end
  let k = k + 1
end
let cmp_gain_db = 10*log10(a02)
let cmp_pole_hz = fp
let cmp_enbw_hz = enbw
* 1 kHz is point 150 at 50 points a decade from 1 Hz
let cmp_vn_1k_nv = inoise_spectrum[150]*1e9
let cmp_vn_uv = vn*1e6
let cmp_jitter_ps = vn/$slope*1e12
set cmpj = "$&cmp_jitter_ps"
echo "cmp_gain_db = $&cmp_gain_db"
echo "cmp_pole_hz = $&cmp_pole_hz"
echo "cmp_enbw_hz = $&cmp_enbw_hz"
echo "cmp_vn_1k_nv = $&cmp_vn_1k_nv"
echo "cmp_vn_uv = $&cmp_vn_uv"
echo "cmp_jitter_ps = $&cmp_jitter_ps"
if fp = 0
  echo "ERROR: S1's gain has no -3 dB point under fhi"
  set bad = 1
end
if tail > 1e-2
  echo "ERROR: S1's noise has not rolled off by fhi (tail $&tail of the integral)"
  set bad = 1
end

* step 5: the loop, the charge error of a window tau at IOUT
* dq = int over tau of i_n: var(dq) = int S_i(f) (sin(pi f tau)/(pi f))^2 df (wwin), flicker and
* all; white S_i gives S_i tau/2. dt = dq/I_dac. tau = T/2 for a half period, tau = T for a whole one (the
* two halves' DAC noise is one current, so their flicker adds in step)
if $added = 1
  alter rnlr = $rr
  alter rnls = $rs
  alter rnlb = $rb
  alter rnlz = $rz
end
foreach pass 1 2
  destroy all
  set nn = 0
  noise v(lnio) vlref0 dec 100 $flo $fhil
  setplot previous
  let nn = length(onoise_spectrum)
  set nn = "$&nn"
  if $nn < 2
    echo "ERROR: .noise of the loop"
    set bad = 1
    quit 1
  end
  let f = real(frequency)
  let n = length(f)
  let si2 = (onoise_spectrum*1e-9)^2
  let qh2 = trap(si2*wwin(f, tper/2), f)
  let qp2 = trap(si2*wwin(f, tper), f)
  let tail = si2[n-1]/(2*(pi*f[n-1])^2)*f[n-1]/qh2
* known answer on the same sweep: white noise of density 1 gives tau/2 over each window
  let one = f*0 + 1
  let kh = trap(one*wwin(f, tper/2), f)/(tper/4)
  let kp = trap(one*wwin(f, tper), f)/(tper/2)
  if abs(kh - 1) > 0.01
    echo "ERROR: the window's known answer (white, T/2) reads $&kh of tau/2"
    set bad = 1
  end
  if abs(kp - 1) > 0.01
    echo "ERROR: the window's known answer (white, T) reads $&kp of tau/2"
    set bad = 1
  end
  if tail > 1e-3
    echo "ERROR: the loop's weighted noise has not fallen by fhi (tail $&tail of the integral)"
    set bad = 1
  end
  if $pass = 1
* 10 Hz and 10 kHz are points 100 and 400 at 100 points a decade from 1 Hz
    let loop_si_10hz_fa = sqrt(si2[100])*1e15
    let loop_si_10khz_fa = sqrt(si2[400])*1e15
    let loop_jitter_ps = sqrt(qh2)/$idac*1e12
    let loop_period_jitter_ps = sqrt(qp2)/$idac*1e12
    set loopj = "$&loop_jitter_ps"
    set loopp = "$&loop_period_jitter_ps"
    echo "loop_si_10hz_fa = $&loop_si_10hz_fa"
    echo "loop_si_10khz_fa = $&loop_si_10khz_fa"
    echo "loop_jitter_ps = $&loop_jitter_ps"
    echo "loop_period_jitter_ps = $&loop_period_jitter_ps"
  else
    let loop_jitter_nores_ps = sqrt(qh2)/$idac*1e12
    echo "loop_jitter_nores_ps = $&loop_jitter_nores_ps"
  end
* second pass: the loop without the added resistor noise, to show its share
  alter rnlr = 1e15
  alter rnls = 1e15
  alter rnlb = 1e15
  alter rnlz = 1e15
end

* step 6: one period
* two crossings a period, from two comparators, independent; the loop over the whole period
let cycle = sqrt(2*$cmpj^2 + $loopp^2)
let cycle_jitter_ps = cycle
let cycle_jitter_ppm = cycle*1e-12/tper*1e6
echo "cycle_jitter_ps = $&cycle_jitter_ps"
echo "cycle_jitter_ppm = $&cycle_jitter_ppm"
if cycle_jitter_ps > 0
else
  echo "ERROR: cycle jitter not a positive number"
  set bad = 1
end

if $bad = 1
  quit 1
end
quit 0
.endc
.end
