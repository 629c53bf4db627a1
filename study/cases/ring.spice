level loop kicked by a current pulse into col_n
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice {process}
.include column.spice
.temp {temp}
Vdd vdd 0 1.8
Vb vb 0 1.8
Ib vb ibias 1.5u
Vrow row 0 1.8
Vref ref 0 0.8
Vpix pix 0 0.8
Xrow 0 pix ref row tail {drains} pair
Xcolumn vdd 0 ibias tail col_n col_out col_n {column}
Ccol col_out 0 40p
Ikick 0 col_n pulse(0 100n 10u 10n 10n 1u)
.control
tran 5n 40u 0 5n
meas tran col_n_pp_early pp v(col_n) from=10u to=15u
meas tran col_n_pp_late pp v(col_n) from=30u to=40u
meas tran col_out_pp_late pp v(col_out) from=30u to=40u
wrdata ring.txt v(col_n) v(col_out)
.endc
.end
