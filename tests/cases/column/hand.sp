operating point of the column bench's pixel B, for the hand figures
* B is selected and dumped, with its pix and ref at vant plus the jump that its
* selection gave in the bench, and A is idle. The device names are those of the
* stand-in pixel.
.options klu reltol=1e-4
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/pixel_pair.spice
.param jump=0
Vdd vdd 0 {vdd}
Vss vss 0 0
Vant vant 0 {vant}
Vant_b vant_b 0 {vant + jump}
Vtrim vant_ref_b vant_b 0
Vkeep vkeep 0 {vkeep}
Vbias bias_supply 0 {vdd}
Ibias bias_supply ibias_col {ibias_col}
Vrow_a row_a 0 0
Vrow_b row_b 0 {vcas}
Vrst rst 0 {vdd}
Iprobe 0 col_out dc 0 ac 1
Xcore vdd vss pix_a ref_a vant vant rst rst row_a ibias_col col_n col_out vkeep tail readout_core
Xpixel pix_b ref_b vant_b vant_ref_b rst rst row_b vkeep tail col_out col_n vss pixel
Vidle idle 0 {vant}
Xidle1 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle2 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle3 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle4 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle5 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle6 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle7 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle8 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle9 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle10 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle11 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle12 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle13 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle14 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle15 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle16 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle17 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle18 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle19 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle20 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle21 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle22 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle23 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle24 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle25 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle26 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle27 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle28 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle29 col_out col_n tail idle idle vss vkeep vss pixel_pair
Xidle30 col_out col_n tail idle idle vss vkeep vss pixel_pair
.control
op
let gm_pair = @m.xpixel.xm3.msky130_fd_pr__nfet_01v8[gm]
let id_pair = @m.xpixel.xm3.msky130_fd_pr__nfet_01v8[id]
let cgg_pix = @m.xpixel.xm3.msky130_fd_pr__nfet_01v8[cgg]
let cgg_ref = @m.xpixel.xm4.msky130_fd_pr__nfet_01v8[cgg]
let cgg_column = @m.xcore.xtoday.xmcol.msky130_fd_pr__nfet_01v8[cgg]
let col_n_v = v(col_n)
let col_out_v = v(col_out)
print gm_pair id_pair cgg_pix cgg_ref cgg_column col_n_v col_out_v
* CAPACITANCE ON COL_OUT
ac lin 1 10k 10k
let cout = imag(1 / v(col_out)) / (2 * pi * 10k)
print cout
* GAIN
dc Vtrim -0.2m 0.2m 10u
let slope = deriv(v(col_out))
meas dc gain find slope at=0
.endc
.end
