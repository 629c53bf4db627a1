# Row changes on a 32-row column

## Column bench

We simulated one column of the readout at schematic level. The readout core is row 0, and 31 pixel_pair instances are rows 1 to 31, all on the same col_out, col_n and tail. The netlists are those that `python3 -m tairo.flow.build netlist` writes from design/sizes.toml, used as they are. Every pixel has its own front end (front_end.spice) and a detector current source on pix.

| Element | Value | Connection |
|---|---|---|
| Readout core | build/netlist/readout_core.spice | Row 0, on pix0 and ref0 |
| Pixel pairs | 31 instances of build/netlist/pixel_pair.spice | Rows 1 to 31 |
| M1, M1r | nfet_01v8, W = 3 um, L = 0.15 um, one finger | pix or ref to vant, gate on rst or rst_ref, body on vss |
| Cint, Cint_r | sky130_fd_pr__cap_mim_m3_1 of the kit, 63.1 um square, 8.00 pF in its model | pix or ref to vss |
| idet | Current source from pix to vss | Zero in cases 1 and 3, set in the signal rows of case 2 |
| Ccol | 40 pF bench capacitor | col_out to vss |
| Supplies and biases | vdd 1.8 V, 1.5 uA into ibias_col from 1.8 V, and vant, vkeep and vcas (0.8, 0.65 and 1.1 V) from build/netlist/bias.spice | |

M1 is sized for the plan's noise bound, a channel resistance of 3 kOhm or less at ss -40 C with rst at vdd. The table is from `python3 study/row_change/run.py deck rch.sp --set w=3 --set l=0.15` and the same with w=2 (results_rch.txt), with pix 0.1 mV above vant. A width of 2 um misses at ss -40 C, so M1 and M1r are 3/0.15.

| Corner | Rch at rst = 1.8 V, W = 3 um (kOhm) | Rch at rst = 1.8 V, W = 2 um (kOhm) |
|---|---|---|
| tt -40 C | 1.26 | 2.01 |
| tt 85 C | 1.24 | 1.95 |
| ss -40 C | 1.94 | 3.18 |
| ss 85 C | 1.64 | 2.61 |
| ff -40 C | 0.87 | 1.34 |
| ff 85 C | 0.94 | 1.48 |

## Row timing

Rows 0 to 5 are selected in turn, row k rising at k x 2 ms, so each run has five row changes. Rows 6 to 31 stay low with their keepers on. The row lines swing between vss and vcas with edges of 100 ns.

- Make-before-break. The next row reaches vcas, and the previous row starts to fall 1 us later, so both are up for 1.1 us.
- Gap. The previous row reaches vss 1 us before the next row starts to rise, so no row is up for 1.2 us.

The pixels are run in two states, with rst and rst_ref always equal.

- Floating. rst is at 1.8 V until 50 us and falls to 0 V in 100 ns, so M1 is off for the rest of the run.
- Integrating. rst is at 1.3 V throughout. The time constant in the table is the channel resistance of M1 at pix = vant, from the operating point of caps.sp, times Cint plus Cgg of a selected M3. It spans more than three decades over the corners, from shorter than the row time at 85 C to longer than a frame at ss -40 C.

The table is from `python3 study/row_change/run.py figures overlap` (results_overlap.txt).

| Corner | Rch of M1 at rst = 1.3 V (MOhm) | Cint + Cgg(M3), selected (pF) | Integrate time constant (ms) |
|---|---|---|---|
| tt -40 C | 642 | 21.41 | 13.8 |
| tt 85 C | 2.81 | 20.43 | 0.0573 |
| ss -40 C | 3.28e+03 | 21.43 | 70.2 |
| ss 85 C | 7.7 | 20.46 | 0.158 |
| ff -40 C | 122 | 21.39 | 2.61 |
| ff 85 C | 1.01 | 20.40 | 0.0206 |

The figures are read from ngspice's waveform tables by tairo/checks/row_change.py.

