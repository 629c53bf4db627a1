readout gain at the operating points left by the row changes
@corner@
.include @netlist@/bias.spice
.include @netlist@/readout_core.spice
.include @netlist@/pixel_pair.spice
Vdd vdd 0 1.8
Vss vss 0 0
Vkeep vkeep 0 {vkeep}
Vbias bias_supply 0 1.8
Ibias bias_supply ibias_col {ibias_col}
Vpix pix_base 0 {vant}
Vdelta pix pix_base 0
Vref ref 0 {vant}
Vrow row 0 {vcas}
Vidle idle 0 {vant}
Xcore vdd vss pix ref row ibias_col col_n col_out vkeep tail readout_core
@idle_rows@
Ccol col_out 0 40p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* One sweep of 2 mV around each operating point, as in benches/dcgain.sp
@points@
.endc
.end
