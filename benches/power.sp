Wento power: whole oscillator at code 255, mean power of every supply over whole cycles
* Row power (<= 400 nW at tt, 0.6 V, 27 C; stretch 200 nW). Code 255 draws the largest DAC current,
* so it bounds every trimmed code. The latch starts from a stated state (Q high: ramp A charging);
* three cycles are discarded and ten whole cycles averaged, between interpolated CLK crossings.
.include circuits/wento_osc.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

VDD  vdd  0 {vdd}
VDDD vddd 0 {vdig}
* The patch's reference, through 10 kohm.
VREF vrefs 0 {vref}
RREF vrefs vref 10k
* Code 255: every trim bit at VDDD through 1 kohm (the trim register's output).
RT0 vddd t0 1k
RT1 vddd t1 1k
RT2 vddd t2 1k
RT3 vddd t3 1k
RT4 vddd t4 1k
RT5 vddd t5 1k
RT6 vddd t6 1k
RT7 vddd t7 1k
RRANGE 0 range 1k
Xdut vdd 0 vref t0 t1 t2 t3 t4 t5 t6 t7 range clk vddd wento_osc
* CLK load: 20 fF and one kit inverter on VDD (R10).
CL clk 0 20f
Xload clk 0 0 vdd vdd clkb sky130_fd_sc_hd__inv_1

* Stated start: latch Q high (ramp A charging) and both ramps empty, as the trim runs start.
.ic v(xdut.xlatch.q)={vdd} v(xdut.xlatch.qb)=0 v(xdut.ca)=0 v(xdut.cb)=0
.tran 0.2u 420u 0 0.2u
.save v(clk) v(vdd) v(vddd) v(vrefs) i(VDD) i(VDDD) i(VREF)

* Measures run in the control section, where one measure can bound the next; each is checked,
* since a failed meas keeps its old value.
.control
run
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
meas tran qdd  integ i(VDD)  from=$&t1 to=$&t2
meas tran qddd integ i(VDDD) from=$&t1 to=$&t2
meas tran qref integ i(VREF) from=$&t1 to=$&t2
* Each source's current flows into its + node, so charge drawn from a supply reads negative.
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
