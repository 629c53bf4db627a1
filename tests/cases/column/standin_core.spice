* Stand-in for the rebuilt readout_core: readout_core_today is build/netlist/readout_core.spice
* with its subcircuit renamed, and the pixel's front end is added on pix and ref
.subckt readout_core vdd vss pix ref vant vant_ref rst rst_ref row ibias_col col_n col_out vkeep tail
Xtoday vdd vss pix ref row ibias_col col_n col_out vkeep tail readout_core_today
XM1 pix rst vant vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1 m=1
XM1r ref rst_ref vant_ref vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1 m=1
XCint pix vss sky130_fd_pr__cap_mim_m3_1 W=19.4 L=24.4 m=8
XCint_r ref vss sky130_fd_pr__cap_mim_m3_1 W=19.4 L=24.4 m=8
.ends
