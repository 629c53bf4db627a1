Design review
=============

The plan was reviewed four times. The first review read the plan before design work, and the plan was changed for each finding. A second review read the plan and the specification and raised three cases, which we simulated (study/cases). The third reviewed the changed plan (the changes note) before the column load was redrawn. The fourth is the plan's own review of the per-pixel reference and the row-line cascode, whose findings 10 to 12 are kept in the last table. These tables keep the findings against the design as built. For each we give the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A part that is not built yet is marked as not yet covered, with the place where it will be.

The runs named below are ``signoff run signoff/column.toml`` at commit d0d6b5f and ``signoff run signoff/primitives.toml`` at commit a5b9550, on the RC-extracted layouts at the six corners, as in the README's results.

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
     - Fault ``m6_half_width_gain`` in the column run, caught by readout_gain (7.8 to 8.9 dB under the fault against 41.2 to 41.6 dB without it). The second entry, ``m6_half_width_offset``, is caught by offset_systematic (22.2 to 32.6 mV under the fault).
   * - 2
     - The step bench switched tin 0.5 V either side of col_out, so both targets fell outside the buffer's range.
     - high
     - The step runs between 0.90 V and 1.40 V in both directions, with a second case landing at 1.15 V.
     - Not yet covered. The step bench comes with the slice (pending row column:spec:settling).
   * - 3
     - The buffer's follower floor at ss -40 C is near 0.87 to 0.91 V, above the old col_n of 0.55 to 0.70 V.
     - high
     - The column load has the level shifter M8, which puts col_n inside the 0.95 to 1.45 V window. The buffer gets wide weak-inversion inputs and one wide tail.
     - The level loop now sits on the tail (third review below), and col_n is referred to vss. The balance_level row holds col_n between 1.0 and 1.4 V. It reads 1.08 V at ff_85 to 1.36 V at ss_m40. The buffer's range is not yet covered and comes with the sizing study and the step bench at ss_m40.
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
     - Covered at col_out only. The sizing study prints every device's part per corner, with M1 and M1r as 3 kOhm stand-ins, and the own row column_noise reads 133.0 to 159.4 uVrms at col_out of the extracted core against 170 uVrms. The specification's row at the buffer's output waits for the buffer and the pixel (pending row column:spec:noise, second attempt).
   * - 7
     - The one-finger fault would void the offset bench, because under a layout fault only nets labelled in the top cell can be probed.
     - high
     - col_n is a port.
     - col_n is a port of the readout core, labelled on metal3 in the top cell, and LVS matches it in the column run. The offset bench reads only col_out and col_n, and the fault ``pair_finger_mismatch`` in the column run is caught by offset_systematic (4.4 to 6.3 mV under the fault).
   * - 8
     - The loop bench could not insert its probe, because the buffer's feedback was an internal net.
     - high
     - The buffer's inverting input is the port fb.
     - Not yet covered. The buffer is not built (pending row plan:cell:buffer).
   * - 9
     - With a 2 uA tail a row takes 1.3 ms to settle at ff -40 C, below 25 frames per second for 32 x 32.
     - medium
     - The tail goes to about 3 uA.
     - The level loop sets the tail to the two load currents, 3.9 to 4.1 uA in the sizing study's model, and column_current reads 4.15 to 4.44 uA. The study puts a full row change at 1.52 to 1.94 ms to 1 mV with 114 to 117 pF of Ccol, 15.8 to 20.1 frames per second for 32 x 32, below the original's 25 by the noise row's choice (Sizing study, Column timing). The tile scan is to measure it (pending row plan:bench:scan).

Second review
-------------

