tail loop kicked with a current pulse on col_n
.include corner.inc
.include params.inc
.include core_tail.spice
Vdd vdd 0 1.8
Vb vb 0 1.8
Ib vb ibias 1.5u
Vrow row 0 1.8
Vref ref 0 0.8
Vpix pix 0 0.8
X1 vdd 0 pix ref row ibias col_n col_out col_n core_tail
Ccol col_out 0 40p
Ikick 0 col_n pulse(0 100n 20u 10n 10n 1u 1)
.control
set num_threads=1
tran 10n 60u 0 10n
meas tran base find v(col_n) at=19u
let deviation = v(col_n) - base
meas tran peak max deviation from=20u to=60u
meas tran trough min deviation from=21.1u to=60u
let ring_pct = -100 * trough / peak
print ring_pct
.endc
.end
