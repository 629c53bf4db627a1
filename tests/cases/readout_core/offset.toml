# Figures of the offset bench from one sign-off run, for the hand figure of
# tairo.offset.sigma_by_hand. The sigma is the offset_sigma row's figure over 40
# fixed-seed mismatch samples (spec/values.csv), which signoff takes at tt_m40.
# The matching constants are the sizing study's kit model at the corner, for a
# pair of devices (build/sizing/model/tt_m40/model.json, from make crosscheck at
# the same sizes). gm/Id of M3 and M7 are the cross-check's ngspice op of the
# schematic core (build/sizing/crosscheck.rst). The areas are of one device of
# the pair and of M7.
command = "signoff run signoff/column.toml -j 3"
commit = "4346aafc2b5e0bd299dd1abe13c8952b19695a9d"

[tt_m40]
offset_sigma_mv = 0.08926689977648034
avt_nfet_mv_um = 4.38157457288443
avt_pfet_mv_um = 8.474195043732527
abeta_pfet_pct_um = 0.1490055929852008
gm_id_m3 = 29.85
gm_id_m7 = 19.26
pair_area_um2 = 15200.0
load_area_um2 = 3200.0
