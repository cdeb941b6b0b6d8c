* ramp: ramps, comparators and latch fed by the drawn DAC in its V-to-I loop; period, handover, delay, slope
.include circuits/wento_ramp.spice
.include circuits/wento_cmp.spice
.include circuits/wento_latch.spice
.include circuits/wento_osc.spice

* the setting each corner trims to (trim bench): RANGE 0 code 28 at tt, RANGE 0 code 143 at
* ss_cold (0.55 V), RANGE 1 code 69 at ff_hot (0.65 V); a row may set another with `at`
.param rng = {vdd > 0.625 ? 1 : 0}
.param code = {vdd < 0.575 ? 143 : (vdd > 0.625 ? 69 : 28)}

* supplies
* VDDC feeds the blocks under test alone; VDDX the bias, the V-to-I loop, the DAC and the CLK load
VDDC vddc 0 {vdd}
VDDX vddx 0 {vdd}
VREF vref0 0 {vref}
RREF vref0 vref 10k  $ the patch's source
XBIAS vddx 0 vbp vbn wento_bias

* V-to-I loop and DAC, as the top wires them
XAMP vddx 0 vr vref vg vrp vbp vbn wento_opamp
XDAC vddx 0 vg vrp iout t0 t1 t2 t3 t4 t5 t6 t7 range wento_dac
XRS vrp vr 0 sky130_fd_pr__res_xhigh_po w=0.35 l={wento_rs_l}
XR vr 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={wento_r_l}

* trim register outputs
* each bit at {vdig} or 0 through 1 kohm
VRANGE ranges 0 {vdig*rng}
RRANGE ranges range 1k
VT0 t0s 0 {vdig*(floor(code/1)-2*floor(code/2))}
VT1 t1s 0 {vdig*(floor(code/2)-2*floor(code/4))}
VT2 t2s 0 {vdig*(floor(code/4)-2*floor(code/8))}
VT3 t3s 0 {vdig*(floor(code/8)-2*floor(code/16))}
VT4 t4s 0 {vdig*(floor(code/16)-2*floor(code/32))}
VT5 t5s 0 {vdig*(floor(code/32)-2*floor(code/64))}
VT6 t6s 0 {vdig*(floor(code/64)-2*floor(code/128))}
VT7 t7s 0 {vdig*(floor(code/128)-2*floor(code/256))}
RT0 t0s t0 1k
RT1 t1s t1 1k
RT2 t2s t2 1k
RT3 t3s t3 1k
RT4 t4s t4 1k
RT5 t5s t5 1k
RT6 t6s t6 1k
RT7 t7s t7 1k

* supply charge integrator
BQ 0 qint i=-i(VDDC)
CQ qint 0 1n  $ 1 V = 1 nC
RQ qint 0 1e15

* devices under test
Xramp  vddc 0 iout ca cb sa da sb db wento_ramp
XcmpA  vddc 0 ca vref cmpa vbn wento_cmp
XcmpB  vddc 0 cb vref cmpb vbn wento_cmp
Xlatch vddc 0 cmpa cmpb sa da sb db clk wento_latch
Cw_ca  ca 0 15f  $ the top's wire estimates on the ramps
Cw_cb  cb 0 15f

* CLK load
CCLK clk 0 20f  $ wire
XLOAD clk 0 0 vddx vddx clkb sky130_fd_sc_hd__inv_1  $ one kit inverter on VDD

* stated start
* latch Q = 1 (ramp A charging), both ramps at 0; the loop's op from VR at VREF
.nodeset v(vr)={vref} v(vrp)={vref*4/3}
.ic v(xlatch.q)={vdd} v(xlatch.qb)=0 v(ca)=0 v(cb)=0 v(qint)=0
.tran 0.1u 520u  $ max step 0.1 us: 300 points a period; the edges take their own steps

* period and frequency
* CLK rising edges 4 to 14: three whole cycles discarded
.meas tran tr4  when v(clk)='vdd/2' rise=4
.meas tran tr14 when v(clk)='vdd/2' rise=14
.meas tran period_us param='(tr14-tr4)/10*1e6'
.meas tran freq_khz  param='1e-3/((tr14-tr4)/10)'

