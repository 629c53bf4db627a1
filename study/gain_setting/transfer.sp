gain setting, large-signal transfer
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
dc Vdelta -6m 6m 10u
let swing = v(col_out) - v(col_n)
let input = v(pix) - v(pixb)
* Input needed for col_out 0.2 V above and below balance
meas dc input_up find input when swing=0.2
meas dc input_down find input when swing=-0.2
let gain_up_db = 20*log10(0.2/abs(input_up))
let gain_down_db = 20*log10(0.2/abs(input_down))
print gain_up_db gain_down_db




.endc
.end
