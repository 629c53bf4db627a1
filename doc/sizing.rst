Sizing study
============

The sizing study sets the readout core's pair, load, load diode, column mirror unit, cascodes, bias and column capacitor from a model of the kit's devices at every corner, and writes design/sizes.toml. It is Python in the package (tairo/kit_model.py, tairo/sizing.py and tairo/column_noise.py), and its operating point and noise are checked against ngspice by tairo/crosscheck.py. ``make sizing`` runs it and installs the sizes, ``make study`` runs it into build/sizing only, and signoff's [[rebuilt]] holds the committed sizes equal to a fresh study. Every figure below is from ``make study JOBS=3`` (build/sizing/report.txt) at commit 9bb6020, whose sizes are the committed ones, or from the cross-check of that run as the section Cross-check describes, unless a paragraph names another run.

Design
------

The study keeps the circuit of the readout core note (Readout core) and the devices that earlier work settled (keeper, M5, tail, M8, the gain-setting diodes, the sink stack of 16 mirror fingers, vcas and vkeep). The compensation capacitor Mc on col_n is set by the level bench, not by the model. With the pair of 15,200 um2 a device the tail's pole fell, and 8 fingers of 30/10 rang by 41 % after a kick, 16 by 10.5 % and 24 by 1.7 to 1.8 % (``signoff sim signoff/column.toml level --schematic`` at tt_m40, ss_m40 and ff_85), so Mc has 24 fingers. At the sizes below the loop rings by 1.92 to 2.00 % at those corners, at schematic level (The core at these sizes).

.. list-table::
   :header-rows: 1

   * - Part
     - Size
     - Set by
   * - Pair M3, M4
     - 8 fingers of 130/16 a side, 16,640 um2 a device
     - The least pair area that meets the noise target at every corner
   * - Cascodes M3c, M4c
     - 20/2
     - Their flicker, against the cascodes' budget
   * - Load M6, M7
     - 2 strings a side, each of 4 fingers of 20/20 in series, 3,200 um2 a side
     - The load's noise, against its budget
   * - Load diode Mp
     - One string of 4 fingers of 12.1/20
     - Gain, through the ratio of the tail to the sink
   * - Column mirror unit (Mb, Mq, Ms, the dummies and the 16 fingers of Mg)
     - 4/16
     - The noise of the mirror and the sink, against their budget
   * - ibias_col
     - 2.6 uA
     - Column current 10 % under its limit
   * - Ccol
     - 13 fingers of 50/20, an nfet MOS capacitor on col_out, 99 to 102 pF
     - The frame rate

The noise target at col_out is 165 uVrms at every corner in the model. That is the 170 uVrms of the own row column_noise less 5 uVrms held for extraction. The study sizes the column's devices against the plan's noise budget at 85 C (TAIRO architecture, Noise), in which the pair takes about 150 uVrms, all column devices together 60 and the cascodes 15, which leaves 50 for the buffer and the mux inside the 200 of the noise row. We split the column's 60 as 50 for the load and 20 for the mirror with the sink, which leaves about 24 for the gain-setting diodes and the tail, devices that the study does not size. A part is taken at the noisiest corner.

The study works in this order.

#. Each candidate is trimmed for the gain and the column current. The widest load diode whose least gain over the six corners stays at 41.2 dB or more is taken, which is the plan's 41 dB target with 0.2 dB held for the model's error. For each diode width the bias is the largest ibias_col on a 0.05 uA grid that keeps the column current at 4.5 uA or less at every corner. Less gain is less noise, about 12 uVrms per dB near 41 dB.
#. Ccol takes the most fingers that keep 15 frames per second for a 32 x 32 array at every corner, since more Ccol only lowers the white noise.
#. The load comes first, with the quietest mirror unit and cascodes of the search. Its strings are 1 to 4 fingers of L = 20 um and 20 to 80 um of width, 20 candidates. The least area whose load part is within 50 uVrms is taken, or else the quietest.
#. The mirror unit is 2/4, 4/8, 8/8, 4/16 or 8/16, and the least area within 20 uVrms is taken.
#. The cascodes are 10/1 or 20/2, and the least area within 15 uVrms is taken.
#. The pair is 8 fingers of 80 to 140 um width and L of 16 or 20 um, 14 candidates. The least pair area whose total stays at 165 uVrms or less at every corner, with an offset sigma of 0.45 mV or less, is taken.

