supply rejection of the column output
* The column capacitor Ccol is drawn in the core, so the bench puts no load on
* col_out. The rejection is output-referred, col_out against vdd. KLU runs the
* extracted core four times faster than ngspice's default solver, with the
* rejection within 0.0001 dB.
.options klu
.include $ROOT/build/netlist/bias.spice
Vdd vdd 0 dc {vdd} ac 1
Vss vss 0 0
Vpix pix 0 {vant}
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
ac dec 20 10 10meg
let rejection = -db(v(col_out))
meas ac rejection_1k_db find rejection at=1k
meas ac rejection_least_db min rejection
.endc
.end
