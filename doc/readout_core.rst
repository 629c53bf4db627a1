Readout core
============

The readout core is one pixel above one column load, each a cell of its own (Pixel and column load), placed and routed as a column of one pixel. The pixel holds the detector and its blind reference with their capacitors, the readout pair and its row switch, and the column load holds what every pixel of a column shares. The core carries the gain, offset, column current and noise rows of the specification until the slice exists, and a second pixel joined to it carries the row memory and the selection offset. Its level loop sits on the tail, for the reasons given in the changes note, which the plan has since taken.

Design
------

The pair M3/M4 compares pix with ref and steers the tail current between the two sides of the column load. A differential cascode M3c/M4c sits on the pair's drains and the row switch M5 on its common source, and the row line drives the gates of all three. A selected row's cascodes connect its pair to col_out and col_n and M5 connects it to the tail. An unselected pair floats off both, and the keeper Mk holds its common source at the tail's level through gigaohms so that M5 closes without a jump.

M6 and M7 are equal pfet current sources that mirror the diode Mp, so their currents do not follow vdd. M8 follows col_n onto the gate of the tail nfet Mt. This loop sets the tail to the sum of the two load currents and holds col_n two nfet Vgs above vss. The MOS capacitor Mc on col_n is the loop's dominant pole. At balance the two halves are equal, so col_out sits on col_n.

The column capacitor Ccol (the device Mcol) is an nfet MOS capacitor with its gate on col_out and its source, drain and body on vss. It band-limits col_out and so sets the white noise and the row settling time. col_out stays above 0.95 V, so its channel is inverted over the whole window and its capacitance moves by only 4 % across it. The sizing study (Sizing study) sets it at 15 fingers of 50/20, 114 to 117 pF, against the frame rate.

With the cascode the M3 side's output resistance is far above M7's, and M7 alone would set a gain near 57 dB. The gain is set instead by a differential conductance between col_out and col_n. Two pfet diodes, Ma from col_out and Mn from col_n, meet at the node gs, which a stack of 5 column-mirror fingers in series (Mg) sinks by about 34 nA. At balance both diodes carry the same current, so no current flows from col_out to col_n and the balance point does not move. A difference between col_out and col_n shifts the current between the diodes. In weak inversion each diode's source conductance is its current times n over n UT, and the pair's transconductance is its current over n UT, so to first order the gain follows the ratio of the two currents and the body factor, and not the temperature. The level loop doubles the conductance that col_out sees, because it hands the share of col_n to col_out through the tail. What remains is a spread of about 1 dB, lowest at 85 C, through n and M7's output conductance.

.. list-table::
   :header-rows: 1

   * - Device
     - Size (um)
     - Function
   * - M1, M1r
     - 4.5/0.5 each
     - Detector and reset device on pix, and its copy on ref, gates on rst and rst_ref
   * - Cint, Cint_r
     - 8 units of 19.4 x 24.4 each
     - Integration capacitors from pix and ref to vss, under a metal5 shield on vss
   * - M3, M4
     - 8 fingers of 120/16 a side, one dummy at each end, ABBA
     - Readout pair, gates on pix and ref
   * - M3c, M4c
     - 20/2
     - Cascodes of M3 and M4 onto col_out and col_n, gates on row
   * - M5
     - 4/0.5
     - Row switch between the pair's common source and the tail, gate on row
   * - Mk
     - 0.55/20
     - Keeper from the pair's common source to the tail, gate on vkeep
   * - Mt
     - 10/8
     - Tail, driven by the level loop
   * - M6, M7
     - 2 strings each, each string 4 fingers of 25/20 in series, ABBA with a dummy at each end
     - Load current sources on col_n and col_out
   * - Mp
     - One string of 4 fingers of 3.6/20 in series
     - Diode that M6 and M7 mirror, fed by Mq
   * - M8
     - 8 fingers of 10/2
     - Follower from col_n to the tail gate
   * - Mb, Mq, Ms
     - 16, 1 and 1 fingers of 8/16
     - Column mirror, its diode on ibias_col, the sinks of Mp and M8
   * - Mc
     - 24 fingers of 30/10
     - MOS capacitor on col_n, about 60 pF
   * - Mcol
     - 15 fingers of 50/20
     - Column capacitor Ccol on col_out, 114 to 117 pF at col_n
   * - Ma, Mn
     - 4/2, a dummy at each end
     - pfet diodes from col_out and col_n into gs
   * - Mg
     - 5 fingers of 8/16 in series
     - Sink of gs, a stack of column-mirror fingers

The biases are in the same file. The row line sits at vcas (1.1 V) when selected and at vss otherwise, and vkeep is 0.65 V.

The sizes live in design/sizes.toml, which the sizing study writes (doc/sizing.rst) and which the schematic (xschem/readout_core.sch) and the layout (tairo/cells/readout_core.py) both read. The schematic writes every device as fingers of one width with m, as the layout draws them, because the kit's models simulate a device of nf fingers differently from the same fingers drawn apart, and only the second form matches the extracted layout.

The detector M1 (one finger of 4.5/0.5 from vant to pix, gate on rst) and Cint (8 units of cap_mim_m3_1, 7.68 pF at tt, pix to vss) sit on pix, and M1r and Cint_r, their copies without an antenna, on ref. The sizing study sizes M1 for 2.5 kOhm or less in the dump state (rst at vdd) at every corner (Sizing study, Detector). The benches of the gain, the offset, the supply and the level loop hold rst and rst_ref at 0 V, so that pix and ref follow their sources, and the noise bench holds both at vdd.

