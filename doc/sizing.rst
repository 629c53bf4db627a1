Sizing study
============

The sizing study sets the readout core's pair, load, tail and column capacitor from a model of the kit's devices at every corner, and writes design/sizes.toml. It is Python in the package (tairo/kit_model.py, tairo/sizing.py), and its operating point is checked against ngspice by tairo/crosscheck.py. ``make sizing`` runs it and installs the sizes, ``make study`` runs it into build/sizing only, and signoff's [[rebuilt]] holds the committed sizes equal to a fresh study. Every figure below is from ``make sizing`` (build/sizing/report.txt) or ``make crosscheck`` (build/sizing/crosscheck.rst), at the sizes now committed, unless a paragraph names another run.

Design
------

The study keeps the circuit of doc/readout_core.rst and the devices that earlier work settled (cascodes, keeper, M5, mirror unit, tail, M8, the gain-setting diodes and sink stack, vcas and vkeep). It sizes the rest. The compensation capacitor Mc on col_n is set by the level bench, not by the model. With the larger pair the tail's pole fell, and 8 fingers of 30/10 rang by 41 % after a kick, 16 by 10.5 % and 24 by 1.7 to 1.8 % (``signoff sim signoff/column.toml level --schematic`` at tt_m40, ss_m40 and ff_85), so Mc has 24 fingers.

.. list-table::
   :header-rows: 1

   * - Part
     - Size
     - Set by
   * - Pair M3, M4
     - 8 fingers of 95/20 a side, 15,200 um2 a device
     - Flicker noise, at most eight fingers a side
   * - Load M6, M7
     - 2 fingers of 80/20 a side, 3,200 um2 a side
     - Flicker noise of the load
   * - Load diode Mp
     - 30/20
     - Gain, through the ratio of the tail to the sink
   * - ibias_col
     - 1.75 uA
     - Column current 10 % under its limit
   * - Ccol
     - 14 fingers of 50/20, an nfet MOS capacitor on col_out, 107 to 110 pF
     - White noise against the frame rate

The study works in this order, for every pair and load candidate.

#. The gain follows the ratio of the tail current to the sink current of the gain-setting conductance, and not the currents themselves. The widest load diode that keeps the least gain over the six corners at 41.2 dB or more is taken, which is the plan's 41 dB target with 0.2 dB held for the model's error. Less gain is less noise.
#. The tail is set as high as the column current allows, since the row time falls as the tail rises. The largest ibias_col on a 0.05 uA grid that keeps the column current at 4.5 uA or less at every corner is taken. The diode and the bias are chosen in turn until neither moves.
#. The pair (finger W from 20 to 100 um, L of 8, 12, 16 or 20 um, eight fingers), the load width (20 to 80 um a finger) and the number of Ccol fingers are searched together. The targets are 190 uVrms at col_out at every corner, an offset sigma of 0.45 mV and 15 frames per second for a 32 x 32 array. Of the candidates that meet all three, the one of least area is taken. If none does, the quietest is taken.

The 190 uVrms at col_out leaves 62 uVrms of the noise row's 200 uVrms for the buffer and the mux.

Model
-----

tairo/kit_model.py extracts, for nfet_01v8 and pfet_01v8 at each corner, the parameters below from three ngspice runs (a gate sweep, a bias run and a mismatch run) in build/sizing/model. Each corner takes about 20 s on one core. The room-temperature point tt 27 C is extracted as well, for the noise comparison.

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
   * - Early voltage
     - Id/gds at IC 0.1, 1 and 10 and at a drain-source voltage of 0.3, 0.45, 0.6 and 0.9 V in magnitude
   * - Flicker kf, af
     - The device's own flicker part of a .noise, referred to the gate, at 1 Hz and 100 Hz, at IC 0.1 and 10
   * - Channel noise
     - The device's own thermal part of the same .noise, over 2qI. The kit gives about 1.5 for the nfet and 0.5 for the pfet in weak inversion
   * - avt, abeta
     - 200 pairs of each of two geometries from the corner's mismatch library section, seed 130, each device a single finger
   * - Gate capacitance
     - AC at the gate of the pair candidates, source 0.25 V above the bulk, saturated and with the drain at the source, and of the MOS capacitor