| Figure | Reading |
|---|---|
| Jump of pix and ref | Value of the newly selected row's node 10 us after its row line starts to rise, minus its value 5 us before |
| Gain after the change | gain.sp holds the core's pix and ref on sources at the levels read 10 us after the change, with the 31 other rows idle, and sweeps pix over 2 mV in 50 uV steps as benches/dcgain.sp does. The gain is the slope at the operating point |
| memory_pct | col_out of a run with signal rows minus col_out of the matched run with the same timing, over the same difference 5 us before the change, in percent |
| Row time | The longest time after a change, over all corners, pixel states and directions, after which the previous row leaves less than 1 mV on col_out, rounded up to 0.1 ms |
| select_mv | col_out minus col_n in the matched run, 1 ms and one row time after the change |

## Results with make-before-break rows

### Common-mode jump

An idle pair sits in triode with no drain voltage. The keeper holds its common source at the tail, and its drains, cut off by the cascodes, have settled to the same level. Selection lifts the drains to a cascode Vgs below vcas and the pair saturates. Its channel charge falls, Cgg of M3 drops from 18.2 to 13.4 pF at tt -40 C, and the floating gates rise to keep their charge. pix and ref carry the same devices and capacitances, so they rise together by 41 to 65 mV and differ by 0.51 uV at most. The gain at the shifted operating point stays within 0.35 dB of the gain at balance and is 41.47 dB at its least, so no corner falls below 40 dB.

A selected floating pixel stays up, so the tail settles higher after the first change, by 37 mV at tt -40 C and 41 mV at tt 85 C. The idle islands follow it through their keepers within milliseconds and lift their floating gates. At 85 C later pixels therefore start higher and jump less, to the same level. In the integrating state at ff 85 C the jump has already relaxed to 41 mV at the reading, with an integrate time constant of 21 us.

The table is from `python3 study/row_change/run.py figures overlap` (results_overlap.txt, which lists every change). Ranges are over the five changes.

| Corner | Pixels | pix jump (mV) | ref jump (mV) | Difference (uV) | Gain after (dB) | Least tail level (V) |
|---|---|---|---|---|---|---|
| tt -40 C | floating | 49.11 to 50.37 | 49.11 to 50.37 | -0.05 to -0.03 | 42.74 | 0.228 |
| tt -40 C | integrating | 49.11 to 50.34 | 49.11 to 50.34 | -0.05 to -0.03 | 42.74 | 0.228 |
| tt 85 C | floating | 57.96 to 64.06 | 57.96 to 64.06 | -0.22 to -0.19 | 41.48 | 0.317 |
| tt 85 C | integrating | 55.56 to 55.75 | 55.56 to 55.75 | -0.29 to -0.26 | 41.58 | 0.317 |
| ss -40 C | floating | 50.02 to 51.01 | 50.02 to 51.01 | -0.05 to -0.03 | 42.71 | 0.216 |
| ss -40 C | integrating | 50.02 to 51.00 | 50.02 to 51.00 | -0.05 to -0.03 | 42.71 | 0.216 |
| ss 85 C | floating | 59.43 to 64.63 | 59.43 to 64.63 | -0.23 to -0.19 | 41.47 | 0.305 |
| ss 85 C | integrating | 61.08 to 61.57 | 61.08 to 61.57 | -0.22 | 41.51 | 0.305 |
| ff -40 C | floating | 48.23 to 49.81 | 48.23 to 49.81 | -0.05 to -0.03 | 42.76 | 0.241 |
| ff -40 C | integrating | 48.26 to 49.67 | 48.26 to 49.67 | -0.05 to -0.04 | 42.76 | 0.241 |
| ff 85 C | floating | 56.43 to 63.47 | 56.43 to 63.47 | -0.22 to -0.20 | 41.50 | 0.330 |
| ff 85 C | integrating | 41.35 to 41.43 | 41.35 to 41.43 | -0.51 | 41.69 | 0.330 |

### Row memory

Rows 0, 2 and 4 carry a detector current that puts col_out at the top (1.45 V) or the bottom (0.95 V) of the window, and rows 1, 3 and 5 are at balance, so each direction has three changes from a signal row to a balanced one. The current is found by bisection on the operating point with row 0 selected. A floating pixel gains at its release and an integrating one drifts after its selection, so the runner scales each signal row's current twice, from the pix - ref that the row held before its change in the previous run. col_out then lands within 55 mV of the edge, and the table gives the level reached.

