# Figures of the offset bench from one sign-off run, for the hand figure of
# tairo.checks.offset.sigma_by_hand. The sigma is the offset_sigma row's figure over 40
# fixed-seed mismatch samples (spec/values.csv), which signoff takes at tt_m40.
# The matching constants are the sizing study's kit model at the corner, for a
# pair of devices (build/sizing/model/tt_m40/model.json, from make crosscheck at
# the same sizes). gm/Id of M3, M7 and Ma and the currents of Ma and M3 are the
# cross-check's ngspice op of the schematic core (build/sizing/crosscheck.rst).
# The areas are of one device of the pair (8 fingers of 120/16), of M7 (two
# strings of four 25/20 fingers) and of Ma (4/2).
command = "signoff run signoff/column.toml -j 4"
commit = "d0d6b5fe1a4d19f15cc78c6dfba3ec1456d501f7"

[tt_m40]
offset_sigma_mv = 0.06428454712104947
avt_nfet_mv_um = 4.38157457288443
avt_pfet_mv_um = 8.474195043732527
abeta_pfet_pct_um = 0.1490055929852008
gm_id_m3 = 30.46
gm_id_m7 = 7.17
gm_id_ma = 22.06
current_ma_over_m3 = 0.008828
pair_area_um2 = 15360.0
load_area_um2 = 4000.0
diode_area_um2 = 8.0
