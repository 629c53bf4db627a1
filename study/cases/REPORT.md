# Readout core cases

## Design under study

We simulated the readout core with the first-cut sizes of design/sizes.toml, copied as core.spice. For benches with more than one row we split it in column.spice into a row part (M3, M4, M5) and a column part (tail mirror, M6, M7, M8) with the same devices. The pixel is M1 (10/0.15) with an ideal 8 pF Cint, the blind reference is the same on ref, and Ccol is an ideal 40 pF.

Biases are those of design/sizes.toml. vdd is 1.8 V, 1.5 uA goes into ibias from its own 1.8 V source, row is 1.8 V and vant is 0.8 V. Every run used one ngspice thread and at most three ran at once, through run.py. run_all.sh repeats every run quoted here, and results.txt holds its raw output.

In the case benches the integrate state holds M1 off (rst at 0.6 V in case 1, 0.3 V in case 2), so pix and ref float for the whole read. The time constant runs use rst at 1.3 V, where Rch is 4.4 MOhm at tt 27 C. These decks write each device with nf, as the first-cut netlist did. The kit's models simulate a device of nf fingers differently from the same fingers drawn apart, so currents and levels here can differ from the drawn core by up to about a fifth. The study in study/tail_loop repeats the chosen fix with fingers written as drawn.

Benches with floating nodes use a gmin of 1e-15 S and a 1e15 Ohm shunt on every node. With the small gmin alone the operating point of the 32-row bench broke current balance by tens of microamps.

## Level loop of the core as it stands

While preparing case 3 we found that the loop holding col_n (col_n, M8, lsh, M6, col_n) has no phase margin. We opened it at the M8 gate (loop_level.spice) and kicked col_n with 100 nA for 1 us in the dump state, pix and ref on ideal sources (ring.spice).

| Corner | Loop gain (dB) | Crossover (MHz) | Phase margin (deg) | col_n 20 to 30 us after the kick |
|---|---|---|---|---|
| tt 27 C | 47.8 | 3.09 | -1.9 | 0.56 V peak to peak, sustained |
| tt -40 C | 48.5 | 3.62 | -3.3 | 1.53 V, sustained |
| tt 85 C | 47.1 | 2.74 | -0.4 | 5.7 mV, slow decay |
| ss -40 C | 48.5 | 3.49 | -2.6 | 1.52 V, sustained |
| ss 85 C | 47.0 | 2.66 | 0.1 | 1.7 mV, slow decay |
| ff -40 C | 48.5 | 3.75 | -4.0 | 1.54 V, sustained |
| ff 85 C | 47.1 | 2.82 | -0.9 | 20 mV, slow decay |

The core oscillates near 1.4 MHz at 27 C and at every cold corner, with 9 to 283 mV peak to peak on col_out. The DC gain sweep cannot show this. In the case 1 bench, run at a 20 ns step, the floating gates damp the loop and it did not oscillate, so the figures for the core stand.

A 3 pF capacitor from col_n to lsh gives 65 to 68 degrees at 240 to 350 kHz with 11 to 12 dB of gain margin at all seven corners, and the kick then decays below 1 uV. The core needs this, or the tail loop of case 3, whatever is decided on the three cases.

## Case 1, row memory through M3

### Result on the core

case1.spice selects row 0 with pix0 on an ideal source set for col_out at 1.45 V. Pixel 1 and a twin on ref1 are dumped until 2 us before the row change and then float, so the selection kick is common to both. The read of row 1 is compared with a run where row 0 sat at balance.

| Corner | Remaining fraction of the 1.45 V swing | Coupling k, col_out to pix minus ref |
|---|---|---|
| tt 27 C | 44.0 % | 4.8e-3 |
| tt -40 C | 43.4 % | |
| tt 85 C | 44.0 % | |
| ss -40 C | 42.7 % | 4.5e-3 |
| ff -40 C | 44.7 % | |
| ff 85 C | 44.0 % | 5.1e-3 |

