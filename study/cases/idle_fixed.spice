* IDLE ROWS 2 TO 31, PIXELS DUMPED
Xrow2 0 vant ref 0 tail col_n col_out pair
Xrow3 0 vant ref 0 tail col_n col_out pair
Xrow4 0 vant ref 0 tail col_n col_out pair
Xrow5 0 vant ref 0 tail col_n col_out pair
Xrow6 0 vant ref 0 tail col_n col_out pair
Xrow7 0 vant ref 0 tail col_n col_out pair
Xrow8 0 vant ref 0 tail col_n col_out pair
Xrow9 0 vant ref 0 tail col_n col_out pair
Xrow10 0 vant ref 0 tail col_n col_out pair
Xrow11 0 vant ref 0 tail col_n col_out pair
Xrow12 0 vant ref 0 tail col_n col_out pair
Xrow13 0 vant ref 0 tail col_n col_out pair
Xrow14 0 vant ref 0 tail col_n col_out pair
Xrow15 0 vant ref 0 tail col_n col_out pair
Xrow16 0 vant ref 0 tail col_n col_out pair
Xrow17 0 vant ref 0 tail col_n col_out pair
Xrow18 0 vant ref 0 tail col_n col_out pair
Xrow19 0 vant ref 0 tail col_n col_out pair
Xrow20 0 vant ref 0 tail col_n col_out pair
Xrow21 0 vant ref 0 tail col_n col_out pair
Xrow22 0 vant ref 0 tail col_n col_out pair
Xrow23 0 vant ref 0 tail col_n col_out pair
Xrow24 0 vant ref 0 tail col_n col_out pair
Xrow25 0 vant ref 0 tail col_n col_out pair
Xrow26 0 vant ref 0 tail col_n col_out pair
Xrow27 0 vant ref 0 tail col_n col_out pair
Xrow28 0 vant ref 0 tail col_n col_out pair
Xrow29 0 vant ref 0 tail col_n col_out pair
Xrow30 0 vant ref 0 tail col_n col_out pair
Xrow31 0 vant ref 0 tail col_n col_out pair
