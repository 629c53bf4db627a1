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
Xcore vdd vss pix ref row ibias_col col_n col_out vkeep tail readout_core
.control
op
let icol_ua = -i(Vdd) * 1e6
let col_n_v = v(col_n)
let col_out_v = v(col_out)
print icol_ua col_n_v col_out_v
.endc
.end
