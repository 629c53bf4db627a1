level loop gain through Tian's probe at the M8 gate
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
* PROBE
* A 0 V source from col_n to the M8 gate and a current source into col_n,
* each at ac 1 in its own run, so the operating point is the closed loop's
Vprobe gate8 col_n dc 0 ac 1
Iprobe 0 col_n dc 0 ac 0
.control
set num_threads=1
op
print all > op.txt
ac dec 50 1 1g
alter @Vprobe[acmag]=0
alter @Iprobe[acmag]=1
ac dec 50 1 1g
let driver = ac1.v(col_n)
let load = ac1.v(gate8)
let probe_current = ac2.i(vprobe)
set wr_singlescale
set wr_vecnames
wrdata probe.txt driver load probe_current
.endc
.end