Each case was simulated on the readout core at schematic level (study/cases, REPORT.md there). All three held. The study also found that the plan's level loop oscillates, which is entered as case 4.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - M3's drain-gate capacitance couples col_out back to the integrating pix. A row read after one at 1.45 V keeps 43 to 45 % of that swing at every corner.
     - high
     - The plan's change put a differential cascode on the row line in every pixel, which holds the pair's drains still while col_out swings. At schematic level the previous row keeps 0.04 to 0.38 % at 1 ms with floating pixels and up to 0.70 % with integrating ones, and under 1 mV from 1.2 ms on (study/row_change).
     - The own row row_memory on the column bench of the extracted cells, 0.006 to 0.018 % with both pixels released before the change (``signoff run signoff/column.toml -j 4`` at commit f8c8c96), and the fault ``cascode_bypassed``, which it catches. With the pixels in the dump state or integrating through the read the case is open (pending row plan:case:row_memory_not_released).
   * - 2
     - ref carries the M4 gate of every row, so the selection step moves pix 63 to 83 mV and ref 2.5 to 3.4 mV, and col_out goes to the rail at every corner.
     - high
     - The plan's change gave every pixel its own blind reference, so a selection moves pix and ref together. With matched pixels a selection leaves at most 4.4 uV on col_out at schematic level, and a 1 % mismatch of Cint_r leaves about 25 mV (study/row_change).
     - The own row selection_offset on the column bench of the extracted cells, 0.12 to 0.61 mV (``signoff run signoff/column.toml -j 4`` at commit f8c8c96). The extracted pixel carries 2.51 fF more on ref than on pix (``python3 -m tairo.checks.pixel_balance``).
   * - 3
     - col_n follows vdd, so col_out follows it too, with under 4 dB of rejection at 1 kHz and 40 pF on col_out.
     - medium
     - The level loop moves to the tail, where it holds col_n at a level referred to vss. Fixed.
     - Own row core_supply_rejection on the extracted core, 48.7 to 51.9 dB at 1 kHz against a floor of 40 dB. The psrr row of the specification comes with the slice.
   * - 4
     - The plan's level loop (col_n, M8, M6/M7 gates) has -20 to -15 degrees of phase margin with the first-cut sizes and oscillates after a kick. The DC benches cannot show it.
     - high
     - The tail loop with a 20 pF MOS capacitor on col_n, 74.5 to 74.8 degrees at schematic level. Fixed.
     - Own row level_ringing on the extracted core with 31 idle rows on the tail, 1.48 to 1.66 % against a limit of 8 %, and the fault ``compensation_quarter``, caught at 60.6 to 61.3 %.

Review of the changed plan
--------------------------

