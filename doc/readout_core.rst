Readout core
============

The readout core is one pixel's readout pair with its row switch and the column parts that every pixel of a column shares. It is the first cell drawn from the primitives, and it carries the gain, offset and column current rows of the specification until the slice exists. Its level loop sits on the tail, for the reasons given in the changes note, which the plan has since taken.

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

The layout has five rows in their own tap rings. From the bottom they are the column capacitor, the MOS capacitor Mc, the bias row, the pair row, and the pfet row in one nwell. Rows of fingers taller than 20 um get tap stripes between fingers for the latch-up rule, one stripe for every two fingers. A finger longer than about 14 um does not reach a stripe on one side only, so fingers of L = 20 um (Ccol, the pair and the load) get a stripe on both sides. Rings and stripes are contacted in pieces of 1 um every 10 um, which keeps the extracted netlist small. Every net runs on metal2 buses inside its row and on metal3 trunks between rows, and each port is labelled on its trunk above the top ring.

- The cell was 402 by 325 um at the earlier sizes (pair 95/20, load of single fingers, mirror unit 2/4). Ccol has a row of its own, because a row shared with Mc would be wider than the cell and cost more area than a ring and a gap.
- The bias row holds Mg and the column mirror in one array of the mirror unit's fingers with a dummy at each end, so that the stack's fingers match the mirror's. Then come Mt, M5, Mk and M8.
- Mg's inner nodes get no bus. Each joins two neighbouring fingers by metal1 across the gap between them.
- The pair row puts M4c and M3c side by side before the pair's first dummy. With two fingers there, the tap stripes fall between the same fingers of the pair as in the pair primitive.
- The pfet row puts Ma and Mn next to Mp, with a dummy at each end, as the layout rule check asks of every matched row (doc/layout_rules.rst). The dummies have all their terminals on vdd, and the schematic holds them as Mgd.
- Every row draws its tap ring through the guard ring primitive (doc/primitives.rst).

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
     - input
     - Integration node of the pixel, gate of M3
   * - ref
     - input
     - Blind-reference line, gate of M4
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

The figures are from ``signoff run signoff/column.toml`` on the RC-extracted layout at the six corners of the specification, at the sizing study's earlier sizes (pair 95/20, a load of single fingers of 80/20, mirror unit 2/4, cascodes 10/1, Ccol 14 fingers). The core has not been signed off at the sizes in the table above (Sizing study, The core at these sizes). The benches are in benches/ and take every bias from design/sizes.toml. The level bench hangs 31 unselected rows (build/netlist/pixel_pair.spice, rows at vss and keepers on) on the tail, col_out and col_n of the extracted core. No bench puts a capacitor on col_out, because Ccol is drawn in the core.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Least
     - Greatest
   * - readout_gain
     - at least 40 dB
     - 41.66 dB (ss_85)
     - 42.36 dB (ff_m40)
   * - column_current
     - at most 5 uA
     - 4.17 uA (ss_m40)
     - 4.39 uA (ff_85)
   * - core_supply_rejection (own)
     - at least 40 dB at 1 kHz
     - 47.1 dB (ss_m40)
     - 49.3 dB (ff_85)
   * - level_ringing (own)
     - at most 8 %
     - 1.70 % (tt_m40)
     - 1.84 % (ss_85)
   * - balance_level (own)
     - 1.0 to 1.4 V
     - 1.12 V (ff_85)
     - 1.38 V (ss_m40)

The gain lies inside the design target of 41 to 43 dB at every corner, lowest at 85 C. The column current keeps the sizing study's 10 % margin. Two faults are planted in copies of the project by the same run. Halving M6 drops the gain to -0.5 to 1.0 dB, and leaving six of the 24 fingers of the MOS capacitor makes the loop ring by 60 to 61 %.

Ccol is 104.3 to 109.6 pF over the col_out window of 0.95 to 1.45 V at the six corners, from an AC analysis at 1 kHz of the device in the schematic netlist (``python3 -m tairo.gate_capacitance --jobs 2``, output in study/column_capacitor/results.txt).

The level loop's phase margin of 72 degrees (``python3 study/level_loop/run.py``, study/level_loop) was measured with the first-cut pair of 3,200 um2 a device and 8 compensation fingers. With the sized pair the tail's pole is lower, and the compensation capacitor has 24 fingers so that the loop rings by under 2 %. The loop gain was not probed again at these sizes.

The extracted core was slow to simulate when its taps were contacted along their whole length. Magic's resistance extraction then gave about 99,000 resistors, most of them on vss, and a dcgain bench took 13 to 21 minutes a corner. The rings and stripes are now contacted in pieces of 1 um every 10 um (tairo/row.py, segments()), which leaves about 11,600 resistors. The whole spec check of the six corners then took 7 minutes on eight cores.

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

A column is the core as row 0 and 31 more pixels of the same size on the same col_out, col_n and tail. We ran it at schematic level with a blind reference in every pixel (M1 and M1r of 3/0.15, the kit's MiM capacitor of 8 pF on pix and on ref), 40 pF on col_out, and five row changes 2 ms apart. The row lines change make-before-break, with the next row up for 1.1 us before the previous one falls, so the tail always has a path. The pixels were run floating (rst low, M1 off) and integrating (rst at 1.3 V, an integrate time constant of 21 us at ff 85 C to 70 ms at ss -40 C). Every figure below is from ``python3 study/row_change/run.py figures overlap`` and the comparison runs named with it (study/row_change, REPORT.md and the results files there). The measurements are read by tairo/row_change.py.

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

Special cases
-------------

- With no row selected the tail has no path but the keepers, and the level loop drives Mt into triode. The row lines therefore change make-before-break, so that one row always conducts.
- col_n spreads by 0.27 V over the corners, so at ss -40 C only about 0.14 V is left above balance before the buffer's planned ceiling. The supply rejection holds near balance only.
- The readout_gain row is taken with pix and ref on sources. The integrate-state gain, with the pair's gate capacitance on Cint, comes with the integrate bench.