Every candidate must also keep the load's IC at 10 or less at every corner, where the model's tables end, keep the load saturated with col_out at the top of its window (1.45 V), and keep Mq saturated. The study takes about 15 s of search on three cores after the model's extraction. The report lists every candidate of each step.

.. list-table:: What each step chose, in uVrms at the noisiest corner
   :header-rows: 1

   * - Step
     - Candidates
     - Chosen
     - Part
     - Budget
   * - Load
     - 20
     - 2 strings of 4 x 20/20 a side
     - 61.6
     - 50, not met
   * - Mirror unit
     - 5
     - 4/16
     - 18.4
     - 20
   * - Cascodes
     - 2
     - 20/2
     - 10.8
     - 15
   * - Pair
     - 14
     - 130/16
     - 164.6 in all
     - 165 in all

The load misses its share. With three or four fingers in series a wider load is noisier, because its channel noise falls with gm/Id and a wider device runs at less IC, so the quietest load is the longest and narrowest one that the model's tables hold. Four fingers of 20 um width reach IC 9.3 to 9.5 at -40 C. With one finger the flicker leads and a wider load is quieter. The load of strings of one finger, as drawn before, gave 106 to 130 uVrms, two fingers 86 to 88 and three 70 to 78. Strings longer than four fingers were not searched, because the pfet row grows by a finger pitch for each of them and the model's tables end at IC 10. The mirror unit of 4/16 has the area of 8/8 and is quieter, and the 2/4 unit of before gave 49.8 uVrms. The cascodes of 10/1 gave 27.9 uVrms.

The study moved the pair, kept the gain target and let Ccol follow the frame rate.

- The pair grew from 95/20 to 130/16, 9 % more area a device, because the column's devices miss their 60 uVrms (68 in the model and 64 in the .noise at 85 C) and the pair is then the only searched part left that lowers the total at the same frame rate. Of the pairs of L = 20 um, 110/20 meets the target with 6 % more area than 130/16.
- The gain target stays at 41.2 dB in the model. It is the plan's target with the model's margin, and the gain row holds 40 dB after extraction.
- Ccol has 13 fingers, one fewer than before. The mirror's branches carry more of the column current at 2.6 uA of ibias_col, which leaves less for the tail, so Rout rose and 14 fingers would give 14.5 frames per second at 85 C.

Model
-----

