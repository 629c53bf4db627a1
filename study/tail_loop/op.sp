tail loop operating point and gain
.include corner.inc
.include params.inc
.include core_tail.spice
Vdd vdd 0 1.8
Vb vb 0 1.8
Ib vb ibias 1.5u
Vrow row 0 1.8
Vref ref 0 0.8
Vpix pixb 0 0.8
Vdelta pix pixb 0
X1 vdd 0 pix ref row ibias col_n col_out col_n core_tail
.control
set num_threads=1
op
let icol = -i(vdd)*1e6
print v(col_n) v(x1.tg) v(x1.cs) v(x1.pg) icol
dc Vdelta -1m 1m 50u
let g = deriv(v(col_out))
meas dc slope find g at=0
let gdb = 20*log10(abs(slope))
print gdb
.endc
.end
