Design review
=============

The plan was reviewed before design work, by reading and hand calculation, and the plan was changed for each finding. This table keeps those findings against the design as built. For each we give the failing case, its severity, the fix, and the test or run that covers it. A part that is not built yet is marked as not yet covered, with the place where it will be.

The runs named below are ``signoff run signoff/column.toml`` and ``signoff run signoff/primitives.toml`` as made by ``.ci/run``.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Halving M6's W leaves the gain slope unchanged in weak inversion, because a least-slope bench follows the shifted curve. The fault only moves the balance point by n UT ln 2.
     - high
     - The gain bench measures the slope at the design's own operating point, v(pix) = v(ref) with every bias from design/sizes.toml, never searched. There the imbalance drives col_out to a rail.
     - Fault ``m6_half_width_gain`` in the column run, caught by readout_gain (1.5 to 5.7 dB under the fault against 45.1 to 45.3 dB without it). The second entry, on offset_systematic, is not yet covered and comes with the offset bench (pending row plan:fault:m6_half_width_offset).
   * - 2
     - The step bench switched tin 0.5 V either side of col_out, so both targets fell outside the buffer's range.
     - high
     - The step runs between 0.90 V and 1.40 V in both directions, with a second case landing at 1.15 V.
     - Not yet covered. The step bench comes with the slice (pending row column:spec:settling).
   * - 3
     - The buffer's follower floor at ss -40 C is near 0.87 to 0.91 V, above the old col_n of 0.55 to 0.70 V.
     - high
     - The column load has the level shifter M8, which puts col_n inside the 0.95 to 1.45 V window. The buffer gets wide weak-inversion inputs and one wide tail.
     - The level shifter is built. The op bench prints col_n at every corner after extraction, 1.154 to 1.233 V. The buffer's range is not yet covered and comes with the sizing study and the step bench at ss_m40.
   * - 4
     - Transmission-gate mux switches are off between about 0.95 and 1.25 V when cold, adding noise and a slow settling tail.
     - high
     - No switch in the signal path. Each column has its own buffer input nfet, and the mux switches its source.
     - Not yet covered. The column mux is not built (pending rows plan:cell:colmux and column:spec:settling).
   * - 5
     - The buffer's unity-gain bandwidth falls to 3.4 to 5.1 MHz at 85 C with inputs in moderate inversion.
     - high
     - Each buffer input gives at least 0.35 mS at ss 85 C.
     - Not yet covered. The buffer and the loop bench are not built (pending rows column:spec:buffer_ugb and column:spec:buffer_pm).
   * - 6
     - The noise row fails at the planned design point, because flicker dominates and scales with the gain. The dump-state channel noise of M1 and M1r was left out.
     - high
     - The sizing study prints the white, flicker and M1 parts per corner. M1 and M1r get Rch of 3 kOhm or less at ss -40 C. The row may stay unmet after analysis and three recorded attempts.
     - Not yet covered. The noise bench and the sizing study are not written (pending rows column:spec:noise and plan:study:sizing).
   * - 7
     - The one-finger fault would void the offset bench, because under a layout fault only nets labelled in the top cell can be probed.
     - high
     - col_n is a port.
     - col_n is a port of the readout core, labelled on metal3 in the top cell, and LVS matches it in the column run. The one-finger fault entry is not yet covered and comes with the offset bench (pending row plan:fault:pair_finger_mismatch).
   * - 8
     - The loop bench could not insert its probe, because the buffer's feedback was an internal net.
     - high
     - The buffer's inverting input is the port fb.
     - Not yet covered. The buffer is not built (pending row plan:cell:buffer).
   * - 9
     - With a 2 uA tail a row takes 1.3 ms to settle at ff -40 C, below 25 frames per second for 32 x 32.
     - medium
     - The tail goes to about 3 uA.
     - The tail mirror gives 3 uA from 1.5 uA on ibias_col. The op bench measures 3.17 to 3.26 uA of column current after extraction, tail and level shifter together. The row time is not yet covered and comes with the tile scan and the sizing study (pending rows plan:bench:scan and plan:study:sizing).