The case holds. With A near 166 the measured k gives Ak/(1 + Ak) of 0.43 to 0.46, as the transient shows. The tail loop of case 3 leaves it at 43.5 to 44.1 %.

The coupling is capacitive, so the pixel keeps col_out as it was when pix last sat at its reference, not the previous row as such. In case1_global.spice the pixels are released while row 0 reads balance, and row 0 then moves to 1.45 V before row 1 is read. The previous row then leaves 0.05 to 0.38 % at the same six corners. The memory returns in a continuous integrate state, where M1 lets pix relax toward vant with Rch x Cint and the pixel keeps a weighted history of col_out.

The same bench with 0.2 mV between pixel and twin gives the integrate-state gain, 34.9 to 35.4 dB at the six corners, against 44.1 to 44.5 dB in the dump state. Two factors make up the 9 dB.

- The Miller feedback through M3 divides by 1 + Ak, which is 1.8.
- The pair's gate capacitance grows from 4.6 pF to 12.4 pF when the row is selected (caps.spice), so charge integrated on 12.6 pF is read on 20.4 pF, a factor of 0.62.

The dcgain bench uses ideal sources on pix and ref and does not see this loss.

### Cascodes

We put two nfet cascodes (10/2) between the pair drains and the load, biased from a diode Md stacked on the mirror diode, so the bias costs no current (column_tail_cascode, with the tail loop of case 3 so that the level loop stays stable). A narrower Md lifts the pair drains d3 and d4.

| Variant | d3 (V) | Cascode gate (V) | Dump-state gain (dB) | Integrate-state gain (dB) | Remaining at tt 27, -40, 85 C |
|---|---|---|---|---|---|
| Core | | | 44.1 to 44.5 | 34.9 to 35.4 | 44.0, 43.4, 44.0 % |
| Md 10/2 | 0.55 to 0.66 | 1.17 to 1.43 | 53.7 to 54.4 | | 10.6, 3.3, 26.5 % |
| Md 1/8 | 0.83 to 0.90 | 1.51 to 1.70 | 53.6 to 54.4 | 49.4 to 49.5 | 2.0, 1.7, 12.9 % |
| Md 0.5/8 | 0.94 to 1.06 | 1.68 to 1.85 | 52.5 to 54.4 | | 2.0 % at 27 C, 2.9 % at 85 C |

The cascodes cut k of the selected row by 67 to 174 times (2.6e-5 to 7.6e-5), but the remaining fraction falls much less.

- The gain is then set by the output resistance of M7 alone, 52.5 to 54.4 dB at every corner. This is 8 to 9 dB above the top of the plan's window.
- With d3 below the pixel gate level of 0.8 V the pairs of unselected rows sit in triode, and their whole channel charge follows d3 and d4. Only d3 near 1 V removes this at 85 C. That needs a cascode gate of up to 1.85 V at ss -40 C, above vdd, and it lifts the col_out floor to about 1.1 V.
- The output resistance triples, so a 0.23 V row change took 3.0 to 3.4 ms to settle to 1 mV.

We found nothing within 5 uA that brings the cascoded gain back to 40 to 45 dB. Two nfet sinks on col_out and col_n, taking over the role of M3's output resistance (column_cascode_sink), reach only 45.8 to 47.3 dB at 4.6 to 4.9 uA and 46.0 to 46.7 dB at 5.5 uA.

### Recommendation

We do not recommend the cascodes at 1.8 V as drawn. We recommend releasing rst for all pixels while a row is selected and settled. Dumped pixels read balance, so col_out then sits at balance, and the previous row leaves under 0.4 %. This costs no device. Its risk is any leak through M1 during integration, which brings the memory back in proportion. The integrate-state gain of 35 dB stays below the 40 dB floor, and we suggest that the integ bench report it.

## Case 2, selection kick on the shared ref line

### Result on the core

