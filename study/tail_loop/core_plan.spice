.subckt core_plan vdd vss pix ref row ibias_col col_n col_out gate8
XM6 col_n lsh vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=20 m=2
XM7 col_out lsh vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=20 m=2
XM9 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=20 m=2
XM8 vdd gate8 lsh vss sky130_fd_pr__nfet_01v8 L=2 W=10 m=4
XM4 col_n ref cs vss sky130_fd_pr__nfet_01v8 L=8 W=50 m=8
XM3 col_out pix cs vss sky130_fd_pr__nfet_01v8 L=8 W=50 m=8
XM10 cs cs cs vss sky130_fd_pr__nfet_01v8 L=8 W=50 m=2
XM5 cs row tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 m=1
XM11 ibias_col ibias_col vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 m=5
XM12 tail ibias_col vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 m=10
XM13 lsh ibias_col vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 m=1
XM14 vss vss vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 m=2
.ends
