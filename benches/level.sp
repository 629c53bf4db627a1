ringing of the level loop after a kick on col_n
* A 100 nA pulse of 1 us lifts col_n by a few millivolts. ring_pct is the
* largest swing below the starting level after the pulse, over the peak.
* In the schematic study 60 degrees of phase margin gave 6 to 7 %, 48 degrees
* gave 23 % and 37 degrees gave 34 to 38 %.
.include $ROOT/build/netlist/bias.spice
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpix pix 0 {vant}
Vref ref 0 {vant}
Vrow row 0 {row_on}
Vbias bias_supply 0 {vdd}
Ibias bias_supply ibias_col {ibias_col}
Xcore vdd vss pix ref row ibias_col col_n col_out readout_core
Ccol col_out 0 40p
Ikick 0 col_n pulse(0 100n 20u 10n 10n 1u 1)
.control
tran 10n 60u 0 10n
meas tran base find v(col_n) at=19u
let deviation = v(col_n) - base
meas tran peak max deviation from=20u to=60u
meas tran trough min deviation from=21.1u to=60u
let ring_pct = -100 * trough / peak
* No swing below the start counts as none
if ring_pct < 0
  let ring_pct = 0
end
print ring_pct
.endc
.end