case2.spice has 32 rows. Row 0 (a dumped pixel) is selected, row 1 integrates, and rows 2 to 31 are idle with dumped pixels and their M4 gates on ref (idle_fixed.spice). The blind reference floats as well. rst is released 1 ms before the row change and the read is 1 ms after it.

| Corner | pix step at selection (mV) | ref step (mV) | col_out minus col_n (V) |
|---|---|---|---|
| tt 27 C | -73.4 | -3.0 | 0.50, at the rail |
| tt -40 C | -62.9 | -2.6 | 0.56, at the rail |
| tt 85 C | -83.1 | -3.4 | 0.45, at the rail |
| ss -40 C | -62.9 | -2.5 | 0.55, at the rail |
| ff 85 C | -83.1 | -3.4 | 0.45, at the rail |

The case holds. When the common source falls, the forming channel pulls charge from M3's gate, and pix takes a step about 24 times larger than ref, which carries 32 gates. The difference drives col_out to the rail at every corner. With 1 nA stepped into both nodes (case2_tau.spice) pix integrates with 56 us and ref with 719 us, 12.9 times slower, which matches 12.7 pF against 164 pF.

### Switched M4 gate

pair_switched puts M4's gate on ref through an nfet (0.42/0.15) while the row is selected, and on vant_ref through a second one otherwise (idle_switched.spice).

| Corner | pix step (mV) | ref step (mV) | col_out minus col_n (mV) | With 10 pA dark current on both for 1 ms (mV) |
|---|---|---|---|---|
| tt 27 C | -104.0 | -104.3 | 3.7 | -19.8 |
| tt -40 C | -91.9 | -92.1 | 6.7 | -13.9 |
| tt 85 C | -115.2 | -115.4 | 3.7 | -17.1 |
| ss -40 C | -91.7 | -91.9 | 7.0 | |
| ff 85 C | -115.4 | -115.6 | 2.0 | |

The steps now agree within 0.3 mV and the error falls from the rail to 2 to 7 mV. The time constants become 49 us for pix and 72 us for ref, 1.48 times apart. The fix brings new problems.

- ref carries the selected row's gate in its selected state (12.4 pF) while pix carries its own gate unselected (4.6 pF). The two integrate on 20.4 and 12.6 pF, so an equal dark current no longer cancels, as the last column shows.
- When a row's ref switch closes, its gate arrives from vant_ref. From the capacitances, ref keeps 8/12.6 of its deviation from vant_ref at each row change, so the blind reference holds a dark level only over the last two or three rows, not over the frame.
- When rst is released, pix and ref see different capacitance, which leaves the 2 to 7 mV offset of the no-dark column.
- Opening the vant_ref switch samples about 30 uVrms on the 4.6 pF gate, or about 11 uVrms on ref after sharing. This is half the 23 uVrms of Cint's own kT/C.

### Recommendation

We recommend the switched gate. It costs two minimum nfets per pixel and a complementary row line, and no current. Its risk is dark-current cancellation through the blind reference. The sizing study should settle Cint_r, and the integ bench should report the dark residue.

## Case 3, supply rejection of col_out

### Result on the core

psrr.spice drives vdd with AC and reads col_out with Ccol of 40 pF, pix and ref on ideal sources.

| Corner | col_n (V) | col_out/vdd at DC (dB) | col_out/vdd at 1 kHz (dB) |
|---|---|---|---|
| tt 27 C | 1.333 | 1.46 | -2.2 |
| tt -40 C | 1.273 | 1.45 | -1.4 |
| tt 85 C | 1.390 | 1.47 | -2.8 |
| ss -40 C | 1.276 | 1.46 | -1.4 |
| ss 85 C | 1.392 | 1.47 | -2.8 |
| ff -40 C | 1.271 | 1.45 | -1.4 |
| ff 85 C | 1.388 | 1.46 | -2.8 |

The case holds. col_out moves 1.18 times as much as vdd at DC, and at 1 kHz only Ccol's pole helps.

### Error amplifier on the M8 gate

