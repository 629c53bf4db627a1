Changes to the plan
===================

This note lists where the design departs from the plan, by the plan's section, and why. The plan is the TAIRO architecture note. Each change rests on schematic simulations of the readout core. The decks and their figures are in study/cases (the second review's cases, REPORT.md there) and study/tail_loop (the level loop, results files there). The changed plan was reviewed before design work, and the findings stand in the design review note.

The plan has since taken the level loop on the tail. It answered the row memory and the shared reference line by a blind reference in every pixel and a differential cascode on the row line, which the readout core now carries (the readout core note). The last two sections below are kept as the record of how those two cases stood before that change.

Column load and level loop
--------------------------

*Plan, Signal path and Operating point.* The plan biases M6 and M7 from col_n through the nfet follower M8, so that col_n = vdd - Vsg(M6) + Vgs(M8).

We found two faults in this load.

- The loop col_n, M8, M6 gates, col_n has a loop gain near the readout gain and two low poles, one at col_n and one at the M6/M7 gates driven by M8's 0.3 uA. Opened at the M8 gate it has a negative phase margin at every corner. With the plan's first sizes the core oscillates near 1.4 MHz at 27 C and at every cold corner after a 100 nA kick on col_n (study/cases). The DC gain bench cannot show this. A Miller capacitor from col_n to the M6/M7 gates restores 57 to 67 degrees with 5 to 10 pF, but leaves the supply path below.
- col_n follows vdd, so col_out at balance follows vdd too. The core gives under 4 dB of rejection at 1 kHz with 40 pF on col_out, against the 40 dB of the psrr row. No device size closes this gap.

The design therefore moves the level loop from the load to the tail.

- M6 and M7 (40/20 each) are pfet current sources that mirror a pfet diode Mp (8/20). Mp is fed by a 0.3 uA sink Mq from the column mirror, so each load carries about 1.4 uA. Their gates follow vdd, so their currents do not.
- M8 (80/2) is an nfet follower from col_n to the gate of the tail nfet Mt (10/8), biased by a 0.3 uA sink Ms from the column mirror. The loop sets the tail to the sum of the load currents and holds col_n at Vgs(M8) + Vgs(Mt), a level referred to vss.
- A MOS capacitor of 240/10 (about 20 pF, nfet_01v8 with its gate on col_n and source, drain and body on vss) is the loop's dominant pole.
- The column mirror's diode takes ibias_col (1.5 uA) and feeds Mq and Ms only. The column current is Mp's and M8's 0.3 uA each plus the tail.

The differential gain is unchanged, because the loop returns the col_n half of the signal to col_out through the tail as the mirror did. At balance col_out still equals col_n by symmetry, so the offset definition and the gain bench stand. The schematic runs of study/tail_loop give these figures at seven corners. results.txt holds the tail loop and results_plan_load.txt the plan's load as first drawn, with the load at 40/20 and M8 at 40/2. Both netlists write each device as fingers with m, as drawn.

.. list-table::
   :header-rows: 1

   * - Figure
     - Tail loop
     - Plan's load
   * - Readout gain
     - 45.1 to 45.3 dB
     - 45.1 to 45.3 dB
   * - Level loop gain, opened at the M8 gate
     - 49.6 to 50.1 dB
     - 48.5 to 49.3 dB
   * - Phase margin of the level loop
     - 74.5 to 74.8 deg
     - -20.0 to -15.4 deg
   * - col_out/vdd at 1 kHz, 40 pF on col_out
     - 50.2 to 54.0 dB down
     - 1.8 to 3.4 dB down
   * - col_n
     - 1.08 V (ff 85 C) to 1.36 V (ss -40 C)
     - 1.15 to 1.23 V
   * - Column current
     - 3.32 to 3.47 uA
     - 3.17 to 3.26 uA

The cost is the temperature coefficient of col_n. Two nfet Vgs add where the plan's pfet and nfet Vgs cancelled, so col_n spreads by 0.27 V against the plan's 1.10 to 1.30 V. Mt runs near strong inversion and M8 is wide to centre the level at 1.21 V at tt 27 C. At ss -40 C only 0.14 V is left above balance before the buffer's planned 1.50 V ceiling, and the supply rejection holds only near balance. The sizing study is to confirm the output range against the buffer's follower range per corner.

