Changes to the plan
===================

This note lists where the design departs from the plan, by the plan's section, and why. The plan is the TAIRO architecture note. Each change rests on simulations of the readout core at schematic level, whose decks and figures are in study/cases (REPORT.md there quotes every figure and names the deck that made it).

Column load and level loop
--------------------------

*Plan, Signal path and Operating point.* The plan biases M6 and M7 from col_n through the nfet follower M8, so that col_n = vdd - Vsg(M6) + Vgs(M8).

We found two faults in this load.

- The loop col_n, M8, M6 gates, col_n has a loop gain near the readout gain and two low poles, one at col_n and one at the M6/M7 gates driven by M8's 0.3 uA. Opened at the M8 gate it has a negative phase margin at every corner, and with the plan's first sizes the core oscillates near 1.4 MHz at 27 C and at every cold corner after a 100 nA kick on col_n (study/cases). The DC gain bench cannot show this. A Miller capacitor from col_n to the M6/M7 gates restores 57 to 67 degrees with 5 to 10 pF, but leaves the supply path below.
- col_n follows vdd, so col_out at balance follows vdd too. The core gives under 4 dB of rejection at 1 kHz with 40 pF on col_out, against the 40 dB of the psrr row. No device size closes this gap.

The design therefore moves the level loop from the load to the tail.

- M6 and M7 (40/20 each) are pfet current sources that mirror a pfet diode Mp (6/20). Mp is fed by a 0.3 uA sink Mq from the column mirror, so each load carries about 1.5 uA. Their gates follow vdd, so their currents do not.
- M8 (80/2) is an nfet follower from col_n to the gate of the tail nfet Mt (10/8), biased by a 0.3 uA sink Ms from the column mirror. The loop sets the tail to the sum of the load currents and holds col_n at Vgs(M8) + Vgs(Mt), a level referred to vss.
- A MOS capacitor of 240/10 (about 20 pF, nfet_01v8 with its gate on col_n and source, drain and body on vss) is the loop's dominant pole.
- The column mirror's diode takes ibias_col (1.5 uA) and feeds Mq and Ms only. The column current is Mp's and M8's 0.3 uA each plus the tail.

The differential gain is unchanged, because the loop returns the col_n half of the signal to col_out through the tail as the mirror did. At balance col_out still equals col_n by symmetry, so the offset definition and the gain bench stand. The schematic runs of study/tail_loop give these figures at seven corners (results.txt for the tail loop, results_plan_load.txt for the plan's load as first drawn, with the load at 40/20 and M8 at 40/2).

.. list-table::
   :header-rows: 1

   * - Figure
     - Tail loop
     - Plan's load
   * - Readout gain
     - 45.2 to 45.4 dB
     - 45.1 to 45.3 dB
   * - Level loop gain, opened at the M8 gate
     - 49.7 to 50.1 dB
     - 48.5 to 49.3 dB
   * - Phase margin of the level loop
     - 74.2 to 74.6 deg
     - -16.9 to -12.3 deg
   * - col_out/vdd at 1 kHz, 40 pF on col_out
     - 48.7 to 51.8 dB down
     - 1.8 to 3.4 dB down
   * - col_n
     - 1.10 V (ff 85 C) to 1.35 V (ss -40 C)
     - 1.15 to 1.23 V
   * - Column current
     - 3.28 to 3.94 uA
     - 3.17 to 3.26 uA

The cost is the temperature coefficient of col_n. Two nfet Vgs add where the plan's pfet and nfet Vgs cancelled, so col_n spreads by 0.26 V against the plan's 1.10 to 1.30 V. Mt runs near strong inversion and M8 is wide to centre the level at 1.22 V at tt 27 C. The sizing study is to confirm the output range against the buffer's follower range per corner.

With no row selected the tail has no current path, and the loop drives Mt into triode. Rows must change make before break.

Row memory through M3
---------------------

*Plan, Signal path and Column timing.* M3's drain is col_out, so its gate-drain capacitance couples col_out back onto the integrating pix. With the 400/8 pair, A times the coupling is near 0.8, and a row read after one at 1.45 V keeps 43 to 45 % of that swing at every corner.

Column-shared nfet cascodes cut the coupling by 67 to 174 times, but at 1.8 V they set the gain by M7 alone (52.5 to 54.4 dB), need a cascode gate above vdd at ss -40 C to keep unselected pairs out of triode, and triple the row settling time. We do not add them.

The coupling is capacitive, so a pixel keeps col_out as it was when the pixel was released from the dump state. The rule is therefore one of timing: pixels are released from the dump state only while the column sits at balance, that is while the selected pixel is dumped. The previous row then leaves 0.05 to 0.38 %. The integrate bench and the tile scan are to hold this rule, with a row read after a row at the top of the range.

The same run shows the gain in the integrate state at 34.9 to 35.4 dB, against 44 dB with pix on a source. The Miller feedback and the pair's gate capacitance (4.6 pF unselected, 12.4 pF selected) account for the 9 dB. The readout_gain row keeps the plan's definition, and the integrate bench is to report the integrate-state gain.

Shared reference line
---------------------

*Plan, Signal path (blind reference).* ref carries the M4 gate of every row. In a 32-row column ref holds 164 pF against 12.7 pF on pix. When a row is selected, the channel charge of its pair moves pix 63 to 83 mV and ref only 2.5 to 3.4 mV, which drives col_out to the rail at every corner. The integrate time constants of pix and ref differ 12.9 times.

The pixel therefore gets two switches on M4's gate. In the selected row M4's gate is on ref, and in every other row it is on vant_ref. This costs two minimum nfets per pixel and a complementary row line, and no current. In the schematic study the selection steps of pix and ref then agree within 0.3 mV and the error falls to 2 to 7 mV. The time constants differ 1.48 times.

The switched gate brings its own limits, which the pixel and blind reference cells must carry.

- The selected row's gate on ref (12.4 pF) and the unselected gate on pix (4.6 pF) differ, so an equal dark current leaves 14 to 20 mV at col_out after 1 ms at 10 pA. Cint_r is to be sized so that the totals match.
- At each row change ref keeps 8/12.6 of its deviation from vant_ref, so the blind reference holds a dark level over the last two or three rows only.
- Opening the vant_ref switch samples about 11 uVrms onto ref.

The pixel's 80 um pitch rows do not change.

Ports
-----

The core's ports are unchanged. The slice will carry a complementary row line for each row (row0_b, row1_b) for the switched M4 gate.
