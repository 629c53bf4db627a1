# Figures of the column bench at tt_m40 on a stand-in of the rebuilt core and the
# pixel (standin_core.spice and standin_pixel.spice here), for the hand figures of
# tairo.checks.column. The stand-ins were the cells readout_core and pixel of a
# scratch configuration with the bench of signoff/column.toml, run by
#   signoff sim CONFIG column --corner tt_m40 --schematic
# The imbalance run is the same with 80 fF more on ref in pixel B (1 % of Cint).
# The operating point is hand.sp here with jump set to B's jump, which puts pix
# and ref of B where its selection left them. The time constant is read from the
# bench's two waveforms, from the remainders 0.3 and 1.0 ms after the change.
command = "signoff sim CONFIG column --corner tt_m40 --schematic"
commit = "58f8bbca258396371c450436bebf4eecea32eabc"

[bench]
memory_pct = 0.01558288
row_settle_ms = 1.114385
swing_mv = 110.5191
select_mv = -0.0002444
time_constant_us = 225.87
# B's pix over its selection, 1 us before to 10 us after
jump_mv = 132.813

[imbalance]
extra_ref_ff = 80.0
select_mv = -12.31808
jump_mv = 132.959

[op]
jump_v = 0.13281
gm_pair = 5.8431767953e-05
id_pair = 1.9122678835e-06
cgg_pix = 7.1712337684e-11
cgg_ref = 7.1712337684e-11
cout = 1.1679215061e-10
gain = 115.278
col_n_v = 1.3327315001
# The schematic core's offset bench at tt_m40 (signoff sim signoff/column.toml offset --schematic)
offset_v = 0.0
