* ramp: ramps, comparators and latch on a DAC stand-in; period, handover, delay, supply current
.include circuits/wento_ramp.spice
.include circuits/wento_cmp.spice
.include circuits/wento_latch.spice

.param iout_dc=39n  $ the DAC's typical current; the run's length scales with it

* supplies
* VDDC feeds the blocks under test alone; VDDX the bias and the CLK load
VDDC vddc 0 {vdd}
VDDX vddx 0 {vdd}
VREF vref0 0 {vref}
RREF vref0 vref 10k  $ the patch's source
XBIAS vddx 0 vbp vbn wento_bias  $ the circuit's own bias lines

* DAC stand-in
IDAC vddx iout pwl(0 0 1n {iout_dc})  $ 1 ns rise from t = 0
CIOUT iout 0 0.3p  $ the DAC units' drains

* supply charge integrator
BQ 0 qint i=-i(VDDC)
CQ qint 0 1n  $ 1 V = 1 nC
RQ qint 0 1e15

* devices under test
Xramp  vddc 0 iout ca cb sa da sb db wento_ramp
XcmpA  vddc 0 ca vref cmpa vbn wento_cmp
XcmpB  vddc 0 cb vref cmpb vbn wento_cmp
Xlatch vddc 0 cmpa cmpb sa da sb db clk wento_latch

* CLK load
CCLK clk 0 20f  $ wire
XLOAD clk 0 0 vddx vddx clkb sky130_fd_sc_hd__inv_1  $ one kit inverter on VDD

* stated start
* latch Q = 1 (ramp A charging), both ramps at 0
.ic v(xlatch.q)={vdd} v(xlatch.qb)=0 v(ca)=0 v(cb)=0 v(iout)=0 v(qint)=0
.tran 5n {560u*39n/iout_dc}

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
.meas tran iout_peak max v(iout) from=120u to={560u*39n/iout_dc}
.meas tran iout_peak_mv param='iout_peak*1e3'
.meas tran iout_margin_mv param='(vdd - 0.1 - iout_peak)*1e3'

* comparator and latch delay
* ramp A's 5th VREF crossing, extrapolated from VREF - 30 mV and VREF - 10 mV
.meas tran ta27 when v(ca)='vref-0.03' rise=5
.meas tran ta29 when v(ca)='vref-0.01' rise=5
.meas tran tca  param='ta29+(ta29-ta27)/2'
.meas tran tcad when v(ca)=vref rise=5
.meas tran tca_err_ns param='(tca-tcad)*1e9'
.meas tran tq   when v(xlatch.q)='vdd/2' fall=5
.meas tran tsa  when v(sa)='vdd/2' rise=5
.meas tran td_us param='(tq-tca)*1e6'
.meas tran tsteer_us param='(tsa-tca)*1e6'

* mean supply current
* charge from VDDC over the ten whole cycles
.meas tran q4  find v(qint) when v(clk)='vdd/2' rise=4
.meas tran q14 find v(qint) when v(clk)='vdd/2' rise=14
.meas tran i_avg_na param='(q14-q4)*1e-9/(tr14-tr4)*1e9'

* steer and discharge overlap
* a ramp's steer gate below VDD/2 while its discharge gate is above, after 20 us
BOVA ova 0 V = ((v(sa) < {vdd/2}) && (v(da) > {vdd/2})) ? 1 : 0
BOVB ovb 0 V = ((v(sb) < {vdd/2}) && (v(db) > {vdd/2})) ? 1 : 0
.meas tran ov_a integ v(ova) from=20u to={560u*39n/iout_dc}
.meas tran ov_b integ v(ovb) from=20u to={560u*39n/iout_dc}
.meas tran overlap_ns param='(ov_a+ov_b)*1e9'
.end
