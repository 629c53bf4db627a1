cascoded mirror primitive ratio and output resistance
* Each mirror takes its design current into in, and its cascode bias from a
* diode of one cascode finger at one input finger's current, standing on the
* headroom that the mirror's drains get. Its output is held inside its swing,
* and the output resistance is the slope over +/- 50 mV there. A replica of
* one output finger at the same gate, bias and output voltages gives the
* operating point for the hand figures. Levels and replicas are written by
* tairo.flow.build into mirror_bench.spice.
* A 50 mV step moves the output current by a few parts in 1e5, so the DC
* tolerances are far below ngspice's defaults.
.include $ROOT/build/netlist/mirror_bench.spice
.options reltol=1e-7 abstol=1e-16 vntol=1e-10
Vdd vdd 0 {vdd}
Vstep step 0 0
* SMALL, nfet on vss
Iin_small vdd in_small {mirror_small_iin}
Xbias_small bias_small 0 vdd mirror_small_bias
Xsmall in_small out_small bias_small 0 mirror_small
Vout_small out_small step {mirror_small_out}
Xrep_small in_small bias_small rep_small 0 mirror_small_replica
Vrep_small rep_small step {mirror_small_out}
Vscale_small scale_small 0 {mirror_small_scale}
* LARGE, pfet on vdd
Iin_large in_large 0 {mirror_large_iin}
Xbias_large bias_large vdd 0 mirror_large_bias
Xlarge in_large out_large bias_large vdd mirror_large
Vout_large out_large step {mirror_large_out}
Xrep_large in_large bias_large rep_large vdd mirror_large_replica
Vrep_large rep_large step {mirror_large_out}
Vscale_large scale_large 0 {mirror_large_scale}
.control
op
* Both outputs flow into the + side of their holding source as drawn here:
* the nfet sinks from out_small, the pfet sources into out_large.
let ratio_error_small_pct = 100 * (-i(Vout_small) * v(scale_small) - 1)
let ratio_error_large_pct = 100 * (i(Vout_large) * v(scale_large) - 1)
let gm_id_small = @m.xrep_small.xm.msky130_fd_pr__nfet_01v8[gm] / abs(@m.xrep_small.xm.msky130_fd_pr__nfet_01v8[id])
let gm_c_small_us = @m.xrep_small.xc.msky130_fd_pr__nfet_01v8[gm] * 1e6
let gmb_c_small_us = @m.xrep_small.xc.msky130_fd_pr__nfet_01v8[gmbs] * 1e6
let gds_c_small_ns = @m.xrep_small.xc.msky130_fd_pr__nfet_01v8[gds] * 1e9
let gds_m_small_ns = @m.xrep_small.xm.msky130_fd_pr__nfet_01v8[gds] * 1e9
let gm_id_large = @m.xrep_large.xm.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xrep_large.xm.msky130_fd_pr__pfet_01v8[id])
let gm_c_large_us = @m.xrep_large.xc.msky130_fd_pr__pfet_01v8[gm] * 1e6
let gmb_c_large_us = @m.xrep_large.xc.msky130_fd_pr__pfet_01v8[gmbs] * 1e6
let gds_c_large_ns = @m.xrep_large.xc.msky130_fd_pr__pfet_01v8[gds] * 1e9
let gds_m_large_ns = @m.xrep_large.xm.msky130_fd_pr__pfet_01v8[gds] * 1e9
let in_small_v = v(in_small)
let in_large_v = v(in_large)
print ratio_error_small_pct ratio_error_large_pct
print gm_id_small gm_c_small_us gmb_c_small_us gds_c_small_ns gds_m_small_ns
print gm_id_large gm_c_large_us gmb_c_large_us gds_c_large_ns gds_m_large_ns
print in_small_v in_large_v
dc Vstep -50m 50m 50m
let out_small = -i(Vout_small)
let out_large = i(Vout_large)
let rout_small_mohm = 0.1 / (out_small[2] - out_small[0]) / 1e6
let rout_large_mohm = 0.1 / (out_large[0] - out_large[2]) / 1e6
print rout_small_mohm rout_large_mohm
.endc
.end
