level loop gain opened at the M8 gate by a large inductor and capacitor
.include corner.inc
.include bias.spice
.include readout_core.spice
.include pixel_pair.spice
.param vdd=1.8
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpix pix 0 {vant}
Vref ref 0 {vant}
Vrow row 0 {vcas}
Vkeep vkeep 0 {vkeep}
Vbias bias_supply 0 {vdd}
Ibias bias_supply ibias_col {ibias_col}
Xcore vdd vss pix ref row ibias_col col_n col_out vkeep tail gate8 readout_core
Ccol col_out 0 40p
.include idle.inc
* BREAK
* The inductor closes the loop at DC and opens it across the sweep. The M8
* gate then loads the source, not col_n.
Lbreak col_n gate8 1e9
Cbreak gate8 drive 1
Vdrive drive 0 dc 0 ac 1
.control
set num_threads=1
op
print all > op.txt
ac dec 50 1 1g
let loop_gain = -v(col_n)/v(gate8)
set wr_singlescale
set wr_vecnames
wrdata probe.txt loop_gain
.endc
.end
