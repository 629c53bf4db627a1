row switch on-resistance
* Each device's on-resistance is a 1 mV drain-source step, centred on zero
* volts, over the change in its drain current. The nfet gates sit at vcas and
* their sources at the levels of the readout core's schematic op (benches/op.sp
* at tt_m40 and tt_85, linear in temperature between): the tail for M5, the
* pair's drains for the cascodes. The pfet pair passes vdd with its gate at vss.
.include $ROOT/build/netlist/bias.spice
.param tail_cold=0.2153 tail_hot=0.2980 drains_cold=0.4005 drains_hot=0.4723
Vdd vdd 0 {vdd}
Vrow row 0 {vcas}
Vstep step 0 0
Btail tail 0 V = {tail_cold} + (temper + 40) * ({tail_hot} - {tail_cold}) / 125
Bdrains drains 0 V = {drains_cold} + (temper + 40) * ({drains_hot} - {drains_cold}) / 125
* CASCODE PAIR
Ecascode cascode_step drains step 0 1
Vcascode_a cascode_step cascode_a 0
Vcascode_b cascode_step cascode_b 0
Xcascode cascode_a drains cascode_b drains row 0 row_switch_cascode
* M5
Em5 m5_step tail step 0 1
Vm5 m5_step m5_drain 0
Xm5 m5_drain tail row 0 row_switch_m5
* PFET PAIR
Epfet pfet_step vdd step 0 1
Vpfet_a pfet_step pfet_a 0
Vpfet_b pfet_step pfet_b 0
Xpfet pfet_a vdd pfet_b vdd 0 vdd row_switch_pfet
.control
dc Vstep -0.5m 0.5m 1m
let ron_cascode_a_ohm = 1m / (i(Vcascode_a)[1] - i(Vcascode_a)[0])
let ron_cascode_b_ohm = 1m / (i(Vcascode_b)[1] - i(Vcascode_b)[0])
let ron_m5_ohm = 1m / (i(Vm5)[1] - i(Vm5)[0])
let ron_pfet_a_ohm = 1m / (i(Vpfet_a)[1] - i(Vpfet_a)[0])
let ron_pfet_b_ohm = 1m / (i(Vpfet_b)[1] - i(Vpfet_b)[0])
* Mismatch of the two devices of a pair, over their mean
let cascode_mismatch_pct = 200 * (ron_cascode_a_ohm - ron_cascode_b_ohm) / (ron_cascode_a_ohm + ron_cascode_b_ohm)
let pfet_mismatch_pct = 200 * (ron_pfet_a_ohm - ron_pfet_b_ohm) / (ron_pfet_a_ohm + ron_pfet_b_ohm)
print ron_cascode_a_ohm ron_cascode_b_ohm cascode_mismatch_pct ron_m5_ohm ron_pfet_a_ohm ron_pfet_b_ohm pfet_mismatch_pct
.endc
.end
