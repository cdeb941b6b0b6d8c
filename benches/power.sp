* power: whole oscillator at code 255 or its trimmed setting, mean power of every supply over ten whole cycles
.include circuits/wento_osc.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies
VDD  vdd  0 {vdd}
VDDD vddd 0 {vdig}
VREF vrefs 0 {vref}
RREF vrefs vref 10k  $ the patch's source

* trim setting
* code 255, RANGE 0: the largest DAC current bounds every trimmed code; with trimmed = 1 the setting
* each corner trims to (trim bench): RANGE 0 code 28 at tt, RANGE 0 code 143 at ss_cold (0.55 V),
* RANGE 1 code 69 at ff_hot (0.65 V)
.param trimmed = 0
.param rng = {trimmed ? (vdd > 0.625 ? 1 : 0) : 0}
.param code = {trimmed ? (vdd < 0.575 ? 143 : (vdd > 0.625 ? 69 : 28)) : 255}
* each bit to VDDD or VSS through 1 kohm, as the register's output drives it
RT0H vddd t0 {(floor(code/1)-2*floor(code/2)) > 0.5 ? 1k : 1e15}
RT0L t0 0 {(floor(code/1)-2*floor(code/2)) > 0.5 ? 1e15 : 1k}
RT1H vddd t1 {(floor(code/2)-2*floor(code/4)) > 0.5 ? 1k : 1e15}
RT1L t1 0 {(floor(code/2)-2*floor(code/4)) > 0.5 ? 1e15 : 1k}
RT2H vddd t2 {(floor(code/4)-2*floor(code/8)) > 0.5 ? 1k : 1e15}
RT2L t2 0 {(floor(code/4)-2*floor(code/8)) > 0.5 ? 1e15 : 1k}
RT3H vddd t3 {(floor(code/8)-2*floor(code/16)) > 0.5 ? 1k : 1e15}
RT3L t3 0 {(floor(code/8)-2*floor(code/16)) > 0.5 ? 1e15 : 1k}
RT4H vddd t4 {(floor(code/16)-2*floor(code/32)) > 0.5 ? 1k : 1e15}
RT4L t4 0 {(floor(code/16)-2*floor(code/32)) > 0.5 ? 1e15 : 1k}
RT5H vddd t5 {(floor(code/32)-2*floor(code/64)) > 0.5 ? 1k : 1e15}
RT5L t5 0 {(floor(code/32)-2*floor(code/64)) > 0.5 ? 1e15 : 1k}
RT6H vddd t6 {(floor(code/64)-2*floor(code/128)) > 0.5 ? 1k : 1e15}
RT6L t6 0 {(floor(code/64)-2*floor(code/128)) > 0.5 ? 1e15 : 1k}
RT7H vddd t7 {(floor(code/128)-2*floor(code/256)) > 0.5 ? 1k : 1e15}
RT7L t7 0 {(floor(code/128)-2*floor(code/256)) > 0.5 ? 1e15 : 1k}
RRANGEH vddd range {rng > 0.5 ? 1k : 1e15}
RRANGEL range 0 {rng > 0.5 ? 1e15 : 1k}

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
let f_run  = 10/span/1e3
let i_vdd_na = p_vdd/vddv
let i_vddd_pa = p_vddd/vdigv*1e3
let i_vref_pa = p_ref/vrefv*1e3
echo "power_nw = $&p_all"
echo "i_vdd_na = $&i_vdd_na"
echo "i_vddd_pa = $&i_vddd_pa"
echo "i_vref_pa = $&i_vref_pa"
echo "vdd_nw = $&p_vdd"
echo "vddd_nw = $&p_vddd"
echo "vref_nw = $&p_ref"
echo "f_khz = $&f_run"
.endc
.end
