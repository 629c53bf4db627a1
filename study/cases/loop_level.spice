level loop of the column load, opened at the gate of M8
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
Xcolumn vdd 0 ibias tail col_n col_out gate8 {column}
Ccol col_out 0 40p
* DC closed through a huge inductor, AC drive through a huge capacitor
Lbreak col_n gate8 1e9
Cbreak gate8 drive 1
Vdrive drive 0 dc 0 ac 1
.control
ac dec 20 1 100meg
let loop = -v(col_n)/v(gate8)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac dc_gain_db find loop_db at=1
meas ac ugf when loop_db=0
meas ac phase_at_ugf find loop_phase when loop_db=0
let pm = 180 + phase_at_ugf
print pm
meas ac f180 when loop_phase=-180
meas ac gain_at_f180 find loop_db when loop_phase=-180
let beyond = 2*ugf
meas ac late_max_db max loop_db from=$&beyond to=100meg
wrdata loop_level.txt loop_db loop_phase
.endc
.end
