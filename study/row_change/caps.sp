operating point of a 32-row column at balance, for the hand calculations
@corner@
.include @netlist@/bias.spice
.include @netlist@/readout_core.spice
.include @netlist@/pixel_pair.spice
.include @front_end@
Vdd vdd 0 1.8
Vss vss 0 0
Vkeep vkeep 0 {vkeep}
Vbias bias_supply 0 1.8
Ibias bias_supply ibias_col {ibias_col}
Vant vant 0 {vant}
Vpix pix_base 0 {vant}
Vdelta pix pix_base 0
Vref ref 0 {vant}
Vrow row 0 {vcas}
Vrst rst 0 @rst@
Xcore vdd vss pix ref row ibias_col col_n col_out vkeep tail readout_core
Xfront pix ref rst rst vant vss front_end
Xrow1 col_out col_n tail pix ref vss vkeep vss pixel_pair
@idle@
Ccol col_out 0 40p
.control
set num_threads=1
op
* SELECTED PAIR
let gm_pair = @m.xcore.xm3.msky130_fd_pr__nfet_01v8[gm]
let id_pair = @m.xcore.xm3.msky130_fd_pr__nfet_01v8[id]
let cgg_selected = @m.xcore.xm3.msky130_fd_pr__nfet_01v8[cgg]
let cgd_selected = -@m.xcore.xm3.msky130_fd_pr__nfet_01v8[cgd]
let gm_cascode = @m.xcore.xm3c.msky130_fd_pr__nfet_01v8[gm]
let gds_cascode = @m.xcore.xm3c.msky130_fd_pr__nfet_01v8[gds]
* IDLE PAIR
let cgg_idle = @m.xrow1.xm3.msky130_fd_pr__nfet_01v8[cgg]
* FRONT END
let cint = @c.xfront.xcint.c1[capacitance]
let gch_integrate = @m.xfront.xm1.msky130_fd_pr__nfet_01v8[gds]
* COL_OUT
let cout_load = @m.xcore.xm7.msky130_fd_pr__pfet_01v8[cdd]
let cout_cascode = @m.xcore.xm3c.msky130_fd_pr__nfet_01v8[cdd]
let cout_idle_cascode = @m.xrow1.xm3c.msky130_fd_pr__nfet_01v8[cdd]
let cout_conductance = @m.xcore.xma.msky130_fd_pr__pfet_01v8[cdd]
let col_n_v = v(col_n)
let tail_v = v(tail)
print gm_pair id_pair cgg_selected cgd_selected gm_cascode gds_cascode cgg_idle cint gch_integrate
print cout_load cout_cascode cout_idle_cascode cout_conductance col_n_v tail_v
* GAIN AT BALANCE
dc Vdelta -1m 1m 50u
let slope = deriv(v(col_out))
meas dc gain_balance find slope at=0
.endc
.end
