v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {pixel.sym} 0 0 0 0 {name=Xpixel}
C {lab_pin.sym} -150 -100 0 0 {name=l_Xpixel_pix sig_type=std_logic lab=pix}
C {lab_pin.sym} -150 -60 0 0 {name=l_Xpixel_ref sig_type=std_logic lab=ref}
C {lab_pin.sym} -150 -20 0 0 {name=l_Xpixel_vant sig_type=std_logic lab=vant}
C {lab_pin.sym} -150 20 0 0 {name=l_Xpixel_vant_ref sig_type=std_logic lab=vant_ref}
C {lab_pin.sym} -150 60 0 0 {name=l_Xpixel_rst sig_type=std_logic lab=rst}
C {lab_pin.sym} -150 100 0 0 {name=l_Xpixel_rst_ref sig_type=std_logic lab=rst_ref}
C {lab_pin.sym} 150 -100 0 1 {name=l_Xpixel_row sig_type=std_logic lab=row}
C {lab_pin.sym} 150 -60 0 1 {name=l_Xpixel_vkeep sig_type=std_logic lab=vkeep}
C {lab_pin.sym} 150 -20 0 1 {name=l_Xpixel_tail sig_type=std_logic lab=tail}
C {lab_pin.sym} 150 20 0 1 {name=l_Xpixel_col_out sig_type=std_logic lab=col_out}
C {lab_pin.sym} 150 60 0 1 {name=l_Xpixel_col_n sig_type=std_logic lab=col_n}
C {lab_pin.sym} 150 100 0 1 {name=l_Xpixel_vss sig_type=std_logic lab=vss}
C {colload.sym} 0 -400 0 0 {name=Xcolload}
C {lab_pin.sym} -100 -440 0 0 {name=l_Xcolload_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 -360 0 0 {name=l_Xcolload_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 -400 0 0 {name=l_Xcolload_ibias_col sig_type=std_logic lab=ibias_col}
C {lab_pin.sym} 100 -440 0 1 {name=l_Xcolload_col_n sig_type=std_logic lab=col_n}
C {lab_pin.sym} 100 -400 0 1 {name=l_Xcolload_col_out sig_type=std_logic lab=col_out}
C {lab_pin.sym} 100 -360 0 1 {name=l_Xcolload_tail sig_type=std_logic lab=tail}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -360 0 0 {name=p2 lab=vss}
C {iopin.sym} -700 -320 0 0 {name=p3 lab=pix}
C {iopin.sym} -700 -280 0 0 {name=p4 lab=ref}
C {ipin.sym} -700 -240 0 0 {name=p5 lab=vant}
C {ipin.sym} -700 -200 0 0 {name=p6 lab=vant_ref}
C {ipin.sym} -700 -160 0 0 {name=p7 lab=rst}
C {ipin.sym} -700 -120 0 0 {name=p8 lab=rst_ref}
C {ipin.sym} -700 -80 0 0 {name=p9 lab=row}
C {ipin.sym} -700 -40 0 0 {name=p10 lab=ibias_col}
C {iopin.sym} -700 0 0 0 {name=p11 lab=col_n}
C {opin.sym} -700 40 0 0 {name=p12 lab=col_out}
C {ipin.sym} -700 80 0 0 {name=p13 lab=vkeep}
C {iopin.sym} -700 120 0 0 {name=p14 lab=tail}
