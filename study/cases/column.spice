* CORE SPLIT INTO ROW AND COLUMN PARTS
* Same devices and sizes as core.spice, so that several rows share one column.

.subckt pair vss pix ref row tail col_n col_out
XM3 col_out pix cs vss sky130_fd_pr__nfet_01v8 w=400 l=8 nf=8
XM4 col_n ref cs vss sky130_fd_pr__nfet_01v8 w=400 l=8 nf=8
XM5 cs row tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
.ends

.subckt column vdd vss ibias tail col_n col_out
XMt tail ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=10
XMb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=5
XMs lsh ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
XM8 vdd col_n lsh vss sky130_fd_pr__nfet_01v8 w=10 l=2
XM6 col_n lsh vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=8 nf=4
XM7 col_out lsh vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=8 nf=4
.ends

* PIXEL AND BLIND REFERENCE
.subckt pixel vss pix vant rst
XM1 pix rst vant vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
Cint pix vss 8p
.ends