Layout
~~~~~~

.. image:: readout_core.png
   :width: 100%

The picture is drawn by ``python3 -m tairo.flow.render build/gds/readout_core.gds doc/readout_core.png``. The core places colload at its origin and the pixel above it, left edges aligned, with a channel of 6.6 um between the two. colload labels col_out, col_n and tail at its bottom edge and runs their trunks up to its top edge, and the pixel labels them with vss at its bottom edge. In the channel each of the four nets has a metal4 track of its own, reached by a metal3 riser with a via3 from each cell. The core's ports are labelled on the port shapes of the cell that has the net, the pixel's inputs at the pixel's edges and vdd, vss, ibias_col, col_out, col_n and tail on colload's. The schematic (xschem/readout_core.sch) places the two cells' symbols as Xpixel and Xcolload.

- The core is 499.2 um wide and 348.9 um tall, 174,170 um2. colload sets its width.
- tairo/cells/readout_core.py checks that each joined net's shape sits on the edge that faces the channel and that no two risers would touch, and fails otherwise.
- The cells' own layouts are those signed off as pixel and colload. The core's Magic script draws each once as a subcell, so the core cannot drift from them.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.8 V column supply, where the column current is measured
   * - pix
     - analog
     - Integration node of the pixel, gate of M3, labelled for benches
   * - ref
     - analog
     - Blind-reference node, gate of M4, labelled for benches
   * - vant, vant_ref
     - bias
     - Sources of M1 and M1r. vant_ref is a trim input, equal to vant in the design
   * - rst, rst_ref
     - bias
     - Gates of M1 and M1r, at vdd in the dump state
   * - row
     - input
     - Row select, active high
   * - ibias_col
     - bias
     - 2.6 uA into the column mirror's diode
   * - col_n
     - analog
     - Balance node, held by the level loop
   * - col_out
     - output
     - Column output
   * - vkeep
     - bias
     - Gate of the keeper Mk
   * - tail
     - analog
     - Tail node, shared with the other pixels of the column

Results
-------

The figures are from ``signoff run signoff/column.toml -j 4`` at commit f8c8c96, on the RC-extracted cells at the six corners of the specification, at the sizes of the sizing study. Its spec check ended with every failure on the pending list. The benches are in benches/ and take every bias from design/sizes.toml. The level bench hangs 31 unselected rows (build/netlist/pixel_pair.spice, rows at vss and keepers on) on the tail, col_out and col_n of the extracted core, and the column bench hangs a second extracted pixel and 30 such rows. No bench puts a capacitor on col_out, because Ccol is drawn in colload.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Least
     - Greatest
   * - readout_gain
     - at least 40 dB
     - 41.21 dB (ff_85)
     - 41.64 dB (ss_m40)
   * - column_current
     - at most 5 uA
     - 4.15 uA (ff_m40)
     - 4.44 uA (ss_85)
   * - offset_sigma
     - at most 3 mV, sigma of 40 samples
     - 0.066 mV (tt_m40)
     -
   * - offset_systematic
     - -3 to 3 mV
     - 0.0011 mV (ss_m40)
     - 0.0016 mV (ff_85)
   * - core_supply_rejection (own)
     - at least 40 dB at 1 kHz
     - 50.8 dB (ss_m40)
     - 57.3 dB (ff_85)
   * - level_ringing (own)
     - at most 8 %
     - 1.51 % (ss_m40)
     - 1.67 % (tt_85)
   * - balance_level (own)
     - 1.0 to 1.4 V
     - 1.09 V (ff_85)
     - 1.37 V (ss_m40)
   * - column_noise (own)
     - at most 170 uVrms
     - 130.6 uVrms (ff_m40)
     - 158.4 uVrms (ss_85)
   * - row_memory (own)
     - -0.5 to 0.5 %, both pixels released (rst and rst_ref at 0 V) before the change
     - 0.006 % (ss_85)
     - 0.018 % (ff_m40)
   * - selection_offset (own)
     - -2 to 2 mV
     - 0.12 mV (ss_85)
     - 0.61 mV (tt_m40)

Every row held before the core was rebuilt from its cells holds on it. The gain lies inside the design target of 41 to 43 dB at every corner, lowest at 85 C, and the sizing study's target of 41.2 dB after extraction holds by 0.01 dB at ff_85. The column current keeps the study's 10 % margin, and col_n keeps 30 mV under the top of its row at ss_m40, where the study holds it. The offset is far inside its rows, and the column noise is met with 12 uVrms to spare at 85 C (Column noise below). The row memory and the selection offset are in Row changes below. The same run plants the faults in copies of the project.

.. list-table::
   :header-rows: 1

   * - Fault
     - Row
     - Figure over the six corners
   * - M6 at half its width
     - readout_gain
     - 7.8 to 8.9 dB
   * - M6 at half its width
     - offset_systematic
     - 22.2 to 32.6 mV, from the patched copy named in Offset
   * - One finger of M3 drawn with its gate on the pair's common source, in the layout only
     - offset_systematic
     - 4.4 to 6.3 mV
   * - Six of the 24 fingers of the MOS capacitor on col_n
     - level_ringing
     - 60.8 to 61.4 %
   * - M3c bypassed by a strap from its drain to its source, in the layout only
     - row_memory
     - 37.8 to 49.4 %