A reviewer with only the specification, the plan and the changes note hunted failing cases in the three changes, by hand calculation and short simulations of its own model. The findings below are shortened from its report. Its model agreed with ours on the gain, col_n, the loop's phase margin and the supply rejection.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - With the switched M4 gate the selection step builds up on ref from the second row change on, to 21 to 29 mV, with col_out at the rail.
     - high
     - The switched gate is not adopted. A sequenced reset of ref is noted for the pixel.
     - The own row selection_offset on the column bench, which changes rows three times (``signoff run signoff/column.toml -j 4`` at commit f8c8c96). The scan is to change rows at least three times too (pending row plan:bench:scan).
   * - 2
     - Gate lines that are the inverse of the row lines put both gates on ref during a make-before-break overlap, and col_out goes to the rail.
     - high
     - As for finding 1.
     - Does not arise, since the pixel has no gate line.
   * - 3
     - The release rule of case 1 assumes pix floats. With an integrate-state Rch of 10 MOhm to 1 GOhm the memory returns, 19 % at 100 MOhm.
     - high
     - The rule waits on the integrate-state Rch.
     - Open (pending row plan:case:row_memory_not_released). The column bench reads the memory with both pixels released only. The integrate bench is to sweep rst and report it.
   * - 4
     - A minimum switch on M4's gate adds 76 to 192 uVrms of dump-state noise.
     - high
     - As for finding 1. A gate switch is to be 4 um wide or more.
     - Does not arise, since M4's gate has no switch.
   * - 5
     - The load sets the gain at 45.3 to 45.5 dB whatever the pair's size, so a larger pair cannot bring the noise under 200 uVrms (278 to 348 uVrms in its model).
     - medium
     - The gain is set by a differential conductance between col_out and col_n, at 41.2 to 41.6 dB on the extracted core. The sizing study sets the areas and Ccol for noise.
     - readout_gain in the column run. The own row column_noise reads 133.0 to 159.4 uVrms at col_out, and the specification's row at the buffer's output waits for the buffer (pending row column:spec:noise).
   * - 6
     - col_n reaches 1.38 V at ss -40 C, leaving 0.12 V before the buffer's 1.50 V ceiling.
     - medium
     - Accepted for now. The balance_level row bounds col_n, and the sizing study is to check the window against the buffer per corner.
     - balance_level on the extracted core (1.37 V at ss_m40). The sizing study holds col_n at 1.37 V or less after extraction and tables the room to the buffer's planned 0.85 to 1.50 V per corner (Sizing study). The buffer's own range is not yet covered (pending row plan:cell:buffer).
   * - 7
     - No row of the specification catches an unstable level loop. With the capacitor removed the loop has -90 degrees and a 1.5 V limit cycle, and noise and supply rejection hardly move.
     - medium
     - Own row and fault added.
     - level_ringing and the fault ``compensation_quarter`` in the column run.
   * - 8
     - The supply rejection holds only near balance, 9.4 dB at ss -40 C with col_out 0.2 V above col_n.
     - medium
     - Accepted for now. It rests on the window of finding 6.
     - Not yet covered. The psrr bench of the slice is to repeat at col_n +/- 0.2 V (pending row plan:spec:psrr).
   * - 9
     - A gap of 1 us or more between rows moves pix - ref by 21 to 265 mV in the integrate state.
     - medium
     - Rows now change make-before-break, so there is no gap. A dump follows power-up.
     - At schematic level by the row-change study, where pix and ref of the selected pixel move together within 0.51 uV with make-before-break rows. The row decoder and scan are not built (pending rows plan:cell:row_decoder and plan:bench:scan).
   * - 10
     - Sizing Cint_r to match the dark-current totals mismatches the selection step.
     - medium
     - Cint_r stays equal to Cint.
     - The pixel cell draws Cint_r as Cint, eight units each, and the extracted pixel carries 2.51 fF more on ref than on pix (``python3 -m tairo.checks.pixel_balance``).
   * - 11
     - With a large Rch the late rows see dark current that ref does not hold, about 140 mV at col_out per pA at row 31 (hand estimate).
     - medium
     - Dark current times Rch is to stay under about 0.5 mV.
     - Not yet covered (pending row plan:bench:integ).
   * - 12
     - After a release from 0.2 V off balance col_out needs about 1.1 ms in the dump state, and mismatch turns the balance into fixed column stripes of about 19 mV sigma (hand estimate).
     - low
     - A minimum dump time, and release always on the same row.
     - Not yet covered (pending rows plan:bench:integ and plan:bench:scan).
   * - 13
     - vant_ref carries the parked gates of 31 rows, about 143 pF a column.
     - low
     - vant_ref gets its own low-impedance driver, apart from M1r's trim.
     - Not yet covered (pending row plan:cell:slice, which gives vant_ref its own driver).
   * - 14
     - The column current came out at 4.03 to 4.28 uA in its model, 0.72 uA from the limit.
     - low
     - Mp went from 6/20 to 8/20, which brings the tail back to the plan's 3 uA.
     - column_current on the extracted core, 3.31 to 3.47 uA.

Review of the per-pixel reference and row-line cascode
------------------------------------------------------

The plan's design review holds a second section on the change that answered cases 1 and 2 of the second review. Every pixel holds its own blind reference, a differential cascode M3c/M4c on the row line sits on every pair, and the gain is set by the column load. Its findings are numbered on from the first review. The readout core now carries the cascode, M5 on the row line, the keeper and the differential conductance that sets the gain (the readout core note).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - Without M5 every unselected pair keeps the selected pair's Vgs and hangs its channel on the tail, about 1.7 nF for 31 rows, which leaves the level loop about 15 degrees.
     - high
     - M5 is on the pair's common source and the row line drives M5 and both cascodes, so an unselected pair floats off the tail. The keeper Mk (0.55/20, gate on vkeep) holds the idle island at the tail's level.
     - The level bench now hangs 31 unselected pixel_pair rows on the tail of the extracted core, and level_ringing reads 1.48 to 1.66 % at the six corners in the column run. At schematic level the loop has 72.35 to 72.74 degrees with the 32 rows, of which the keepers cost 0.22 to 0.47 degrees (study/level_loop, ``python3 study/level_loop/run.py``).
   * - 11
     - The white noise has a floor of sqrt(2 n A kT / Ccol) whatever the area, 185 uVrms at 27 C and 41.8 dB with 40 pF, which alone fills the noise row.
     - high
     - The gain is now set by a differential conductance at 41.8 to 42.8 dB (schematic, study/gain_setting). Ccol near 130 pF and the pair and load areas are left to the sizing study.
     - Covered at col_out only. The sizing study takes the floor first and sizes Ccol at 15 fingers (114 to 117 pF) for 15 frames per second, with the gain at 41.2 to 41.6 dB. The own row column_noise reads 133.0 to 159.4 uVrms on the extracted core, of which the pair's channel noise is the largest part (Sizing study, Noise). The specification's row waits for the buffer (pending row column:spec:noise).
   * - 12
     - The pair's gate is most of the integration capacitance, 19 pF selected and 24 pF unselected for a 10,000 um2 M3 against 8 pF of Cint, and it moves with the signal.
     - medium
     - The sizing study, the integrate bench and its hand model carry Cint + Cgg(M3) in both row states.
     - The sizing study tables Cint + Cgg(M3) and Cint_r + Cgg(M4) in both row states over the signal range (Sizing study, Integration capacitance). The integrate bench is not yet covered (pending row plan:bench:integ).

