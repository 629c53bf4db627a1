row changes on a 32-row column, matched pixels
@corner@
.include @netlist@/bias.spice
.include @netlist@/readout_core.spice
.include @netlist@/pixel_pair.spice
.include @front_end@
* Floating pixels need a small gmin and a shunt on every node for the operating point
.option gmin=1e-15 rshunt=1e15
Vdd vdd 0 1.8
Vss vss 0 0
Vkeep vkeep 0 {vkeep}
Vbias bias_supply 0 1.8
Ibias bias_supply ibias_col {ibias_col}
Vant vant 0 {vant}
Vrst rst 0 @rst@
Vrst_ref rst_ref 0 @rst@
@column@
Ccol col_out 0 40p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1u @stop@ 0 2u
wrdata waves.txt @probes@
.endc
.end