tairo/kit_model.py extracts, for nfet_01v8 and pfet_01v8 at each corner, the parameters below from three ngspice runs (a gate sweep, a bias run and a mismatch run) in build/sizing/model. Each corner takes about 50 s on one core. The room-temperature point tt 27 C is extracted as well, for the noise comparison. A geometry that the kit model does not hold at a device's L is scaled from the extracted one of the same L nearest in width, as the mirror unit of 4/16 is from 50/16.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Where it comes from
   * - vt0, slope factor n, specific current
     - EKV fit of the gate sweep at 0.9 V of drain, over IC 0.01 to 10, per finger geometry of the core
   * - Body factor
     - Shift of the gate at fixed current when the source is lifted 0.3 V
   * - gm/Id, Vgs, (gm + gmbs + gds)/gm
     - Measured at IC 0.01 to 10 in seven steps, each device at 0.6 V of drain with its gate from a diode of the same geometry. The single-n EKV fit misses the pfet's slope factor, which runs from 1.5 to 2.4, by up to 17 %, so the study uses these tables
   * - The same with the source lifted
     - The same table with the source and its diode 0.6 V above the bulk. The study takes gm/Id and gms/gm linear in the source's lift between the two, for M8, the pair, the cascodes and the gain-setting diodes. A lifted nfet's gm/Id is up to 7 % higher in weak inversion, and the diodes' gms/gm falls from about 1.28 to 1.22
   * - Early voltage
     - Id/gds at IC 0.1, 1 and 10 and at a drain-source voltage of 0.1, 0.15, 0.2, 0.3, 0.45, 0.6 and 0.9 V in magnitude. The pair sits at 0.15 to 0.17 V of Vds, where its Early voltage is 1.4 to 2.6 times lower than at 0.3 V
   * - Gate capacitances
     - Cgs, Cgd and Cgb of the saturated device from the op at each IC of the table, per um2
   * - Flicker kf, af
     - The device's own flicker part of a .noise, referred to the gate, at 1 Hz and 100 Hz, at each IC of the table
   * - Channel noise
     - The device's own thermal part of the same .noise, over 2qI, at each IC of the table. The kit gives 1.5 to 1.8 for the nfet and about 0.5 for the pfet in weak inversion, and the pfet's rises to about 0.6 at IC 1
   * - Sink stack
     - The current of 16 fingers in series on a diode's gate, over a sixteenth of the diode's, at each IC of the table for L of 4, 8 and 16 um. It is 10 to 18 % under one at IC 10 and 10 to 19 % over it at IC 0.1
   * - avt, abeta
     - 200 pairs of each of two geometries from the corner's mismatch library section, seed 130, each device a single finger
   * - Gate capacitance of the pair and Ccol
     - AC at the gate of the pair candidates, source 0.25 V above the bulk, saturated and with the drain at the source, and of the MOS capacitor

At 27 C the nfet's flicker is 0.55 uV/rtHz at 1 Hz for 1000 um2, as the plan states. The kit's gate capacitance of a pair device in weak inversion is about 4 fF/um2, twice the plan's figure, so the pair's gate is 65 to 68 pF of a selected pixel's integration capacitance.

A string of fingers on one gate is taken as one finger of their total length, with the width of one finger. The sink stack's current is the mirror's copy times the stack's share, and times the EKV share left when gs is too low for its lower fingers to saturate. A string's Early voltage is its drain finger's at the finger's own IC, times the number of fingers.

The model's gain is gm3 / (gs + go7). gs is the source conductance of one gain-setting diode at half the sink current, (gm + gmbs + gds) of Ma with its source at col_n. A step on col_out shares the sink between the two diodes and moves gs by half, and the level loop hands col_n's half to col_out through the tail, so the two halves add. go7 is M7's output conductance at its own Vds. The test suite compares the gain, the offset, kT/C and the noise with hand calculations (tests/test_sizing.py).

Noise model
~~~~~~~~~~~

The noise model (tairo/column_noise.py) is a small-signal nodal analysis of the core at the model's operating point. Each device is its gm, gmbs and gds, from the tables at its IC, Vds and source lift, with Cgs, Cgd and Cgb. M5 and the sink stack, which sit in triode, take the slopes of the EKV current. Ccol sits on col_out and Mc on col_n, each at its own level, and pix and ref each carry the bench's 3 kOhm from vant with 8 pF to vss. Each device's channel noise (the kit's multiple of 2qI) and flicker (gm^2 kf / area / f^af) are current sources from drain to source, and each stand-in's is 4kT/R. One solve of the transposed network per frequency gives the transfer from every node to col_out, at 20 points a decade from 1 Hz to 100 kHz, and each density is integrated as a power law between points, as ngspice integrates its .noise.

