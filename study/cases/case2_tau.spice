case 2 integrate time constants of pix and ref
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice {process}
.include column.spice
.include {idle}
.temp {temp}
.option gmin=1e-15 rshunt=1e15
Vdd vdd 0 1.8
Vb vb 0 1.8
Ib vb ibias 1.5u
Vant vant 0 0.8
Vant_ref vant_ref 0 0.8
Vrow0 row0 0 1.8
Vrow0b row0b 0 0
Vrow1 row1 0 0
Vrow1b row1b 0 1.8
Vrst rst 0 {rst_int}
Xcolumn vdd 0 ibias tail col_n col_out col_n {column}
{row0}
{row1}
Xpixel1 0 pix1 vant rst pixel
Xblind 0 ref vant_ref rst pixel
* Equal detector steps into pix1 and ref
Idet_pix vant pix1 pwl(0 0 1m 0 1.001m {idet})
Idet_ref vant_ref ref pwl(0 0 1m 0 1.001m {idet})
Ccol col_out 0 40p
.control
tran 1u {tstop} 0 {tmax}
meas tran pix0 find v(pix1) at=0.999m
meas tran ref0 find v(ref) at=0.999m
meas tran pix_end find v(pix1) at={tstop}
meas tran ref_end find v(ref) at={tstop}
let pix63 = pix0 + 0.632*(pix_end - pix0)
let ref63 = ref0 + 0.632*(ref_end - ref0)
meas tran t_pix when v(pix1)=$&pix63 cross=1
meas tran t_ref when v(ref)=$&ref63 cross=1
let tau_pix_us = (t_pix - 1m)*1e6
let tau_ref_us = (t_ref - 1m)*1e6
let ratio = tau_ref_us/tau_pix_us
let rch_mohm = (pix_end - pix0)/{idet}*1e-6
print tau_pix_us tau_ref_us ratio rch_mohm
.endc
.end
