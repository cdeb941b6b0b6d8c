* vref_seq: whole oscillator from 0 V, VREF normal, 1 ms late, up before VDD, or dipping to 0.1 V
.include circuits/wento_osc.spice

* step 1: the setting and the case (set from outside: --at rng=0,code=32,case=2)
.param rng=0 code=32 case=0
.param tvdd={(case==2)*150u}
.param tvref={(case==1)*1m}
.param tdip={(case==3)*2m + (1-(case==3))*1}
.param tev={(case==3)*(tdip+52u) + (1-(case==3))*(max(tvdd,tvref)+100u)}
.param tstop=4.5m
.param tmeas={tstop-450u}
.param b0={floor(code/1)-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b5={floor(code/32)-2*floor(code/64)}
.param b6={floor(code/64)-2*floor(code/128)}
.param b7={floor(code/128)-2*floor(code/256)}

* step 2: supplies and reference
VDD vdd 0 PWL({tvdd} 0 {tvdd+100u} {vdd})
VDDD vddd 0 PWL({tvdd} 0 {tvdd+100u} {vdig})
VREF vrefs 0 PWL({tvref} 0 {tvref+100u} {vref} {tdip} {vref} {tdip+1u} 0.1 {tdip+51u} 0.1 {tdip+52u} {vref})
RREF vrefs vref 10k

* step 3: the trim register's outputs, each from {vdig} or 0 through 1 kohm, ramped with VDDD
VT0 t0s 0 PWL({tvdd} 0 {tvdd+100u} {b0*vdig})
VT1 t1s 0 PWL({tvdd} 0 {tvdd+100u} {b1*vdig})
VT2 t2s 0 PWL({tvdd} 0 {tvdd+100u} {b2*vdig})
VT3 t3s 0 PWL({tvdd} 0 {tvdd+100u} {b3*vdig})
VT4 t4s 0 PWL({tvdd} 0 {tvdd+100u} {b4*vdig})
VT5 t5s 0 PWL({tvdd} 0 {tvdd+100u} {b5*vdig})
VT6 t6s 0 PWL({tvdd} 0 {tvdd+100u} {b6*vdig})
VT7 t7s 0 PWL({tvdd} 0 {tvdd+100u} {b7*vdig})
VRG rgs 0 PWL({tvdd} 0 {tvdd+100u} {rng*vdig})
RT0 t0s t0 1k
RT1 t1s t1 1k
RT2 t2s t2 1k
RT3 t3s t3 1k
RT4 t4s t4 1k
RT5 t5s t5 1k
RT6 t6s t6 1k
RT7 t7s t7 1k
RRG rgs range 1k

* step 4: the oscillator and its CLK load: 20 fF and one kit inverter on VDD
Xdut vdd 0 vref t0 t1 t2 t3 t4 t5 t6 t7 range clk vddd wento_osc
CCLK clk 0 20f
XLOAD clk 0 0 vdd vdd clkb sky130_fd_sc_hd__inv_1

* step 5: the case's times, as node voltages for the control block
VPCASE pcase 0 {case}
VPTEV ptev 0 {tev}
VPTM ptm 0 {tmeas}
VPCODE pcode 0 {code}
VPRNG prng 0 {rng}

.tran 0.2u {tstop} 0 0.2u uic
.save v(clk) v(vdd) v(vref) v(pcase) v(ptev) v(ptm) v(pcode) v(prng)

.control
* step 6: the transient from 0 V
run

* step 7: rising CLK edges after the event and in the measuring window
let last = length(time) - 1
let thr = v(vdd)[last]/2
let tev = v(ptev)[0]
let tm = v(ptm)[0]
let hi = v(clk) gt thr
let n = length(hi)
let up = (hi[1,n-1] - hi[0,n-2]) gt 0.5
let tu = time[1,n-1]
let edges_after = mean(up*(tu gt tev))*(n-1)
let edges_end = mean(up*(tu gt tm))*(n-1)

* step 8: f over 10 whole periods in the window, each meas checked (a failed one keeps its value)
let f_hz = 0
let t1 = -1
let t11 = -1
if edges_end >= 11
  meas tran t1 when v(clk)=$&thr rise=1 td=$&tm
  meas tran t11 when v(clk)=$&thr rise=11 td=$&tm
end
if t1 > tm
  if t11 > t1
    let f_hz = 10/(t11 - t1)
  end
end
if f_hz = 0
  echo "vref_seq: CLK gives fewer than 11 rising edges after $&tm s"
end

* step 9: f over 10 whole periods from 1 ms and 2 ms after the event
let f_ev1_hz = 0
let f_ev2_hz = 0
let ta = -1
let tb = -1
let ts = tev + 1m
if mean(up*(tu gt ts))*(n-1) >= 11
  meas tran ta when v(clk)=$&thr rise=1 td=$&ts
  meas tran tb when v(clk)=$&thr rise=11 td=$&ts
end
if ta > ts
  if tb > ta
    let f_ev1_hz = 10/(tb - ta)
  end
end
let ta = -1
let tb = -1
let ts = tev + 2m
if mean(up*(tu gt ts))*(n-1) >= 11
  meas tran ta when v(clk)=$&thr rise=1 td=$&ts
  meas tran tb when v(clk)=$&thr rise=11 td=$&ts
end
if ta > ts
  if tb > ta
    let f_ev2_hz = 10/(tb - ta)
  end
end

* step 10: figures
let case = v(pcase)[0]
let code = v(pcode)[0]
let range = v(prng)[0]
let tev_us = tev*1e6
let vref_end_mv = v(vref)[last]*1000
print f_hz f_ev1_hz f_ev2_hz edges_after edges_end tev_us vref_end_mv case code range
.endc
.end
