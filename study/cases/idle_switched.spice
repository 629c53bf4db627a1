* IDLE ROWS 2 TO 31, PIXELS DUMPED
Xrow2 0 vant ref vant_ref 0 vdd tail col_n col_out pair_switched
Xrow3 0 vant ref vant_ref 0 vdd tail col_n col_out pair_switched
Xrow4 0 vant ref vant_ref 0 vdd tail col_n col_out pair_switched
Xrow5 0 vant ref vant_ref 0 vdd tail col_n col_out pair_switched
Xrow6 0 vant ref vant_ref 0 vdd tail col_n col_out pair_switched
Xrow7 0 vant ref vant_ref 0 vdd tail col_n col_out pair_switched
Xrow8 0 vant ref vant_ref 0 vdd tail col_n col_out pair_switched
Xrow9 0 vant ref vant_ref 0 vdd tail col_n col_out pair_switched
Xrow10 0 vant ref vant_ref 0 vdd tail col_n col_out pair_switched
Xrow11 0 vant ref vant_ref 0 vdd tail col_n col_out pair_switched
Xrow12 0 vant ref vant_ref 0 vdd tail col_n col_out pair_switched
Xrow13 0 vant ref vant_ref 0 vdd tail col_n col_out pair_switched
Xrow14 0 vant ref vant_ref 0 vdd tail col_n col_out pair_switched
Xrow15 0 vant ref vant_ref 0 vdd tail col_n col_out pair_switched
Xrow16 0 vant ref vant_ref 0 vdd tail col_n col_out pair_switched
Xrow17 0 vant ref vant_ref 0 vdd tail col_n col_out pair_switched
Xrow18 0 vant ref vant_ref 0 vdd tail col_n col_out pair_switched
Xrow19 0 vant ref vant_ref 0 vdd tail col_n col_out pair_switched
Xrow20 0 vant ref vant_ref 0 vdd tail col_n col_out pair_switched
Xrow21 0 vant ref vant_ref 0 vdd tail col_n col_out pair_switched
Xrow22 0 vant ref vant_ref 0 vdd tail col_n col_out pair_switched
Xrow23 0 vant ref vant_ref 0 vdd tail col_n col_out pair_switched
Xrow24 0 vant ref vant_ref 0 vdd tail col_n col_out pair_switched
Xrow25 0 vant ref vant_ref 0 vdd tail col_n col_out pair_switched
Xrow26 0 vant ref vant_ref 0 vdd tail col_n col_out pair_switched
Xrow27 0 vant ref vant_ref 0 vdd tail col_n col_out pair_switched
Xrow28 0 vant ref vant_ref 0 vdd tail col_n col_out pair_switched
Xrow29 0 vant ref vant_ref 0 vdd tail col_n col_out pair_switched
Xrow30 0 vant ref vant_ref 0 vdd tail col_n col_out pair_switched
Xrow31 0 vant ref vant_ref 0 vdd tail col_n col_out pair_switched
