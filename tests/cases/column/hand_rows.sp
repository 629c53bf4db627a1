capacitance of the column bench's other rows on col_out, for the hand figures
* Test input of tests/test_column.py, run through hand_signoff.toml here as
*   signoff sim tests/cases/column/hand_signoff.toml hand_rows --corner tt_m40
*     --at col_out_level=V1 --at col_n_level=V2 --at tail_level=V3
* with the jumped levels that hand_extracted.sp here prints. Pixel B is idle and
* dumped and the 30 idle rows are as in the bench. col_out, col_n and the tail
* are on sources, and col_out's source current at 1 kHz is their capacitance.
.options klu
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/pixel_pair.spice
.param col_out_level=1.33 col_n_level=1.33 tail_level=0.3
Vss vss 0 0
Vant vant 0 {vant}
Vkeep vkeep 0 {vkeep}
Vrst rst 0 {vdd}
Vrow row 0 0
Vcol_out col_out 0 dc {col_out_level} ac 1
Vcol_n col_n 0 {col_n_level}
Vtail tail 0 {tail_level}
Xpixel pix ref vant vant rst rst row vkeep tail col_out col_n vss pixel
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
ac lin 1 1k 1k
let rows_cout = imag(-i(Vcol_out)) / (2 * pi * 1k)
print rows_cout
.endc
.end
