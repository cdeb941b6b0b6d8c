* body: running V-to-I loop at .op; forward bias of the op-amp input pair's p+ over its n-wells

* the top: R and RS lengths
.include circuits/wento_osc.spice

* supplies, an ammeter a block
VDD vdd 0 {vdd}
VIB vdd vddb 0
VIA vdd vdda 0
VID vdd vddd 0
VREF0 vref0 0 {vref}
RREF vref0 vref 10k  $ the patch's source

* loop as at the top
XBIAS vddb 0 vbp vbn wento_bias
XAMP vdda 0 vr vref vg vrp vbp vbn wento_opamp
XDAC vddd 0 vg vrp iout t0 t1 t2 t3 t4 t5 t6 t7 range wento_dac
XRS vrp vr 0 sky130_fd_pr__res_xhigh_po w=0.35 l={wento_rs_l}
XR vr vrl 0 sky130_fd_pr__res_xhigh_po w=0.35 l={wento_r_l}
VIR vrl 0 0
VIOUT iout 0 0.15  $ mid-ramp

* trim setting
* RANGE 0, code 32 = 0010 0000: near the typical trimmed setting
VT0 t0s 0 0
VT1 t1s 0 0
VT2 t2s 0 0
VT3 t3s 0 0
VT4 t4s 0 0
VT5 t5s 0 {vdig}
VT6 t6s 0 0
VT7 t7s 0 0
VRG rgs 0 0
RRG rgs range 1k  $ the register's output
RT0 t0s t0 1k
RT1 t1s t1 1k
RT2 t2s t2 1k
RT3 t3s t3 1k
RT4 t4s t4 1k
RT5 t5s t5 1k
RT6 t6s t6 1k
RT7 t7s t7 1k

.control
* operating point
op
* p+ over n-well, XMA then XMB
let fa_s = (v(xamp.vs) - v(vr))*1000
let fa_d = (v(xamp.x1) - v(vr))*1000
let fb_s = (v(xamp.vs) - v(vref))*1000
let fb_d = (v(xamp.y1) - v(vref))*1000
* the largest of the four
let forward_mv = fa_s
if fa_d > forward_mv
  let forward_mv = fa_d
end
if fb_s > forward_mv
  let forward_mv = fb_s
end
if fb_d > forward_mv
  let forward_mv = fb_d
end
* replica, currents, loop nodes
let replica_mv = (v(vrp) - v(vref))*1000
let i_amp_na = i(via)*1e9
let i_bias_na = i(vib)*1e9
let i_dac_na = i(vid)*1e9
let i_r_na = i(vir)*1e9
let i_out_na = i(viout)*1e9
let vg_v = v(vg)
let vs_v = v(xamp.vs)
let vr_error_mv = (v(vr) - v(vref))*1000
print forward_mv fa_s fa_d fb_s fb_d replica_mv vs_v vg_v vr_error_mv
print i_amp_na i_bias_na i_dac_na i_r_na i_out_na
.endc
.end