column_error compares col_n with a diode stacked on the mirror diode in an nfet pair (0.3 uA tail, pfet current source load at 0.15 uA), and its output g drives M8. The column takes 3.58 to 3.71 uA and the gain stays at 44.3 to 44.5 dB. col_n sits at 1.18 to 1.44 V.

| Compensation | Rejection at DC (dB) | Rejection at 1 kHz (dB) | Worst col_out/vdd (dB) | After the kick |
|---|---|---|---|---|
| 1 pF from col_n to g | 50.3 to 53.2 | 33.6 to 34.9 | -31.6 near 20 kHz | oscillates at all seven corners |
| 1 pF to g and 3 pF from col_n to lsh | 50.3 to 53.2 | 21.9 to 23.1 | -7.8 to -12.3 near 300 kHz | decays |

With 1 pF the loop gain is 89.6 to 90.6 dB. A probe at the amplifier input shows 80 to 82 degrees at the first crossing (265 to 440 kHz), but the loop gain returns to 13 to 15 dB near 2.1 to 2.6 MHz where its phase passes -180 degrees, and the kick oscillates. The supply enters at the source of M6. With M8 as a follower, lsh follows g, so the rejection at 1 kHz is the amplifier's own gain at 1 kHz, and stability caps that gain near the crossover divided by 1 kHz and by the col_n stage gain. This topology does not reach 40 dB.

### Level loop on the tail

column_tail makes M6 and M7 mirror a pfet diode Mp (8/8) fed by 0.3 uA from the mirror, so lsh follows vdd and the load currents are fixed. M8 now drives the tail gate, and the loop sets the tail to twice the load current with col_n at Vgs(M8) + Vgs(Mt). A 20 pF capacitor from col_n to vss compensates it.