The previous row leaves an exponential on col_out with the output time constant, 132 us at -40 C and 162 us at 85 C (hand calculation below). At 1 ms it keeps 0.04 to 0.38 % of the swing with floating pixels. With integrating pixels at 85 C it keeps up to 0.70 % and settles 0.05 to 0.15 ms later. Their integrate time constant there (21 to 158 us) is shorter than the output's, and we have not separated the mechanism. Every change leaves less than 1 mV within 1.16 ms, so the row time is 1.2 ms with 40 pF on col_out. At the row time the previous row leaves at most 0.21 % of its swing, 0.77 mV, and before the next change at most 0.08 mV.

The table is from `python3 study/row_change/run.py figures overlap` (results_overlap.txt). Ranges are over the three changes of each direction.

| Corner | Pixels | Previous row | col_out before (V) | memory_pct at 1 ms | memory_pct at 1.2 ms | Settled to 1 mV (ms) |
|---|---|---|---|---|---|---|
| tt -40 C | floating | top | 1.449 to 1.450 | 0.045 to 0.048 | -0.006 to -0.003 | 0.67 |
| tt -40 C | floating | bottom | 0.958 to 0.962 | 0.185 to 0.192 | 0.024 to 0.027 | 0.95 to 0.96 |
| tt -40 C | integrating | top | 1.445 to 1.450 | 0.050 to 0.052 | -0.001 to 0.001 | 0.67 |
| tt -40 C | integrating | bottom | 0.950 to 0.986 | 0.174 to 0.203 | 0.029 to 0.032 | 0.93 to 0.97 |
| tt 85 C | floating | top | 1.414 to 1.439 | 0.314 to 0.318 | 0.068 to 0.092 | 0.99 to 1.00 |
| tt 85 C | floating | bottom | 0.946 to 0.962 | 0.203 | 0.055 to 0.061 | 0.82 to 0.84 |
| tt 85 C | integrating | top | 1.440 to 1.450 | 0.596 to 0.619 | 0.180 to 0.187 | 1.11 to 1.12 |
| tt 85 C | integrating | bottom | 0.950 to 0.953 | 0.336 to 0.339 | 0.101 to 0.102 | 0.90 to 0.91 |
| ss -40 C | floating | top | 1.449 to 1.450 | 0.037 to 0.041 | -0.007 to -0.003 | 0.61 |
| ss -40 C | floating | bottom | 0.966 | 0.211 to 0.216 | 0.030 to 0.034 | 0.98 |
| ss -40 C | integrating | top | 1.449 to 1.450 | 0.037 to 0.041 | -0.007 to -0.002 | 0.61 |
| ss -40 C | integrating | bottom | 0.950 to 0.976 | 0.207 to 0.230 | 0.033 to 0.035 | 0.97 to 0.99 |
| ss 85 C | floating | top | 1.417 to 1.442 | 0.284 to 0.303 | 0.083 to 0.084 | 0.96 to 0.98 |
| ss 85 C | floating | bottom | 0.951 to 0.973 | 0.219 to 0.229 | 0.065 to 0.066 | 0.85 to 0.88 |
| ss 85 C | integrating | top | 1.450 to 1.451 | 0.602 to 0.605 | 0.200 to 0.201 | 1.11 |
| ss 85 C | integrating | bottom | 0.945 to 0.950 | 0.448 to 0.456 | 0.150 to 0.153 | 0.98 to 0.99 |
| ff -40 C | floating | top | 1.448 to 1.449 | 0.056 to 0.074 | -0.003 to 0.015 | 0.72 |
| ff -40 C | floating | bottom | 0.950 to 0.957 | 0.157 to 0.168 | 0.015 to 0.020 | 0.92 to 0.93 |
| ff -40 C | integrating | top | 1.436 to 1.450 | 0.049 to 0.102 | -0.007 to 0.041 | 0.70 to 0.73 |
| ff -40 C | integrating | bottom | 0.950 to 1.004 | 0.137 to 0.207 | 0.022 to 0.064 | 0.88 to 0.95 |
| ff 85 C | floating | top | 1.411 to 1.437 | 0.354 to 0.380 | 0.101 to 0.104 | 1.02 to 1.05 |
| ff 85 C | floating | bottom | 0.946 to 0.956 | 0.186 to 0.187 | 0.052 to 0.057 | 0.78 to 0.79 |
| ff 85 C | integrating | top | 1.435 to 1.450 | 0.663 to 0.701 | 0.198 to 0.209 | 1.14 to 1.16 |
| ff 85 C | integrating | bottom | 0.950 to 0.951 | 0.294 to 0.295 | 0.088 | 0.84 to 0.85 |

