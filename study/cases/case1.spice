case 1 row memory through the drain-gate capacitance of M3
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice {process}
.include column.spice
.temp {temp}
.option gmin=1e-15
Vdd vdd 0 1.8
Vb vb 0 1.8
Ib vb ibias 1.5u
Vant vant 0 0.8
Vref ref 0 0.8
Vrst rst 0 0.8
Vrow0 row0 0 pwl(0 1.8 100u 1.8 101u 0)
Vrow1 row1 0 pwl(0 0 100u 0 101u 1.8)
Vpix0 pix0 0 0.8
Xcolumn vdd 0 ibias tail col_n col_out column
Xrow0 0 pix0 ref row0 tail col_n col_out pair
Xrow1 0 pix1 ref row1 tail col_n col_out pair
Xpixel1 0 pix1 vant rst pixel
Ccol col_out 0 40p
.control
* row 0 level for col_out at 1.45 V
dc vpix0 0.795 0.801 0.00002
meas dc level when v(col_out)=1.45
alter vpix0 dc = $&level
tran 2u 5.1m
meas tran row0_out find v(col_out) at=99u
meas tran row1_out_1m find v(col_out) at=1.1m
meas tran row1_out_5m find v(col_out) at=5.1m
meas tran pix1_1m find v(pix1) at=1.1m
meas tran col_n_1m find v(col_n) at=1.1m
wrdata case1_a.txt v(col_out) v(pix1) v(col_n) v(xrow1.cs)
* row 0 at balance
alter vpix0 dc = 0.8
tran 2u 5.1m
meas tran base_out find v(col_out) at=99u
meas tran base_out_1m find v(col_out) at=1.1m
meas tran base_out_5m find v(col_out) at=5.1m
meas tran base_pix1_1m find v(pix1) at=1.1m
wrdata case1_b.txt v(col_out) v(pix1) v(col_n) v(xrow1.cs)
let residual_1m = (row1_out_1m - base_out_1m)/(row0_out - base_out_1m)
let residual_5m = (row1_out_5m - base_out_5m)/(row0_out - base_out_5m)
print residual_1m residual_5m
.endc
.end
