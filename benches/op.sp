readout core operating point
.include $ROOT/build/netlist/bias.spice
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpix pix 0 {vant}
Vref ref 0 {vant}
Vrow row 0 {vcas}
Vkeep vkeep 0 {vkeep}
Vbias bias_supply 0 {vdd}
Ibias bias_supply ibias_col {ibias_col}
* The pixel's detectors are off, so pix and ref follow their sources
Vant vant 0 {vant}
Vantref vant_ref 0 {vant}
Vrst rst 0 0
Vrstref rst_ref 0 0
Xcore vdd vss pix ref vant vant_ref rst rst_ref row ibias_col col_n col_out vkeep tail readout_core
.control
op
let icol_ua = -i(Vdd) * 1e6
let col_n_v = v(col_n)
let col_out_v = v(col_out)
print icol_ua col_n_v col_out_v
.endc
.end