### Selection step

With matched pixels at balance, a selection leaves 4.4 uV on col_out at most, at 1 ms and one row time after the change alike. The jump is common to pix and ref, so the hand calculation gives zero for a matched pixel.

The table is from `python3 study/row_change/run.py figures overlap` (results_overlap.txt). Ranges are over the five changes.

| Corner | Pixels | select_mv at 1 ms | select_mv at 1.2 ms |
|---|---|---|---|
| tt -40 C | floating | -0.0002 to 0.0000 | -0.0001 to 0.0001 |
| tt -40 C | integrating | -0.0011 to -0.0009 | -0.0010 to -0.0007 |
| tt 85 C | floating | -0.0002 to 0.0003 | 0.0003 to 0.0007 |
| tt 85 C | integrating | -0.0015 | -0.0004 |
| ss -40 C | floating | -0.0002 to 0.0000 | -0.0001 to 0.0001 |
| ss -40 C | integrating | -0.0004 to -0.0002 | -0.0003 to -0.0000 |
| ss 85 C | floating | -0.0003 to 0.0001 | 0.0001 to 0.0006 |
| ss 85 C | integrating | -0.0027 to -0.0026 | -0.0009 |
| ff -40 C | floating | -0.0003 to 0.0006 | -0.0002 to 0.0007 |
| ff -40 C | integrating | -0.0044 to -0.0030 | -0.0042 to -0.0028 |
| ff 85 C | floating | -0.0004 to -0.0001 | 0.0001 to 0.0003 |
| ff 85 C | integrating | -0.0013 | -0.0004 |

## Hand calculations

### Row memory

The level loop returns the col_n half of the signal through the tail, so the signal current into col_out is gm of one pair device and the output resistance is Rout = A / gm. The previous row's swing decays with Rout Cout.

memory_pct(t) = 100 exp(-t gm / (A Cout))

A is the gain at balance and gm is that of M3 in the selected core, both from caps.sp. Cout is Ccol plus the drain capacitances on col_out of M7, Ma, the core's M3c and the 31 idle M3c, which add 3 to 12 fF. The table is from `python3 study/row_change/run.py figures overlap`. tests/test_row_change.py holds the tt -40 C figure against the first floating change from the top within 30 %, with the operating point in tests/cases/row_change/caps_tt_m40.txt.

| Corner | Gain at balance (dB) | gm of M3 (uS) | Cout (pF) | Rout Cout (us) | By hand at 1 ms (%) | By hand at 1.2 ms (%) | Floating, top, at 1 ms (%) |
|---|---|---|---|---|---|---|---|
| tt -40 C | 42.76 | 41.58 | 40.009 | 132 | 0.052 | 0.011 | 0.045 to 0.048 |
| tt 85 C | 41.81 | 30.42 | 40.003 | 162 | 0.209 | 0.061 | 0.314 to 0.318 |
| ss -40 C | 42.73 | 41.57 | 40.012 | 132 | 0.051 | 0.011 | 0.037 to 0.041 |
| ss 85 C | 41.82 | 30.42 | 40.004 | 162 | 0.210 | 0.061 | 0.284 to 0.303 |
| ff -40 C | 42.77 | 41.59 | 40.007 | 132 | 0.052 | 0.012 | 0.056 to 0.074 |
| ff 85 C | 41.81 | 30.42 | 40.003 | 162 | 0.208 | 0.061 | 0.354 to 0.380 |

At -40 C the measured remainder is 0.73 to 1.42 times the hand figure, and at 85 C 1.35 to 1.83 times. The exponent makes 1 ms a sensitive reading, since 10 % in Rout Cout moves the figure at 1 ms by a factor of about two. The swing above balance is larger at 85 C, where col_n is lower, and the differential conductance that sets Rout is nonlinear over it. We expect this to slow the first part of the settling, but have not shown it.

### Selection step

A selection moves the same channel charge onto pix and ref. With Cpix = Cint + Cgg(M3) and Cref = Cint_r + Cgg(M4), pix - ref = Jpix (1 - Cpix / Cref), where Jpix is the jump of pix, and col_out falls as pix rises.

