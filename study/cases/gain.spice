gain of the core as it stands
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice {process}
.include core.spice
.temp {temp}
Vdd vdd 0 1.8
Vb vb 0 1.8
Ib vb ibias 1.5u
Vrow row 0 1.8
Vref ref 0 0.8
Vpix pix 0 0.8
X1 vdd 0 pix ref row ibias col_n col_out core
.control
op
let col_n = v(col_n)
let cs = v(x1.cs)
let lsh = v(x1.lsh)
let icol = -i(vdd)*1e6
print col_n cs lsh icol
dc vpix 0.799 0.801 0.0001
let slope = deriv(v(col_out))
meas dc gain find slope at=0.8
let gain_db = db(abs(gain))
print gain_db
.endc
.end