The network holds what the earlier model left out. col_out follows col_n in common mode, so whatever moves col_n reaches col_out below the level loop's bandwidth. That is the Vgs noise of M8 and Mt, the mirror fingers' flicker through Mp into both loads, and Ms through M8. Above the loop's bandwidth the tail's noise current splits into col_out's high common-mode impedance. The cascodes' flicker reaches col_out through the pair's gds, which is high at the pair's low Vds.

Sizing per corner
-----------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain
     - Column current
     - Tail
     - Sink
     - gm/Id of M3
     - IC of M3
     - IC of M7
     - col_n
   * - tt_m40
     - 41.61 dB
     - 4.431 uA
     - 3.359 uA
     - 30.39 nA
     - 30.67 /V
     - 0.034
     - 9.39
     - 1.370 V
   * - tt_85
     - 41.24 dB
     - 4.472 uA
     - 3.399 uA
     - 28.86 nA
     - 21.32 /V
     - 0.027
     - 7.67
     - 1.167 V
   * - ss_m40
     - 41.53 dB
     - 4.423 uA
     - 3.353 uA
     - 30.37 nA
     - 30.64 /V
     - 0.035
     - 9.45
     - 1.404 V
   * - ss_85
     - 41.21 dB
     - 4.466 uA
     - 3.394 uA
     - 28.88 nA
     - 21.29 /V
     - 0.027
     - 7.72
     - 1.202 V
   * - ff_m40
     - 41.67 dB
     - 4.439 uA
     - 3.366 uA
     - 30.40 nA
     - 30.70 /V
     - 0.034
     - 9.34
     - 1.336 V
   * - ff_85
     - 41.28 dB
     - 4.478 uA
     - 3.404 uA
     - 28.78 nA
     - 21.35 /V
     - 0.027
     - 7.69
     - 1.133 V

The pair runs in weak inversion and the load in strong inversion, near IC 10 at -40 C. The pair's common source sits 0.23 to 0.35 V above vss, at least the plan's 0.2 V at ss -40 C.

Noise
-----

The noise is taken at col_out from 1 Hz to 100 kHz, with the pixel and its blind reference in the dump state. M1 and M1r are taken as 3 kOhm each, the plan's bound at ss -40 C, since the pixel is not drawn yet. Each cell below is the model's part and the .noise's part of the schematic core at the same corner, in uVrms, from the cross-check of the section Cross-check. A group's part is the root sum of its devices'.

