case 1 row memory through the drain-gate capacitance of M3
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice {process}
.include column.spice
.temp {temp}
.option gmin=1e-15
.param tswitch=100u
Vdd vdd 0 1.8
Vb vb 0 1.8
Ib vb ibias 1.5u
Vant vant 0 0.8
Vref0 ref0 0 0.8
Vpix0 pix0 0 0.8
Vrow0 row0 0 pwl(0 1.8 tswitch 1.8 'tswitch+1u' 0)
Vrow1 row1 0 pwl(0 0 tswitch 0 'tswitch+1u' 1.8)
Vrst rst 0 pwl(0 1.8 'tswitch-2u' 1.8 'tswitch-1u' 0.8)
Xcolumn vdd 0 ibias tail col_n col_out column
Xrow0 0 pix0 ref0 row0 tail col_n col_out pair
Xrow1 0 pix1 ref1 row1 tail col_n col_out pair
* Pixel 1 and a twin on ref1, so that the selection kick is common to both.
Xpixel1 0 pix1 vant rst pixel
Xtwin1 0 ref1 vant rst pixel
Ccol col_out 0 40p
.control
set num_threads=1
* row 0 level for col_out at 1.45 V
dc vpix0 0.795 0.801 0.00002
meas dc level when v(col_out)=1.45
alter vpix0 dc = $&level
tran 1u 3.1m
meas tran row0_out find v(col_out) at=99u
meas tran out_1m find v(col_out) at=1.1m
meas tran out_3m find v(col_out) at=3.1m
meas tran dpix_1m find v(pix1,ref1) at=1.1m
meas tran pix1_1m find v(pix1) at=1.1m
wrdata case1_a.txt v(col_out) v(pix1) v(ref1) v(col_n)
* row 0 at balance
alter vpix0 dc = 0.8
tran 1u 3.1m
meas tran base_0 find v(col_out) at=99u
meas tran base_1m find v(col_out) at=1.1m
meas tran base_3m find v(col_out) at=3.1m
meas tran base_dpix_1m find v(pix1,ref1) at=1.1m
wrdata case1_b.txt v(col_out) v(pix1) v(ref1) v(col_n)
let residual_1m = (out_1m - base_1m)/(row0_out - base_0)
let residual_3m = (out_3m - base_3m)/(row0_out - base_0)
print residual_1m residual_3m
.endc
.end
