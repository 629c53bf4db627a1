capacitances of the pair devices, selected and unselected row
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice {process}
.include column.spice
.temp {temp}
.option gmin=1e-15
Vdd vdd 0 1.8
Vb vb 0 1.8
Ib vb ibias 1.5u
Vref ref 0 0.8
Vpix pix 0 0.8
Vrow0 row0 0 1.8
Vrow1 row1 0 0
Xcolumn vdd 0 ibias tail col_n col_out col_n column
Xrow0 0 pix ref row0 tail col_n col_out pair
Xrow1 0 pix ref row1 tail col_n col_out pair
.control
op
let cs0 = v(xrow0.cs)
let cs1 = v(xrow1.cs)
print cs0 cs1
let cgg_on = @m.xrow0.xm3.msky130_fd_pr__nfet_01v8[cgg]
let cgs_on = -@m.xrow0.xm3.msky130_fd_pr__nfet_01v8[cgs]
let cgd_on = -@m.xrow0.xm3.msky130_fd_pr__nfet_01v8[cgd]
let cgb_on = -@m.xrow0.xm3.msky130_fd_pr__nfet_01v8[cgb]
let cgg_off = @m.xrow1.xm3.msky130_fd_pr__nfet_01v8[cgg]
let cgs_off = -@m.xrow1.xm3.msky130_fd_pr__nfet_01v8[cgs]
let cgd_off = -@m.xrow1.xm3.msky130_fd_pr__nfet_01v8[cgd]
let cgb_off = -@m.xrow1.xm3.msky130_fd_pr__nfet_01v8[cgb]
print cgg_on cgs_on cgd_on cgb_on cgg_off cgs_off cgd_off cgb_off
.endc
.end