With no row selected the tail has no current path but the keepers, and the loop drives Mt into triode. The row lines therefore change make-before-break, so that one row always conducts.

Row memory through M3
---------------------

*Plan, Signal path and Column timing.* M3's drain is col_out, so its gate-drain capacitance couples col_out back onto the integrating pix. With the 400/8 pair, A times the coupling is near 0.8, and a row read after one at 1.45 V keeps 43 to 45 % of that swing at every corner.

Column-shared nfet cascodes cut the coupling by 67 to 174 times, but at 1.8 V they set the gain by M7 alone (52.5 to 54.4 dB), need a cascode gate above vdd at ss -40 C to keep unselected pairs out of triode, and triple the row settling time. We do not add them.

The coupling is capacitive, so a floating pixel keeps col_out as it was when it was released from the dump state. Pixels released only while the column sits at balance keep 0.05 to 0.38 % of the previous row. The review showed that this rule holds only while pix truly floats. With an integrate-state channel resistance Rch between about 10 MOhm and 1 GOhm, pix forgets the release value within a row and the memory returns, up to 19 % at 100 MOhm. The rule therefore waits on the integrate-state Rch, which the integrate bench is to fix. The case stays open.

The same run shows the gain in the integrate state at 34.9 to 35.4 dB, against 44 dB with pix on a source. The Miller feedback and the pair's gate capacitance (4.6 pF unselected, 12.4 pF selected) account for the 9 dB. The readout_gain row keeps the plan's definition, and the integrate bench is to report the integrate-state gain.

Shared reference line
---------------------

*Plan, Signal path (blind reference).* ref carries the M4 gate of every row. In a 32-row column ref holds 164 pF against 12.7 pF on pix. When a row is selected, the channel charge of its pair moves pix 63 to 83 mV and ref only 2.5 to 3.4 mV, which drives col_out to the rail at every corner. The integrate time constants of pix and ref differ 12.9 times.

We proposed two switches on M4's gate, on ref in the selected row and on vant_ref in every other row. The review broke this proposal.

- At every row change the departing gate carries its channel charge away and the arriving gate brings only its unselected charge, so the step builds up on ref. From the second change on, pix - ref settles near 21 to 29 mV and col_out sits at the rail.
- If the gate lines are the inverse of the row lines, a make-before-break overlap puts both gates on ref and drives col_out to the rail.
- A minimum switch in series with M4's gate adds 76 to 192 uVrms of noise in the dump state.

A sequence that parks the old gate, resets ref to vant_ref through a column switch and then makes the new row kept pix - ref within 0.05 mV in the review's model, at the cost of Cint_r's kT/C on ref at each row. It too depends on the integrate-state Rch. The pixel and blind reference cells are not built, so the switched gate is not adopted. The case stays open with these rules for the pixel.

- The selection step must be common to pix and ref after any number of row changes, not only the first.
- The gate lines are sequenced apart from the row lines.
- A gate switch is wide enough to add under 30 uVrms (4 um in the review's model).

Ports
-----

The core has two ports more than the plan's first core. vkeep is the gate of the keepers, and tail lets a bench hang the column's idle rows on the tail node. Since the core holds a pixel cell it also has the pixel's vant, vant_ref, rst and rst_ref, which are ports of the plan's slice.

Shield of the pixel
-------------------

The plan's cell table puts M1r and Cint_r under a metal4/metal5 shield. A shield over the reference alone adds the capacitance from metal5 to ref's metal4 on ref only, about 260 fF against 74 pF on each node, and a row selection would then leave 9 mV or more on col_out (Design review, finding 13). The pixel's metal5 shield on vss therefore covers both arrays and M1r, and M1 alone stays open for the antenna, as the original shields its integrating capacitors and blind reference together (the plan, section Signal path). It does not cover M3c and M4c.

Faults of the primitives
------------------------

The plan puts every fault in signoff/column.toml. The three that guard the primitives, cut spacing, a removed guard ring and a removed dummy, are in signoff/primitives.toml instead, beside the cells they damage. The cut spacing fault lands in the pair primitive, which the column configuration does not list, so its drc item exists only there. The two layout rule check faults judge every GDS that the build writes, wherever they are listed.
