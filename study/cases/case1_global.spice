case 1 with the pixel reset while col_out sits at balance
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice {process}
.include column.spice
.temp {temp}
.option gmin=1e-15 rshunt=1e15
.param tswitch=1m dref={dref}
Vdd vdd 0 1.8
Vb vb 0 1.8
Ib vb ibias 1.5u
Vant vant 0 0.8
Vant_ref vant_ref 0 {0.8+dref}
Vref0 ref0 0 0.8
Vpix0 pix0 0 pwl(0 0.8 30u 0.8 31u 0.8)
Vrow0 row0 0 pwl(0 1.8 {tswitch} 1.8 {tswitch+1u} 0)
Vrow1 row1 0 pwl(0 0 {tswitch} 0 {tswitch+1u} 1.8)
Vrst rst 0 pwl(0 1.8 19u 1.8 20u {rst_int})
Xcolumn vdd 0 ibias tail col_n col_out col_n {column}
Xrow0 0 pix0 ref0 row0 tail {drains} pair
Xrow1 0 pix1 ref1 row1 tail {drains} pair
Xpixel1 0 pix1 vant rst pixel
Xtwin1 0 ref1 vant_ref rst pixel
Ccol col_out 0 40p
.control
* ROW 0 LEVEL FOR 1.45 V
dc vpix0 0.795 0.801 0.00001
meas dc level when v(col_out)=1.45
* ROW 0 MOVES TO 1.45 V AFTER THE RESET
alter @vpix0[pwl] = [ 0 0.8 30u 0.8 31u $&level ]
tran 1u {tread} 0 {tmax}
meas tran row0_out find v(col_out) at=0.999m
meas tran out_read find v(col_out) at={tread}
set row0_out = $&row0_out
set out_read = $&out_read
* ROW 0 STAYS AT BALANCE
alter @vpix0[pwl] = [ 0 0.8 30u 0.8 31u 0.8 ]
tran 1u {tread} 0 {tmax}
meas tran base_0 find v(col_out) at=0.999m
meas tran base_read find v(col_out) at={tread}
let residual = ($out_read - base_read)/($row0_out - base_0)
print residual
.endc
.end
