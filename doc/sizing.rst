Sizing study
============

The sizing study sets the readout core's pair, load, load diode, column mirror unit, the fingers of the mirror's diode and of the sink stack, cascodes, bias and column capacitor, and the pixel's detector M1 and M1r, from a model of the kit's devices at every corner, and writes design/sizes.toml. It is Python in the package (tairo/sizing/kit_model.py, tairo/sizing/study.py and tairo/sizing/column_noise.py), and its operating point and noise are checked against ngspice by tairo/sizing/crosscheck.py. ``make sizing`` runs it and installs the sizes, ``make study`` runs it into build/sizing only, and signoff's [[rebuilt]] holds the committed sizes equal to a fresh study. Every figure below is from ``make crosscheck JOBS=3`` at commit c7386c0, whose column sizes are the committed ones, through its report (build/sizing/report.txt) or its cross-check as the section Cross-check describes, unless a section or paragraph names another run. The section Detector and the cross-check's summary are from a later run.

Design
------

The study keeps the circuit of the readout core note (Readout core) and the devices that earlier work settled (keeper, M5, tail, M8, the gain-setting diodes, vcas and vkeep). The compensation capacitor Mc on col_n is set by the level bench, not by the model. With the pair of 15,200 um2 a device the tail's pole fell, and 8 fingers of 30/10 rang by 41 % after a kick, 16 by 10.5 % and 24 by 1.7 to 1.8 % (``signoff sim signoff/column.toml level --schematic`` at tt_m40, ss_m40 and ff_85), so Mc has 24 fingers. At the sizes below the loop rings by 1.31 to 1.39 % at tt_m40, ss_85 and ff_m40, at schematic level (The core at these sizes).

.. list-table::
   :header-rows: 1

   * - Part
     - Size
     - Set by
   * - Pair M3, M4
     - 8 fingers of 120/16 a side, 15,360 um2 a device
     - The least pair area that meets the noise target at every corner
   * - Cascodes M3c, M4c
     - 20/2
     - Their flicker, against the cascodes' budget
   * - Load M6, M7
     - 2 strings a side, each of 4 fingers of 25/20 in series, 4,000 um2 a side
     - The load's noise, against its budget, and IC 10 or less
   * - Load diode Mp
     - One string of 4 fingers of 3.6/20
     - Gain, through the ratio of the tail to the sink
   * - Column mirror unit (Mb, Mq, Ms, the dummies and the fingers of Mg)
     - 8/16
     - The noise of the mirror and the sink, against their budget
   * - Mirror diode Mb and sink stack Mg
     - 16 fingers, and 5 fingers in series
     - The least noise, with the sink's share of ibias_col held
   * - ibias_col
     - 2.6 uA
     - Column current 10 % under its limit, and col_n under 1.37 V after extraction
   * - Ccol
     - 15 fingers of 50/20, an nfet MOS capacitor on col_out, 114 to 117 pF
     - The frame rate
   * - Detector M1, M1r
     - One finger of 4.5/0.5
     - The least area whose Rch in the dump state meets 3 kOhm with a fifth to spare at every corner (Detector)
   * - Cint, Cint_r
     - 8 units of 19.4/24.4 of cap_mim_m3_1
     - The mim_cint primitive, 8 pF at tt, as the plan asks

The noise target at col_out is 165 uVrms at every corner in the model. That is the 170 uVrms of the own row column_noise less 5 uVrms held for extraction. The study sizes the column's devices against the plan's noise budget at 85 C (TAIRO architecture, Noise), in which the pair takes about 150 uVrms, all column devices together 60 and the cascodes 15, which leaves 50 for the buffer and the mux inside the 200 of the noise row. We split the column's 60 as 50 for the load and 20 for the mirror with the sink, which leaves about 24 for the gain-setting diodes and the tail, devices that the study does not size. A part is taken at the noisiest corner.

Targets after extraction
~~~~~~~~~~~~~~~~~~~~~~~~

The gain target is 41.2 dB at every corner after extraction, the plan's 41 dB with 0.2 dB to spare, and col_n is held at 1.03 to 1.37 V after extraction, 30 mV inside the own row balance_level. The model reads both high against the extracted core. We measured how far at commit 039449a, on the core that ``make core`` and ``signoff extract signoff/column.toml readout_core`` built, with the cross-check's noise deck (Cross-check) and, in the same run, an op and a .tf of col_out against a 0 V source in series with the pix stand-in. That deck is ours and is not part of the project.

.. list-table:: The model against the extracted core at 039449a
   :header-rows: 1

   * - Corner
     - Gain, model
     - Gain, extracted
     - Loss
     - col_n, model
     - col_n, extracted
     - Drop
     - Noise, extracted
   * - tt_m40
     - 41.61 dB
     - 41.31 dB
     - 0.30 dB
     - 1.370 V
     - 1.356 V
     - 14.7 mV
     - 132.7 uVrms
   * - ss_m40
     - 41.53 dB
     - 41.19 dB
     - 0.34 dB
     - 1.405 V
     - 1.389 V
     - 15.1 mV
     - 131.5 uVrms
   * - ff_m40
     - 41.67 dB
     - 41.37 dB
     - 0.30 dB
     - 1.336 V
     - 1.322 V
     - 14.3 mV
     - 133.4 uVrms
   * - tt_85
     - 41.24 dB
     - 41.04 dB
     - 0.20 dB
     - 1.167 V
     - 1.159 V
     - 7.8 mV
     - 160.2 uVrms
   * - ss_85
     - 41.21 dB
     - 41.02 dB
     - 0.19 dB
     - 1.202 V
     - 1.194 V
     - 8.0 mV
     - 159.8 uVrms
   * - ff_85
     - 41.28 dB
     - 41.07 dB
     - 0.21 dB
     - 1.133 V
     - 1.125 V
     - 7.6 mV
     - 160.6 uVrms

