column output noise with the pixel and its reference in the dump state
* rst and rst_ref at vdd hold pix and ref at vant through the channels of M1
* and M1r. ngspice refuses .noise with the KLU solver, so this deck keeps the
* default one.
.include $ROOT/build/netlist/bias.spice
Vdd vdd 0 {vdd}
Vss vss 0 0
Vant vant 0 dc {vant} ac 1
Vantref vant_ref 0 {vant}
Vrst rst 0 {vdd}
Vrstref rst_ref 0 {vdd}
Vrow row 0 {vcas}
Vkeep vkeep 0 {vkeep}
Vbias bias_supply 0 {vdd}
Ibias bias_supply ibias_col {ibias_col}
Xcore vdd vss pix ref vant vant_ref rst rst_ref row ibias_col col_n col_out vkeep tail readout_core
.control
noise v(col_out) Vant dec 20 1 100k
setplot noise2
let col_out_uvrms = onoise_total * 1e6
* A core that leaves col_out undriven gives no noise, which is no figure
if col_out_uvrms > 0
  print col_out_uvrms
else
  echo "no noise at col_out"
end
.endc
.end
