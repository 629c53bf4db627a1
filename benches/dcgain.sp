readout gain at the design's operating point
.include $ROOT/build/netlist/bias.spice
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpix pix_base 0 {vant}
Vdelta pix pix_base 0
Vref ref 0 {vant}
Vrow row 0 {vcas}
Vkeep vkeep 0 {vkeep}
Vbias bias_supply 0 {vdd}
Ibias bias_supply ibias_col {ibias_col}
Xcore vdd vss pix ref row ibias_col col_n col_out vkeep tail readout_core
.control
* Slope of col_out at v(pix) = v(ref), from a sweep of 2 mV around it
dc Vdelta -1m 1m 50u
let slope = deriv(v(col_out))
meas dc slope_at find slope at=0
let gain_db = 20 * log10(abs(slope_at))
print gain_db
.endc
.end
