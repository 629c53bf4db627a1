readout core at the column bench's level after a selection, for the hand figures
* Test input of tests/test_column.py, run through hand_signoff.toml here as
*   signoff sim tests/cases/column/hand_signoff.toml hand --corner tt_m40 --at jump=J
* with J the jump of B's pix at its selection in the column bench, in volts.
* It is the dcgain bench's core, and its capacitance on col_out is taken there,
* with pix and ref at vant. The gain and the transconductance of M3 are taken
* along a sweep of pix and ref up to vant plus the jump, where the bench's
* selected pair sits while col_out settles. An op from zero at that level
* failed gmin and source stepping at tt_m40, and the transient op left col_out
* at 0.39 V, so the sweep carries the op up from vant. The deck names no
* device, because the extraction renumbers them. The column's other rows are
* hand_rows.sp here.
* The gain's steps of col_out are 1.2 mV, which reltol=1e-6 resolves to 1e-3
.options klu reltol=1e-6
.include $ROOT/build/netlist/bias.spice
.param jump=0
.csparam jump_level={jump}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vlevel level vant 0
Vpix pix_base level 0
Vstep pix pix_base 0
Vref ref level 0
Vrow row 0 {vcas}
Vkeep vkeep 0 {vkeep}
Vbias bias_supply 0 {vdd}
Ibias bias_supply ibias_col {ibias_col}
Vant vant 0 {vant}
Vantref vant_ref 0 {vant}
Vrst rst 0 0
Vrstref rst_ref 0 0
Iprobe 0 col_out dc 0 ac 1
* Holds col_out at its level once the resistor is altered to a short
Rhold col_out held 1e12
Vhold held 0 0
Xcore vdd vss pix ref vant vant_ref rst rst_ref row ibias_col col_n col_out vkeep tail readout_core
* An op from zero failed gmin and source stepping on some extractions at
* tt_m40, which number the pieces of each net anew, and the transient op left
* col_out near 0.39 V. These levels, from a converged op at vant, carry it.
.nodeset v(col_out)=1.3348 v(col_n)=1.3347 v(tail)=0.2227
.nodeset v(xcore.xcolload_gs)=0.2097 v(xcore.xcolload_load_gate)=0.3774
.nodeset v(xcore.xcolload_tail_gate)=0.7139 v(xcore.xpixel_cs)=0.2325
.nodeset v(xcore.xpixel_d3)=0.4116 v(xcore.xpixel_d4)=0.4116
.control
op
set run = $curplot
setplot const
let col_out_v = {$run}.v(col_out)
let col_n_v = {$run}.v(col_n)
let tail_v = {$run}.v(tail)
print col_out_v col_n_v tail_v
* CAPACITANCE ON COL_OUT
* The admittance at col_out is its output conductance and its capacitance
ac dec 1 100 10k
set run = $curplot
setplot const
let admittance = 1 / {$run}.v(col_out)
let cout_100 = imag(admittance[0]) / (2 * pi * 100)
let cout_1k = imag(admittance[1]) / (2 * pi * 1k)
let cout_10k = imag(admittance[2]) / (2 * pi * 10k)
let gout = real(admittance[1])
print cout_100 cout_1k cout_10k gout
* GAIN ALONG THE JUMP
* Three steps of pix at each of 14 levels from vant to vant plus the jump.
* Steps of 0.1 mV read 0.85 % over the gain of .tf at vant, because the
* conductance between col_out and col_n falls as col_out leaves col_n, and
* steps of 10 uV read within 0.01 % of it. ngspice 45 stops with a
* segmentation fault in .tf once the deck has a .nodeset.
if jump_level > 0
  let increment = jump_level / 13
  dc Vstep -10u 10u 10u Vlevel 0 $&jump_level $&increment
  set run = $curplot
  setplot const
  let out = {$run}.v(col_out)
  let last = length(out) - 1
  let gain_at_vant = (out[0] - out[2]) / 20u
  let gain = (out[last - 2] - out[last]) / 20u
  let jump_reached = {$run}.v(level)[last - 1] - {$run}.v(vant)[last - 1]
  let jumped_col_out_v = out[last - 1]
  let jumped_col_n_v = {$run}.v(col_n)[last - 1]
  let jumped_tail_v = {$run}.v(tail)[last - 1]
  print gain_at_vant gain jump_reached jumped_col_out_v jumped_col_n_v jumped_tail_v
* TRANSCONDUCTANCE OF M3
* col_out held at its level at the jump, so that a step of pix changes only
* the current that the M3 side draws from it
  alter vhold dc = jumped_col_out_v
  alter rhold = 1m
  dc Vstep -0.1m 0.1m 0.1m Vlevel 0 $&jump_level $&increment
  set run = $curplot
  setplot const
  let held = {$run}.i(vhold)
  let gm_at_vant = (held[0] - held[2]) / 0.2m
  let gm_pair = (held[last - 2] - held[last]) / 0.2m
  let held_col_n_v = {$run}.v(col_n)[last - 1]
  print gm_at_vant gm_pair held_col_n_v
else
  echo "no gain: the jump must be positive, not $&jump_level"
end
.endc
.end