The same section found that an idle pair's island leaks away without a keeper, and that a gap between row lines lets the tail fall and leaves a common-mode jump at the next selection. Both are in the design. The keeper is drawn in the core and in every idle row of the benches, and the row lines of the row-change study change make-before-break, so the tail always has a path.

The row-change study (study/row_change, ``python3 study/row_change/run.py figures overlap``) found the common-mode jump at 41 to 65 mV with make-before-break rows, equal on pix and ref within 0.51 uV, and the gain right after a change at 41.47 dB or more. The jump comes from the selected pair leaving triode, not from the gap, which adds at most 4.2 mV. The gap's cost is a tail that falls to 5 to 33 mV and a selection step of up to 0.11 mV.

Findings of the pixel and column load work
------------------------------------------

These were found while the pixel and colload cells were drawn and the readout core was rebuilt from them, by hand calculation and by runs on the extracted cells. The plan was not changed for them, since each is a matter of drawing or of the bench. The runs named are those of the readout core note (Results).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - A metal5 shield over Cint_r and M1r alone, as the plan's cell table draws it, puts metal5 over ref's metal4 and not over pix's. At the kit's 0.068 fF/um2 between the two layers that is about 260 fF more on ref, 0.35 % of the 74 pF on each node, which moves col_out by 9 mV or more at a selection against the 2 mV of the selection row.
     - high
     - The shield covers both arrays and M1r, so pix and ref see the same metal over their top plates, and M1 alone stays open for the antenna (Pixel and column load, Shield).
     - The extracted pixel carries 2.51 fF (0.0034 to 0.0036 %) more on ref than on pix at every corner (``python3 -m tairo.checks.pixel_balance``), and the own row selection_offset on the column bench.
   * - 14
     - The load's strings drew their sources from a metal2 bus of vdd about 400 um long, fed from one end. In the order M7, M6, M6, M7 the drop along it left M6's sources about 60 uV under M7's, a systematic offset of 14 to 17 uV at the input, and 1.6 to 2.0 mV on col_out at balance at the core's gain. That is nearly the whole of the selection row's 2 mV before any selection.
     - high
     - A metal4 strap on vdd over the load row with a riser to each string's source (Pixel and column load, Supply strap).
     - offset_systematic and the own row selection_offset in the column run. The offset at tt_m40 fell from 14.2 uV to 1.1 uV.
   * - 15
     - A row selection moves a floating pix and ref by an amount that depends on the pixel's history, about +133 mV for a pixel never selected, +45 to +58 mV when it is deselected and -45 to -60 mV when it is selected again after a dump. col_n follows the selected pair's common level. In one transient that read the second pixel twice, its two readings differed by 0.64 mV from this alone, against a memory of 0.02 mV, so a memory figure taken that way would be wrong by thirty times.
     - medium
     - The column bench reads pixel B after A at the top and after A at zero in two transients of the same timing, so that B has the same history in both (Readout core, Row changes).
     - The own row row_memory on the column bench at six corners, and the fault cascode_bypassed, which it catches.
