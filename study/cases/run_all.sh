#!/bin/sh
# Every run quoted in REPORT.md. Three ngspice runs at a time, one thread each.
set -e
cd "$(dirname "$0")"
run() { python3 run.py "$@"; }
PLAIN="drains=col_n col_out"
CASCODE="drains=d4 d3"

# CORE AS IT STANDS
echo "== gain, core"; run gain.spice label=plain cm=0.8 d3node=col_out "$PLAIN" "column=column"
echo "== gain, core, pair common mode 0.7 V"; run gain.spice label=plain_cm0.7 cm=0.7 d3node=col_out "$PLAIN" "column=column" tt_27 ss_m40 ff_85
echo "== level loop, core"; run loop_level.spice label=plain "$PLAIN" "column=column"
echo "== kick, core"; run ring.spice label=plain "$PLAIN" "column=column"
echo "== level loop, core with 3 pF from col_n to lsh"; run loop_level.spice label=plain_cc3p "$PLAIN" "column=column cc=3p"
echo "== kick, core with 3 pF"; run ring.spice label=plain_cc3p "$PLAIN" "column=column cc=3p"

# CASE 1
echo "== pair capacitances"; run caps.spice tt_27 ss_m40 ff_85
echo "== coupling col_out to pix minus ref, core"; run coupling.spice label=plain level=1.333 "$PLAIN" "column=column cc=3p" tt_27 ss_m40 ff_85
echo "== coupling, cascodes"; run coupling.spice label=cascode level=1.333 "$CASCODE" "column=d3 d4 column_cascode cc=3p" tt_27 ss_m40 ff_85
echo "== row memory, core"; run case1.spice label=plain rst_int=0.6 "$PLAIN" "column=column" tmax=20n tread=1.1m tt_27 tt_m40 tt_85 ss_m40 ff_m40 ff_85
echo "== reset at balance, core"; run case1_global.spice label=plain_dref0 rst_int=0.6 dref=0 "$PLAIN" "column=column" tmax=20n tread=2.1m tt_27 tt_m40 tt_85 ss_m40 ff_m40 ff_85
echo "== reset at balance, core, 0.2 mV on the twin"; run case1_global.spice label=plain_dref0.2m rst_int=0.6 dref=0.2m "$PLAIN" "column=column" tmax=20n tread=2.1m tt_27 tt_m40 tt_85 ss_m40 ff_m40 ff_85
echo "== gain, cascodes and tail loop"; run gain.spice label=tailcas cm=0.8 d3node=d3 "$CASCODE" "column=d3 d4 column_tail_cascode cn=20p"
echo "== gain, cascodes and tail loop, d3 raised"; run gain.spice label=tailcas_wd1 cm=0.8 d3node=d3 "$CASCODE" "column=d3 d4 column_tail_cascode cn=20p wd=1 ld=8"
echo "== gain, cascodes and tail loop, d3 near 1.0 V"; run gain.spice label=tailcas_wd0.5 cm=0.8 d3node=d3 "$CASCODE" "column=d3 d4 column_tail_cascode cn=20p wd=0.5 ld=8"
echo "== gain, cascodes with sinks on col_out and col_n"; run gain.spice label=sink_w6_l4 cm=0.8 d3node=d3 "$CASCODE" "column=d3 d4 column_cascode_sink wx=6 lx=4" tt_27 ss_m40 ff_85
run gain.spice label=sink_w3_l2 cm=0.8 d3node=d3 "$CASCODE" "column=d3 d4 column_cascode_sink wx=3 lx=2" tt_27 ss_m40 ff_85
echo "== row memory, cascodes, d3 near 0.6 V"; run case1.spice label=tailcas rst_int=0.6 "$CASCODE" "column=d3 d4 column_tail_cascode cn=20p" tmax=1u tread=5.1m tt_27 tt_m40 tt_85
echo "== row memory, cascodes, d3 near 0.86 V"; run case1.spice label=tailcas_wd1 rst_int=0.6 "$CASCODE" "column=d3 d4 column_tail_cascode cn=20p wd=1 ld=8" tmax=1u tread=5.1m tt_27 tt_m40 tt_85
echo "== row memory, cascodes, d3 near 1.0 V"; run case1.spice label=tailcas_wd0.5 rst_int=0.6 "$CASCODE" "column=d3 d4 column_tail_cascode cn=20p wd=0.5 ld=8" tmax=1u tread=5.1m tt_27 tt_85
echo "== reset at balance, cascodes, d3 near 0.86 V"; run case1_global.spice label=tailcas_wd1_dref0 rst_int=0.6 dref=0 "$CASCODE" "column=d3 d4 column_tail_cascode cn=20p wd=1 ld=8" tmax=1u tread=5m tt_27 tt_m40 tt_85
run case1_global.spice label=tailcas_wd1_dref0.2m rst_int=0.6 dref=0.2m "$CASCODE" "column=d3 d4 column_tail_cascode cn=20p wd=1 ld=8" tmax=1u tread=5m tt_27 tt_m40 tt_85

