* small, extracted by Magic
.subckt small pix ref vant vant_ref rst rst_ref row vkeep tail col_out col_n vss
X0 pix__label0xt1 vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 ref vss__label11xt2 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 d3 pix__label0xt2 cs vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
X3 cs ref__label1xt3 d4 vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
X4 pix rst vant vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X5 vant_ref rst_ref ref__label1xt3 vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
Rw0 pix pix__label0xt1 10.5
Rw1 pix pix__label0xt2 7.25
Rw2 ref ref__label1xt3 12
Cw0 pix__label0xt1 vss 1.0e-15
Cw1 pix__label0xt2 ref 5.0e-16
Cw2 ref__label1xt3 vss__label11xt2 1.2e-15
Cw3 pix pix__label0xt1 3.0e-15
Cw4 cs d3 2.0e-16
.ends small
