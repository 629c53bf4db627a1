level loop of the plan's load, opened at the M8 gate
.include corner.inc
.include core_plan.spice
Vdd vdd 0 1.8
Vb vb 0 1.8
Ib vb ibias 1.5u
Vrow row 0 1.8
Vref ref 0 0.8
Vpix pix 0 0.8
X1 vdd 0 pix ref row ibias col_n col_out gate8 core_plan
Ccol col_out 0 40p
Lbreak col_n gate8 1e9
Cbreak gate8 drive 1
Vdrive drive 0 dc 0 ac 1
.control
set num_threads=1
ac dec 20 1 100meg
let loop = -v(col_n)/v(gate8)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac dc_gain_db find loop_db at=1
meas ac ugf when loop_db=0
meas ac phase_at_ugf find loop_phase when loop_db=0
let pm = 180 + phase_at_ugf
print pm
.endc
.end
