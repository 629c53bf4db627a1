readout gain at the design's operating point
* The gain is the small-signal slope of col_out against v(pix) at v(pix) =
* v(ref), which .tf takes at the op. The 41-point sweep of 2 mV that it
* replaces read 0.007 to 0.016 dB more, because the slope bends over the
* sweep, and took a hundred times as long. A sweep of 0.4 mV in 10 uV steps
* read within 0.001 dB of .tf at tt_m40.
.options klu
.include $ROOT/build/netlist/bias.spice
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpix pix_base 0 {vant}
Vdelta pix pix_base 0
Vref ref 0 {vant}
Vrow row 0 {vcas}
Vkeep vkeep 0 {vkeep}
Vbias bias_supply 0 {vdd}
Ibias bias_supply ibias_col {ibias_col}
* The pixel's detectors are off, so pix and ref follow their sources
Vant vant 0 {vant}
Vantref vant_ref 0 {vant}
Vrst rst 0 0
Vrstref rst_ref 0 0
Xcore vdd vss pix ref vant vant_ref rst rst_ref row ibias_col col_n col_out vkeep tail readout_core
.control
tf v(col_out) Vdelta
let gain_db = 20 * log10(abs(transfer_function))
print gain_db
.endc
.end