# CASE 2
FIXED="idle=idle_fixed.spice"
SWITCHED="idle=idle_switched.spice"
ROWS_FIXED_0="row0=Xrow0 0 vant ref row0 tail col_n col_out pair"
ROWS_FIXED_1="row1=Xrow1 0 pix1 ref row1 tail col_n col_out pair"
ROWS_SWITCHED_0="row0=Xrow0 0 vant ref vant_ref row0 row0b tail col_n col_out pair_switched"
ROWS_SWITCHED_1="row1=Xrow1 0 pix1 ref vant_ref row1 row1b tail col_n col_out pair_switched"
TIMING="rst_int=0.3 tswitch=2e-3 tint=1e-3 tread=3e-3 tmax=1u"
echo "== selection kick, 32 gates on ref"; run case2.spice label=fixed $TIMING idark=0 $FIXED "$ROWS_FIXED_0" "$ROWS_FIXED_1" "column=column" tt_27 tt_m40 tt_85 ss_m40 ff_85
echo "== selection kick, switched M4 gate"; run case2.spice label=switched $TIMING idark=0 $SWITCHED "$ROWS_SWITCHED_0" "$ROWS_SWITCHED_1" "column=column" tt_27 tt_m40 tt_85 ss_m40 ff_85
echo "== selection kick, switched M4 gate, 10 pA dark current"; run case2.spice label=switched_dark $TIMING idark=10p $SWITCHED "$ROWS_SWITCHED_0" "$ROWS_SWITCHED_1" "column=column" tt_27 tt_m40 tt_85
echo "== integrate time constants, 32 gates on ref"; run case2_tau.spice label=fixed rst_int=1.3 idet=1n tstop=6m $FIXED "$ROWS_FIXED_0" "$ROWS_FIXED_1" "column=column" tmax=1u tt_27
echo "== integrate time constants, switched M4 gate"; run case2_tau.spice label=switched rst_int=1.3 idet=1n tstop=6m $SWITCHED "$ROWS_SWITCHED_0" "$ROWS_SWITCHED_1" "column=column" tmax=1u tt_27

# CASE 3
echo "== supply rejection, core"; run psrr.spice label=plain "$PLAIN" "column=column"
echo "== error amplifier on the M8 gate, 1 pF to g"; run psrr.spice label=error_cc1p "$PLAIN" "column=column_error cc=1p"
run ring.spice label=error_cc1p "$PLAIN" "column=column_error cc=1p"
run loop_level.spice label=error_cc1p "$PLAIN" "column=column_error cc=1p"
echo "== error amplifier on the M8 gate, 1 pF to g and 3 pF to lsh"; run gain.spice label=error cm=0.8 d3node=col_out "$PLAIN" "column=column_error cl=3p cc=1p"
run psrr.spice label=error_cl3p_cc1p "$PLAIN" "column=column_error cl=3p cc=1p"
run ring.spice label=error_cl3p_cc1p "$PLAIN" "column=column_error cl=3p cc=1p"
echo "== level loop on the tail, 20 pF on col_n"; run gain.spice label=tail cm=0.8 d3node=col_out "$PLAIN" "column=column_tail cn=20p"
run psrr.spice label=tail_cn20p "$PLAIN" "column=column_tail cn=20p"
run loop_level.spice label=tail_cn20p "$PLAIN" "column=column_tail cn=20p"
run ring.spice label=tail_cn20p "$PLAIN" "column=column_tail cn=20p"
echo "== row memory, level loop on the tail"; run case1.spice label=tail rst_int=0.6 "$PLAIN" "column=column_tail cn=20p" tmax=1u tread=1.1m tt_27 tt_m40 tt_85
echo "== level loop on the tail, 10 pF on col_n"; run loop_level.spice label=tail_cn10p "$PLAIN" "column=column_tail cn=10p" tt_27 ss_m40 ff_85
run ring.spice label=tail_cn10p "$PLAIN" "column=column_tail cn=10p" tt_27 ss_m40 ff_85
echo "== level loop on the tail, 3 pF from col_n to f"; run ring.spice label=tail_cc3p "$PLAIN" "column=column_tail cc=3p" tt_27 ss_m40 ff_85
echo "== level loop on the tail, M8 four times wider"; run gain.spice label=tail_w8_40 cm=0.8 d3node=col_out "$PLAIN" "column=column_tail cn=20p w8=40"

# SIZES OF THE LATEST COMMIT
CENTRED="column=column_centred"
TAIL_CENTRED="column=column_tail cn=20p lload=20 nload=2 w8=40"
echo "== latest sizes, gain"; run gain.spice label=centred cm=0.8 d3node=col_out "$PLAIN" "$CENTRED"
echo "== latest sizes, level loop"; run loop_level.spice label=centred "$PLAIN" "$CENTRED"
echo "== latest sizes, kick"; run ring.spice label=centred "$PLAIN" "$CENTRED"
echo "== latest sizes, level loop with 10 pF from col_n to lsh"; run loop_level.spice label=centred_cc10p "$PLAIN" "$CENTRED cc=10p"
run ring.spice label=centred_cc10p "$PLAIN" "$CENTRED cc=10p"
echo "== latest sizes, level loop with 3 pF from col_n to lsh"; run loop_level.spice label=centred_cc3p "$PLAIN" "$CENTRED cc=3p"
echo "== latest sizes, supply rejection"; run psrr.spice label=centred "$PLAIN" "$CENTRED"
echo "== latest sizes, row memory, as committed"; run case1.spice label=centred rst_int=0.6 "$PLAIN" "$CENTRED" tmax=20n tread=1.1m tt_27 tt_m40 tt_85
echo "== latest sizes, row memory, with 10 pF"; run case1.spice label=centred_cc10p rst_int=0.6 "$PLAIN" "$CENTRED cc=10p" tmax=1u tread=1.1m tt_27 tt_m40 tt_85
echo "== latest sizes, level loop on the tail"; run gain.spice label=tail_centred cm=0.8 d3node=col_out "$PLAIN" "$TAIL_CENTRED"
run psrr.spice label=tail_centred "$PLAIN" "$TAIL_CENTRED"
run loop_level.spice label=tail_centred "$PLAIN" "$TAIL_CENTRED"
run ring.spice label=tail_centred "$PLAIN" "$TAIL_CENTRED"