The faults of the pixel's Cint against lvs and drc are in the pixel note (Pixel and column load, Faults). The run was stopped in the fault of M6 at half its width against offset_systematic, whose offset bench then had a servo whose op on this core failed to converge (Offset below). With the bench's bracket search the fault reads 22.2 to 32.6 mV (Offset below).

A finger missing from one side of a pair of N fingers a side shifts the offset by n UT ln(N / (N - 1)), about n UT / N. With N = 8 and the nfet's n of the sizing study's model that is 4.0 mV at -40 C and 5.7 mV at 85 C, and the bench reads 4.4 to 6.3 mV. The halved M6 asks the pair to split the tail 2 to 1, n UT ln 2 or 21 to 30 mV, against 22.2 to 32.6 mV measured.

Ccol is 104.3 to 109.6 pF over the col_out window of 0.95 to 1.45 V at the six corners, from an AC analysis at 1 kHz of the device in the schematic netlist (``python3 -m tairo.sizing.gate_capacitance --jobs 2``, output in study/column_capacitor/results.txt).

The level loop's phase margin of 72 degrees (``python3 study/level_loop/run.py``, study/level_loop) was measured with the first-cut pair of 3,200 um2 a device and 8 compensation fingers. With the sized pair the tail's pole is lower, and the compensation capacitor has 24 fingers so that the loop rings by under 2 %. The loop gain was not probed again at these sizes.

The extracted core was slow to simulate when its taps were contacted along their whole length. Magic's resistance extraction then gave about 99,000 resistors, most of them on vss, and a dcgain bench took 13 to 21 minutes a corner. The rings and stripes are now contacted in pieces of 1 um every 10 um (tairo/layout/row.py, segments()), which left about 14,500 resistors at the study's sizes in the core before it was rebuilt from its cells. The benches' solver and run times are in Solver and run times below.

Offset
------

The offset is the differential input v(pix) - v(ref) at which col_out equals col_n, the balance point. The offset bench keeps ref at vant and moves pix by a source in series with it. It searches for the crossing by a secant over ops of the core. The first step takes the core's gain as 100, and each later step takes the slope of the last two ops. The search ends at the op that puts col_out within 10 uV of col_n, which is under 0.1 uV at the input at the core's gain, and that op's input is the offset. So the op that ends the search is itself the confirmation.

The secant hands the search over to a bracket search when col_out sits more than 0.1 V from col_n at zero input, when the slope is not falling by at least 1 V/V, when a step leaves 0.2 V either side of ref, or when five ops have not landed. This is the case when an offset drives col_out towards a rail at zero input. The output's distance from col_n over the gain would then read low, and the secant finds little slope there. A higher pix pulls col_out down, so the crossing lies above zero input when col_out sits above col_n. The bracket search steps the input that way by 1, 2, 4 and on to 200 mV until col_out passes col_n, and false position (Illinois) closes on the crossing inside the bracket, for up to 16 ops. The bench takes the held op nearest the crossing, and prints its input as vos_mv if col_out sits within 0.1 mV of col_n there, which is under 1 uV at the input at the core's gain. Otherwise it prints no vos_mv and the row fails.

- The bench prints which of the searches found the crossing and after how many ops.
- Until the core was built from its two cells, a servo took the bracket search's place. It drove pix from col_out - col_n with a gain of 10,000, bounded to 0.2 V either side of ref, so that one op landed near the crossing. On the core of two cells under the halved M6 at tt_85 its op failed gmin and source stepping and ran ngspice's transient op for over 15 minutes. A DC sweep from zero input converged, but in signoff's HSPICE mode (ngbehavior hsa) each point of it ran gmin stepping, about a second a point. Held ops converge in that mode in 2 to 6 s each.
- Under the halved M6 an op can land on a second solution with col_n and col_out both near the tail's 0.33 V, where they look balanced. An op counts only with col_n above 0.9 V. The bracket search steps halfway back from such an op, and false position moves the bracket's far end halfway in.
- The bench's tests run it on stand-ins with a known offset, with gains of 40 and 300 where the secant must land without the bracket search, with col_out just inside and just past 0.1 V from col_n at zero input, with col_out on a rail at zero input on either side of the crossing and on a rail near enough for the secant to stall, with crossings just inside and just past 0.2 V, with col_out stopping just inside and just past 0.1 mV of col_n, with col_n collapsed to 0.33 V everywhere and past 25 mV, and with no crossing.
- Under the two faults of the offset row, on patched copies of the working tree after commit fb03f0d run by ``signoff sim signoff/column.toml offset --samples 0 -j 2``, every corner went to the bracket search after one op, bracketed the crossing in four more, and landed by false position in 5 to 8 ops. The halved M6 read 22.2 to 32.6 mV and the finger of M3 on cs 4.39 to 6.30 mV.
- In ``signoff run signoff/column.toml -j 6`` at commit 741a268 each of the 46 offset runs of the spec check on the extracted core landed by the secant alone, 41 in three ops and 5 in four.

