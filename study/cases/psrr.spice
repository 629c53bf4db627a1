supply rejection of the column output
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice {process}
.include column.spice
.temp {temp}
Vdd vdd 0 dc 1.8 ac 1
Vb vb 0 1.8
Ib vb ibias 1.5u
Vrow row 0 1.8
Vref ref 0 0.8
Vpix pix 0 0.8
Xrow 0 pix ref row tail {drains} pair
Xcolumn vdd 0 ibias tail col_n col_out col_n {column}
Ccol col_out 0 40p
.control
op
let col_n = v(col_n)
let col_out = v(col_out)
let icol = -i(vdd)*1e6
print col_n col_out icol
ac dec 20 0.1 10meg
let out_db = db(v(col_out))
let n_db = db(v(col_n))
meas ac out_dc_db find out_db at=0.1
meas ac out_1k_db find out_db at=1k
meas ac n_1k_db find n_db at=1k
meas ac out_peak_db max out_db
meas ac out_peak_f when out_db=out_peak_db
wrdata psrr.txt out_db n_db
.endc
.end
