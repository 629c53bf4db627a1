Readout core
============

The readout core is one pixel's readout pair with its row switch and the column parts that every pixel of a column shares. It is the first cell drawn from the primitives, and it carries the gain, offset and column current rows of the specification until the slice exists. The plan's column load was replaced by a level loop on the tail, for the reasons given in the changes note.

Design
------

The pair M3/M4 compares pix with ref and steers the tail current between col_out and col_n. M6 and M7 are equal pfet current sources that mirror the diode Mp, so their currents do not follow vdd. M8 follows col_n onto the gate of the tail nfet Mt. This loop sets the tail to the sum of the two load currents and holds col_n two nfet Vgs above vss. The MOS capacitor on col_n is the loop's dominant pole. At balance the two halves are equal, so col_out sits on col_n, and a differential input moves col_out with the pair's transconductance times the output resistance of M3 and M7.

.. list-table::
   :header-rows: 1

   * - Device
     - Size (um)
     - Function
   * - M3, M4
     - 8 fingers of 50/8 a side, one dummy at each end, ABBA
     - Readout pair, gates on pix and ref
   * - M5
     - 4/0.5
     - Row switch between the pair's common source and the tail
   * - Mt
     - 10/8
     - Tail, driven by the level loop
   * - M6, M7
     - 2 fingers of 20/20 each, ABBA with a dummy at each end
     - Load current sources on col_n and col_out
   * - Mp
     - 8/20
     - Diode that M6 and M7 mirror, fed by Mq
   * - M8
     - 8 fingers of 10/2
     - Follower from col_n to the tail gate
   * - Mb, Mq, Ms
     - 5, 1 and 1 fingers of 2/4
     - Column mirror, its diode on ibias_col, the sinks of Mp and M8
   * - Mc
     - 8 fingers of 30/10
     - MOS capacitor on col_n, about 20 pF
   * - M3c, M4c
     - 10/1
     - Cascodes of M3 and M4 onto col_out and col_n, gates on row
   * - Mk
     - 0.55/20
     - Keeper from the pair's common source to the tail, gate on vkeep
   * - Ma, Mn
     - 4/2
     - pfet diodes from col_out and col_n into gs
   * - Mg
     - 16 fingers of 2/4 in series
     - Sink of gs, a stack of column-mirror fingers

The sizes live in design/sizes.toml, which the schematic (xschem/readout_core.sch) and the layout (tairo/cells/readout_core.py) both read. The schematic writes every device as fingers of one width with m, as the layout draws them, because the kit's models simulate a device of nf fingers differently from the same fingers drawn apart, and only the second form matches the extracted layout.

The layout has four rows in their own tap rings. They are the MOS capacitor, the bias row, the pair row, and the pfet row in one nwell. Rows of fingers taller than 20 um get tap stripes between fingers for the latch-up rule. Every net runs on metal2 buses inside its row and on metal3 trunks between rows, and each port is labelled on its trunk above the top ring.

- The bias row holds Mg and the column mirror in one array of 2/4 fingers with a dummy at each end, so that the stack's fingers match the mirror's. Then come Mt, M5, Mk and M8.
- Mg's inner nodes get no bus. Each joins two neighbouring fingers by metal1 across the gap between them.
- The pair row puts M4c and M3c side by side before the pair's first dummy. With two fingers there, the tap stripes fall between the same fingers of the pair as in the pair primitive.
- The pfet row puts Ma and Mn next to Mp.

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
     - 1.5 uA into the column mirror's diode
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

The figures are from ``signoff run signoff/column.toml`` on the RC-extracted layout at the six corners of the specification, as run by ``.ci/run``. The benches are in benches/ and take every bias from design/sizes.toml.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Least
     - Greatest
   * - readout_gain
     - at least 40 dB
     - 45.09 dB (ff_85)
     - 45.30 dB (ff_m40)
   * - column_current
     - at most 5 uA
     - 3.31 uA (ff_m40)
     - 3.47 uA (ss_85)
   * - core_supply_rejection (own)
     - at least 40 dB at 1 kHz
     - 49.9 dB (ss_m40)
     - 54.1 dB (ff_85)
   * - level_ringing (own)
     - at most 8 %
     - 0.22 % (ff_85)
     - 0.26 % (ff_m40)
   * - balance_level (own)
     - 1.0 to 1.4 V
     - 1.08 V (ff_85)
     - 1.36 V (ss_m40)

Two faults are planted in copies of the project by the same run. Halving M6 drops the gain to 3.7 to 5.3 dB, and leaving a quarter of the MOS capacitor makes the loop ring by 37 to 40 %.

Special cases
-------------

- With no row selected the tail has no current path and the loop drives Mt into triode. Rows change with a gap of 0.3 us or less, and a dump follows any longer gap.
- col_n spreads by 0.27 V over the corners, so at ss -40 C only about 0.14 V is left above balance before the buffer's planned ceiling. The supply rejection holds near balance only.
- In the integrate state M3's drain-gate coupling and the pair's gate capacitance lower the gain to about 35 dB, and the coupling keeps part of the previous row. Both are open cases, listed in signoff/pending.