select_mv = -A Jpix (Cref - Cpix) / Cref

For matched pixels this is zero, which the runs confirm within 4.4 uV. To hold the formula against a figure that a factor of 2 or a sign would change, `python3 study/row_change/run.py imbalance` repeats the floating make-before-break run with 80 fF, 1 % of Cint, added to every ref (results_imbalance.txt). Cpix is from caps.sp. At -40 C the formula is 1 to 5 % high, and tests/test_row_change.py holds the five tt -40 C changes within 15 %. At 85 C it is 8 to 23 % high. The jump there is 56 to 64 mV, and the formula takes Cgg and the gain at balance, not at the raised level.

| Corner | pix jump (mV) | pix - ref (mV) | select_mv at 1 ms | By hand (mV) |
|---|---|---|---|---|
| tt -40 C | 49.04 to 50.25 | 0.171 to 0.178 | -24.64 to -24.63 | -25.69 to -25.07 |
| tt 85 C | 57.88 to 63.93 | 0.188 to 0.220 | -25.16 to -25.11 | -30.73 to -27.83 |
| ss -40 C | 49.94 to 50.88 | 0.174 to 0.180 | -24.85 to -24.83 | -25.90 to -25.42 |
| ss 85 C | 59.35 to 64.50 | 0.192 to 0.221 | -25.23 to -25.18 | -30.98 to -28.51 |
| ff -40 C | 48.15 to 49.71 | 0.168 to 0.177 | -24.44 to -24.43 | -25.49 to -24.70 |
| ff 85 C | 56.36 to 63.36 | 0.184 to 0.219 | -25.09 to -25.04 | -30.48 to -27.11 |

## Rows with a gap

With a 1 us gap no pair conducts, the level loop drives Mt into triode and the tail falls to 5 to 33 mV. The keepers hold the idle islands through gigaohms, so the islands do not follow in that time, and the gap changes the next pixel's jump by 4.2 mV at most. The gain after the change is the same. What the gap costs is a selection step of up to 0.11 mV instead of 4.4 uV, and a lasting remainder of the previous row of up to 1.2 mV at ff -40 C, where one change still leaves more than 1 mV when the next row begins. With the overlap the tail never leaves its operating level, and a row selection and the previous row each leave under 0.1 mV on col_out by the next change.

The plan puts the 70 to 83 mV jump of its planning runs down to the gap. In this core the jump comes from the selected pair leaving triode, it is there with make-before-break rows as well, and the gap adds 4.2 mV to it at most. It is common to pix and ref, which is what keeps the gain.

The comparison is from `python3 study/row_change/run.py compare --row-time 1.2e-3` (results_compare.txt).

| Figure, all corners and both pixel states | Make-before-break | Gap |
|---|---|---|
| Least tail level during a change (V) | 0.2158 | 0.0048 |
| pix jump (mV) | 41.35 to 64.63 | 42.37 to 64.68 |
| pix jump against make-before-break (mV) | 0 | -0.02 to 4.16 |
| Difference of the pix and ref jumps (uV) | -0.51 to -0.03 | -0.25 to 0.13 |
| Least gain after a change (dB) | 41.47 | 41.47 |
| select_mv at 1 ms | -0.0044 to 0.0006 | -0.0019 to 0.1091 |
| memory_pct at 1.2 ms | -0.007 to 0.209 | -0.377 to 0.207 |
| Remainder on col_out at 1.2 ms (mV) | -0.32 to 0.77 | -0.60 to 1.11 |
| Remainder before the next change (mV) | -0.08 to 0.08 | -0.62 to 1.23 |
| Time for the previous row to leave under 1 mV (ms) | 0.61 to 1.16 | 0.60 to 1.16, not within 1 mV by 2 ms once |

The tables below are from `python3 study/row_change/run.py figures gap --row-time 1.2e-3` (results_gap.txt), read at the row time found with make-before-break rows. The gap was run at all six corners.

