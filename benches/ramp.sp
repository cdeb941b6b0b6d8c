* ramp bench: wento_ramp + two wento_cmp + wento_latch + CLK load, fed by a 39 nA stimulus
* into IOUT (the DAC's typical current) with 0.3 pF on IOUT for the DAC unit drains.
* Models, .temp and .param vdd/vref are prepended by the sign-off tool; for a run by hand
* a wrapper includes a corner header, the kit's standard-cell SPICE for the CLK load
* (sky130_fd_sc_hd__inv_1) and then this deck.
* Bias lines: VBN and VBP from the circuit's own wento_bias (on VDDX, outside the measured supply).
* Start: latch state Q = 1 (ramp A charging), both ramps at 0; 3 cycles discarded,
* averages over the next 10 whole cycles.
* Prints: period_us freq_khz ca_start_mv cb_start_mv iout_handover_mv td_us i_avg_na, and
* ca_resid_mv cb_resid_mv iout_peak_mv tsteer_us.  Run length scales with iout_dc.
.include circuits/wento_ramp.spice
.include circuits/wento_cmp.spice
.include circuits/wento_latch.spice

.param iout_dc=39n
* supplies: VDDC feeds the blocks under test only (its current is i_avg_na); VDDX feeds the
* bias block and the CLK load inverter
VDDC vddc 0 {vdd}
VDDX vddx 0 {vdd}
* VREF through the patch's 10 kohm source
VREF vref0 0 {vref}
RREF vref0 vref 10k
XBIAS vddx 0 vbp vbn wento_bias
* DAC stand-in: 39 nA current (1 ns rise from t = 0) and 0.3 pF of unit drains on IOUT
IDAC vddx iout pwl(0 0 1n {iout_dc})
CIOUT iout 0 0.3p
* measurement only: charge drawn from VDDC
BQ 0 qint i=-i(VDDC)
CQ qint 0 1n
RQ qint 0 1e15

Xramp  vddc 0 iout ca cb sa da sb db wento_ramp
XcmpA  vddc 0 ca vref cmpa vbp vbn wento_cmp
XcmpB  vddc 0 cb vref cmpb vbp vbn wento_cmp
Xlatch vddc 0 cmpa cmpb sa da sb db clk wento_latch
* CLK load (R10): 20 fF plus one kit inverter on VDD
CCLK clk 0 20f
XLOAD clk 0 0 vddx vddx clkb sky130_fd_sc_hd__inv_1

.ic v(xlatch.q)={vdd} v(xlatch.qb)=0 v(ca)=0 v(cb)=0 v(iout)=0 v(qint)=0
.tran 5n {560u*39n/iout_dc}

* period and frequency: CLK rising edges 4 to 14 (3 whole cycles discarded)
.meas tran tr4  when v(clk)='vdd/2' rise=4
.meas tran tr14 when v(clk)='vdd/2' rise=14
.meas tran period_us param='(tr14-tr4)/10*1e6'
.meas tran freq_khz  param='1e-3/((tr14-tr4)/10)'
* ramp start voltages: each ramp when its steer turns on (its PMOS gate falls through VDD/2);
* at ff_hot the steer already conducts before its gate reaches VDD/2, so this includes the
* first part of IOUT's charge moving over; ca_resid/cb_resid are the ramps when their
* discharge gates fall through VDD/2 (what the discharge left)
.meas tran ca_start find v(ca) when v(sa)='vdd/2' fall=5
.meas tran cb_start find v(cb) when v(sb)='vdd/2' fall=5
.meas tran ca_start_mv param='ca_start*1e3'
.meas tran cb_start_mv param='cb_start*1e3'
.meas tran ca_resid find v(ca) when v(da)='vdd/2' fall=5
.meas tran cb_resid find v(cb) when v(db)='vdd/2' fall=5
.meas tran ca_resid_mv param='ca_resid*1e3'
.meas tran cb_resid_mv param='cb_resid*1e3'
* IOUT at each handover (steer turning on), cycles 5-7 on both sides; worst printed
.meas tran ih1 find v(iout) when v(sa)='vdd/2' fall=5
.meas tran ih2 find v(iout) when v(sa)='vdd/2' fall=6
.meas tran ih3 find v(iout) when v(sa)='vdd/2' fall=7
.meas tran ih4 find v(iout) when v(sb)='vdd/2' fall=5
.meas tran ih5 find v(iout) when v(sb)='vdd/2' fall=6
.meas tran ih6 find v(iout) when v(sb)='vdd/2' fall=7
.meas tran iout_handover_mv param='1e3*max(max(max(ih1,ih2),max(ih3,ih4)),max(ih5,ih6))'
* highest IOUT from 120 us to the end (the DAC units need IOUT <= VDD - 0.1 V)
.meas tran iout_peak max v(iout) from=120u to={560u*39n/iout_dc}
.meas tran iout_peak_mv param='iout_peak*1e3'
.meas tran iout_margin_mv param='(vdd - 0.1 - iout_peak)*1e3'
* t_d: ramp A crossing VREF (5th time) to the latch flipping (Q falling through VDD/2),
* and to steer A opening (SA rising through VDD/2), which ends the charge into CA.  The
* crossing is extrapolated from the ramp's VREF - 30 mV and VREF - 10 mV crossings (the
* slope there already includes IOUT following the ramp), so that a comparator whose offset
* makes it trip up to 10 mV below VREF still gives a (negative) t_d; tca_direct is the
* plain crossing, for comparison
.meas tran ta27 when v(ca)='vref-0.03' rise=5
.meas tran ta29 when v(ca)='vref-0.01' rise=5
.meas tran tca  param='ta29+(ta29-ta27)/2'
.meas tran tcad when v(ca)=vref rise=5
.meas tran tca_err_ns param='(tca-tcad)*1e9'
.meas tran tq   when v(xlatch.q)='vdd/2' fall=5
.meas tran tsa  when v(sa)='vdd/2' rise=5
.meas tran td_us param='(tq-tca)*1e6'
.meas tran tsteer_us param='(tsa-tca)*1e6'
* mean supply current of ramps + comparators + latch over the 10 whole cycles: charge
* drawn from VDDC, integrated on 1 nF (1 V = 1 nC), read at the two CLK edges
.meas tran q4  find v(qint) when v(clk)='vdd/2' rise=4
.meas tran q14 find v(qint) when v(clk)='vdd/2' rise=14
.meas tran i_avg_na param='(q14-q4)*1e-9/(tr14-tr4)*1e9'
* A ramp's steer and its discharge on together (R2; second review, S2): the time, over the run
* after the first 20 us, in which a steer's gate is on (SA, SB below VDD/2: PMOS) while the same
* ramp's discharge gate is on (DA, DB above VDD/2). Break-before-make on each ramp makes it 0.
BOVA ova 0 V = ((v(sa) < {vdd/2}) && (v(da) > {vdd/2})) ? 1 : 0
BOVB ovb 0 V = ((v(sb) < {vdd/2}) && (v(db) > {vdd/2})) ? 1 : 0
.meas tran ov_a integ v(ova) from=20u to={560u*39n/iout_dc}
.meas tran ov_b integ v(ovb) from=20u to={560u*39n/iout_dc}
.meas tran overlap_ns param='(ov_a+ov_b)*1e9'
.end