The systematic offset is 1.1 to 1.6 uV at the six corners, since colload's supply strap took the drop along the load's vdd bus off the load (Pixel and column load, Supply strap). It was 14 to 17 uV before. signoff takes the 40 mismatch samples of offset_sigma at tt_m40, and their sigma is 0.066 mV, about a forty-fifth of the limit and a seventh of the plan's range budget of 0.45 mV. ``make mc`` runs 300 samples of the same bench at tt_m40 and summarises them in doc/offset_mc.txt. We ran it as ``make mc JOBS=6`` on the design files of commit d0d6b5f. The 300 samples have a sigma of 0.058 mV and a mean of 0.013 mV, which is the systematic offset at that corner, and the largest offset is 0.205 mV. The first 40 samples are the sign-off's 40. The 300 took 31 minutes with -j 6, with the bench of that commit, which ran the servo for every sample.

The hand figure is Pelgrom's, with the pair's threshold mismatch, the load's current mismatch and the gain-setting diodes' threshold mismatch, each referred to the input through gm of M3.

sigma(Vos)^2 = Avt,n^2 / (W L of M3) + ((gm/Id of M7)^2 Avt,p^2 + Abeta,p^2) / ((W L of M7) (gm/Id of M3)^2) + (Id of Ma / Id of M3)^2 (gm/Id of Ma / gm/Id of M3)^2 Avt,p^2 / (W L of Ma)

A threshold step between Ma and Mn moves gm of Ma times the step from one side to the other, which the pair takes up. The constants are those of the sizing study's kit model at tt_m40 for a pair of devices (Avt of 4.38 mV um for the nfet and 8.47 mV um for the pfet, Abeta of 0.149 % um for the pfet). gm/Id of M3 (30.46 /V), M7 (7.17 /V) and Ma (22.06 /V) and the current of Ma over M3's (16.9 nA over 1.91 uA) are from the cross-check's op of the schematic core. The areas are 15,360 um2 for M3, 4,000 um2 for M7 (two strings of four 25/20 fingers) and 8 um2 for Ma.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pair
     - Load
     - Diodes
     - Hand figure
     - 40 samples
     - 300 samples
   * - tt_m40
     - 0.035 mV
     - 0.032 mV
     - 0.019 mV
     - 0.051 mV
     - 0.064 mV
     - 0.058 mV

The three parts are of one size, since the study made the load long and the pair large. The hand figure is 20 % under the 40-sample sigma, whose standard error is about 11 %, and 11 % under the sigma of 300 samples. The sizing study's model gives 51.3 uV at the same corner. tests/cases/readout_core/offset.toml records the run's figures, and a test holds the hand figure within 35 % of the measured sigma, which a factor of 2 either way would leave.

Column noise
------------

The noise bench integrates the noise at col_out from 1 Hz to 100 kHz, 20 points a decade, with pix and ref each fed from vant through 3 kOhm with 8 pF to vss. These stand in for the detector's channel in the dump state and for Cint until the pixel cell exists, as in the sizing study's cross-check. The own row column_noise holds col_out to 170 uVrms, which leaves 105 uVrms of the specification's 200 uVrms for the buffer and the mux. The specification's noise row is taken at the buffer's output, so it stays open until the buffer is built, and the bench does not print its figure.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt_m40
     - tt_85
     - ss_m40
     - ss_85
     - ff_m40
     - ff_85
   * - col_out noise, uVrms
     - 133.3
     - 158.8
     - 133.3
     - 159.4
     - 133.0
     - 158.2

At the sizing study's first sizes (pair 95/20, a load of single fingers of 80/20, mirror unit 2/4, cascodes 10/1) the same bench read 171.8 to 200.8 uVrms (``signoff run signoff/column.toml -j 3`` at commit 4346aaf), which was the noise row's first attempt. The study then modelled every device that reaches col_out and sized the load, the mirror and the cascodes for noise (Sizing study, Noise). The extracted core reads within 0.5 % of the schematic's .noise in the study's cross-check (``make crosscheck`` at the same sizes), where the pair M3 with M4 is 142 uVrms of the 160 at ss_85. ngspice 45 refuses .noise with the KLU solver, so the noise deck keeps the default one.

Random size changes
-------------------

Two changes of one entry of design/sizes.toml each, drawn at random before the offset and noise benches existed (seed 20261220), had met every row that could then be measured. We ran each again on the sizes of commit a5b9550, in a fresh clone with the one entry changed, through ``make core`` and ``signoff run signoff/column.toml --only spec -j 2``. Both are now caught.

.. list-table::
   :header-rows: 1

   * - Change
     - Caught by
     - Figure
     - Other rows
   * - The pair's finger L halved, 120/8
     - column_noise
     - 157.1 to 181.9 uVrms, over 170 at the three 85 C corners
     - Gain 41.37 to 41.96 dB, offset sigma 0.064 mV, ringing 0.37 to 0.43 %
   * - The pair's finger W doubled, 240/16
     - level_ringing
     - 14.5 to 15.2 % at every corner
     - Gain 41.35 dB or more, offset sigma 0.037 mV, column noise 122.4 to 147.8 uVrms

A shorter pair has more flicker, and a wider one hangs twice the gate on the tail node, which lowers the level loop's second pole.

