coupling from col_out to a floating pix in the selected row
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice {process}
.include column.spice
.temp {temp}
Vdd vdd 0 1.8
Vb vb 0 1.8
Ib vb ibias 1.5u
Vant vant 0 0.8
Vrow row 0 1.8
Xcolumn vdd 0 ibias tail col_n load col_n {column}
* col_out forced, the load current goes to the source
Vcol col_out 0 dc {level} ac 1
Vload load col_out 0
Xrow 0 pix ref row tail {drains} pair
Rpix pix vant 1e13
Rref ref vant 1e13
Cint pix 0 8p
Cint_r ref 0 8p
.control
ac lin 1 10 10
let k = mag(v(pix)-v(ref))
print k
.endc
.end