| Corner | Pixels | pix jump (mV) | ref jump (mV) | Difference (uV) | Gain after (dB) | Least tail level (V) |
|---|---|---|---|---|---|---|
| tt -40 C | floating | 50.35 to 50.74 | 50.35 to 50.74 | -0.15 to 0.07 | 42.74 | 0.007 |
| tt -40 C | integrating | 50.32 to 50.75 | 50.32 to 50.75 | -0.15 to 0.07 | 42.74 | 0.007 |
| tt 85 C | floating | 60.80 to 64.12 | 60.80 to 64.12 | 0.03 to 0.08 | 41.48 | 0.026 |
| tt 85 C | integrating | 56.13 to 58.52 | 56.13 to 58.52 | 0.09 to 0.13 | 41.55 | 0.026 |
| ss -40 C | floating | 50.97 to 51.03 | 50.97 to 51.03 | -0.12 to 0.01 | 42.71 | 0.005 |
| ss -40 C | integrating | 50.97 to 51.02 | 50.97 to 51.02 | -0.12 to 0.02 | 42.71 | 0.005 |
| ss 85 C | floating | 61.62 to 64.68 | 61.62 to 64.68 | -0.22 to 0.09 | 41.47 | 0.020 |
| ss 85 C | integrating | 61.72 to 63.10 | 61.72 to 63.10 | 0.11 to 0.13 | 41.49 | 0.020 |
| ff -40 C | floating | 49.87 to 50.61 | 49.87 to 50.61 | -0.24 to -0.17 | 42.76 | 0.011 |
| ff -40 C | integrating | 49.72 to 50.64 | 49.72 to 50.64 | -0.25 to -0.17 | 42.76 | 0.011 |
| ff 85 C | floating | 59.93 to 63.58 | 59.93 to 63.58 | 0.03 to 0.09 | 41.50 | 0.033 |
| ff 85 C | integrating | 42.37 to 45.52 | 42.37 to 45.52 | 0.08 to 0.13 | 41.67 | 0.033 |

| Corner | Pixels | Previous row | col_out before (V) | memory_pct at 1 ms | memory_pct at 1.2 ms | Settled to 1 mV (ms) |
|---|---|---|---|---|---|---|
| tt -40 C | floating | top | 1.449 to 1.450 | -0.019 to 0.065 | -0.069 to 0.015 | 0.66 to 0.67 |
| tt -40 C | floating | bottom | 0.958 to 0.962 | 0.121 to 0.203 | -0.040 to 0.044 | 0.93 to 0.96 |
| tt -40 C | integrating | top | 1.445 to 1.450 | -0.014 to 0.071 | -0.064 to 0.020 | 0.65 to 0.67 |
| tt -40 C | integrating | bottom | 0.950 to 0.986 | 0.105 to 0.223 | -0.036 to 0.054 | 0.91 to 0.98 |
| tt 85 C | floating | top | 1.414 to 1.439 | 0.293 to 0.313 | 0.069 to 0.070 | 0.98 to 1.00 |
| tt 85 C | floating | bottom | 0.946 to 0.962 | 0.174 to 0.191 | 0.033 to 0.044 | 0.81 to 0.84 |
| tt 85 C | integrating | top | 1.440 to 1.450 | 0.589 to 0.612 | 0.178 to 0.185 | 1.11 to 1.12 |
| tt 85 C | integrating | bottom | 0.950 to 0.953 | 0.332 to 0.336 | 0.100 to 0.101 | 0.90 to 0.91 |
| ss -40 C | floating | top | 1.449 to 1.450 | -0.006 to 0.020 | -0.050 to -0.024 | 0.61 |
| ss -40 C | floating | bottom | 0.966 | 0.165 to 0.214 | -0.013 to 0.036 | 0.96 to 0.98 |
| ss -40 C | integrating | top | 1.449 to 1.450 | -0.006 to 0.040 | -0.049 to -0.003 | 0.60 to 0.61 |
| ss -40 C | integrating | bottom | 0.950 to 0.976 | 0.157 to 0.238 | -0.013 to 0.046 | 0.95 to 1.00 |
| ss 85 C | floating | top | 1.417 to 1.442 | 0.260 | 0.043 to 0.060 | 0.95 to 0.96 |
| ss 85 C | floating | bottom | 0.951 to 0.973 | 0.194 to 0.217 | 0.042 to 0.055 | 0.85 to 0.88 |
| ss 85 C | integrating | top | 1.450 to 1.451 | 0.594 to 0.597 | 0.197 to 0.198 | 1.10 to 1.11 |
| ss 85 C | integrating | bottom | 0.944 to 0.950 | 0.442 to 0.452 | 0.148 to 0.151 | 0.98 to 0.99 |
| ff -40 C | floating | top | 1.448 to 1.449 | -0.319 to -0.036 | -0.377 to -0.094 | 0.66 to 0.70 |
| ff -40 C | floating | bottom | 0.950 to 0.957 | -0.195 to 0.071 | -0.333 to -0.073 | 0.90, not within 1 mV by 2 ms once |
| ff -40 C | integrating | top | 1.436 to 1.450 | -0.244 to 0.001 | -0.297 to -0.053 | 0.67 to 0.69 |
| ff -40 C | integrating | bottom | 0.950 to 1.006 | -0.124 to 0.080 | -0.262 to -0.031 | 0.85 to 0.86 |
| ff 85 C | floating | top | 1.411 to 1.437 | 0.328 to 0.362 | 0.077 to 0.089 | 1.01 to 1.04 |
| ff 85 C | floating | bottom | 0.946 to 0.956 | 0.158 to 0.172 | 0.028 to 0.039 | 0.77 to 0.79 |
| ff 85 C | integrating | top | 1.435 to 1.450 | 0.655 to 0.693 | 0.196 to 0.207 | 1.14 to 1.16 |
| ff 85 C | integrating | bottom | 0.950 to 0.951 | 0.291 to 0.292 | 0.086 to 0.087 | 0.84 |