Two survivors of a second draw at review (seed 20261221) had met every row at the sizes of that time. We ran each again on the extracted cells of commit b3f8721, in a copy of the project with the one entry changed, through ``python3 -m tairo.flow.build netlist``, the layouts of the pixel, colload and the core, and ``signoff sim signoff/column.toml column -j 2``. The column bench catches the first and finds the second benign.

.. list-table::
   :header-rows: 1

   * - Change
     - Caught by
     - Figure
     - The design at commit f8c8c96
   * - Ccol's finger W doubled, 100/20
     - row_memory
     - 0.95 to 1.62 % at every corner, select_mv -0.28 to 0.43 mV, row_settle_ms 1.96 to 2.22 at the two corners where it settles within the run
     - memory 0.006 to 0.018 %, row_settle_ms 0.98 to 1.30
   * - vkeep doubled, 1.3 V
     - none, benign
     - memory 0.017 to 0.083 %, select_mv -0.27 to 0.55 mV, row_settle_ms 1.06 to 1.76
     - select_mv 0.12 to 0.61 mV

A column capacitor of twice the size doubles the output time constant, so about 1 % of the previous row is left at the row time. A keeper gate at 1.3 V holds an idle pair's common source at the tail more firmly and moves no figure of the bench out of its row. Its cost is the level loop's ringing, 2.3 to 4.8 % at the review against 8 % allowed, which the review recorded.

Gain setting
------------

The plan offers two ways to hold the gain at 41 to 43 dB. We simulated both at schematic level on the core with the cascode and 40 pF on col_out, by ``python3 study/gain_setting/run.py`` with the arguments on the first line of study/gain_setting/results.txt, which holds its output. The short load has M6 and M7 at L = 0.47 um with 800 um2 a side, the plan's figure for its noise and offset. The conductance is the one drawn.

.. list-table::
   :header-rows: 1

   * - Form
     - Gain over six corners
     - Spread
     - Gain to 0.2 V off balance
     - col_out noise, 1 Hz to 100 kHz
     - Column current
   * - Differential conductance (drawn)
     - 41.78 to 42.76 dB
     - 0.98 dB
     - 46.6 to 49.0 dB
     - 308 to 346 uVrms
     - 3.32 to 3.47 uA
   * - Short load, L = 0.47 um
     - 40.91 to 43.10 dB
     - 2.19 dB
     - 40.6 to 43.7 dB
     - 322 to 381 uVrms
     - 3.47 to 3.88 uA

The conductance holds the gain in less than half the spread, with less noise at the same gain and no short devices. The short load's gain follows its early voltage over n UT, which falls with temperature. Its column current also rises, because a short M6 no longer copies Mp closely. The gain of the conductance follows the sink current. Eight fingers in the stack (36 nA) gave 37.1 to 37.5 dB and sixteen give 41.8 to 42.8 dB. A single narrow sink of 0.5/8 gave a spread of 2.7 dB, because its ratio to the mirror's 2/4 fingers moves with the corner, so the sink is a stack of the mirror's own fingers.

The conductance is linear only near balance. Each diode's current follows a tanh of the difference over 2 UT, so the conductance falls once col_out is more than about 0.1 V off col_n, and the gain to 0.2 V off balance (the input that puts col_out there, over 0.2 V) is 4.9 to 6.2 dB above the small-signal gain. The short load is linear over the window to within 0.8 dB. The gain row and the offset budget are taken at balance, so the conductance meets the specification. The response of a pixel far off balance is not linear, and the sizing study is to weigh this against the short load's spread.

Noise is not yet a row of this cell. The noise above is at col_out with the first-cut pair of 3200 um2 a device and 40 pF, and the sizing study is to bring it under the limit.

Keeper and idle rows
--------------------

An unselected pair floats with its common source and both drains as an island. Without a keeper the island's level is set by leakage. In the level-loop study it sat 0.1 to 0.5 mV below the tail at -40 C and 76 to 169 mV below it at 85 C, depending on ngspice's gmin. The keeper holds it 7.6 to 18.5 mV below the tail at the default gmin and 0.3 to 1.3 mV below it at a gmin of 1e-15 S. A keeper gate on vkeep costs the loop under half a degree.

Row changes
-----------

Column of two pixels
~~~~~~~~~~~~~~~~~~~~

The column bench (benches/column.sp) joins a second extracted pixel cell to the extracted core. The core's own pixel is A and the second is B. Both hang on col_out, col_n and the tail with 30 idle pixel_pair rows, as the level bench hangs them, so that the column holds 32 rows. Each pixel has its own row line, rst, rst_ref and vant_ref. Rows change make-before-break, the next row line up 1 us before the previous one falls, at the row time of 2.05 ms, which is 15 frames per second of 32 rows less 32 us of mux reads a row.

The bench runs two transients of the same timing.

- Held ops first put col_out within 5 mV under 1.445 V with A selected and dumped, by raising vant_ref of A. The first step takes the gain as 200 and a secant follows, then false position once two ops bracket the target, because col_out bends hard near the top. It took 4 to 6 ops a corner.
- In the top run the op has A selected at the top and dumped, and B dumped at zero input. Both are released at 20 us, and B takes A's row at 50 us.
- In the zero run A is at zero input. B takes A's row at 50 us, then A, dumped and released at zero while idle, takes it back. The rows change three times in all, twice at zero input.
- tairo/checks/column.py, the bench's post script, reads both runs. memory_pct is 100 times col_out of the top run minus col_out of the zero run at the row time after the change, over the same difference at the change. select_mv is col_out - col_n at the row time after each selection at zero input, the one of larger magnitude with its sign. row_settle_ms is the time after the change from which the top run stays within 1 mV of the zero run.

