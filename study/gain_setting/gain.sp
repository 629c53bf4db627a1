gain setting, operating point, gain and noise
.include corner.inc
.include params.inc
.include core.spice
Vdd vdd 0 1.8
Vb vb 0 1.8
Ib vb ibias 1.5u
Vrow row 0 {vcas}
Vkeep vkeep 0 {vkeep}
Vref ref 0 0.8
Vpix pixb 0 0.8 ac 1
Vdelta pix pixb 0
X1 vdd 0 pix ref row vkeep ibias col_n col_out tail core
Ccol col_out 0 40p
.control
set num_threads=1
op
let icol_ua = -i(vdd)*1e6
let col_n_v = v(col_n)
let col_out_v = v(col_out)
let tail_v = v(tail)
let d3_v = v(x1.d3)
let x_v = v(x1.x)
let ix_na = i(v.x1.vx)*1e9
print icol_ua col_n_v col_out_v tail_v d3_v x_v ix_na
dc Vdelta -1m 1m 50u
let g = deriv(v(col_out))
meas dc slope find g at=0
let gain_db = 20*log10(abs(slope))
print gain_db
noise v(col_out) Vpix dec 20 1 100k
setplot noise2
let vn_uvrms = onoise_total*1e6
print vn_uvrms
.endc
.end