.. list-table::
   :header-rows: 1

   * - Device
     - Budget at 85 C
     - tt_m40
     - tt_85
     - ss_m40
     - ss_85
     - ff_m40
     - ff_85
     - tt_27
   * - M3
     - 
     - 86.0 / 84.2
     - 102.3 / 101.3
     - 85.4 / 83.4
     - 102.1 / 101.1
     - 86.4 / 84.6
     - 102.6 / 101.6
     - 98.5 / 97.4
   * - M4
     - 
     - 86.1 / 84.4
     - 102.4 / 101.6
     - 85.5 / 83.6
     - 102.2 / 101.3
     - 86.5 / 84.8
     - 102.8 / 101.8
     - 98.6 / 97.6
   * - Pair, all
     - 150
     - 121.6 / 119.2
     - 144.8 / 143.5
     - 120.9 / 118.1
     - 144.5 / 143.1
     - 122.2 / 119.8
     - 145.2 / 143.8
     - 139.3 / 137.9
   * - M6
     - 
     - 32.8 / 29.8
     - 42.5 / 39.3
     - 32.6 / 29.4
     - 42.3 / 39.2
     - 32.9 / 30.0
     - 42.6 / 39.5
     - 39.3 / 36.2
   * - M7
     - 
     - 33.5 / 30.5
     - 43.4 / 40.2
     - 33.3 / 30.1
     - 43.3 / 40.0
     - 33.7 / 30.7
     - 43.5 / 40.3
     - 40.1 / 37.0
   * - Mp
     - 
     - 2.7 / 2.5
     - 3.6 / 3.4
     - 2.7 / 2.5
     - 3.6 / 3.4
     - 2.7 / 2.5
     - 3.6 / 3.4
     - 3.2 / 3.0
   * - Load, all
     - 50
     - 46.9 / 42.7
     - 60.8 / 56.3
     - 46.6 / 42.2
     - 60.7 / 56.1
     - 47.2 / 43.0
     - 61.0 / 56.5
     - 56.2 / 51.9
   * - M3c
     - 
     - 5.3 / 5.2
     - 9.8 / 8.4
     - 5.3 / 5.2
     - 9.9 / 8.5
     - 5.3 / 5.2
     - 9.8 / 8.4
     - 7.2 / 6.7
   * - M4c
     - 
     - 5.3 / 5.2
     - 9.8 / 8.4
     - 5.3 / 5.2
     - 9.9 / 8.5
     - 5.3 / 5.2
     - 9.8 / 8.4
     - 7.2 / 6.7
   * - Cascodes, all
     - 15
     - 7.5 / 7.4
     - 13.9 / 11.9
     - 7.5 / 7.3
     - 14.0 / 12.0
     - 7.5 / 7.4
     - 13.8 / 11.9
     - 10.2 / 9.5
   * - Mb
     - 
     - 7.4 / 7.5
     - 9.0 / 9.2
     - 7.5 / 7.5
     - 9.0 / 9.3
     - 7.4 / 7.5
     - 9.0 / 9.2
     - 8.3 / 8.4
   * - Mq
     - 
     - 11.8 / 11.7
     - 13.6 / 13.7
     - 11.9 / 11.7
     - 13.7 / 13.7
     - 11.8 / 11.6
     - 13.6 / 13.7
     - 12.8 / 12.7
   * - Ms
     - 
     - 5.8 / 6.0
     - 8.1 / 8.6
     - 5.8 / 6.0
     - 8.0 / 8.5
     - 5.8 / 6.0
     - 8.1 / 8.6
     - 7.0 / 7.3
   * - Mg
     - 
     - 0.4 / 0.3
     - 0.6 / 0.5
     - 0.4 / 0.3
     - 0.6 / 0.5
     - 0.4 / 0.3
     - 0.6 / 0.5
     - 0.5 / 0.4
   * - Mirror with sink, all
     - 20
     - 15.1 / 15.1
     - 18.2 / 18.6
     - 15.2 / 15.2
     - 18.3 / 18.6
     - 15.1 / 15.1
     - 18.2 / 18.6
     - 16.7 / 16.9
   * - Ma
     - 
     - 12.7 / 12.6
     - 13.2 / 13.5
     - 12.6 / 12.5
     - 13.2 / 13.5
     - 12.7 / 12.7
     - 13.1 / 13.5
     - 13.4 / 13.6
   * - Mn
     - 
     - 12.7 / 12.6
     - 13.2 / 13.5
     - 12.6 / 12.5
     - 13.2 / 13.5
     - 12.7 / 12.7
     - 13.1 / 13.5
     - 13.4 / 13.6
   * - Diodes, all
     - 
     - 17.9 / 17.8
     - 18.7 / 19.1
     - 17.8 / 17.7
     - 18.7 / 19.1
     - 18.0 / 17.9
     - 18.6 / 19.1
     - 19.0 / 19.3
   * - Mt
     - 
     - 10.0 / 9.6
     - 11.3 / 11.3
     - 10.0 / 9.5
     - 11.3 / 11.2
     - 10.0 / 9.6
     - 11.3 / 11.3
     - 10.7 / 10.5
   * - M8
     - 
     - 7.0 / 7.2
     - 9.0 / 9.5
     - 7.0 / 7.2
     - 9.0 / 9.5
     - 7.0 / 7.2
     - 9.1 / 9.6
     - 8.1 / 8.4
   * - M5
     - 
     - 0.0 / 0.0
     - 0.1 / 0.0
     - 0.0 / 0.0
     - 0.1 / 0.0
     - 0.0 / 0.0
     - 0.1 / 0.0
     - 0.0 / 0.0
   * - Tail with M8, all
     - 
     - 12.2 / 12.0
     - 14.5 / 14.8
     - 12.2 / 11.9
     - 14.5 / 14.7
     - 12.2 / 12.0
     - 14.5 / 14.8
     - 13.4 / 13.4
   * - Rpix
     - 
     - 23.9 / 23.5
     - 24.5 / 24.4
     - 23.7 / 23.4
     - 24.4 / 24.4
     - 24.0 / 23.7
     - 24.6 / 24.5
     - 25.0 / 24.9
   * - Rref
     - 
     - 23.9 / 23.5
     - 24.4 / 24.4
     - 23.7 / 23.4
     - 24.4 / 24.4
     - 24.0 / 23.7
     - 24.6 / 24.5
     - 25.0 / 24.9
   * - Stand-ins, all
     - 
     - 33.8 / 33.3
     - 34.6 / 34.5
     - 33.6 / 33.0
     - 34.5 / 34.4
     - 34.0 / 33.4
     - 34.7 / 34.6
     - 35.3 / 35.2
   * - Column devices, all
     - 60
     - 53.8 / 50.1
     - 67.7 / 64.0
     - 53.6 / 49.7
     - 67.7 / 63.8
     - 54.1 / 50.4
     - 67.9 / 64.2
     - 63.1 / 59.4
   * - Total
     - 165 (model)
     - 137.5 / 133.7
     - 164.1 / 161.3
     - 136.7 / 132.5
     - 163.8 / 160.9
     - 138.1 / 134.4
     - 164.6 / 161.7
     - 157.3 / 154.5

