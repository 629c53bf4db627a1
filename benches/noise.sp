column output noise with the pixel and its reference in the dump state
* pix and ref are fed from vant through 3 kOhm with 8 pF to vss. These stand in
* for the detector channel in the dump state and for Cint until the pixel cell
* exists, as in the sizing study's cross-check. The column capacitor Ccol is
* drawn in the core. ngspice refuses .noise with the KLU solver, so this deck
* keeps the default one.
.include $ROOT/build/netlist/bias.spice
Vdd vdd 0 {vdd}
Vss vss 0 0
Vant vant 0 dc {vant} ac 1
Rpix vant pix 3k
Rref vant ref 3k
Cpix pix vss 8p
Cref ref vss 8p
Vrow row 0 {vcas}
Vkeep vkeep 0 {vkeep}
Vbias bias_supply 0 {vdd}
Ibias bias_supply ibias_col {ibias_col}
Xcore vdd vss pix ref row ibias_col col_n col_out vkeep tail readout_core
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
