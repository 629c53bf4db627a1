coupling from col_out to a floating pix, selected and unselected row
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice {process}
.include column.spice
.temp {temp}
Vdd vdd 0 1.8
Vb vb 0 1.8
Ib vb ibias 1.5u
Vref ref 0 0.8
Vant vant 0 0.8
Vrow0 row0 0 1.8
Vrow1 row1 0 0
Xcolumn vdd 0 ibias tail col_n col_load column
Vload col_load col_out 0
Vcol col_out col_x dc 0 ac 1
Vtie col_x 0 dc 1.333
Xrow0 0 pix0 ref row0 tail col_n col_out pair
Xrow1 0 pix1 ref row1 tail col_n col_out pair
Rbias0 pix0 vant 1e12
Rbias1 pix1 vant 1e12
Cint0 pix0 0 8p
Cint1 pix1 0 8p
Ccol col_out 0 40p
.control
ac lin 1 1k 1k
let k_on = mag(v(pix0)/v(col_out))
let k_off = mag(v(pix1)/v(col_out))
print k_on k_off
.endc
.end
