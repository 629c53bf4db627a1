v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=M1
W="tcleval($::detector_w)"
L="tcleval($::detector_l)"
nf=1
mult="tcleval($::detector_m)"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -180 0 1 {name=l_M1_D sig_type=std_logic lab=pix}
C {lab_pin.sym} -20 -150 0 0 {name=l_M1_G sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 -120 0 1 {name=l_M1_S sig_type=std_logic lab=vant}
C {lab_pin.sym} 20 -150 0 1 {name=l_M1_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -150 0 0 {name=M1r
W="tcleval($::detector_w)"
L="tcleval($::detector_l)"
nf=1
mult="tcleval($::detector_m)"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -180 0 1 {name=l_M1r_D sig_type=std_logic lab=ref}
C {lab_pin.sym} 280 -150 0 0 {name=l_M1r_G sig_type=std_logic lab=rst_ref}
C {lab_pin.sym} 320 -120 0 1 {name=l_M1r_S sig_type=std_logic lab=vant_ref}
C {lab_pin.sym} 320 -150 0 1 {name=l_M1r_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -150 0 0 {name=M3
W="tcleval($::pair_w)"
L="tcleval($::pair_l)"
nf=1
mult="tcleval($::pair_m)"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -180 0 1 {name=l_M3_D sig_type=std_logic lab=d3}
C {lab_pin.sym} 580 -150 0 0 {name=l_M3_G sig_type=std_logic lab=pix}
C {lab_pin.sym} 620 -120 0 1 {name=l_M3_S sig_type=std_logic lab=cs}
C {lab_pin.sym} 620 -150 0 1 {name=l_M3_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -150 0 0 {name=M4
W="tcleval($::pair_w)"
L="tcleval($::pair_l)"
nf=1
mult="tcleval($::pair_m)"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -180 0 1 {name=l_M4_D sig_type=std_logic lab=d4}
C {lab_pin.sym} 880 -150 0 0 {name=l_M4_G sig_type=std_logic lab=ref}
C {lab_pin.sym} 920 -120 0 1 {name=l_M4_S sig_type=std_logic lab=cs}
C {lab_pin.sym} 920 -150 0 1 {name=l_M4_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -150 0 0 {name=M10
W="tcleval($::pair_dummy_w)"
L="tcleval($::pair_l)"
nf=1
mult="tcleval($::pair_dummy_m)"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -180 0 1 {name=l_M10_D sig_type=std_logic lab=cs}
C {lab_pin.sym} 1180 -150 0 0 {name=l_M10_G sig_type=std_logic lab=cs}
C {lab_pin.sym} 1220 -120 0 1 {name=l_M10_S sig_type=std_logic lab=cs}
C {lab_pin.sym} 1220 -150 0 1 {name=l_M10_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M3c
W="tcleval($::cascode_w)"
L="tcleval($::cascode_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 70 0 1 {name=l_M3c_D sig_type=std_logic lab=col_out}
C {lab_pin.sym} -20 100 0 0 {name=l_M3c_G sig_type=std_logic lab=row}
C {lab_pin.sym} 20 130 0 1 {name=l_M3c_S sig_type=std_logic lab=d3}
C {lab_pin.sym} 20 100 0 1 {name=l_M3c_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M4c
W="tcleval($::cascode_w)"
L="tcleval($::cascode_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 70 0 1 {name=l_M4c_D sig_type=std_logic lab=col_n}
C {lab_pin.sym} 280 100 0 0 {name=l_M4c_G sig_type=std_logic lab=row}
C {lab_pin.sym} 320 130 0 1 {name=l_M4c_S sig_type=std_logic lab=d4}
C {lab_pin.sym} 320 100 0 1 {name=l_M4c_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M5
W="tcleval($::switch_w)"
L="tcleval($::switch_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 70 0 1 {name=l_M5_D sig_type=std_logic lab=cs}
C {lab_pin.sym} 580 100 0 0 {name=l_M5_G sig_type=std_logic lab=row}
C {lab_pin.sym} 620 130 0 1 {name=l_M5_S sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 100 0 1 {name=l_M5_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=Mk
W="tcleval($::keeper_w)"
L="tcleval($::keeper_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 70 0 1 {name=l_Mk_D sig_type=std_logic lab=cs}
C {lab_pin.sym} 880 100 0 0 {name=l_Mk_G sig_type=std_logic lab=vkeep}
C {lab_pin.sym} 920 130 0 1 {name=l_Mk_S sig_type=std_logic lab=tail}
C {lab_pin.sym} 920 100 0 1 {name=l_Mk_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 350 0 0 {name=Cint
model=cap_mim_m3_1
W="tcleval($::cint_w)"
L="tcleval($::cint_l)"
MF="tcleval($::cint_m)"
spiceprefix=X
}
C {lab_pin.sym} 600 320 0 0 {name=l_Cint_top sig_type=std_logic lab=pix}
C {lab_pin.sym} 600 380 0 0 {name=l_Cint_bottom sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 350 0 0 {name=Cint_r
model=cap_mim_m3_1
W="tcleval($::cint_w)"
L="tcleval($::cint_l)"
MF="tcleval($::cint_m)"
spiceprefix=X
}
C {lab_pin.sym} 900 320 0 0 {name=l_Cint_r_top sig_type=std_logic lab=ref}
C {lab_pin.sym} 900 380 0 0 {name=l_Cint_r_bottom sig_type=std_logic lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=pix}
C {iopin.sym} -400 -320 0 0 {name=p2 lab=ref}
C {ipin.sym} -400 -280 0 0 {name=p3 lab=vant}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=vant_ref}
C {ipin.sym} -400 -200 0 0 {name=p5 lab=rst}
C {ipin.sym} -400 -160 0 0 {name=p6 lab=rst_ref}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=row}
C {ipin.sym} -400 -80 0 0 {name=p8 lab=vkeep}
C {iopin.sym} -400 -40 0 0 {name=p9 lab=tail}
C {opin.sym} -400 0 0 0 {name=p10 lab=col_out}
C {iopin.sym} -400 40 0 0 {name=p11 lab=col_n}
C {iopin.sym} -400 80 0 0 {name=p12 lab=vss}
