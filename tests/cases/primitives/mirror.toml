# Figures of the cascoded mirror from one sign-off run, for the hand figures of
# tairo.primitives.mirror.by_hand. The sigma is the row's figure over 40 fixed-seed
# mismatch samples (spec/values.csv); the output resistance and the operating
# point of the replica output finger are the bench's nominal run at the corner
# (spec/mirror/tt_m40/run.log).
command = "signoff run signoff/primitives.toml -j 3"
corner = "tt_m40"

[mirror_small]
ratio_sigma_pct = 0.5013747980146507
rout_mohm = 553.32499482
gm_id = 14.708390949
gm_c_us = 15.091363115
gmb_c_us = 3.1202255158
gds_c_ns = 136.18874992
gds_m_ns = 122.06529238

[mirror_large]
ratio_sigma_pct = 1.366986519970301
rout_mohm = 399.58665876
gm_id = 18.675281107
gm_c_us = 53.751771356
gmb_c_us = 12.017453267
gds_c_ns = 165.42730298
gds_m_ns = 127.67717667
