case 2 selection kick on pix and on the shared ref line
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice {process}
.include column.spice
.include {idle}
.temp {temp}
.option gmin=1e-15 rshunt=1e15
.param tswitch={tswitch} tint={tint} idark={idark}
Vdd vdd 0 1.8
Vb vb 0 1.8
Ib vb ibias 1.5u
Vant vant 0 0.8
Vant_ref vant_ref 0 0.8
Vrow0 row0 0 pwl(0 1.8 {tswitch} 1.8 {tswitch+1e-6} 0)
Vrow1 row1 0 pwl(0 0 {tswitch} 0 {tswitch+1e-6} 1.8)
Vrow0b row0b 0 pwl(0 0 {tswitch} 0 {tswitch+1e-6} 1.8)
Vrow1b row1b 0 pwl(0 1.8 {tswitch} 1.8 {tswitch+1e-6} 0)
Vrst rst 0 pwl(0 1.8 {tswitch-tint-1e-6} 1.8 {tswitch-tint} {rst_int})
Xcolumn vdd 0 ibias tail col_n col_out col_n {column}
* Row 0 is a dumped pixel, row 1 integrates.
{row0}
{row1}
Xpixel1 0 pix1 vant rst pixel
Xblind 0 ref vant_ref rst pixel
* Equal dark current into pix1 and ref
Idark_pix vant pix1 {idark}
Idark_ref vant_ref ref {idark}
Ccol col_out 0 40p
.control
tran 1u {tread} 0 {tmax}
meas tran pix_before find v(pix1) at={tswitch-1e-7}
meas tran ref_before find v(ref) at={tswitch-1e-7}
meas tran pix_after find v(pix1) at={tswitch+1e-4}
meas tran out_before find v(col_out) at={tswitch-1.003e-3}
meas tran n_before find v(col_n) at={tswitch-1.003e-3}
meas tran ref_after find v(ref) at={tswitch+1e-4}
let dpix_kick = (pix_after - pix_before)*1e3
let dref_kick = (ref_after - ref_before)*1e3
print dpix_kick dref_kick
let diff = (v(pix1)-v(ref))*1e6
meas tran diff_read_uv find diff at={tread}
meas tran out_read find v(col_out) at={tread}
meas tran col_n_read find v(col_n) at={tread}
let error_out = out_read - col_n_read
print error_out
wrdata case2.txt v(pix1) v(ref) v(col_out) v(col_n)
.endc
.end