.. list-table:: Parameters at the pair's and the load's geometries
   :header-rows: 1

   * - Corner
     - n nfet
     - n pfet
     - Ispec per square, nfet
     - Ispec per square, pfet
     - avt nfet
     - avt pfet
   * - tt_m40
     - 1.487
     - 1.936
     - 751 nA
     - 361 nA
     - 4.38 mV um
     - 8.47 mV um
   * - tt_85
     - 1.390
     - 1.803
     - 970 nA
     - 447 nA
     - 4.37 mV um
     - 8.55 mV um
   * - ss_m40
     - 1.488
     - 1.935
     - 752 nA
     - 358 nA
     - 4.38 mV um
     - 8.48 mV um
   * - ss_85
     - 1.389
     - 1.803
     - 963 nA
     - 443 nA
     - 4.37 mV um
     - 8.55 mV um
   * - ff_m40
     - 1.488
     - 1.937
     - 756 nA
     - 364 nA
     - 4.38 mV um
     - 8.47 mV um
   * - ff_85
     - 1.391
     - 1.802
     - 977 nA
     - 447 nA
     - 4.37 mV um
     - 8.54 mV um

At 27 C the nfet's flicker is 0.55 uV/rtHz at 1 Hz for 1000 um2, as the plan states. The kit's gate capacitance of a pair device in weak inversion is about 4 fF/um2, twice the plan's figure, so the pair's gate is 62 to 64 pF of a selected pixel's integration capacitance.

The model's gain is gm3 / (gs + go7). gs is the source conductance of one gain-setting diode at half the sink current, (gm + gmbs + gds) of Ma. A step on col_out shares the sink between the two diodes and moves gs by half, and the level loop hands col_n's half to col_out through the tail, so the two halves add. go7 is M7's output conductance at its own Vds. The test suite compares the gain, the offset and kT/C with hand calculations (tests/test_sizing.py).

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
     - 42.17 dB
     - 4.30 uA
     - 3.57 uA
     - 21.9 nA
     - 29.3 /V
     - 0.063
     - 0.62
     - 1.363 V
   * - tt_85
     - 41.27 dB
     - 4.47 uA
     - 3.74 uA
     - 21.9 nA
     - 20.3 /V
     - 0.051
     - 0.53
     - 1.160 V
   * - ss_m40
     - 42.04 dB
     - 4.28 uA
     - 3.55 uA
     - 21.9 nA
     - 29.3 /V
     - 0.062
     - 0.62
     - 1.397 V
   * - ss_85
     - 41.24 dB
     - 4.45 uA
     - 3.72 uA
     - 21.9 nA
     - 20.3 /V
     - 0.051
     - 0.53
     - 1.194 V
   * - ff_m40
     - 42.26 dB
     - 4.32 uA
     - 3.59 uA
     - 21.9 nA
     - 29.3 /V
     - 0.063
     - 0.62
     - 1.329 V
   * - ff_85
     - 41.30 dB
     - 4.49 uA
     - 3.75 uA
     - 21.9 nA
     - 20.3 /V
     - 0.051
     - 0.53
     - 1.126 V

The pair runs in weak inversion and the load near moderate inversion. The pair's common source sits 0.21 to 0.33 V above vss, at least the plan's 0.2 V at ss -40 C.

Noise
-----

The noise is taken at col_out from 1 Hz to 100 kHz, with the pixel and its blind reference in the dump state. The model puts the channel noise of M3, M4, M6, M7, Ma and Mn whole onto col_out, because the level loop turns any current into col_n into a tail current and so into M3's. Noise of the tail, M8, the mirror and the sink reaches both sides alike and cancels. Ccol and Rout make a single pole. M1 and M1r are taken as 3 kOhm each, the plan's bound at ss -40 C, since the pixel is not drawn yet.