B is read against itself in the two runs because a selection moves a floating pix and ref by an amount that depends on the pixel's history, about +133 mV for a pixel never selected, +45 to +58 mV at a deselection and -45 to -60 mV at a selection after a dump. col_n follows the selected pair's common level, so two readings of B in one transient differed by 0.64 mV from this alone (Design review, finding 15). The bench runs KLU at a reltol of 1e-4, which read the memory within 0.002 points of 1e-5 on a stand-in, where the default of 1e-3 read it 0.037 points off. Its largest step of 25 us read the memory within 4 % of a 10 us step.

.. list-table:: Column bench on the extracted cells
   :header-rows: 1

   * - Corner
     - memory_pct, both pixels released (rst and rst_ref at 0 V) before the change
     - select_mv
     - A to B, B to A (mV)
     - row_settle_ms
     - A's swing (mV)
   * - tt_m40
     - 0.009
     - 0.61
     - 0.21, 0.61
     - 1.11
     - 108.7
   * - tt_85
     - 0.006
     - 0.50
     - 0.13, 0.50
     - 1.27
     - 316.8
   * - ss_m40
     - 0.011
     - 0.31
     - -0.31, 0.31
     - 0.98
     - 73.1
   * - ss_85
     - 0.006
     - 0.12
     - 0.09, 0.12
     - 1.22
     - 275.0
   * - ff_m40
     - 0.018
     - 0.38
     - -0.23, 0.38
     - 1.22
     - 142.2
   * - ff_85
     - 0.007
     - 0.18
     - 0.09, 0.18
     - 1.30
     - 353.1

The figures are from ``signoff run signoff/column.toml -j 4`` at commit f8c8c96. The own rows hold memory_pct within 0.5 % either way and select_mv within 2 mV either way, and both are met at every corner. The bench takes about 25 s a corner on one core on the extracted cells. The memory is a few thousandths of a percent because each pixel's cascode holds its pair's drains while col_out swings, so the previous row's level reaches pix only through what col_out leaves after the row time. With M3c bypassed by a strap (fault cascode_bypassed) the memory reads 48.5 % at tt_m40 (``signoff sim`` on a patched copy of commit 909ebcd).

With the pixels in the dump state through the read, the previous row decays with the output time constant and leaves more of it at the row time than the table gives. A row read in the dump state after one that drove col_out to its floor keeps far more than 0.5 % of that step at the row time, so that case fails the own row. Both cases stay open in signoff/pending (plan:case:row_memory_not_released).

We compared the column bench with hand figures at tt_m40 on the extracted cells of commit f8c8c96, recorded in tests/cases/column/hand_extracted_tt_m40.toml with the decks that made them. The gain of 120.7 comes from the dcgain bench, and gm(M3) of 57.3 uS from a step of pix with col_out held (``signoff sim tests/cases/column/hand_signoff.toml hand --corner tt_m40 --at jump=0.13002``). C(col_out) of 117.3 pF comes from an AC run at col_out of the extracted core, plus 0.24 pF from the other rows (bench hand_rows), and Rout from the same run equals A / gm within 0.01 %. Together they give a time constant of 246.9 us, a settling time to 1 mV of 1.157 ms and a memory of 0.0247 %. ``signoff sim signoff/column.toml column --corner tt_m40`` reads 226.2 us, 1.112 ms and 0.0145 %, and two more runs read 0.0130 % and 0.0153 %. The bench's shorter time constant is B's floating pix following col_out by 0.069 %, which brings the hand figure to within 1 % of the bench, and the memory's exponent of about 8 turns the 8 % into the factor of 1.7. With 80 fF more on pixel B's ref (bench column_ref_80f of the same configuration), the selection offset moves by -12.05 mV against -16.95 mV by hand, with C(ref) of 73.99 pF from ``python3 -m tairo.checks.pixel_balance --corners tt_m40``. tests/test_column.py holds each of these within bands that a factor of 2 or a swapped sign would leave.

The design's own selection offset of 0.61 mV is not predicted by hand. The systematic offset gives 0.13 mV at the output, and the pixel's 2.51 fF of imbalance gives -0.40 mV at B's selection and +0.37 mV at A's, where the bench reads +0.21 and +0.61 mV. At about 4 uV at the input these terms are as small as what the hand model leaves out, such as B's own pair offset, col_out and col_n moving unequally at the selection, and the drains' wiring. The test of the A to B sign stays in as a listed miss (a strict xfail).

select_mv holds what a selection leaves at zero input and no mismatch. The pair's random offset has a sigma of 0.066 mV at the input, about 8 mV on col_out, and the mismatch of Cint_r to Cint adds about 2.5 mV a tenth of a percent. Both are a fixed pattern of each pixel, which the bench does not sample.

