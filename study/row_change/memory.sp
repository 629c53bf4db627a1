row changes on a 32-row column, signal rows at an edge of the output window
@corner@
.include @netlist@/bias.spice
.include @netlist@/readout_core.spice
.include @netlist@/pixel_pair.spice
.include @front_end@
.option gmin=1e-15 rshunt=1e15
Vdd vdd 0 1.8
Vss vss 0 0
Vkeep vkeep 0 {vkeep}
Vbias bias_supply 0 1.8
Ibias bias_supply ibias_col {ibias_col}
Vant vant 0 {vant}
Vrst rst 0 @rst@
Vrst_ref rst_ref 0 @rst@
Vdetect detect 0 @detect@
Vsignal signal 0 -12
@column@
Ccol col_out 0 40p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Detector current that puts row 0 at the window edge, by bisection on log10 of it
set low = @low@
set high = @high@
repeat 18
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter Vsignal dc = $middle
  op
  let beyond = @direction@ * (v(col_out) - @target@)
  if beyond > 0
    set high = "$middle"
  else
    set low = "$middle"
  end
end
let level = $middle
let idet = @direction@ * 10^level
let difference_dc = v(pix0) - v(ref0)
print idet difference_dc
alter Vsignal dc = $&level
tran 1u @stop@ 0 2u
wrdata waves.txt @probes@
.endc
.end
