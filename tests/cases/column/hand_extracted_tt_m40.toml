# Figures of the column bench at tt_m40 on the extracted cells, and the parts of
# their hand figures, for tests/test_column.py. Every run was made on the design
# of commit f8c8c96 (cells, benches and sizes), which the commit that adds this
# case leaves unchanged. Each signoff run extracts the cells anew.
#   bench, offset and gain: signoff sim signoff/column.toml column dcgain op offset --corner tt_m40 --samples 0 -j 2
#   repeats: signoff sim signoff/column.toml column --corner tt_m40, twice
#   imbalance: signoff sim tests/cases/column/hand_signoff.toml column_ref_80f --corner tt_m40
#   core: signoff sim tests/cases/column/hand_signoff.toml hand --corner tt_m40 --at jump=0.13002
#   rows: signoff sim tests/cases/column/hand_signoff.toml hand_rows --corner tt_m40
#         --at col_out_level=1.334183 --at col_n_level=1.334051 --at tail_level=0.306809
#   pixel: python3 -m tairo.checks.pixel_balance --corners tt_m40, on the netlist of
#          signoff extract signoff/column.toml pixel, with the core op of commit 6a37b2d
#   wiring: the extracted capacitors on col_out's pieces in the netlists of
#           signoff extract signoff/column.toml readout_core and pixel, summed
# The time constant is tairo.checks.column.time_constant of the bench's two
# waveforms, 0.3 and 1.0 ms after B's row rises. Jumps are selection_jump there.
command = "signoff sim signoff/column.toml column dcgain op offset --corner tt_m40 --samples 0 -j 2"
commit = "f8c8c96e0927400d3fb94296958de4d64804842d"

[bench]
memory_pct = 0.0144623
row_settle_ms = 1.11191
select_mv = 0.612652
select_a_to_b_mv = 0.2076
select_b_to_a_mv = 0.6127
swing_mv = 108.6765
time_constant_us = 226.158
# B's pix and ref over B's selection in the run at zero, and A's over A's return
jump_b_mv = 130.0244
jump_a_mv = -57.2488
# pix - ref of B 10 us after its selection and at the row time, in the run at zero
difference_b_uv = 0.2112
difference_b_read_uv = -0.9720
# B's pix - ref in the run at the top less that in the run at zero, against the
# remainder of col_out, both 0.3 ms after the change
follow_uv = 25.011
follow_remainder_mv = 36.3662

# The same bench run twice more, each on its own extraction
[repeats]
memory_pct = [0.013034, 0.015346]
select_mv = [0.610127, 0.608424]
row_settle_ms = [1.1115, 1.112]

[imbalance]
extra_ref_ff = 80.0
select_mv = -11.8374
select_a_to_b_mv = -11.8374
select_b_to_a_mv = 0.6123
memory_pct = 0.0184588
jump_b_mv = 129.8967
difference_b_uv = 111.4203
difference_b_read_uv = 102.8228
# The same deck run once more with noopiter, on another extraction
repeat_select_mv = -11.8385
repeat_memory_pct = 0.0220382

[gain]
dcgain_db = 41.63527
# offset bench, vos_mv
offset_mv = 0.0011076

[core]
col_out_v = 1.3348316123
col_n_v = 1.3347006515
tail_v = 0.22270808472
cout_100 = 1.1700934016e-10
cout_1k = 1.1701357333e-10
cout_10k = 1.1707203323e-10
gout = 4.7494120750e-07
gain_at_vant = 120.72536368
gain = 115.04806945
jump_reached = 0.1300195
jumped_col_out_v = 1.3341831630
jumped_col_n_v = 1.3340510339
jumped_tail_v = 0.30680874407
gm_at_vant = 5.7339688553e-05
gm_pair = 5.5723203829e-05

[rows]
cout = 2.4314000559e-13

[pixel]
pix_pf = 73.9918
ref_pf = 73.9943

[wiring]
core_col_out_ff = 416.37
pixel_col_out_ff = 11.42