| Corner | col_n (V) | Column current (uA) | Gain (dB) | Rejection at DC (dB) | Rejection at 1 kHz (dB) | Loop gain (dB) | Crossover (kHz) | Phase margin (deg) | Gain margin (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt 27 C | 1.220 | 3.49 | 44.4 | 56.5 | 59.1 | 50.3 | 180 | 69.8 | 15.7 |
| tt -40 C | 1.332 | 3.40 | 44.5 | 55.0 | 57.2 | 50.2 | 208 | 69.2 | 15.5 |
| tt 85 C | 1.127 | 3.55 | 44.3 | 57.2 | 60.3 | 50.1 | 159 | 70.2 | 15.9 |
| ss -40 C | 1.364 | 3.28 | 44.5 | 54.7 | 57.0 | 50.0 | 201 | 69.3 | 15.5 |
| ss 85 C | 1.159 | 3.46 | 44.3 | 57.1 | 60.2 | 50.0 | 155 | 70.3 | 15.9 |
| ff -40 C | 1.301 | 3.52 | 44.5 | 55.3 | 57.3 | 50.3 | 215 | 69.1 | 15.4 |
| ff 85 C | 1.095 | 3.64 | 44.3 | 57.3 | 60.3 | 50.2 | 163 | 70.2 | 15.9 |

col_out/vdd rises at most 0.5 dB above its DC value, near 400 kHz, and the kick decays below 0.5 uV at every corner. The gain is unchanged. With 10 pF the margins are 51 to 52 degrees and about 10 dB. A Miller capacitor from col_n to the tail gate oscillates for the same reason as above.

The level is now two nfet Vgs above vss and spreads by 0.27 V over the corners, against 0.12 V today. It exceeds the plan's 1.30 V at ss -40 C and falls below 1.10 V at ff 85 C. M8 four times wider moves it to 1.03 to 1.32 V.

### Recommendation

We recommend the level loop on the tail with 20 pF on col_n. It adds Mp, a 0.3 uA sink and about 10,000 um2 of MiM, and it replaces the 3 pF fix of the level loop. It costs 0.1 to 0.4 uA more than today. The risks are the col_n spread against the buffer range at ss -40 C, and wind-up of the tail when no row is selected, so rows should change make before break.

## Sizes committed during the study

While we worked, design/sizes.toml changed the load to two fingers of 20/20 and M8 to four fingers of 10/2. Everything above uses the first-cut netlist, core.spice. We repeated the level loop and cases 1 and 3 on the new sizes (column_centred, and column_tail with the new load and a pfet diode of 8/20).

| Figure | First-cut netlist | Latest sizes |
|---|---|---|
| DC gain | 44.1 to 44.5 dB | 45.1 to 45.3 dB |
| col_n | 1.27 to 1.39 V | 1.16 to 1.23 V |
| Level loop phase margin | -4.0 to 0.1 deg | -20.8 to -14.8 deg |
| After the kick | oscillates at 27 C and when cold | oscillates at every corner, 0.29 to 0.38 V on col_out |
| Margin with 3 pF from col_n to lsh | 65 to 68 deg | 44 to 49 deg |
| Margin with 10 pF from col_n to lsh | | 62 to 66 deg, 9 to 10 dB of gain margin, 71 to 104 kHz |
| Case 1 bench | 43 to 45 % | col_out collapses as committed, 46 % with 10 pF |
| col_out/vdd at DC and 1 kHz | 1.5 dB and -1.4 to -2.8 dB | 1.5 dB and -1.8 to -3.4 dB |
| Tail loop, rejection at DC and 1 kHz | 54.7 to 57.3 dB and 57.0 to 60.3 dB | 58.7 to 65.9 dB and 61.9 to 70.3 dB |
| Tail loop, loop gain and phase margin | 50 dB, 69 to 70 deg | 53 dB, 69 to 70 deg |
| Tail loop, col_n and column current | 1.09 to 1.36 V, 3.28 to 3.64 uA | 1.03 to 1.32 V, 3.21 to 3.56 uA |

The larger load gate slows lsh, and the level loop is now unstable at every corner. In the case 1 bench the committed core does not even hold col_out. The latest sizes need the 10 pF capacitor, or the tail loop, before the other benches mean much. The conclusions on the three cases do not change.

## Summary

| Case | Holds | Recommended fix | Devices | Current | Main risk |
|---|---|---|---|---|---|
| Level loop (found) | Oscillates at 27 C and cold, and at every corner with the latest sizes | Tail loop of case 3, or 3 pF from col_n to lsh (10 pF with the latest sizes) | 1 MiM capacitor | none | low |
| 1 | Yes, 43 to 45 % | Release rst with a selected row at balance | none | none | Leak through M1, and integrate-state gain of 35 dB |
| 2 | Yes, col_out at the rail | Switched M4 gate | 2 nfets per pixel, one row line | none | Dark cancellation, 8/12.6 kept per row change |
| 3 | Yes, -1.5 dB at DC, 1.4 to 2.8 dB at 1 kHz | Level loop on the tail | Mp, a sink, 20 pF | 0.1 to 0.4 uA | col_n spread of 0.27 V |

## Decks

| File | Use |
|---|---|
| core.spice | The core as given |
| column.spice | Row and column parts, pixel, every variant above, and the latest sizes (column_centred) |
| gain.spice | DC gain, col_n, column current |
| loop_level.spice | Level loop opened at the M8 gate |
| ring.spice | 100 nA kick into col_n |
| caps.spice | Gate capacitances of M3, selected and unselected |
| coupling.spice | col_out to pix minus ref, selected row |
| case1.spice | Row memory, previous row at 1.45 V |
| case1_global.spice | Pixels released at balance, and the integrate-state gain |
| case2.spice, idle_fixed.spice, idle_switched.spice | Selection kick in a 32-row column |
| case2_tau.spice | Integrate time constants of pix and ref |
| psrr.spice | col_out/vdd with 40 pF |
| rch.spice | Channel resistance of M1 against rst |
| run.py, run_all.sh, results.txt | Runner, every run quoted here, raw figures |