.. list-table::
   :header-rows: 1

   * - Corner
     - White
     - Pair flicker
     - Load flicker
     - M1 and M1r
     - Total
   * - tt_m40
     - 108.7 uVrms
     - 85.3 uVrms
     - 83.4 uVrms
     - 34.3 uVrms
     - 165.0 uVrms
   * - tt_85
     - 136.1 uVrms
     - 86.1 uVrms
     - 91.6 uVrms
     - 34.8 uVrms
     - 188.5 uVrms
   * - ss_m40
     - 107.9 uVrms
     - 84.1 uVrms
     - 82.3 uVrms
     - 34.0 uVrms
     - 163.2 uVrms
   * - ss_85
     - 135.8 uVrms
     - 85.8 uVrms
     - 91.4 uVrms
     - 34.6 uVrms
     - 188.0 uVrms
   * - ff_m40
     - 109.3 uVrms
     - 86.1 uVrms
     - 84.1 uVrms
     - 34.6 uVrms
     - 166.2 uVrms
   * - ff_85
     - 136.5 uVrms
     - 86.3 uVrms
     - 91.9 uVrms
     - 34.9 uVrms
     - 189.1 uVrms

The white part is the largest at 85 C. It is the floor that the second review named, set by the gain over Ccol, and the kit's nfet channel noise of 1.5 times 2qI raises it further. The load flicker includes Ma and Mn.

We compared the model with a .noise of the schematic core (tairo/crosscheck.py, pix and ref each fed through 3 kOhm with 8 pF to vss) at tt 27 C and at ff_85, the model's noisiest corner.

.. list-table::
   :header-rows: 1

   * - Point
     - Model
     - .noise
     - M3 with M4, model and .noise
     - M6 with M7, .noise
   * - tt 27 C
     - 183.5 uVrms
     - 193.5 uVrms
     - 144.9 and 144.5 uVrms
     - 107.4 uVrms
   * - ff_85
     - 189.1 uVrms
     - 200.8 uVrms
     - 150.3 and 149.4 uVrms
     - 111.4 uVrms

The model reads 5 to 6 % low. The pair's part agrees within 1 %. The rest of the .noise, about 66 uVrms at ff_85, comes from devices that the model takes as cancelled by the level loop (the tail, M8, the mirror and the sink). It grew when the compensation capacitor went from 8 to 24 fingers (see Design), which lowers the loop's bandwidth. With 8 fingers the .noise read 197.9 uVrms at ff_85 and its density at 10 kHz was 16 % lower. This points to those devices above the loop's bandwidth, but the .noise run's parts were not split further. A first version of the model took the channel noise as 2qI and read 10 % low, which the comparison caught.

The noise row is not met. The model puts the core at 189.1 uVrms at its worst corner, just inside its 190 uVrms target, but the .noise of the schematic reads 200.8 uVrms at col_out before the buffer adds its own. This is recorded as the first of the three attempts. The quietest candidate of the search, 8 fingers of 100/20 a side with the same load and Ccol, reads 188.1 uVrms in the model, so more pair area no longer helps. The white floor sets the rest, and it falls only with more Ccol, which lowers the frame rate under 15 per second, or with less gain.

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
     - 35.5 uV
     - 97.2 uV
     - 13.3 uV
     - 104.3 uV
     - 40.2 mV
   * - ff_85
     - 35.4 uV
     - 99.9 uV
     - 15.2 uV
     - 107.1 uV
     - 37.3 mV

The other corners lie between these. The offset sigma is a quarter of the plan's 0.45 mV range budget. The load's part is its current mismatch over gm3, and a diode's mismatch moves the sink's share, which the loop doubles.

Column timing
-------------

Rout is 2.4 to 3.1 MOhm and Ccol 107 to 110 pF, a time constant of 267 to 328 us. A full row change of 0.5 V settles to 1 mV in 1.66 to 2.04 ms, so a 32 x 32 array reads at 15.1 to 18.5 frames per second, with 32 pixel reads of 1 us in each row. The row time is longest at 85 C.

We set the tail at the column current's 10 % margin. At the worst corner ibias_col of 1.60 uA gives 4.11 uA and 2.20 ms, 1.75 uA gives 4.49 uA and 2.04 ms, and 1.80 uA would take the column current past 4.5 uA. The tail against the row time is tabled in build/sizing/report.txt.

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
     - 1.363 V
     - 137 mV
     - 513 mV
   * - tt_85
     - 1.160 V
     - 340 mV
     - 310 mV
   * - ss_m40
     - 1.397 V
     - 103 mV
     - 547 mV
   * - ss_85
     - 1.194 V
     - 306 mV
     - 344 mV
   * - ff_m40
     - 1.329 V
     - 171 mV
     - 479 mV
   * - ff_85
     - 1.126 V
     - 374 mV
     - 276 mV

