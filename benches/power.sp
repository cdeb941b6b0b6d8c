* power: whole oscillator at code 255, mean power of every supply over ten whole cycles
.include circuits/wento_osc.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies
VDD  vdd  0 {vdd}
VDDD vddd 0 {vdig}
VREF vrefs 0 {vref}
RREF vrefs vref 10k  $ the patch's source

* trim setting
* code 255, RANGE 0: the largest DAC current bounds every trimmed code
RT0 vddd t0 1k  $ the register's output
RT1 vddd t1 1k
RT2 vddd t2 1k
RT3 vddd t3 1k
RT4 vddd t4 1k
RT5 vddd t5 1k
RT6 vddd t6 1k
RT7 vddd t7 1k
RRANGE 0 range 1k

* device under test
Xdut vdd 0 vref t0 t1 t2 t3 t4 t5 t6 t7 range clk vddd wento_osc

* CLK load
CL clk 0 20f  $ wire
Xload clk 0 0 vdd vdd clkb sky130_fd_sc_hd__inv_1  $ one kit inverter on VDD

* stated start
* latch Q high (ramp A charging), both ramps empty, as in the trim runs
.ic v(xdut.xlatch.q)={vdd} v(xdut.xlatch.qb)=0 v(xdut.ca)=0 v(xdut.cb)=0
.tran 0.2u 420u 0 0.2u
.save v(clk) v(vdd) v(vddd) v(vrefs) i(VDD) i(VDDD) i(VREF)

.control
run
* window: CLK rising edges 3 to 13
* in .control so one measure can bound the next; a failed meas keeps its old value
let vddv = v(vdd)[0]
let vdigv = v(vddd)[0]
let vrefv = v(vrefs)[0]
let thr = vddv/2
meas tran t1 when v(clk)=$&thr rise=3
meas tran t2 when v(clk)=$&thr rise=13
if (t2 <= t1)
  echo "power bench: fewer than 13 CLK edges"
  quit 1
end
* charge from each supply
meas tran qdd  integ i(VDD)  from=$&t1 to=$&t2
meas tran qddd integ i(VDDD) from=$&t1 to=$&t2
meas tran qref integ i(VREF) from=$&t1 to=$&t2
* mean power
* a source's current flows into its + node: drawn charge reads negative
let span = t2 - t1
let p_vdd  = -qdd*vddv/span*1e9
let p_vddd = -qddd*vdigv/span*1e9
let p_ref  = -qref*vrefv/span*1e9
let p_all  = p_vdd + p_vddd + p_ref
let f255   = 10/span/1e3
echo "power_nw = $&p_all"
echo "vdd_nw = $&p_vdd"
echo "vddd_nw = $&p_vddd"
echo "vref_nw = $&p_ref"
echo "f255_khz = $&f255"
.endc
.end