The loss and the drop follow the temperature and hardly the process, so the study takes them per temperature. The model must give 41.2 dB plus the greatest loss at that temperature, rounded up, which is 41.54 dB at -40 C and 41.42 dB at 85 C. A single figure of 0.34 dB would hold 0.12 dB more gain than needed at 85 C, where the gain is least and the noise greatest, and about 12 uVrms of noise come with each dB. The model's col_n must lie under 1.37 V plus the least drop at its temperature, rounded down (14 mV at -40 C and 7 mV at 85 C), and over 1.03 V plus the greatest, rounded up (16 and 8 mV). Most of the drop is M8's Vgs, which the model reads 8 to 16 mV high with its source 0.7 V up.

The search
~~~~~~~~~~

The search starts from the last pass's sizes (pair 130/16, load strings of 4 x 20/20, load diode 12.1 um, ibias_col 2.6 uA, 13 fingers of Ccol, a mirror diode of 5 fingers and a sink of 16) with the quietest mirror unit and cascodes of the search (8/16 and 20/2), and works in this order.

#. Each candidate is trimmed for the gain, the column current and col_n. The widest load diode, on a grid of 0.05 um, whose gain meets the model's target at every corner is taken. For each diode width the bias is the largest ibias_col on a 0.05 uA grid that keeps the column current at 4.5 uA or less and the model's col_n inside its window at every corner. col_n rises with the tail through Mt's Vgs. Less gain is less noise, about 12 uVrms per dB near 41 dB.
#. Ccol takes the most fingers that keep 15 frames per second for a 32 x 32 array at every corner, since more Ccol only lowers the white noise.
#. The mirror's diode Mb and the sink stack Mg come first, as 5 and 16, 8 and 10, 10 and 8, 16 and 5 or 20 and 4 fingers. Their product holds the sink's share of ibias_col, so the gain needs the same ratio of the tail to the sink, while Mq and Ms, one unit finger each, carry less of the column current as the diode grows. The stack stays of the mirror's own unit fingers, whose matching to the mirror sets the gain's spread. A split that gives the tail more current gives the load more too, so a candidate whose load runs past IC 10 takes the next load width of the grid. The candidate of least total noise is taken.
#. The load has strings of 1 to 4 fingers of L = 20 um and 20 to 80 um of width, 24 candidates. The least area whose load part is within 50 uVrms is taken, or else the quietest.
#. The mirror unit is 2/4, 4/8, 8/8, 4/16 or 8/16, and the least area within 20 uVrms is taken, or else the quietest.
#. The cascodes are 10/1 or 20/2, and the least area within 15 uVrms is taken.
#. The pair is 8 fingers of 80 to 140 um width and L of 16 or 20 um, 14 candidates. The least pair area whose total stays at 165 uVrms or less at every corner, with an offset sigma of 0.45 mV or less, is taken.

Every candidate must also keep the load's IC at 10 or less at every corner, where the model's tables end, keep the load saturated with col_out at the top of its window (1.45 V), and keep Mq saturated. The study takes about 25 s of search on three cores after the model's extraction. The report lists every candidate of each step.

.. list-table:: What each step chose, in uVrms at the noisiest corner
   :header-rows: 1

   * - Step
     - Candidates
     - Chosen
     - Part
     - Budget
   * - Mirror diode and sink
     - 5
     - 16 and 5 fingers, the load at 25 um
     - 161.2 in all
     - 
   * - Load
     - 24
     - 2 strings of 4 x 25/20 a side
     - 57.9
     - 50, not met
   * - Mirror unit
     - 5
     - 8/16
     - 21.0
     - 20, not met
   * - Cascodes
     - 2
     - 20/2
     - 14.5
     - 15
   * - Pair
     - 14
     - 120/16
     - 163.0 in all
     - 165 in all

.. list-table:: The splits of the mirror, each trimmed, with the last pass's pair of 130/16
   :header-rows: 1

   * - Mb and Mg fingers
     - Load width
     - Tail, least
     - col_n, greatest
     - Ccol
     - Noise
   * - 5 and 16
     - 20 um
     - 2.88 uA
     - 1.384 V
     - 11 fingers
     - 177.1 uVrms
   * - 8 and 10
     - 20 um
     - 3.28 uA
     - 1.383 V
     - 13 fingers
     - 167.1 uVrms
   * - 10 and 8
     - 25 um
     - 3.48 uA
     - 1.383 V
     - 13 fingers
     - 168.4 uVrms
   * - 16 and 5
     - 25 um
     - 3.88 uA
     - 1.383 V
     - 15 fingers
     - 161.2 uVrms
   * - 20 and 4
     - 
     - 
     - 
     - 
     - misses the gain

Every split that meets the gain reaches the top of col_n's window at ss_m40, where its bias is set. The larger the diode, the less current Mq and Ms take, and the lower M8's Vgs, so the more tail the window lets through. Sixteen and five keep 3.88 to 4.14 uA in the tail and let Ccol take 15 fingers. The last pass's split of 5 and 16 would now keep only 2.88 uA, because its bias would have to fall from 2.6 to 2.0 uA to bring col_n at ss_m40 into the window. Twenty and four needs a load diode under a sixteenth of the load side, where the grid ends. The current of Mq and Ms falls from 0.52 uA each to 0.16 uA, and M8's with it, and the level loop rings less than before (The core at these sizes).

The load misses its share. The larger tail takes four fingers of 20 um width past IC 10 at -40 C, so the load is 25 um wide and runs at IC 8.6 to 8.9 at -40 C. With three or four fingers in series a wider load is noisier, because its channel noise falls with gm/Id and a wider device runs at less IC, so the quietest load is the longest and narrowest one that the model's tables hold. Strings of one finger now need a load diode under a sixteenth of the load side. Two fingers gave 80 to 82 uVrms and three 65 to 73. Strings longer than four fingers were not searched, because the pfet row grows by a finger pitch for each of them and the model's tables end at IC 10. The mirror unit of 8/16 misses its share too. The sink's Mq copies its noise into both loads through the larger ratio of the load to its diode, so the mirror gives 21.0 uVrms where the last pass gave 18.4. The unit of 4/16 gave 23.0 uVrms and 0.3 uVrms more in all, so the quietest unit, of twice the area, is taken. The 2/4 unit gave 58.5 uVrms and the cascodes of 10/1 41.3 uVrms.

