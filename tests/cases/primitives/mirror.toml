# Figures of the cascoded mirror from one sign-off run, for the hand figures of
# tairo.mirror.by_hand. The sigma is the row's figure over 40 fixed-seed
# mismatch samples (spec/values.csv); the output resistance and the operating
# point of the replica output finger are the bench's nominal run at the corner
# (spec/mirror/tt_m40/run.log).
command = "signoff run signoff/primitives.toml -j 2"
corner = "tt_m40"

[mirror_small]
ratio_sigma_pct = 2.3126257062
rout_mohm = 858.30301941
gm_id = 20.537125724
gm_c_us = 10.592554919
gmb_c_us = 2.1954561192
gds_c_ns = 96.287283381
gds_m_ns = 78.216032429

[mirror_large]
ratio_sigma_pct = 1.3669865203
rout_mohm = 399.58754511
gm_id = 18.675281107
gm_c_us = 53.751771355
gmb_c_us = 12.017453267
gds_c_ns = 165.42730298
gds_m_ns = 127.67717666