* duty cycle
* CLK is high while ramp A charges; from the stated start (Q high) fall k+1 follows rise k
.meas tran tr5  when v(clk)='vdd/2' rise=5
.meas tran tf6  when v(clk)='vdd/2' fall=6
.meas tran tr10 when v(clk)='vdd/2' rise=10
.meas tran tf11 when v(clk)='vdd/2' fall=11
.meas tran duty_pct param='((tf6-tr5)+(tf11-tr10))/2/((tr14-tr4)/10)*100'

* ramp start and residual
* start as the steer's gate falls through VDD/2, residual as the discharge's gate does
.meas tran ca_start find v(ca) when v(sa)='vdd/2' fall=5
.meas tran cb_start find v(cb) when v(sb)='vdd/2' fall=5
.meas tran ca_start_mv param='ca_start*1e3'
.meas tran cb_start_mv param='cb_start*1e3'
.meas tran ca_resid find v(ca) when v(da)='vdd/2' fall=5
.meas tran cb_resid find v(cb) when v(db)='vdd/2' fall=5
.meas tran ca_resid_mv param='ca_resid*1e3'
.meas tran cb_resid_mv param='cb_resid*1e3'

* IOUT at handover
* steer turning on, cycles 5 to 7 on both sides; the highest printed
.meas tran ih1 find v(iout) when v(sa)='vdd/2' fall=5
.meas tran ih2 find v(iout) when v(sa)='vdd/2' fall=6
.meas tran ih3 find v(iout) when v(sa)='vdd/2' fall=7
.meas tran ih4 find v(iout) when v(sb)='vdd/2' fall=5
.meas tran ih5 find v(iout) when v(sb)='vdd/2' fall=6
.meas tran ih6 find v(iout) when v(sb)='vdd/2' fall=7
.meas tran iout_handover_mv param='1e3*max(max(max(ih1,ih2),max(ih3,ih4)),max(ih5,ih6))'

* IOUT headroom
* the highest IOUT after 120 us; the DAC units need IOUT <= VDD - 0.1 V
.meas tran iout_peak max v(iout) from=120u to=520u
.meas tran iout_peak_mv param='iout_peak*1e3'
.meas tran iout_margin_mv param='(vdd - 0.1 - iout_peak)*1e3'

* slope at the crossing
* ramp A over its last 10 mV below VREF, 5th charge: IOUT charges with it once the steer is in triode
.meas tran ts29 when v(ca)='vref-0.01' rise=5
.meas tran tcad when v(ca)=vref rise=5
.meas tran slope_mv_us param='0.01/(tcad-ts29)*1e-3'

* comparator and latch delay
* ramp A's 5th VREF crossing to Q falling and to its steer off
.meas tran tq   when v(xlatch.q)='vdd/2' fall=5
.meas tran tsa  when v(sa)='vdd/2' rise=5
.meas tran td_us param='(tq-tcad)*1e6'
.meas tran tsteer_us param='(tsa-tcad)*1e6'

* blocks' supply current
* charge from VDDC over the ten whole cycles
.meas tran q4  find v(qint) when v(clk)='vdd/2' rise=4
.meas tran q14 find v(qint) when v(clk)='vdd/2' rise=14
.meas tran i_avg_na param='(q14-q4)*1e-9/(tr14-tr4)*1e9'

* steer and discharge overlap
* a ramp's steer gate below VDD/2 while its discharge gate is above, after 20 us
BOVA ova 0 V = ((v(sa) < {vdd/2}) && (v(da) > {vdd/2})) ? 1 : 0
BOVB ovb 0 V = ((v(sb) < {vdd/2}) && (v(db) > {vdd/2})) ? 1 : 0
.meas tran ov_a integ v(ova) from=20u to=520u
.meas tran ov_b integ v(ovb) from=20u to=520u
.meas tran overlap_ns param='(ov_a+ov_b)*1e9'
.end