The study moved these parts against the last pass.

- The split of the mirror went from 5 and 16 fingers to 16 and 5. The tail carries 15 to 22 % more, with the column current at 4.25 to 4.50 uA against 4.42 to 4.48 uA before, and Rout is 2.09 to 2.74 MOhm against 2.3 to 3.2 before.
- Ccol grew from 13 to 15 fingers, because the lower Rout keeps the frame rate with more capacitance, and the white noise fell with it.
- The pair shrank from 130/16 to 120/16, 8 % less area a device, because the larger Ccol leaves it more of the noise target. Of the pairs of L = 20 um, 100/20 meets the target with 4 % more area than 120/16.
- The load diode narrowed from 12.1 to 3.6 um to keep the gain at the larger ratio of the tail to the sink, and the load widened from 20 to 25 um.
- The mirror unit grew from 4/16 to 8/16, and ibias_col stays at 2.6 uA.
- The gain in the model rose from 41.21 to 41.42 dB at its least, for the targets after extraction.


Model
-----

tairo/sizing/kit_model.py extracts, for nfet_01v8 and pfet_01v8 at each corner, the parameters below from three ngspice runs (a gate sweep, a bias run and a mismatch run) in build/sizing/model. Each corner took 71 to 88 s on one core in this run. The room-temperature point tt 27 C is extracted as well, for the noise comparison. A geometry that the kit model does not hold at a device's L is scaled from the extracted one of the same L nearest in width, as the mirror unit of 8/16 is from 50/16, the load of 25/20 from 20/20 and its diode of 3.6/20 from 4/20. At the load's gate of 1.42 V at tt_m40 the model's pfet of L = 20 um carries 10 % more current per width at 4 um than at 8 um, and 13 % more than at 20 um, so the load copies its diode through its own geometry's table and not by the ratio of their widths.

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
     - The current of 4, 5, 8, 10 and 16 fingers in series on a diode's gate, over that share of the diode's, at each IC of the table for L of 4, 8 and 16 um. Sixteen fingers give 10 to 18 % under one at IC 10 and 10 to 19 % over it at IC 0.1, and five fingers 8 to 16 % under and 7 to 15 % over
   * - avt, abeta
     - 200 pairs of each of two geometries from the corner's mismatch library section, seed 130, each device a single finger
   * - Gate capacitance of the pair and Ccol
     - AC at the gate of the pair candidates, source 0.25 V above the bulk, saturated and with the drain at the source, and of the MOS capacitor
   * - Detector channel
     - Rch in deep triode with the source at vant and the gate from 0.9 to 1.8 V, and its noise and Cgd at 1.8 V, per finger geometry the study may take (Detector)

At 27 C the nfet's flicker is 0.55 uV/rtHz at 1 Hz for 1000 um2, as the plan states. The kit's gate capacitance of a pair device in weak inversion is about 4 fF/um2, twice the plan's figure, so the pair's gate is 61 to 63 pF of a selected pixel's integration capacitance.

A string of fingers on one gate is taken as one finger of their total length, with the width of one finger. The sink stack's current is the mirror's unit copy over the stack's count, times the stack's share at that count, and times the EKV share left when gs is too low for its lower fingers to saturate. A string's Early voltage is its drain finger's at the finger's own IC, times the number of fingers.

The model's gain is gm3 / (gs + go7). gs is the source conductance of one gain-setting diode at half the sink current, (gm + gmbs + gds) of Ma with its source at col_n. A step on col_out shares the sink between the two diodes and moves gs by half, and the level loop hands col_n's half to col_out through the tail, so the two halves add. go7 is M7's output conductance at its own Vds. The test suite compares the gain, the offset, kT/C and the noise with hand calculations (tests/test_sizing.py).

Noise model
~~~~~~~~~~~

