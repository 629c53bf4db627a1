* Test input, written by hand for the cross-check: the readout core as the pixel and the
* column load, in the port orders of issue 14, at the sizes of design/sizes.toml with the
* detector at 4.5/0.5. It stands in for the schematic's netlist until that exists.
.subckt readout_core vdd vss pix ref vant vant_ref rst rst_ref row ibias_col col_n col_out vkeep tail
Xpixel pix ref vant vant_ref rst rst_ref row vkeep tail col_out col_n vss pixel
Xcolload vdd vss ibias_col col_n col_out tail colload
.ends

.subckt pixel pix ref vant vant_ref rst rst_ref row vkeep tail col_out col_n vss
XM1 pix rst vant vss sky130_fd_pr__nfet_01v8 L=0.5 W=4.5 nf=1 m=1
XM1r ref rst_ref vant_ref vss sky130_fd_pr__nfet_01v8 L=0.5 W=4.5 nf=1 m=1
XCint pix vss sky130_fd_pr__cap_mim_m3_1 W=19.4 L=24.4 m=8
XCint_r ref vss sky130_fd_pr__cap_mim_m3_1 W=19.4 L=24.4 m=8
XM3 d3 pix cs vss sky130_fd_pr__nfet_01v8 L=16 W=120 nf=1 m=8
XM4 d4 ref cs vss sky130_fd_pr__nfet_01v8 L=16 W=120 nf=1 m=8
XM10 cs cs cs vss sky130_fd_pr__nfet_01v8 L=16 W=120 nf=1 m=2
XM3c col_out row d3 vss sky130_fd_pr__nfet_01v8 L=2 W=20 nf=1 m=1
XM4c col_n row d4 vss sky130_fd_pr__nfet_01v8 L=2 W=20 nf=1 m=1
XM5 cs row tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 m=1
XMk cs vkeep tail vss sky130_fd_pr__nfet_01v8 L=20 W=0.55 nf=1 m=1
.ends

.subckt colload vdd vss ibias_col col_n col_out tail
XM15[0] load_gate load_gate m15_n[1] vdd sky130_fd_pr__pfet_01v8 L=20 W=3.6 nf=1 m=1
XM15[1] m15_n[1] load_gate m15_n[2] vdd sky130_fd_pr__pfet_01v8 L=20 W=3.6 nf=1 m=1
XM15[2] m15_n[2] load_gate m15_n[3] vdd sky130_fd_pr__pfet_01v8 L=20 W=3.6 nf=1 m=1
XM15[3] m15_n[3] load_gate vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=3.6 nf=1 m=1
XM6[0] col_n load_gate m6_n[1] vdd sky130_fd_pr__pfet_01v8 L=20 W=25 nf=1 m=2
XM6[1] m6_n[1] load_gate m6_n[2] vdd sky130_fd_pr__pfet_01v8 L=20 W=25 nf=1 m=2
XM6[2] m6_n[2] load_gate m6_n[3] vdd sky130_fd_pr__pfet_01v8 L=20 W=25 nf=1 m=2
XM6[3] m6_n[3] load_gate vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=25 nf=1 m=2
XM7[0] col_out load_gate m7_n[1] vdd sky130_fd_pr__pfet_01v8 L=20 W=25 nf=1 m=2
XM7[1] m7_n[1] load_gate m7_n[2] vdd sky130_fd_pr__pfet_01v8 L=20 W=25 nf=1 m=2
XM7[2] m7_n[2] load_gate m7_n[3] vdd sky130_fd_pr__pfet_01v8 L=20 W=25 nf=1 m=2
XM7[3] m7_n[3] load_gate vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=25 nf=1 m=2
XM9 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=25 nf=1 m=2
XM17 vss col_n vss vss sky130_fd_pr__nfet_01v8 L=10 W=30 nf=1 m=24
XMcol vss col_out vss vss sky130_fd_pr__nfet_01v8 L=20 W=50 nf=1 m=15
XM8 vdd col_n tail_gate vss sky130_fd_pr__nfet_01v8 L=2 W=10 nf=1 m=8
XM12 tail tail_gate vss vss sky130_fd_pr__nfet_01v8 L=8 W=10 nf=1 m=1
XM11 ibias_col ibias_col vss vss sky130_fd_pr__nfet_01v8 L=16 W=8 nf=1 m=16
XM16 load_gate ibias_col vss vss sky130_fd_pr__nfet_01v8 L=16 W=8 nf=1 m=1
XM13 tail_gate ibias_col vss vss sky130_fd_pr__nfet_01v8 L=16 W=8 nf=1 m=1
XM14 vss vss vss vss sky130_fd_pr__nfet_01v8 L=16 W=8 nf=1 m=2
XMa col_out gs gs vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 m=1
XMn col_n gs gs vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 m=1
XMgd vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 m=2
XMg[4] gs ibias_col s[4] vss sky130_fd_pr__nfet_01v8 L=16 W=8 nf=1 m=1
XMg[3] s[4] ibias_col s[3] vss sky130_fd_pr__nfet_01v8 L=16 W=8 nf=1 m=1
XMg[2] s[3] ibias_col s[2] vss sky130_fd_pr__nfet_01v8 L=16 W=8 nf=1 m=1
XMg[1] s[2] ibias_col s[1] vss sky130_fd_pr__nfet_01v8 L=16 W=8 nf=1 m=1
XMg[0] s[1] ibias_col vss vss sky130_fd_pr__nfet_01v8 L=16 W=8 nf=1 m=1
.ends
