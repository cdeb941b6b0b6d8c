* loop_start: the V-to-I loop alone, started by a 100 us supply ramp, against a steady copy

.include circuits/wento_osc.spice
.param tstop=3.5m

* copy A: ramped supplies
VDDA vdda 0 PWL(0 0 100u {vdd})
VREFA vrefsa 0 PWL(0 0 100u {vref})
RREFA vrefsa vrefa 10k
VBITA bitsa 0 PWL(0 0 100u {vdig})
XBIASA vdda 0 vbpa vbna wento_bias
XAMPA vdda 0 vra vrefa vga vrpa vbpa vbna wento_opamp
XDACA vdda 0 vga vrpa iouta t0a t0a t0a t0a t0a t5a t0a t0a t0a wento_dac
XRSA vrpa vra 0 sky130_fd_pr__res_xhigh_po w=0.35 l={wento_rs_l}
XRA vra 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={wento_r_l}
CWGA vga 0 150f
CWRA vra 0 20f
CWPA vrpa 0 20f
CWFA vrefa 0 40f
VIOA iouta 0 0.15
RT0A t0a 0 1k
RT5A bitsa t5a 1k

* copy B: steady supplies
VDDB vddb 0 {vdd}
VREFB vrefsb 0 {vref}
RREFB vrefsb vrefb 10k
VBITB bitsb 0 {vdig}
XBIASB vddb 0 vbpb vbnb wento_bias
XAMPB vddb 0 vrb vrefb vgb vrpb vbpb vbnb wento_opamp
XDACB vddb 0 vgb vrpb ioutb t0b t0b t0b t0b t0b t5b t0b t0b t0b wento_dac
XRSB vrpb vrb 0 sky130_fd_pr__res_xhigh_po w=0.35 l={wento_rs_l}
XRB vrb 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={wento_r_l}
CWGB vgb 0 150f
CWRB vrb 0 20f
CWPB vrpb 0 20f
CWFB vrefb 0 40f
VIOB ioutb 0 0.15
RT0B t0b 0 1k
RT5B bitsb t5b 1k

.tran 0.5u {tstop} 0 0.5u
.save i(vioa) i(viob) v(vra) v(vrb) v(xampa.vgb) v(xampb.vgb)

.control
run
let n = length(time)
let dt = time[1,n-1] - time[0,n-2]
let tm = time[1,n-1]
let ia = i(vioa)
let ib = i(viob)
let d = (ia/ib - 1)*100
let dpct = (d[1,n-1] + d[0,n-2])/2
let x = (v(vra) - v(vrb))*1000
let dvr = (x[1,n-1] + x[0,n-2])/2
let y = (v(xampa.vgb) - v(xampb.vgb))*1000
let dvgb = (y[1,n-1] + y[0,n-2])/2

* window means over 200 us centred on 1, 1.5, 2, 2.5 and 3 ms
let err_1ms_pct = 1e9
let err_1p5ms_pct = 1e9
let err_2ms_pct = 1e9
let err_2p5ms_pct = 1e9
let err_3ms_pct = 1e9
let vr_2ms_mv = 1e9
let vgb_2ms_mv = 1e9
let w = (tm gt 0.9m)*(tm le 1.1m)
if mean(w*dt) > 0
  let err_1ms_pct = mean(w*dt*dpct)/mean(w*dt)
end
let w = (tm gt 1.4m)*(tm le 1.6m)
if mean(w*dt) > 0
  let err_1p5ms_pct = mean(w*dt*dpct)/mean(w*dt)
end
let w = (tm gt 1.9m)*(tm le 2.1m)
if mean(w*dt) > 0
  let err_2ms_pct = mean(w*dt*dpct)/mean(w*dt)
  let vr_2ms_mv = mean(w*dt*dvr)/mean(w*dt)
  let vgb_2ms_mv = mean(w*dt*dvgb)/mean(w*dt)
end
let w = (tm gt 2.4m)*(tm le 2.6m)
if mean(w*dt) > 0
  let err_2p5ms_pct = mean(w*dt*dpct)/mean(w*dt)
end
let w = (tm gt 2.9m)*(tm le 3.1m)
if mean(w*dt) > 0
  let err_3ms_pct = mean(w*dt*dpct)/mean(w*dt)
end

* copy B at the end: its current, gate line and VR (a false operating point shows here)
let last = n - 1
let iout_b_na = ib[last]*1e9
let vgb_b_mv = v(xampb.vgb)[last]*1000
let vr_b_mv = v(vrb)[last]*1000
print err_1ms_pct err_1p5ms_pct err_2ms_pct err_2p5ms_pct err_3ms_pct vr_2ms_mv vgb_2ms_mv
print iout_b_na vgb_b_mv vr_b_mv
.endc
.end
