* Detector M1 on pix and blind reference M1r on ref, each with its 8 pF MiM
.subckt front_end pix ref rst rst_ref vant vss
XM1 pix rst vant vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 m=1
XM1r ref rst_ref vant vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 m=1
XCint pix vss sky130_fd_pr__cap_mim_m3_1 W=63.1 L=63.1
XCint_r ref vss sky130_fd_pr__cap_mim_m3_1 W=63.1 L=63.1
.ends