The sections that follow are the schematic study that came before the cells. A column is the core as row 0 and 31 more pixels of the same size on the same col_out, col_n and tail. We ran it at schematic level with a blind reference in every pixel (M1 and M1r of 3/0.15, the kit's MiM capacitor of 8 pF on pix and on ref), 40 pF on col_out, and five row changes 2 ms apart. The row lines change make-before-break, with the next row up for 1.1 us before the previous one falls, so the tail always has a path. The pixels were run floating (rst low, M1 off) and integrating (rst at 1.3 V, an integrate time constant of 21 us at ff 85 C to 70 ms at ss -40 C). Every figure below is from ``python3 study/row_change/run.py figures overlap`` and the comparison runs named with it (study/row_change, REPORT.md and the results files there). The measurements are read by tairo/checks/row_change.py.

Common-mode jump
~~~~~~~~~~~~~~~~

An idle pair sits in triode with its drains drawn down to its common source. Selection lifts the drains to a cascode Vgs below vcas, the pair saturates, its channel charge falls, and the floating gates rise. pix and ref carry the same devices, so they rise together.

.. list-table::
   :header-rows: 1

   * - Figure, six corners, both pixel states
     - Make-before-break
     - 1 us gap between rows
   * - Jump of pix and of ref
     - 41.4 to 64.6 mV
     - 42.4 to 64.7 mV
   * - Difference of the two jumps
     - -0.51 to -0.03 uV
     - -0.25 to 0.13 uV
   * - Least gain right after the change
     - 41.47 dB (ss 85 C)
     - 41.47 dB
   * - Least tail level during the change
     - 0.216 V
     - 0.005 V

The gain right after a change is the slope of col_out against pix with pix and ref on sources at the shifted levels, as the dcgain bench takes it. It stays within 0.35 dB of the gain at balance, so the jump leaves the gain above 40 dB at every corner. The jump does not come from the gap between rows, as the plan's planning runs suggested. It is the pair leaving triode, and the gap adds at most 4.2 mV to it. What the overlap buys is a tail that never falls. With a gap the tail drops to 5 to 33 mV and a selection leaves up to 0.11 mV on col_out instead of 4.4 uV.

Row memory
~~~~~~~~~~

A signal row drives col_out to the top or the bottom of the 0.95 to 1.45 V window, and the next row is at balance. The previous row leaves a plain exponential with the output time constant Rout Cout, where Rout is the gain over the gm of M3. That is 132 us at -40 C and 162 us at 85 C with 40 pF.

.. list-table::
   :header-rows: 1

   * - Figure
     - Floating pixels
     - Integrating pixels
   * - Share of the swing left at 1 ms
     - 0.04 to 0.38 %
     - 0.04 to 0.70 %
   * - Share left at 1.2 ms
     - at most 0.11 %
     - at most 0.21 %
   * - Time to leave under 1 mV
     - 0.61 to 1.05 ms
     - 0.61 to 1.16 ms

The row time is therefore 1.2 ms with 40 pF on col_out, and about 3.9 ms with the plan's 130 pF. The memory of the core without the cascode was 43 to 45 % (second review, case 1). The hand figure, 100 exp(-t gm / (A Cout)), gives 0.052 % at 1 ms at tt -40 C against 0.045 to 0.048 % measured. At 85 C the measurement is 1.35 to 1.83 times the hand figure, because the exponent makes a 1 ms reading sensitive to the time constant and the conductance is not linear over a 0.25 V swing. A test holds the tt -40 C figure against the hand figure within 30 %.

Selection step
~~~~~~~~~~~~~~

With matched pixels a selection leaves at most 4.4 uV on col_out, at 1 ms and at 1.2 ms. On the old core with a shared ref line it drove col_out to the rail (second review, case 2). The step follows any mismatch between the two sides of a pixel, select_mv = -A Jpix (Cref - Cpix) / Cref, with Cpix = Cint + Cgg(M3) and Cref = Cint_r + Cgg(M4). With 80 fF added to every ref (1 % of Cint, 0.37 % of Cref) it reads -24.4 to -25.2 mV against -24.7 to -31.0 mV by hand, and a test holds the tt -40 C changes within 15 %. The matching of Cint_r to Cint and of M4's gate to M3's in the pixel cell therefore sets a fixed pattern of about 2.5 mV on col_out per 0.1 % of mismatch in Cref.

Solver and run times
--------------------

The column sign-off took 44 of CI's 54 minutes on two cores, most of it in the dcgain bench's 41-point DC sweep and the level bench's transients. ngspice's default solver ran every point of the sweep through gmin stepping. The gain is now the slope that .tf takes at the op, and the dcgain, supply, level and offset decks set the KLU solver in the deck (``.options klu``). The configuration sets no solver, because [spice] options would reach the noise deck, which ngspice runs only with the default solver. The op deck keeps the default solver too, because the sizing study's cross-check builds its noise deck from it.

We compared every figure of one whole ``signoff run signoff/column.toml -j 3`` before the change (commit 55c5ba0) with one after it (commit 4346aaf).

.. list-table::
   :header-rows: 1

   * - Row
     - Digits the row needs
     - Largest change over the six corners
   * - readout_gain
     - 0.1 dB
     - -0.016 dB
   * - column_current
     - 0.01 uA
     - 2e-9 uA
   * - core_supply_rejection (own)
     - 0.1 dB
     - 1e-5 dB
   * - level_ringing (own)
     - 0.01 %
     - 8e-5 points
   * - balance_level (own)
     - 0.01 V
     - 1e-10 V

Every change is well inside its digits. The gain row's limit and the design target of 41 to 43 dB are in whole decibels and the sizing model is held to the gain within 0.5 dB, so it needs 0.1 dB. The sweep read 0.007 to 0.016 dB more than .tf, most at -40 C, because the conductance's slope bends within the 2 mV sweep and the sweep's derivative does not follow it. At tt_m40 a sweep of 0.4 mV in 10 uV steps read 42.3049 dB against 42.3043 dB from .tf, and the 2 mV sweep read 42.3199 dB with either solver, so the change is the sweep's and not the solver's. The planted faults were caught the same way. Under the halved M6 the greatest gain fell from 0.99 to 0.82 dB, because col_out sits on a rail there and its slope bends most.

Two later changes took the column's spec check from 21 to 12 minutes on two cores. Every op of the extracted core fails ngspice's first Newton try of 100 iterations from zero and goes on to gmin stepping, so the configuration sets ``noopiter`` in [spice] options for every bench. Unlike a solver, that option may reach the noise deck. On the decks of tt_85 it took the op bench from 30 to 13 s, the noise bench from 38 to 26 s, the level bench from 47 to 39 s and the supply bench from 12 to 10 s, with every figure equal to all its printed digits. The offset bench's secant (Offset) took a sample from 34 to 14 s, because the servo's op needs 1,847 iterations where an op with the input held needs 278 (tt_m40, without noopiter).

We compared every figure of the whole column run in CI at commit 931c399 with a ``signoff run signoff/column.toml -j 6`` at commit c61e81c, which has both changes, on the same extracted core.

.. list-table::
   :header-rows: 1

   * - Row
     - Digits the row needs
     - Largest change over the six corners
   * - readout_gain
     - 0.1 dB
     - -3e-6 dB
   * - column_current
     - 0.01 uA
     - 6e-8 uA
   * - offset_sigma
     - 0.001 mV
     - -1e-8 mV
   * - offset_systematic
     - 0.001 mV
     - -6e-7 mV
   * - core_supply_rejection (own)
     - 0.1 dB
     - 2e-5 dB
   * - level_ringing (own)
     - 0.01 %
     - 0.004 points
   * - balance_level (own)
     - 0.01 V
     - 2e-9 V
   * - column_noise (own)
     - 1 uVrms
     - -2e-5 uVrms

The level bench's change is at ff_85, from 1.6589 to 1.6630 %, within the row's digits, and we did not trace it further. The offset faults read the same to 1e-6 mV.

A third run, ``signoff run signoff/column.toml -j 6`` at commit 741a268, sends a col_out far from col_n to the servo at once and starts the secant again from the servo's input. Against the CI run at commit bdace12 no figure moved by more than 7e-5 points of level_ringing, and the spec checks of the two offset faults took 201 and 198 s in place of 318 and 314 s at commit c61e81c, each with -j 6.

The table below gives each bench's run time on two cores in the CI run at commit bdace12, from its run folders in build/signoff/column/spec/ (from the deck's writing to the log's last line), and its share of the processor time of the column's spec check. That bench had the secant but handed col_out far from col_n to the servo only after the secant stalled, which changes only the faults' runs.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run
     - Processor time
     - Share
   * - level
     - 6
     - 44 to 54
     - 306 s
     - 25 %
   * - noise
     - 6
     - 28 to 45
     - 211 s
     - 17 %
   * - offset
     - 46
     - 7 to 14
     - 490 s
     - 40 %
   * - op
     - 6
     - 12 to 25
     - 113 s
     - 9 %
   * - supply
     - 6
     - 8 to 10
     - 58 s
     - 5 %
   * - dcgain
     - 6
     - 5 to 7
     - 38 s
     - 3 %

The offset bench's 40 samples took 10.8 s each on average. Before these changes the level bench took 208 to 280 s a corner and the dcgain bench's sweep 325 to 638 s, with three runs at a time (commit 55c5ba0).

CI at commit bdace12 took 40 minutes (2,396 s) on two cores, under ``taskset -c 0,1`` in a fresh clone with an empty HOME, within the 45 minutes that it must keep to.

.. list-table::
   :header-rows: 1

   * - Step
     - Minutes
   * - Package install and make test
     - 3.1
   * - Sizing study
     - 6.1
   * - Netlists and cross-check
     - 1.5
   * - Layouts and layout rule check
     - 0.3
   * - Primitives' sign-off
     - 7.3
   * - Column's DRC, LVS and extraction
     - 2.8
   * - Column's spec check
     - 11.8
   * - Column's four faults
     - 9.8

The kit model's ngspice runs took 5.5 of the sizing study's 6.1 minutes. ``make mc`` is not part of CI. Its 300 samples took 31 minutes with -j 6 at commit 9ee218f, with the servo in every sample.

Special cases
-------------

- With no row selected the tail has no path but the keepers, and the level loop drives Mt into triode. The row lines therefore change make-before-break, so that one row always conducts.
- col_n spreads by 0.27 V over the corners, so at ss -40 C only about 0.14 V is left above balance before the buffer's planned ceiling. The supply rejection holds near balance only.
- The readout_gain row is taken with pix and ref on sources. The integrate-state gain, with the pair's gate capacitance on Cint, comes with the integrate bench.
