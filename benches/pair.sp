pair primitive balance and transconductance
* Each pair has a 2 uA tail and drains held at 1.2 V. The offset is the
* differential input at which both drain currents are equal.
Vdd vdd 0 {vdd}
Vcm cm 0 0.8
Vdiff gate_a cm 0
Egate_b gate_b 0 cm 0 1
* SMALL
Xsmall drain_a_small drain_b_small gate_a gate_b source_small 0 pair_small
Vda_small vdrain drain_a_small 0
Vdb_small vdrain drain_b_small 0
Itail_small source_small 0 2u
* LARGE
Xlarge drain_a_large drain_b_large gate_a gate_b source_large 0 pair_large
Vda_large vdrain drain_a_large 0
Vdb_large vdrain drain_b_large 0
Itail_large source_large 0 2u
Vdrain vdrain 0 1.2
.control
dc Vdiff -20m 20m 20u
let unbalance_small = i(Vda_small) - i(Vdb_small)
let unbalance_large = i(Vda_large) - i(Vdb_large)
meas dc vos_small when unbalance_small=0
meas dc vos_large when unbalance_large=0
let vos_small_mv = -vos_small * 1e3
let vos_large_mv = -vos_large * 1e3
* Transconductance of one side over its current. With a fixed tail each
* drain current moves by half of gm times the differential input.
let gm_large = deriv(i(Vda_large))
meas dc gm_large_at find gm_large at=0
meas dc id_large_at find i(Vda_large) at=0
let gm_id_large = 2 * gm_large_at / id_large_at
print vos_small_mv vos_large_mv gm_id_large
.endc
.end
