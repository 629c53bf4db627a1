input offset, the differential input at which col_out equals col_n
* A servo drives pix from the difference between col_out and col_n, so that one
* op lands on the crossing. A higher pix pulls col_out down, so the loop is
* negative. Its gain is 10,000, and a tanh bounds it to 0.2 V either side of
* ref. The servo's output is the node delta, referred to ground and a thousand
* times the input, because ngspice's tolerance on a node is relative to its
* level, near 1 mV on pix itself, with a floor of 1 uV (vntol) that at the input
* left col_out up to 0.2 mV off col_n in two samples of the extracted core.
* A second op with the servo off and pix held at the level
* found confirms the crossing. col_out must then sit within 0.1 mV of col_n,
* which is under 1 uV at the input at a gain of 100, or vos_mv is not printed.
* A crossing that the tanh holds out of reach leaves col_out far from col_n,
* and fails the same way.
.options klu
.include $ROOT/build/netlist/bias.spice
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref ref 0 {vant}
Vhold held ref 0
Vservo servo 0 10k
Bservo delta 0 V = 200 * tanh(v(servo) * (v(col_out) - v(col_n)) / 0.2)
Epix pix held delta 0 1m
Vrow row 0 {vcas}
Vkeep vkeep 0 {vkeep}
Vbias bias_supply 0 {vdd}
Ibias bias_supply ibias_col {ibias_col}
Xcore vdd vss pix ref row ibias_col col_n col_out vkeep tail readout_core
.control
op
let found = v(pix) - v(ref)
alter vservo dc = 0
alter vhold dc = found
op
let miss = v(col_out) - v(col_n)
if abs(miss) < 1e-4
  let vos_mv = (v(pix) - v(ref)) * 1e3
  print vos_mv
else
  echo "no crossing: col_out is $&miss V from col_n at the input found"
end
.endc
.end
