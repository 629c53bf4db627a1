ringing of the level loop after a kick on col_n
* A 100 nA pulse of 1 us lifts col_n by a few millivolts. ring_pct is the
* largest swing below the starting level after the pulse, over the peak.
* In the schematic study 60 degrees of phase margin gave 6 to 7 %, 48 degrees
* gave 23 % and 37 degrees gave 34 to 38 %. The column capacitor Ccol on
* col_out is drawn in the core. A largest step of 50 ns read the ringing within
* 0.002 points of a 10 ns step at three corners of the schematic, in a third of
* the time. KLU runs the extracted core five times faster than ngspice's
* default solver, with ring_pct within 0.0001 points.
.options klu
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/pixel_pair.spice
Vdd vdd 0 {vdd}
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
* The 31 unselected rows of the column, row lines low and keepers on
Xidle1 col_out col_n tail pix ref vss vkeep vss pixel_pair
Xidle2 col_out col_n tail pix ref vss vkeep vss pixel_pair
Xidle3 col_out col_n tail pix ref vss vkeep vss pixel_pair
Xidle4 col_out col_n tail pix ref vss vkeep vss pixel_pair
Xidle5 col_out col_n tail pix ref vss vkeep vss pixel_pair
Xidle6 col_out col_n tail pix ref vss vkeep vss pixel_pair
Xidle7 col_out col_n tail pix ref vss vkeep vss pixel_pair
Xidle8 col_out col_n tail pix ref vss vkeep vss pixel_pair
Xidle9 col_out col_n tail pix ref vss vkeep vss pixel_pair
Xidle10 col_out col_n tail pix ref vss vkeep vss pixel_pair
Xidle11 col_out col_n tail pix ref vss vkeep vss pixel_pair
Xidle12 col_out col_n tail pix ref vss vkeep vss pixel_pair
Xidle13 col_out col_n tail pix ref vss vkeep vss pixel_pair
Xidle14 col_out col_n tail pix ref vss vkeep vss pixel_pair
Xidle15 col_out col_n tail pix ref vss vkeep vss pixel_pair
Xidle16 col_out col_n tail pix ref vss vkeep vss pixel_pair
Xidle17 col_out col_n tail pix ref vss vkeep vss pixel_pair
Xidle18 col_out col_n tail pix ref vss vkeep vss pixel_pair
Xidle19 col_out col_n tail pix ref vss vkeep vss pixel_pair
Xidle20 col_out col_n tail pix ref vss vkeep vss pixel_pair
Xidle21 col_out col_n tail pix ref vss vkeep vss pixel_pair
Xidle22 col_out col_n tail pix ref vss vkeep vss pixel_pair
Xidle23 col_out col_n tail pix ref vss vkeep vss pixel_pair
Xidle24 col_out col_n tail pix ref vss vkeep vss pixel_pair
Xidle25 col_out col_n tail pix ref vss vkeep vss pixel_pair
Xidle26 col_out col_n tail pix ref vss vkeep vss pixel_pair
Xidle27 col_out col_n tail pix ref vss vkeep vss pixel_pair
Xidle28 col_out col_n tail pix ref vss vkeep vss pixel_pair
Xidle29 col_out col_n tail pix ref vss vkeep vss pixel_pair
Xidle30 col_out col_n tail pix ref vss vkeep vss pixel_pair
Xidle31 col_out col_n tail pix ref vss vkeep vss pixel_pair
Ikick 0 col_n pulse(0 100n 20u 10n 10n 1u 1)
.control
tran 10n 60u 0 50n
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
