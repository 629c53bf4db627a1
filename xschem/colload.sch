v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -400 0 0 {name=M15[3:0]
W="tcleval($::load_diode_w)"
L="tcleval($::load_l)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -280 -370 0 1 {name=l_M15_D sig_type=std_logic lab=load_gate,mp[3:1]}
C {lab_pin.sym} -320 -400 0 0 {name=l_M15_G sig_type=std_logic lab=load_gate}
C {lab_pin.sym} -280 -430 0 1 {name=l_M15_S sig_type=std_logic lab=mp[3:1],vdd}
C {lab_pin.sym} -280 -400 0 1 {name=l_M15_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M6[3:0]
W="tcleval($::m6_w)"
L="tcleval($::load_l)"
nf=1
mult="tcleval($::load_m)"
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -370 0 1 {name=l_M6_D sig_type=std_logic lab=col_n,m6[3:1]}
C {lab_pin.sym} -20 -400 0 0 {name=l_M6_G sig_type=std_logic lab=load_gate}
C {lab_pin.sym} 20 -430 0 1 {name=l_M6_S sig_type=std_logic lab=m6[3:1],vdd}
C {lab_pin.sym} 20 -400 0 1 {name=l_M6_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=M7[3:0]
W="tcleval($::m7_w)"
L="tcleval($::load_l)"
nf=1
mult="tcleval($::load_m)"
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -370 0 1 {name=l_M7_D sig_type=std_logic lab=col_out,m7[3:1]}
C {lab_pin.sym} 280 -400 0 0 {name=l_M7_G sig_type=std_logic lab=load_gate}
C {lab_pin.sym} 320 -430 0 1 {name=l_M7_S sig_type=std_logic lab=m7[3:1],vdd}
C {lab_pin.sym} 320 -400 0 1 {name=l_M7_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=M9
W="tcleval($::load_dummy_w)"
L="tcleval($::load_l)"
nf=1
mult="tcleval($::load_dummy_m)"
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -370 0 1 {name=l_M9_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -400 0 0 {name=l_M9_G sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -430 0 1 {name=l_M9_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -400 0 1 {name=l_M9_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 -150 0 0 {name=M17
W="tcleval($::compensation_w)"
L="tcleval($::compensation_l)"
nf=1
mult="tcleval($::compensation_m)"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -280 -180 0 1 {name=l_M17_D sig_type=std_logic lab=vss}
C {lab_pin.sym} -320 -150 0 0 {name=l_M17_G sig_type=std_logic lab=col_n}
C {lab_pin.sym} -280 -120 0 1 {name=l_M17_S sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -150 0 1 {name=l_M17_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 100 0 0 {name=Mcol
W="tcleval($::column_capacitor_w)"
L="tcleval($::column_capacitor_l)"
nf=1
mult="tcleval($::column_capacitor_m)"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -280 70 0 1 {name=l_Mcol_D sig_type=std_logic lab=vss}
C {lab_pin.sym} -320 100 0 0 {name=l_Mcol_G sig_type=std_logic lab=col_out}
C {lab_pin.sym} -280 130 0 1 {name=l_Mcol_S sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 100 0 1 {name=l_Mcol_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 100 0 0 {name=M8
W="tcleval($::shifter_w)"
L="tcleval($::shifter_l)"
nf=1
mult="tcleval($::shifter_m)"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 470 70 0 1 {name=l_M8_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 430 100 0 0 {name=l_M8_G sig_type=std_logic lab=col_n}
C {lab_pin.sym} 470 130 0 1 {name=l_M8_S sig_type=std_logic lab=tail_gate}
C {lab_pin.sym} 470 100 0 1 {name=l_M8_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 350 0 0 {name=M12
W="tcleval($::tail_w)"
L="tcleval($::tail_l)"
nf=1
mult="tcleval($::tail_m)"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 170 320 0 1 {name=l_M12_D sig_type=std_logic lab=tail}
C {lab_pin.sym} 130 350 0 0 {name=l_M12_G sig_type=std_logic lab=tail_gate}
C {lab_pin.sym} 170 380 0 1 {name=l_M12_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 350 0 1 {name=l_M12_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 350 0 0 {name=M11
W="tcleval($::diode_w)"
L="tcleval($::mirror_l)"
nf=1
mult="tcleval($::diode_m)"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -280 320 0 1 {name=l_M11_D sig_type=std_logic lab=ibias_col}
C {lab_pin.sym} -320 350 0 0 {name=l_M11_G sig_type=std_logic lab=ibias_col}
C {lab_pin.sym} -280 380 0 1 {name=l_M11_S sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 350 0 1 {name=l_M11_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 350 0 0 {name=M16
W="tcleval($::load_bias_w)"
L="tcleval($::mirror_l)"
nf=1
mult="tcleval($::load_bias_m)"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 470 320 0 1 {name=l_M16_D sig_type=std_logic lab=load_gate}
C {lab_pin.sym} 430 350 0 0 {name=l_M16_G sig_type=std_logic lab=ibias_col}
C {lab_pin.sym} 470 380 0 1 {name=l_M16_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 350 0 1 {name=l_M16_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 350 0 0 {name=M13
W="tcleval($::shifter_bias_w)"
L="tcleval($::mirror_l)"
nf=1
mult="tcleval($::shifter_bias_m)"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 320 0 1 {name=l_M13_D sig_type=std_logic lab=tail_gate}
C {lab_pin.sym} 680 350 0 0 {name=l_M13_G sig_type=std_logic lab=ibias_col}
C {lab_pin.sym} 720 380 0 1 {name=l_M13_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 350 0 1 {name=l_M13_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 950 350 0 0 {name=M14
W="tcleval($::mirror_dummy_w)"
L="tcleval($::mirror_l)"
nf=1
mult="tcleval($::mirror_dummy_m)"
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 970 320 0 1 {name=l_M14_D sig_type=std_logic lab=vss}
C {lab_pin.sym} 930 350 0 0 {name=l_M14_G sig_type=std_logic lab=vss}
C {lab_pin.sym} 970 380 0 1 {name=l_M14_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 970 350 0 1 {name=l_M14_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -650 0 0 {name=Ma
W="tcleval($::gain_diode_w)"
L="tcleval($::gain_diode_l)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -680 0 1 {name=l_Ma_D sig_type=std_logic lab=gs}
C {lab_pin.sym} 580 -650 0 0 {name=l_Ma_G sig_type=std_logic lab=gs}
C {lab_pin.sym} 620 -620 0 1 {name=l_Ma_S sig_type=std_logic lab=col_out}
C {lab_pin.sym} 620 -650 0 1 {name=l_Ma_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 -650 0 0 {name=Mn
W="tcleval($::gain_diode_w)"
L="tcleval($::gain_diode_l)"
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -680 0 1 {name=l_Mn_D sig_type=std_logic lab=gs}
C {lab_pin.sym} 880 -650 0 0 {name=l_Mn_G sig_type=std_logic lab=gs}
C {lab_pin.sym} 920 -620 0 1 {name=l_Mn_S sig_type=std_logic lab=col_n}
C {lab_pin.sym} 920 -650 0 1 {name=l_Mn_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -650 0 0 {name=Mgd
W="tcleval($::gain_diode_w)"
L="tcleval($::gain_diode_l)"
nf=1
mult=2
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -680 0 1 {name=l_Mgd_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -650 0 0 {name=l_Mgd_G sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -620 0 1 {name=l_Mgd_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -650 0 1 {name=l_Mgd_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 350 0 0 {name=Mg[4:0]
W="tcleval($::diode_w)"
L="tcleval($::mirror_l)"
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 320 0 1 {name=l_Mg_D sig_type=std_logic lab=gs,s[4:1]}
C {lab_pin.sym} 1180 350 0 0 {name=l_Mg_G sig_type=std_logic lab=ibias_col}
C {lab_pin.sym} 1220 380 0 1 {name=l_Mg_S sig_type=std_logic lab=s[4:1],vss}
C {lab_pin.sym} 1220 350 0 1 {name=l_Mg_B sig_type=std_logic lab=vss}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -700 -320 0 0 {name=p3 lab=ibias_col}
C {iopin.sym} -700 -280 0 0 {name=p4 lab=col_n}
C {opin.sym} -700 -240 0 0 {name=p5 lab=col_out}
C {iopin.sym} -700 -200 0 0 {name=p6 lab=tail}