The .noise lies 1.7 to 3.1 % under the model's total at every corner. The load reads 8 to 11 % high. The model takes a string of four fingers as one finger of their total length, and that finger's channel noise reads higher than the string's in the .noise, where all but the drain finger sit in triode. The cascodes read up to 17 % high at 85 C, where the pair's drain sits 10 mV lower in the model and the pair's gds, which carries the cascodes' flicker to col_out, falls steeply with Vds near 0.15 V. The other groups agree within 4 %.

The .noise of the schematic core is 160.9 to 161.7 uVrms at the 85 C corners, 132.5 to 134.4 uVrms at -40 C and 154.5 uVrms at tt 27 C, against 200.8 uVrms at ff_85 at the earlier sizes. The pair is 79 % of the total power at 85 C. Its channel part is the white floor of the gain over Ccol, and its flicker part falls only with the pair's area. The column's devices together miss their 60 uVrms by 4 uVrms in the .noise at 85 C. The detector stand-ins give 33 to 35 uVrms and are in no budget of the plan.

The noise after extraction was not measured here. The own row column_noise holds the extracted core at 170 uVrms or less at every corner, and the 8 to 9 uVrms between the .noise at 85 C and that row is what extraction may add.

At the earlier sizes (pair 95/20, one finger of 80/20 a string, mirror unit 2/4, cascodes 10/1) the .noise read 200.8 uVrms at ff_85 and the earlier model 189.1 uVrms (``make crosscheck`` at commit 55c5ba0). That model took the tail, M8, the mirror and the sink as cancelled by the level loop.

Offset
------

.. list-table::
   :header-rows: 1

   * - Corner
     - Pair
     - Load
     - Gain-setting diodes
     - Total
     - Three sigma at col_out
   * - tt_m40
     - 34.0 uV
     - 34.1 uV
     - 19.4 uV
     - 51.9 uV
     - 18.7 mV
   * - ff_85
     - 33.8 uV
     - 39.2 uV
     - 20.5 uV
     - 55.7 uV
     - 19.4 mV

The other corners lie between these. The offset sigma is an eighth of the plan's 0.45 mV range budget. The load's part is its current mismatch over gm3, and a diode's mismatch moves the sink's share, which the loop doubles.

