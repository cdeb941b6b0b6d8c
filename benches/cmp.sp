* comparator bench: one wento_cmp, loaded by what it drives (the CMPA input of a
* wento_latch, whose outputs carry their ramp switches and the CLK load), its INP the real
* ramp: a 39 nA stimulus into a kit 2 pF cap_mim_m3_1 (0.019 V/us), the ramp's own
* source impedance; INN is VREF through the patch's 10 kohm.
* Models, .temp and .param vdd/vref are prepended by the sign-off tool; for a run by hand
* a wrapper includes a corner header and then this deck.
* Bias lines: VBN and VBP from the circuit's own wento_bias (on VDDX, outside the measured supply).
* current while the ramp is below VREF: 1-7 us at 39 nA), iq_trip_na (mean from 8 to 20 us
* at 39 nA, through the crossing and the high output); windows scale with iramp.
.include circuits/wento_cmp.spice
.include circuits/wento_ramp.spice
.include circuits/wento_latch.spice

VDDC vddc 0 {vdd}
VDDX vddx 0 {vdd}
VREF vref0 0 {vref}
RREF vref0 vref 10k
XBIAS vddx 0 vbp vbn wento_bias

* the ramp: iramp (39 nA, the typical DAC current; 28-52 nA over the codes) into 2 pF,
* starting at 0.1 V (crosses VREF near 10 us at 39 nA)
.param iramp=39n
IR vddx inp {iramp}
XC inp 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XU vddc 0 inp vref out vbp vbn wento_cmp
* load: the latch (CMPB low), its switches on a ramp pair held by the latch, no DAC
Xlatch vddx 0 out 0 sa da sb db clk wento_latch
Xramp  vddx 0 iox cax cbx sa da sb db wento_ramp
RIOX iox 0 10meg
CCLK clk 0 20f

.ic v(inp)=0.1 v(xlatch.q)={vdd} v(xlatch.qb)=0
.tran 5n {20u*39n/iramp}
.meas tran tx when v(inp)=vref cross=1
.meas tran to when v(out)='vdd/2' cross=1
.meas tran td_us param='(to-tx)*1e6'
.meas tran iq avg i(VDDC) from=1u to={7u*39n/iramp}
.meas tran iq_na param='-iq*1e9'
.meas tran iqt avg i(VDDC) from={8u*39n/iramp} to={20u*39n/iramp}
.meas tran iq_trip_na param='-iqt*1e9'
.end
