supply rejection of the plan's load
.include corner.inc
.include core_plan.spice
Vdd vdd 0 1.8 ac 1
Vb vb 0 1.8
Ib vb ibias 1.5u
Vrow row 0 1.8
Vref ref 0 0.8
Vpix pix 0 0.8
X1 vdd 0 pix ref row ibias col_n col_out col_n core_plan
Ccol col_out 0 40p
.control
set num_threads=1
ac dec 20 1 10meg
let rej = -db(v(col_out))
meas ac rej_1k find rej at=1k
meas ac rej_dc find rej at=1
.endc
.end
