* Stand-in for the pixel cell, schematic devices at the sizes of design/sizes.toml
.subckt pixel pix ref vant vant_ref rst rst_ref row vkeep tail col_out col_n vss
XM1 pix rst vant vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1 m=1
XM1r ref rst_ref vant_ref vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1 m=1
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