Column timing
-------------

Rout is 2.3 to 3.2 MOhm and Ccol 99 to 102 pF, a time constant of 236 to 317 us. A full row change of 0.5 V settles to 1 mV in 1.47 to 1.97 ms, so a 32 x 32 array reads at 15.6 to 20.8 frames per second, with 32 pixel reads of 1 us in each row. The row time is longest at 85 C.

We set the tail at the column current's 10 % margin. At the worst corner ibias_col of 2.50 uA gives 4.31 uA and 2.03 ms, 2.60 uA gives 4.48 uA and 1.97 ms, and 2.65 uA would take the column current past 4.5 uA. The tail against the row time is tabled in build/sizing/report.txt.

The conductance sets the gain only near balance. Far off balance its conductance falls, so Rout and the row time grow for a pixel far from its reference. The study takes the small-signal Rout.

col_n and the output window
---------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - col_n
     - Room up to 1.50 V
     - Room down to 0.85 V
   * - tt_m40
     - 1.370 V
     - 130 mV
     - 520 mV
   * - tt_85
     - 1.167 V
     - 333 mV
     - 317 mV
   * - ss_m40
     - 1.404 V
     - 96 mV
     - 554 mV
   * - ss_85
     - 1.202 V
     - 298 mV
     - 352 mV
   * - ff_m40
     - 1.336 V
     - 164 mV
     - 486 mV
   * - ff_85
     - 1.133 V
     - 367 mV
     - 283 mV

The range is the buffer's planned follower range at ss -40 C, used at every corner. At ss -40 C only 96 mV is left above balance, which is 5 times the three-sigma spread of the column outputs. The window is lopsided when cold.

Integration capacitance
-----------------------

Cint is 8 pF. pix is stepped from vant with ref at vant. A selected M3 above balance pulls col_out down until it leaves saturation, so it is taken with its drain at its source there. An idle pair's island sits at the tail's level.

.. list-table::
   :header-rows: 1

   * - Corner, pix - vant
     - Cint + Cgg(M3), selected
     - Cint_r + Cgg(M4), selected
     - Cint + Cgg(M3), idle
     - Cint_r + Cgg(M4), idle
   * - tt_m40, -50 mV
     - 66.13 pF
     - 75.54 pF
     - 83.08 pF
     - 96.24 pF
   * - tt_m40, balance
     - 75.54 pF
     - 75.54 pF
     - 96.24 pF
     - 96.24 pF
   * - tt_m40, +50 mV
     - 105.94 pF
     - 75.54 pF
     - 107.42 pF
     - 96.24 pF
   * - ff_85, -50 mV
     - 67.33 pF
     - 73.41 pF
     - 85.54 pF
     - 94.02 pF
   * - ff_85, balance
     - 73.41 pF
     - 73.41 pF
     - 94.02 pF
     - 94.02 pF
   * - ff_85, +50 mV
     - 99.37 pF
     - 73.41 pF
     - 101.73 pF
     - 94.02 pF

The two nodes are equal at balance in both row states. The integrate time constant is Rch times eight to fourteen times Cint, and kT/C on the two nodes is 9.2 to 11.7 uVrms at the input, 1.1 to 1.3 mVrms at col_out in the integrate state.

Cross-check
-----------

``make crosscheck`` runs ngspice op and .noise on the schematic core (build/netlist/readout_core.spice) at the six corners and at tt 27 C, at the written sizes and biases. It compares each device's current, gm/Id and Vgs, the gain (the slope of col_out against pix, as the dcgain bench measures it), col_n, the noise at col_out and each device group's part of it with the model. It fails on any row out of tolerance, and on noise of devices that no group takes (the dummies, the MOS capacitors and the keeper) above 1 % of the total. A device drawn as a vector of fingers in series, as Mg is and as the load and its diode are at these sizes, is read finger by finger, and its gm is solved from its fingers' gm, gmbs and gds.

