MiM capacitor arrays, capacitance between top and bottom
* Each array's top plate is driven by 1 V of AC at 1 MHz and its bottom plate
* is held at ground through a source, whose current is j 2 pi f C. The same is
* done for one kit unit of each array's size, so that NAME_units is the count
* of units the drawn array holds, wiring included. The top plate's capacitance
* to the substrate flows past the bottom's source and is printed on its own.
.include $ROOT/build/netlist/mim_units.spice
* SMALL
Vtop_small top_small 0 dc 0 ac 1
Xsmall top_small bottom_small mim_small
Vsmall bottom_small 0 0
Xsmall_unit top_small bottom_small_unit mim_small_unit
Vsmall_unit bottom_small_unit 0 0
* CINT
Vtop_cint top_cint 0 dc 0 ac 1
Xcint top_cint bottom_cint mim_cint
Vcint bottom_cint 0 0
Xcint_unit top_cint bottom_cint_unit mim_cint_unit
Vcint_unit bottom_cint_unit 0 0
* EDGE
Vtop_edge top_edge 0 dc 0 ac 1
Xedge top_edge bottom_edge mim_edge
Vedge bottom_edge 0 0
Xedge_unit top_edge bottom_edge_unit mim_edge_unit
Vedge_unit bottom_edge_unit 0 0
.control
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let small_pf = imag(i(Vsmall)) / omega * 1e12
let cint_pf = imag(i(Vcint)) / omega * 1e12
let edge_pf = imag(i(Vedge)) / omega * 1e12
let small_units = imag(i(Vsmall)) / imag(i(Vsmall_unit))
let cint_units = imag(i(Vcint)) / imag(i(Vcint_unit))
let edge_units = imag(i(Vedge)) / imag(i(Vedge_unit))
let small_unit_ff = small_pf * 1e3 / mim_small_count
let cint_unit_ff = cint_pf * 1e3 / mim_cint_count
let edge_unit_ff = edge_pf * 1e3 / mim_edge_count
* The top source also feeds the lone unit, whose current is taken out again
let small_top_ground_ff = (imag(-i(Vtop_small)) - imag(i(Vsmall)) - imag(i(Vsmall_unit))) / omega * 1e15
let cint_top_ground_ff = (imag(-i(Vtop_cint)) - imag(i(Vcint)) - imag(i(Vcint_unit))) / omega * 1e15
let edge_top_ground_ff = (imag(-i(Vtop_edge)) - imag(i(Vedge)) - imag(i(Vedge_unit))) / omega * 1e15
print small_pf cint_pf edge_pf small_units cint_units edge_units
print small_unit_ff cint_unit_ff edge_unit_ff small_top_ground_ff cint_top_ground_ff edge_top_ground_ff
.endc
.end
