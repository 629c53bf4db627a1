* The schematic core's netlist at the sizing study's sizes, with M6, M7 and Mp written out as strings of four fingers
.subckt readout_core vdd vss pix ref row ibias_col col_n col_out vkeep tail
*.PININFO vdd:B vss:B pix:I ref:I row:I ibias_col:I col_n:B col_out:O vkeep:I tail:B
XM15[0] load_gate load_gate m15_n[1] vdd sky130_fd_pr__pfet_01v8 L=20 W=12.1 nf=1 m=1
XM15[1] m15_n[1] load_gate m15_n[2] vdd sky130_fd_pr__pfet_01v8 L=20 W=12.1 nf=1 m=1
XM15[2] m15_n[2] load_gate m15_n[3] vdd sky130_fd_pr__pfet_01v8 L=20 W=12.1 nf=1 m=1
XM15[3] m15_n[3] load_gate vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=12.1 nf=1 m=1
XM6[0] col_n load_gate m6_n[1] vdd sky130_fd_pr__pfet_01v8 L=20 W=20 nf=1 m=2
XM6[1] m6_n[1] load_gate m6_n[2] vdd sky130_fd_pr__pfet_01v8 L=20 W=20 nf=1 m=2
XM6[2] m6_n[2] load_gate m6_n[3] vdd sky130_fd_pr__pfet_01v8 L=20 W=20 nf=1 m=2
XM6[3] m6_n[3] load_gate vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=20 nf=1 m=2
XM7[0] col_out load_gate m7_n[1] vdd sky130_fd_pr__pfet_01v8 L=20 W=20 nf=1 m=2
XM7[1] m7_n[1] load_gate m7_n[2] vdd sky130_fd_pr__pfet_01v8 L=20 W=20 nf=1 m=2
XM7[2] m7_n[2] load_gate m7_n[3] vdd sky130_fd_pr__pfet_01v8 L=20 W=20 nf=1 m=2
XM7[3] m7_n[3] load_gate vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=20 nf=1 m=2
XM9 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=20 nf=1 m=2
XM4 d4 ref cs vss sky130_fd_pr__nfet_01v8 L=16 W=130 nf=1 m=8
XM3 d3 pix cs vss sky130_fd_pr__nfet_01v8 L=16 W=130 nf=1 m=8
XM10 cs cs cs vss sky130_fd_pr__nfet_01v8 L=16 W=130 nf=1 m=2
XM17 vss col_n vss vss sky130_fd_pr__nfet_01v8 L=10 W=30 nf=1 m=24
XMcol vss col_out vss vss sky130_fd_pr__nfet_01v8 L=20 W=50 nf=1 m=13
XM5 cs row tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 m=1
XM8 vdd col_n tail_gate vss sky130_fd_pr__nfet_01v8 L=2 W=10 nf=1 m=8
XM12 tail tail_gate vss vss sky130_fd_pr__nfet_01v8 L=8 W=10 nf=1 m=1
XM11 ibias_col ibias_col vss vss sky130_fd_pr__nfet_01v8 L=16 W=4 nf=1 m=5
XM16 load_gate ibias_col vss vss sky130_fd_pr__nfet_01v8 L=16 W=4 nf=1 m=1
XM13 tail_gate ibias_col vss vss sky130_fd_pr__nfet_01v8 L=16 W=4 nf=1 m=1
XM14 vss vss vss vss sky130_fd_pr__nfet_01v8 L=16 W=4 nf=1 m=2
XM3c col_out row d3 vss sky130_fd_pr__nfet_01v8 L=2 W=20 nf=1 m=1
XM4c col_n row d4 vss sky130_fd_pr__nfet_01v8 L=2 W=20 nf=1 m=1
XMk cs vkeep tail vss sky130_fd_pr__nfet_01v8 L=20 W=0.55 nf=1 m=1
XMa col_out gs gs vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 m=1
XMn col_n gs gs vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 m=1
XMgd vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 m=2
XMg[15] gs ibias_col s[15] vss sky130_fd_pr__nfet_01v8 L=16 W=4 nf=1 m=1
XMg[14] s[15] ibias_col s[14] vss sky130_fd_pr__nfet_01v8 L=16 W=4 nf=1 m=1
XMg[13] s[14] ibias_col s[13] vss sky130_fd_pr__nfet_01v8 L=16 W=4 nf=1 m=1
XMg[12] s[13] ibias_col s[12] vss sky130_fd_pr__nfet_01v8 L=16 W=4 nf=1 m=1
XMg[11] s[12] ibias_col s[11] vss sky130_fd_pr__nfet_01v8 L=16 W=4 nf=1 m=1
XMg[10] s[11] ibias_col s[10] vss sky130_fd_pr__nfet_01v8 L=16 W=4 nf=1 m=1
XMg[9] s[10] ibias_col s[9] vss sky130_fd_pr__nfet_01v8 L=16 W=4 nf=1 m=1
XMg[8] s[9] ibias_col s[8] vss sky130_fd_pr__nfet_01v8 L=16 W=4 nf=1 m=1
XMg[7] s[8] ibias_col s[7] vss sky130_fd_pr__nfet_01v8 L=16 W=4 nf=1 m=1
XMg[6] s[7] ibias_col s[6] vss sky130_fd_pr__nfet_01v8 L=16 W=4 nf=1 m=1
XMg[5] s[6] ibias_col s[5] vss sky130_fd_pr__nfet_01v8 L=16 W=4 nf=1 m=1
XMg[4] s[5] ibias_col s[4] vss sky130_fd_pr__nfet_01v8 L=16 W=4 nf=1 m=1
XMg[3] s[4] ibias_col s[3] vss sky130_fd_pr__nfet_01v8 L=16 W=4 nf=1 m=1
XMg[2] s[3] ibias_col s[2] vss sky130_fd_pr__nfet_01v8 L=16 W=4 nf=1 m=1
XMg[1] s[2] ibias_col s[1] vss sky130_fd_pr__nfet_01v8 L=16 W=4 nf=1 m=1
XMg[0] s[1] ibias_col vss vss sky130_fd_pr__nfet_01v8 L=16 W=4 nf=1 m=1
.ends