The schematic does not draw the load's strings yet. The figures of this note's cross-check are from ``python3 study/series_load/run.py`` after ``make study netlist JOBS=3`` at commit 9bb6020, which writes M6, M7 and Mp of build/netlist/readout_core.spice as strings of series fingers into build/series_load and runs the cross-check there. Its output is study/series_load/results.txt.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Tolerance
     - Why
   * - Current
     - 10 %
     - The mirrors copy through geometries and drain voltages that the model interpolates
   * - gm/Id
     - 10 %, 25 % for M5 and Mg
     - The tables hold saturated devices within 2.5 %. M5 is a switch in triode, where the EKV current without mobility reduction reads 12 to 15 % high. Mg is a stack of 16 fingers, most of them in triode under gs, where the EKV slope of one long finger reads 12 to 18 % high, and its gm sets only its own noise, which is under 1 uVrms
   * - Vgs
     - 30 mV
     - The body effect is linear in the model, and M8's source sits 0.6 V up
   * - Gain
     - 0.5 dB
     - The diodes' gmbs is interpolated between the source at the bulk and 0.6 V above it
   * - col_n
     - 30 mV
     - Two Vgs in series
   * - Noise
     - 10 %
     - The sizing target holds 5 uVrms, 3 %, for extraction, so the model must be close
   * - Noise of a device group
     - 20 %
     - The load's strings read 8 to 11 % high and the cascodes up to 17 %, for the reasons in Noise

All 406 rows pass. The table below gives each quantity's worst error over the seven points, and build/sizing/crosscheck.rst holds every row. The noise per device and corner is in build/sizing/crosscheck_noise.rst.

.. include:: sizing_crosscheck.rst

The core at these sizes
-----------------------

The sign-off of the readout core at these sizes waits for the schematic and the layout to draw the load's strings. ``signoff run signoff/column.toml`` was not run on them. At schematic level, with the netlist of study/series_load in place of build/netlist/readout_core.spice, ``signoff sim signoff/column.toml BENCH --schematic --corner CORNER`` at commit 226776d gave these rows.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Corner and figure
   * - level_ringing
     - at most 8 %
     - 1.96 % (tt_m40), 1.92 % (ss_m40), 2.00 % (ff_85)
   * - core_supply_rejection
     - at least 40 dB
     - 68.1 dB (ss_m40), 57.0 dB (ff_85)
   * - balance_level
     - 1.0 to 1.4 V
     - 1.388 V (ss_m40), 1.124 V (ff_85)
   * - column_current
     - at most 5 uA
     - 4.35 uA (ss_m40), 4.41 uA (ff_85)

col_n at ss_m40 is 12 mV under the balance row's 1.4 V. The study does not hold col_n, and Ms now carries 0.52 uA against 0.35 uA before, which lifts M8's Vgs. The primitives at the core's new sizes (pair_large, row_switch_cascode and mirror_small) were signed off by ``signoff run signoff/primitives.toml -j 3`` at commit 4fea853 (SIGNOFF PASS), as the primitives note records (Primitives, Cascoded mirror and Row switch).

Known limits
------------

- M1 and M1r enter as 3 kOhm resistors. The pixel cell will set Rch.
- abeta is a residual. The kit's mismatch is a threshold shift alone, so the load's offset is its threshold mismatch times gm/Id.
- The load runs at IC 7.7 to 9.5, near the end of the model's tables. A narrower load finger, or a string longer than four fingers, would take it past them.
- The mirror unit of 4/16 is scaled from the model's 50/16 geometry. The cross-check holds Mb's, Mq's and Ms's current and gm/Id within 1.5 % and their Vgs within 9 mV.
- The study decks under study/ that include the live netlist and add their own 40 pF (study/row_change and study/level_loop) would now count Ccol twice. Their recorded results are of the earlier core and were not run again.
