gain of the column
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice {process}
.include column.spice
.temp {temp}
Vdd vdd 0 1.8
Vb vb 0 1.8
Ib vb ibias 1.5u
Vrow row 0 1.8
Vref ref 0 {cm}
Vpix pix 0 {cm}
Xrow 0 pix ref row tail {drains} pair
Xcolumn vdd 0 ibias tail col_n col_out col_n {column}
.control
op
let col_n = v(col_n)
let cs = v(xrow.cs)
let vcas = v(ibias)
let d3 = v({d3node})
let icol = -i(vdd)*1e6
print col_n cs icol vcas d3
dc vpix {cm-0.0005} {cm+0.0005} 0.00002
let slope = deriv(v(col_out))
meas dc gain find slope at={cm}
let gain_db = db(abs(gain))
print gain_db
.endc
.end
