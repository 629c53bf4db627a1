case 1 row memory through the drain-gate capacitance of M3
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice {process}
.include column.spice
.temp {temp}
.option gmin=1e-15 rshunt=1e15
.param tswitch=100u
Vdd vdd 0 1.8
Vb vb 0 1.8
Ib vb ibias 1.5u
Vant vant 0 0.8
Vref0 ref0 0 0.8
Vpix0 pix0 0 0.8
Vrow0 row0 0 pwl(0 1.8 {tswitch} 1.8 {tswitch+1u} 0)
Vrow1 row1 0 pwl(0 0 {tswitch} 0 {tswitch+1u} 1.8)
Vrst rst 0 pwl(0 1.8 {tswitch-2u} 1.8 {tswitch-1u} {rst_int})
Xcolumn vdd 0 ibias tail col_n col_out col_n {column}
Xrow0 0 pix0 ref0 row0 tail {drains} pair
Xrow1 0 pix1 ref1 row1 tail {drains} pair
* Pixel 1 and a twin on ref1, so that the selection kick is common to both
* and only the coupling through M3 and M4 differs.
Xpixel1 0 pix1 vant rst pixel
Xtwin1 0 ref1 vant rst pixel
Ccol col_out 0 40p
.control
* ROW 0 AT 1.45 V
dc vpix0 0.795 0.801 0.00001
meas dc level when v(col_out)=1.45
alter vpix0 dc = $&level
tran 1u {tread} 0 {tmax}
meas tran row0_out find v(col_out) at=99u
meas tran out_read find v(col_out) at={tread}
let dpix = v(pix1)-v(ref1)
meas tran dpix_read find dpix at={tread}
meas tran pix1_read find v(pix1) at={tread}
set row0_out = $&row0_out
set out_read = $&out_read
wrdata case1_a.txt v(col_out) v(pix1) v(ref1) v(col_n)
* ROW 0 AT BALANCE
alter vpix0 dc = 0.8
tran 1u {tread} 0 {tmax}
meas tran base_0 find v(col_out) at=99u
meas tran base_read find v(col_out) at={tread}
let dpix = v(pix1)-v(ref1)
meas tran base_dpix_read find dpix at={tread}
wrdata case1_b.txt v(col_out) v(pix1) v(ref1) v(col_n)
let residual = ($out_read - base_read)/($row0_out - base_0)
print residual
.endc
.end