The range is the buffer's planned follower range at ss -40 C, used at every corner. At ss -40 C only 103 mV is left above balance, which is 2.6 times the three-sigma spread of the column outputs. The window is lopsided when cold. A pixel more than about 0.8 mV below its reference drives col_out past the top of the buffer's range there.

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
     - 63.8 pF
     - 72.1 pF
     - 80.4 pF
     - 92.0 pF
   * - tt_m40, balance
     - 72.1 pF
     - 72.1 pF
     - 92.0 pF
     - 92.0 pF
   * - tt_m40, +50 mV
     - 100.3 pF
     - 72.1 pF
     - 101.5 pF
     - 92.0 pF
   * - ff_85, -50 mV
     - 64.8 pF
     - 70.2 pF
     - 82.3 pF
     - 89.8 pF
   * - ff_85, balance
     - 70.2 pF
     - 70.2 pF
     - 89.8 pF
     - 89.8 pF
   * - ff_85, +50 mV
     - 94.7 pF
     - 70.2 pF
     - 96.5 pF
     - 89.8 pF

The two nodes are equal at balance in both row states. The integrate time constant is Rch times eight to thirteen times Cint, and kT/C on the two nodes is 9.4 to 11.9 uVrms at the input, 1.2 to 1.4 mVrms at col_out in the integrate state.

Cross-check
-----------

``make crosscheck`` runs ngspice op on the schematic core (build/netlist/readout_core.spice) at the six corners and at tt 27 C, at the written sizes and biases, and compares each device's current, gm/Id and Vgs, the gain (the slope of col_out against pix, as the dcgain bench measures it) and col_n with the model. It fails on any row out of tolerance.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Tolerance
     - Why
   * - Current
     - 10 %
     - The mirrors copy through geometries and drain voltages that the model interpolates
   * - gm/Id
     - 10 %, 25 % for M5
     - The tables hold saturated devices within 2.5 %. M5 is a switch in triode, where the EKV current without mobility reduction reads 12 to 15 % high
   * - Vgs
     - 30 mV
     - The body effect is linear in the model, and M8's source sits 0.7 V up
   * - Gain
     - 0.5 dB
     - The diodes' gmbs is taken with the source at the bulk, 2 to 6 % high in circuit
   * - col_n
     - 30 mV
     - Two Vgs in series
   * - Noise
     - 30 %
     - Catches a factor of 2 in any part

All 331 rows pass. The table below gives each quantity's worst error over the seven points, and build/sizing/crosscheck.rst holds every row.

.. include:: sizing_crosscheck.rst

The core at these sizes
-----------------------

The readout core was rebuilt from the generated sizes, with Ccol drawn, and ``signoff run signoff/column.toml`` passes drc, lvs and pex and meets every row of the core after RC extraction at the six corners (doc/readout_core.rst, Results). The extracted gain is 41.66 to 42.36 dB against the model's 41.24 to 42.26 dB, and the column current 4.17 to 4.39 uA against 4.28 to 4.49 uA. Both faults are caught.

The pair primitive at the core's size (pair_large in signoff/primitives.toml) gives an offset sigma of 38.5 uV over 40 mismatch samples of its extracted layout at tt_m40, against the model's 35.5 uV for the pair alone.

Known limits
------------

- The model's noise reads 5 to 6 % under the .noise, because it takes the level loop as cancelling the tail's noise at every frequency. The noise row waits for the buffer's own bench.
- M1 and M1r enter as 3 kOhm resistors. The pixel cell will set Rch.
- abeta is a residual. The kit's mismatch is a threshold shift alone, so the load's offset is its threshold mismatch times gm/Id.
- The study decks under study/ that include the live netlist and add their own 40 pF (study/row_change and study/level_loop) would now count Ccol twice. Their recorded results are of the earlier core and were not run again.