The noise model (tairo/sizing/column_noise.py) is a small-signal nodal analysis of the core at the model's operating point. Each device is its gm, gmbs and gds, from the tables at its IC, Vds and source lift, with Cgs, Cgd and Cgb. M5 and the sink stack, which sit in triode, take the slopes of the EKV current. Ccol sits on col_out and Mc on col_n, each at its own level. pix and ref each carry Cint of 8 pF to vss and M1 or M1r in the dump state, a conductance of 1/Rch to vant with its Cgd. Each device's channel noise (the kit's multiple of 2qI) and flicker (gm^2 kf / area / f^af) are current sources from drain to source. M1's is the kit's noise current in deep triode, a multiple of 4kT/Rch, and it has no flicker at zero current. One solve of the transposed network per frequency gives the transfer from every node to col_out, at 20 points a decade from 1 Hz to 100 kHz, and each density is integrated as a power law between points, as ngspice integrates its .noise.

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
     - 41.90 dB
     - 4.277 uA
     - 3.915 uA
     - 33.84 nA
     - 30.32 /V
     - 0.043
     - 8.75
     - 1.348 V
   * - tt_85
     - 41.44 dB
     - 4.465 uA
     - 4.101 uA
     - 34.15 nA
     - 21.13 /V
     - 0.035
     - 7.40
     - 1.137 V
   * - ss_m40
     - 41.92 dB
     - 4.312 uA
     - 3.951 uA
     - 33.79 nA
     - 30.28 /V
     - 0.044
     - 8.90
     - 1.383 V
   * - ss_85
     - 41.50 dB
     - 4.500 uA
     - 4.137 uA
     - 34.19 nA
     - 21.09 /V
     - 0.036
     - 7.53
     - 1.173 V
   * - ff_m40
     - 41.87 dB
     - 4.246 uA
     - 3.884 uA
     - 33.86 nA
     - 30.37 /V
     - 0.043
     - 8.62
     - 1.312 V
   * - ff_85
     - 41.42 dB
     - 4.434 uA
     - 4.070 uA
     - 33.99 nA
     - 21.16 /V
     - 0.035
     - 7.35
     - 1.101 V

The pair runs in weak inversion and the load in strong inversion, at IC 7.4 to 8.9. The pair's common source sits 0.22 to 0.34 V above vss, at least the plan's 0.2 V at ss -40 C. The sink carries 33.8 to 34.2 nA and M8 0.16 uA.

Noise
-----

The noise is taken at col_out from 1 Hz to 100 kHz, with the pixel and its blind reference in the dump state. In this table, from the run at c7386c0, M1 and M1r are taken as 3 kOhm each, the plan's bound at ss -40 C. The section Detector gives the model with M1 and M1r at their own Rch. Each cell below is the model's part and the .noise's part of the schematic core at the same corner, in uVrms, from the cross-check of the section Cross-check. A group's part is the root sum of its devices'.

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
     - 86.1 / 84.4
     - 101.2 / 100.0
     - 86.3 / 84.4
     - 101.7 / 100.4
     - 85.8 / 84.1
     - 101.0 / 99.6
     - 98.3 / 96.8
   * - M4
     - 
     - 86.2 / 84.5
     - 101.3 / 100.2
     - 86.3 / 84.6
     - 101.8 / 100.6
     - 85.9 / 84.3
     - 101.1 / 99.8
     - 98.4 / 96.9
   * - Pair, all
     - 150
     - 121.8 / 119.4
     - 143.2 / 141.6
     - 122.1 / 119.5
     - 143.9 / 142.1
     - 121.4 / 119.1
     - 143.0 / 141.0
     - 139.1 / 137.0
   * - M6
     - 
     - 31.7 / 28.8
     - 40.3 / 37.3
     - 31.6 / 28.7
     - 40.3 / 37.3
     - 31.7 / 28.9
     - 40.4 / 37.3
     - 37.6 / 34.6
   * - M7
     - 
     - 32.4 / 29.5
     - 41.2 / 38.2
     - 32.3 / 29.4
     - 41.3 / 38.2
     - 32.4 / 29.5
     - 41.3 / 38.2
     - 38.4 / 35.4
   * - Mp
     - 
     - 3.2 / 3.0
     - 4.2 / 3.9
     - 3.2 / 3.0
     - 4.2 / 3.9
     - 3.2 / 2.9
     - 4.2 / 3.9
     - 3.7 / 3.5
   * - Load, all
     - 50
     - 45.4 / 41.3
     - 57.8 / 53.5
     - 45.3 / 41.2
     - 57.9 / 53.5
     - 45.4 / 41.4
     - 57.9 / 53.5
     - 53.8 / 49.6
   * - M3c
     - 
     - 5.4 / 5.3
     - 9.7 / 8.4
     - 5.5 / 5.3
     - 9.8 / 8.5
     - 5.4 / 5.3
     - 9.6 / 8.3
     - 7.3 / 6.8
   * - M4c
     - 
     - 5.4 / 5.3
     - 9.7 / 8.4
     - 5.5 / 5.3
     - 9.8 / 8.5
     - 5.4 / 5.3
     - 9.6 / 8.3
     - 7.3 / 6.8
   * - Cascodes, all
     - 15
     - 7.7 / 7.5
     - 13.7 / 11.9
     - 7.7 / 7.6
     - 13.9 / 12.1
     - 7.6 / 7.5
     - 13.5 / 11.7
     - 10.3 / 9.6
   * - Mb
     - 
     - 4.9 / 4.9
     - 6.0 / 6.1
     - 4.9 / 4.9
     - 6.0 / 6.2
     - 4.8 / 4.9
     - 6.0 / 6.1
     - 5.5 / 5.6
   * - Mq
     - 
     - 13.9 / 14.0
     - 16.0 / 16.1
     - 14.0 / 14.1
     - 16.1 / 16.3
     - 13.8 / 13.9
     - 15.9 / 16.0
     - 15.1 / 15.1
   * - Ms
     - 
     - 8.1 / 8.3
     - 11.9 / 12.6
     - 8.1 / 8.3
     - 11.9 / 12.6
     - 8.1 / 8.3
     - 11.9 / 12.6
     - 10.2 / 10.6
   * - Mg
     - 
     - 0.4 / 0.3
     - 0.5 / 0.4
     - 0.4 / 0.3
     - 0.5 / 0.4
     - 0.4 / 0.3
     - 0.5 / 0.4
     - 0.5 / 0.4
   * - Mirror with sink, all
     - 20
     - 16.8 / 17.0
     - 20.8 / 21.4
     - 16.9 / 17.1
     - 20.9 / 21.5
     - 16.7 / 16.9
     - 20.8 / 21.3
     - 19.0 / 19.3
   * - Ma
     - 
     - 12.6 / 12.5
     - 13.2 / 13.5
     - 12.5 / 12.4
     - 13.2 / 13.5
     - 12.6 / 12.5
     - 13.2 / 13.5
     - 13.4 / 13.5
   * - Mn
     - 
     - 12.6 / 12.5
     - 13.2 / 13.5
     - 12.5 / 12.4
     - 13.2 / 13.5
     - 12.6 / 12.5
     - 13.2 / 13.5
     - 13.4 / 13.5
   * - Diodes, all
     - 
     - 17.8 / 17.6
     - 18.7 / 19.2
     - 17.7 / 17.5
     - 18.7 / 19.1
     - 17.8 / 17.7
     - 18.6 / 19.1
     - 18.9 / 19.1
   * - Mt
     - 
     - 9.5 / 8.9
     - 10.7 / 10.4
     - 9.5 / 8.9
     - 10.7 / 10.4
     - 9.5 / 9.0
     - 10.7 / 10.5
     - 10.1 / 9.7
   * - M8
     - 
     - 8.7 / 9.1
     - 11.8 / 12.9
     - 8.6 / 9.1
     - 11.8 / 12.9
     - 8.7 / 9.1
     - 11.8 / 12.9
     - 10.3 / 11.1
   * - M5
     - 
     - 0.0 / 0.0
     - 0.1 / 0.1
     - 0.0 / 0.0
     - 0.1 / 0.1
     - 0.0 / 0.0
     - 0.1 / 0.0
     - 0.1 / 0.0
   * - Tail with M8, all
     - 
     - 12.9 / 12.8
     - 15.9 / 16.6
     - 12.9 / 12.7
     - 15.9 / 16.5
     - 12.8 / 12.8
     - 15.9 / 16.6
     - 14.5 / 14.8
   * - Rpix
     - 
     - 24.3 / 23.9
     - 25.2 / 25.2
     - 24.4 / 24.0
     - 25.4 / 25.3
     - 24.2 / 23.8
     - 25.1 / 25.0
     - 25.8 / 25.6
   * - Rref
     - 
     - 24.3 / 23.9
     - 25.2 / 25.2
     - 24.4 / 24.0
     - 25.4 / 25.3
     - 24.2 / 23.8
     - 25.1 / 25.0
     - 25.8 / 25.6
   * - Stand-ins, all
     - 
     - 34.4 / 33.8
     - 35.7 / 35.6
     - 34.5 / 34.0
     - 35.9 / 35.8
     - 34.2 / 33.7
     - 35.5 / 35.4
     - 36.4 / 36.1
   * - Column devices, all
     - 60
     - 53.2 / 49.7
     - 66.2 / 63.0
     - 53.1 / 49.6
     - 66.3 / 62.9
     - 53.1 / 49.8
     - 66.2 / 62.9
     - 61.8 / 58.5
   * - Total
     - 165 (model)
     - 137.5 / 133.9
     - 162.3 / 159.4
     - 137.7 / 134.0
     - 163.0 / 160.0
     - 137.1 / 133.6
     - 162.1 / 158.9
     - 156.9 / 153.6

The .noise lies 1.8 to 2.7 % under the model's total at every corner. The load reads 8 to 10 % high. The model takes a string of four fingers as one finger of their total length, and that finger's channel noise reads higher than the string's in the .noise, where all but the drain finger sit in triode. The cascodes read up to 15 % high at 85 C, where the pair's drain sits about 6 mV lower in the model and the pair's gds, which carries the cascodes' flicker to col_out, falls steeply with Vds near 0.15 V. The other groups agree within 5 %.

The .noise of the schematic core is 158.9 to 160.0 uVrms at the 85 C corners, 133.6 to 134.0 uVrms at -40 C and 153.6 uVrms at tt 27 C, against 160.9 to 161.7 uVrms at 85 C at the last pass's sizes. The pair is 79 % of the total power at 85 C. Its channel part is the white floor of the gain over Ccol, and its flicker part falls only with the pair's area. The column's devices together miss their 60 uVrms by 3 uVrms in the .noise at 85 C. The detector stand-ins give 34 to 36 uVrms and are in no budget of the plan. M1 and M1r at their own Rch give 22.9 to 30.8 uVrms in the model (Detector).

After extraction the core gave 158.2 to 159.4 uVrms at 85 C (The core at these sizes), under the .noise of the schematic. The own row column_noise holds the extracted core at 170 uVrms or less at every corner.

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
     - 35.4 uV
     - 32.0 uV
     - 18.9 uV
     - 51.3 uV
     - 19.1 mV
   * - ff_85
     - 35.2 uV
     - 36.2 uV
     - 20.2 uV
     - 54.4 uV
     - 19.2 mV

The other corners lie between these. The offset sigma is an eighth of the plan's 0.45 mV range budget. The load's part is its current mismatch over gm3, and a diode's mismatch moves the sink's share, which the loop doubles.

Column timing
-------------

Rout is 2.09 to 2.74 MOhm and Ccol 114 to 117 pF, a time constant of 245 to 313 us. A full row change of 0.5 V settles to 1 mV in 1.52 to 1.94 ms, so a 32 x 32 array reads at 15.8 to 20.1 frames per second, with 32 pixel reads of 1 us in each row. The row time is longest at 85 C.

We set the tail at the column current's 10 % margin and col_n's window. At the worst corner ibias_col of 2.55 uA gives 4.41 uA and 1.98 ms, and 2.60 uA gives 4.50 uA at ss_85 and 1.94 ms, with col_n at ss_m40 at the top of its window. 2.65 uA would take both past their bounds. The tail against the row time is tabled in build/sizing/report.txt.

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
     - 1.348 V
     - 152 mV
     - 498 mV
   * - tt_85
     - 1.137 V
     - 363 mV
     - 287 mV
   * - ss_m40
     - 1.383 V
     - 117 mV
     - 533 mV
   * - ss_85
     - 1.173 V
     - 327 mV
     - 323 mV
   * - ff_m40
     - 1.312 V
     - 188 mV
     - 462 mV
   * - ff_85
     - 1.101 V
     - 399 mV
     - 251 mV

These are the model's col_n, which lies 7 to 15 mV over the extracted core's (Targets after extraction). The range is the buffer's planned follower range at ss -40 C, used at every corner. At ss -40 C 117 mV is left above balance in the model, which is 6 times the three-sigma spread of the column outputs. The window is lopsided when cold.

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
     - 62.78 pF
     - 71.36 pF
     - 79.07 pF
     - 91.03 pF
   * - tt_m40, balance
     - 71.36 pF
     - 71.36 pF
     - 91.03 pF
     - 91.03 pF
   * - tt_m40, +50 mV
     - 99.59 pF
     - 71.36 pF
     - 101.03 pF
     - 91.03 pF
   * - ff_85, -50 mV
     - 63.92 pF
     - 69.48 pF
     - 81.36 pF
     - 89.06 pF
   * - ff_85, balance
     - 69.48 pF
     - 69.48 pF
     - 89.06 pF
     - 89.06 pF
   * - ff_85, +50 mV
     - 93.73 pF
     - 69.48 pF
     - 96.00 pF
     - 89.06 pF

The two nodes are equal at balance in both row states. The integrate time constant is Rch times eight to thirteen times Cint (Detector tables it against rst), and kT/C on the two nodes is 9.5 to 12.0 uVrms at the input, 1.2 to 1.4 mVrms at col_out in the integrate state.

Detector
--------

M1 and M1r are the detector and reset nfets of the pixel and of its blind reference. Each runs from vant (vant_ref) to pix (ref) with its gate on rst (rst_ref) and its body on vss. In the dump state rst sits at vdd and the channel ties pix to vant through Rch, and in the integrate state a lower rst sets the time constant Rch (Cint + Cgg(M3)). The plan sizes M1 and M1r for Rch of 3 kOhm or less at ss -40 C (TAIRO architecture, Noise). Every figure of this section is from ``make crosscheck JOBS=2`` at commit 3ec4d8a, through build/sizing/report.txt and its cross-check, unless a paragraph names another run.

Channel model
~~~~~~~~~~~~~

The kit model's tables hold saturated devices, which give no Rch near Vds = 0, so the kit model gains one small ngspice run per corner.

- Each finger geometry that the study may take (3 to 6 um in steps of 0.5 um and 8 um at L = 0.5 um, and 8, 10 and 12 um at L = 1 um) sits with its source at vant, 0.8 V, and its body at vss.
- The gate is swept from 0.9 to 1.8 V in steps of 25 mV. Rch is 4 mV over the difference of the currents of two copies whose drains sit 2 mV above and below the source, which cancels the drain junction's leakage.
- The run lowers ngspice's gmin to 1e-15 S, so that Rch is resolved up to 1 TOhm. The table keeps the gates from 1.8 V down to the last one resolved, 1.075 to 1.15 V at -40 C and the whole sweep at 85 C.
- A .noise of a third copy with its drain held on its source gives the channel's noise current, and the op gives its Cgd, both at 1.8 V.

The study takes log Rch linear in rst between the points. The kit's noise current density in deep triode is 0.86 to 0.89 times 4kT/Rch, with no flicker at zero current, and the noise model takes it so.

A second run checks the model. The study writes the chosen device as a schematic writes it, one instance with m fingers, in two copies that take equal currents of opposite sign into their drains, and reads Rch from an op at ss_m40 (tairo/sizing/kit_model.py, channel_op). It fails when the model and the op differ by more than 5 %.

.. list-table:: Rch at ss_m40, the model against the op
   :header-rows: 1

   * - rst
     - Model
     - Op
     - Difference
   * - 1.8 V
     - 2036.4 Ohm
     - 2036.7 Ohm
     - +0.01 %
   * - 1.3438 V, the level of 10 ms
     - 140.93 MOhm
     - 140.69 MOhm
     - -0.17 %

Choice
~~~~~~

The kit's channel is most resistive at ss 85 C, 23 % above ss -40 C, so the study holds the plan's bound at every corner. It keeps a fifth of margin on top, which leaves some share to the pixel's contacts and wiring before the pixel is extracted. The study tries one and two fingers of every geometry of the channel model and takes the least gate area whose Rch at rst = vdd is 2.5 kOhm or less at every corner, the fewer fingers where two areas tie.

- The study takes one finger of 4.5/0.5, 2.25 um2 a device. Its Rch at ss 85 C is 2497 Ohm, inside the margin by 3 Ohm. At ss -40 C, where the plan sets the bound, it is 2.04 kOhm, about a third under it.
- One finger of 4/0.5 gives 2.35 kOhm at ss -40 C and 2.85 kOhm at ss 85 C. It meets the bound but not the margin.
- Two fingers of 3/0.5 meet the margin with 3 um2. They give 6 to 17 % more Rch than one finger of 6/0.5, because the kit's narrow fingers carry less current per width.
- One finger of 8/1 gives an Rch within 10 % of 4.5/0.5 at every corner, with 3.6 times the area.
- M1's Cgd is 7.6 to 7.9 fF at rst = vdd, against 69 to 72 pF of Cint and Cgg(M3) on pix. rst moves pix by 0.11 mV a volt through it, and moves ref alike through M1r.
- Rch reaches 3 kOhm with rst 39 mV under vdd at ss 85 C and 49 mV under at ss -40 C. That is the margin in terms of rst.

.. list-table:: M1 in the dump state, rst at vdd
   :header-rows: 1

   * - Corner
     - Rch
     - Noise density over 4kT/Rch
     - Cgd
     - rst at which Rch is 3 kOhm
   * - tt_m40
     - 1.765 kOhm
     - 0.866
     - 7.65 fF
     - 1.730 V
   * - tt_85
     - 2.252 kOhm
     - 0.888
     - 7.84 fF
     - 1.737 V
   * - ss_m40
     - 2.036 kOhm
     - 0.863
     - 7.62 fF
     - 1.751 V
   * - ss_85
     - 2.497 kOhm
     - 0.887
     - 7.82 fF
     - 1.761 V
   * - ff_m40
     - 1.545 kOhm
     - 0.868
     - 7.68 fF
     - 1.710 V
   * - ff_85
     - 2.040 kOhm
     - 0.889
     - 7.85 fF
     - 1.714 V

The other sizes of the study did not move with the detector.

Noise of the detector
~~~~~~~~~~~~~~~~~~~~~

M1's channel noise sits on pix as a white density under the pole of Rch and the 69 to 72 pF on pix, at 0.9 to 1.4 MHz, and reaches col_out through the gain and the pole of Rout and Ccol. M1 gives 16.2 to 21.8 uVrms at col_out, M1r the same, and the two together 22.9 to 30.8 uVrms against 34.2 to 36.4 uVrms from the stand-ins of 3 kOhm. The stand-ins' figures are from ``python3 -m tairo.sizing.study --jobs 2 --out build/sizing_base`` at commit a9e3f35.

.. list-table:: Noise at col_out in the model, uVrms
   :header-rows: 1

   * - Corner
     - White part, every device
     - Flicker part, every device
     - M1
     - M1 and M1r
     - Total
     - Total with the 3 kOhm stand-ins
   * - tt_m40
     - 101.8
     - 89.2
     - 17.3
     - 24.5
     - 135.4
     - 137.5
   * - tt_85
     - 127.5
     - 98.3
     - 20.6
     - 29.1
     - 161.0
     - 162.3
   * - ss_m40
     - 102.3
     - 89.4
     - 18.7
     - 26.4
     - 135.9
     - 137.7
   * - ss_85
     - 128.3
     - 98.9
     - 21.8
     - 30.8
     - 162.0
     - 163.0
   * - ff_m40
     - 101.2
     - 88.9
     - 16.2
     - 22.9
     - 134.7
     - 137.1
   * - ff_85
     - 127.1
     - 98.1
     - 19.5
     - 27.6
     - 160.5
     - 162.1
   * - tt_27
     - 119.9
     - 98.4
     - 19.8
     - 28.0
     - 155.1
     - 156.9

The total falls by 1.0 to 2.4 uVrms, and the noisiest corner stays ss 85 C at 162.0 uVrms against the target of 165. The cross-check of this commit runs the schematic core, which holds no pixel yet, with resistors of the model's Rch on pix and ref. Its .noise gives the two 24.1 to 32.7 uVrms, 5 to 6 % over the model. A resistor's noise is the full 4kT/R, where the kit's channel gives 0.86 to 0.89 of it, which alone would make 6 to 8 %.

Integrate time constant
~~~~~~~~~~~~~~~~~~~~~~~

The time constant is Rch (Cint + Cgg(M3)) at balance, with Cgg(M3) of a selected pixel (Integration capacitance). An idle pixel's is 1.28 to 1.29 times longer. The table runs from rst = vdd down to the first level past 100 ms at each corner.

.. list-table:: Rch and the time constant of a selected pixel against rst
   :header-rows: 1

   * - rst
     - tt_m40
     - tt_85
     - ss_m40
     - ss_85
     - ff_m40
     - ff_85
   * - 1.8 V
     - 1.76 kOhm, 0.126 us
     - 2.25 kOhm, 0.156 us
     - 2.04 kOhm, 0.145 us
     - 2.50 kOhm, 0.172 us
     - 1.54 kOhm, 0.111 us
     - 2.04 kOhm, 0.142 us
   * - 1.7 V
     - 4.11 kOhm, 0.293 us
     - 3.71 kOhm, 0.257 us
     - 5.23 kOhm, 0.371 us
     - 4.29 kOhm, 0.296 us
     - 3.31 kOhm, 0.237 us
     - 3.24 kOhm, 0.225 us
   * - 1.6 V
     - 20.7 kOhm, 1.48 us
     - 8.61 kOhm, 0.596 us
     - 31.0 kOhm, 2.20 us
     - 10.8 kOhm, 0.742 us
     - 14.2 kOhm, 1.02 us
     - 7.00 kOhm, 0.486 us
   * - 1.5 V
     - 285 kOhm, 20.3 us
     - 34.6 kOhm, 2.39 us
     - 506 kOhm, 35.9 us
     - 47.9 kOhm, 3.30 us
     - 165 kOhm, 11.8 us
     - 25.4 kOhm, 1.76 us
   * - 1.4 V
     - 8.88 MOhm, 634 us
     - 240 kOhm, 16.6 us
     - 17.2 MOhm, 1.22 ms
     - 359 kOhm, 24.7 us
     - 4.63 MOhm, 332 us
     - 163 kOhm, 11.3 us
   * - 1.3 V
     - 373 MOhm, 26.6 ms
     - 2.33 MOhm, 161 us
     - 738 MOhm, 52.3 ms
     - 3.60 MOhm, 248 us
     - 189 MOhm, 13.6 ms
     - 1.51 MOhm, 105 us
   * - 1.2 V
     - 16.6 GOhm, 1.19 s
     - 25.9 MOhm, 1.79 ms
     - 33.0 GOhm, 2.34 s
     - 40.6 MOhm, 2.80 ms
     - 8.37 GOhm, 600 ms
     - 16.6 MOhm, 1.15 ms
   * - 1.1 V
     - 
     - 303 MOhm, 20.9 ms
     - 
     - 477 MOhm, 32.9 ms
     - 
     - 192 MOhm, 13.4 ms
   * - 1.0 V
     - 
     - 3.58 GOhm, 248 ms
     - 
     - 5.67 GOhm, 390 ms
     - 
     - 2.27 GOhm, 158 ms

.. list-table:: rst for a time constant of a selected pixel
   :header-rows: 1

   * - Corner
     - 1 ms
     - 10 ms
     - 100 ms
   * - tt_m40
     - 1.388 V
     - 1.326 V
     - 1.265 V
   * - tt_85
     - 1.224 V
     - 1.130 V
     - 1.037 V
   * - ss_m40
     - 1.405 V
     - 1.344 V
     - 1.283 V
   * - ss_85
     - 1.242 V
     - 1.148 V
     - 1.055 V
   * - ff_m40
     - 1.370 V
     - 1.308 V
     - 1.247 V
   * - ff_85
     - 1.206 V
     - 1.112 V
     - 1.018 V

Near 100 ms the time constant moves a decade for 61 mV of rst at -40 C and 93 to 94 mV at 85 C. The level for a given time constant lies 0.16 to 0.23 V lower at 85 C than at -40 C, the more the longer the time constant, and the process moves it by 35 to 37 mV between ss and ff. rst of 1.3 V gives 13.6 to 52.3 ms at -40 C but 0.11 to 0.25 ms at 85 C, so the integrate bench needs rst set per corner.

Cross-check
-----------

``make crosscheck`` runs ngspice op and .noise on the schematic core (build/netlist/readout_core.spice) at the six corners and at tt 27 C, at the written sizes and biases. It compares each device's current, gm/Id and Vgs, the gain (the slope of col_out against pix, as the dcgain bench measures it), col_n, the noise at col_out and each device group's part of it with the model. It fails on any row out of tolerance, and on noise of devices that no group takes (the dummies, the MOS capacitors and the keeper) above 1 % of the total. A device drawn as a vector of fingers in series, as Mg is and as the load and its diode are at these sizes, is read finger by finger, and its gm is solved from its fingers' gm, gmbs and gds.

The cross-check reads the core through its child cells. It takes the core of the pixel and the column load (Xpixel and Xcolload, Readout core) as well as the core of this commit, which draws the pixel's pair and the column in one cell and holds no detector. Each device is found by its instance name in whichever cell holds it.

- The op deck drives pix and ref from sources at vant. Where the core has the ports rst, rst_ref, vant and vant_ref, it holds vant and vant_ref at vant and rst and rst_ref at 0 V, so that M1 and M1r are off.
- The noise deck leaves pix and ref to M1 and M1r, with rst and rst_ref at vdd and vant_ref on the source at vant, and the group detector takes their noise.
- A core without the pixel takes a resistor of the model's Rch from vant to each of pix and ref in the noise deck, with 8 pF to vss.

Until the schematic of the pixel exists, the core of two cells is checked on a netlist written by hand (tests/cases/crosscheck/pixel) in the tests of the cross-check.

The schematic draws the load's strings and the sink stack as vectors of fingers, and the netlist fails when a vector's count and design/sizes.toml differ. The figures of the sections Noise and Targets after extraction are from ``make crosscheck JOBS=3`` at commit c7386c0, with stand-ins of 3 kOhm. The summary below is from ``make crosscheck JOBS=2`` at commit 3ec4d8a, with stand-ins of the model's Rch.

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
     - The tables hold saturated devices within 2.5 %. M5 is a switch in triode, where the EKV current without mobility reduction reads 12 to 15 % high. Mg is a stack of fingers, most of them in triode under gs, where the EKV slope of one long finger read 12 to 18 % high with 16 fingers. With five it reads within 4 %, and its gm sets only its own noise, which is under 1 uVrms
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
     - The load's strings read 8 to 10 % high and the cascodes up to 15 %, for the reasons in Noise

All 406 rows pass in both runs. The table below gives each quantity's worst error over the seven points, and build/sizing/crosscheck.rst holds every row. The noise per device and corner is in build/sizing/crosscheck_noise.rst.

.. include:: sizing_crosscheck.rst

The core at these sizes
-----------------------

We checked the core at these sizes at commit b9468a4, whose design files are those of c7386c0, as follows. The whole ``signoff run signoff/column.toml -j 4`` at commit d0d6b5f, with the same design files and the offset and noise benches added, then met every row of the core, and its gain, col_n, column current and noise equal the extracted figures below to the digits shown (Readout core, Results).

- After ``make core``, ``signoff run signoff/column.toml --only lvs,drc -j 3`` passes LVS and DRC. The core is 149,610 um2.
- ``make rules`` passes on the core, with 95 nfets, 26 pfets, 5 closed tap rings and 4 matched rows.
- With ``signoff sim signoff/column.toml level --schematic --corner CORNER`` the level loop rings by 1.37 % at tt_m40, 1.31 % at ss_85 and 1.39 % at ff_m40, against 1.92 to 2.00 % at the last pass's sizes. M8 and Ms carry 0.16 uA against 0.52 uA before.
- ``signoff sim signoff/column.toml BENCH --schematic --corner CORNER`` at ss_m40 and ff_85 gives readout_gain 41.72 and 41.27 dB, column_current 4.22 and 4.35 uA, balance_level 1.368 and 1.093 V, and core_supply_rejection 51.6 and 56.9 dB. The rejection was 68.1 and 57.0 dB at the last pass's sizes.
- ``signoff extract signoff/column.toml readout_core``, then the deck of Targets after extraction on build/extracted/readout_core.spice, gave the figures below. The deck is ours and is not part of the project.

.. list-table:: The extracted core
   :header-rows: 1

   * - Corner
     - Gain
     - col_n
     - Column current
     - Noise at col_out
   * - tt_m40
     - 41.64 dB
     - 1.335 V
     - 4.19 uA
     - 133.3 uVrms
   * - tt_85
     - 41.27 dB
     - 1.130 V
     - 4.40 uA
     - 158.8 uVrms
   * - ss_m40
     - 41.64 dB
     - 1.370 V
     - 4.23 uA
     - 133.3 uVrms
   * - ss_85
     - 41.33 dB
     - 1.166 V
     - 4.44 uA
     - 159.4 uVrms
   * - ff_m40
     - 41.61 dB
     - 1.300 V
     - 4.15 uA
     - 133.0 uVrms
   * - ff_85
     - 41.22 dB
     - 1.095 V
     - 4.36 uA
     - 158.2 uVrms

The gain is 41.22 dB or more and col_n 1.3697 V or less at every corner, and the noise at most 159.4 uVrms. Both targets after extraction hold by little, as the study sets them: the gain by 0.02 dB at ff_85 and col_n by 0.3 mV at ss_m40. At these sizes the extracted core lost 0.17 to 0.28 dB of the model's gain and lay 6.7 to 13.1 mV under the model's col_n, so the loss kept its margin but the drop at -40 C came 1 to 2 mV under the 14 mV that the study takes.

Known limits
------------

- The cross-check of this commit runs a core without the pixel, on resistors of the model's Rch, so it checks the noise network but not the kit's channel noise of M1. The core of two cells has run only as the netlist written by hand, at tt_m40 in the tests.
- Cint is 8 pF at every corner, the mim_cint primitive at tt. Its own row measured 7.11 to 8.97 pF over the corners, which would move the integrate time constant by about 1.5 %.
- The drain junctions of M1 and M1r leak onto pix and ref. The channel model cancels that leakage, and the study does not model it.
- The detector keeps its margin by 3 Ohm at ss 85 C. A change of the kit or of vant that raises Rch by a little would move the study to the next width of the grid, 5/0.5.
- abeta is a residual. The kit's mismatch is a threshold shift alone, so the load's offset is its threshold mismatch times gm/Id.
- The load runs at IC 7.4 to 8.9, near the end of the model's tables. A narrower load finger, or a string longer than four fingers, would take it past them.
- The mirror unit of 8/16 is scaled from the model's 50/16 geometry. The cross-check holds Mb's, Mq's and Ms's current and gm/Id within 1.5 % and their Vgs within 2 mV.
- The targets after extraction rest on the loss and the drop measured at 039449a. They move with the sizes, and the drop at -40 C was 1 to 2 mV smaller at these sizes, so a pass that moves the core again should measure them again.
- The load diode of 3.6 um is 0.05 um from its neighbours on the grid, which moves the gain by about 0.1 dB, so the least gain lies up to 0.1 dB over its target.
- The study decks under study/ that include the live netlist and add their own 40 pF (study/row_change and study/level_loop) would now count Ccol twice. Their recorded results are of the earlier core and were not run again.