| Corner | Pixels | select_mv at 1 ms | select_mv at 1.2 ms |
|---|---|---|---|
| tt -40 C | floating | -0.0016 to 0.0297 | -0.0017 to 0.0296 |
| tt -40 C | integrating | -0.0019 to 0.0283 | -0.0020 to 0.0281 |
| tt 85 C | floating | 0.0049 to 0.0066 | 0.0047 to 0.0063 |
| tt 85 C | integrating | 0.0002 | 0.0001 |
| ss -40 C | floating | 0.0061 to 0.0227 | 0.0059 to 0.0226 |
| ss -40 C | integrating | 0.0043 to 0.0225 | 0.0041 to 0.0224 |
| ss 85 C | floating | 0.0004 to 0.0415 | 0.0002 to 0.0412 |
| ss 85 C | integrating | -0.0008 to -0.0006 | -0.0003 to -0.0002 |
| ff -40 C | floating | 0.0382 to 0.1091 | 0.0381 to 0.1091 |
| ff -40 C | integrating | 0.0295 to 0.0966 | 0.0287 to 0.0946 |
| ff 85 C | floating | 0.0045 to 0.0063 | 0.0043 to 0.0060 |
| ff 85 C | integrating | 0.0003 to 0.0004 | 0.0001 |

## Limits of the study

- The runs are at schematic level, with matched devices, no dark current and no extraction. Ccol is an ideal 40 pF, as in the other benches, not the plan's MOS capacitor near 130 pF. The row time scales with Ccol, to about 3.9 ms at 130 pF.
- The gain after a change holds pix and ref on ideal sources at the shifted levels, as benches/dcgain.sp does. It is not the gain of a floating or integrating pixel, which the gate capacitance and the cascode's coupling change.
- Signal rows land near the window edge, not on it. The floating tops at 85 C reach 1.41 to 1.44 V, and the integrating bottoms after rows 2 and 4 at ff -40 C reach 1.00 V. memory_pct is taken over the swing reached.
- The jump is read 10 us after the change. The switching transient has settled by then, but an integrating pixel at 85 C has started to relax toward vant.

## Files

| File | Use |
|---|---|
| run.py | Runner. `simulate overlap` and `simulate gap` run every deck at the corners given, all six by default, three ngspice runs at a time, each with one thread and its own folder under runs/. `figures`, `compare`, `imbalance`, `caps` and `deck` print the tables and figures |
| column.py | The 32 rows, their front ends, detector sources and row lines, and the two pixel states |
| column.sp | Matched column, for cases 1 and 3 and as the base of case 2 |
| memory.sp | Column with signal rows, for case 2 |
| gain.sp | Gain at the operating points after the changes |
| caps.sp | Operating point at balance, for the hand calculations and the integrate time constant |
| rch.sp | Channel resistance of M1 |
| front_end.spice | M1, M1r, Cint and Cint_r |
| results_*.txt | Output of the commands named on their first lines |
