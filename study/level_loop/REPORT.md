# Level loop with 32 rows at schematic level

## Design under study

The level loop of the readout core holds col_n two nfet Vgs above vss. M8 (XM8, gate col_n, source tail_gate) follows col_n onto the gate of the tail nfet XM12, and the MOS capacitor XM17 on col_n is the dominant pole. In a column of 32 rows the tail node also carries 31 unselected pixels, each with its pair, cascodes, row switch M5 and keeper Mk. The design review (finding 10) asks for the loop's phase margin at schematic level with these rows attached.

We simulated the schematic netlists that `python3 -m tairo.flow.build netlist` writes from design/sizes.toml. These are build/netlist/readout_core.spice (the selected row and the column parts), build/netlist/pixel_pair.spice (one unselected row) and build/netlist/bias.spice. The bench around them is that of benches/level.sp. vdd is 1.8 V, pix and ref sit at vant, the selected row line at vcas, vkeep at its bias, 1.5 uA goes into ibias_col from its own 1.8 V source, and 40 pF loads col_out. The 31 idle rows have their row lines at vss and share col_out, col_n, tail, pix, ref and vkeep with the core.

## Method

We break the loop at M8's gate. The runner copies the core's netlist into each run folder and moves XM8's gate from col_n onto a new port gate8. The committed netlist is not changed.

Tian's probe joins col_n to gate8 through a 0 V source and injects a current into col_n. Nothing is opened, so every run keeps the closed loop's operating point. Two AC runs follow, one with the voltage source at ac 1 and one with the current source at ac 1. tairo.checks.loop_gain combines them by Middlebrook's formula into the loop gain, which carries the loading of both sides of the break. It then reads the unity-gain frequency and the phase margin by interpolating in dB and degrees against log frequency, and it fails on a file that it cannot read, a gain that starts below unity or out of phase, and a gain that never crosses unity or crosses it more than once.

The AC sweep runs from 1 Hz to 1 GHz at 50 points a decade. Each run uses one ngspice thread in its own folder, and the runner keeps two runs going at a time.

We ran three cases at the six corners (tt, ss and ff at -40 C and 85 C), with the kit's combined library.

- 32 rows. The core and 31 idle pixel_pair instances, as in benches/level.sp.
- No idle rows. The core alone.
- 32 rows without keepers. The runner drops XMk from its copy of pixel_pair.spice, so the 31 idle rows have no keeper. The selected row keeps its own, which M5 shorts.

As a cross-check of the probe we also opened the 32-row loop with a 1 GH inductor from col_n to gate8 and drove gate8 through a 1 F capacitor (broken.sp), as the earlier study of the tail loop did.

## Results

The figures come from `python3 -m tairo.flow.build netlist && python3 study/level_loop/run.py > study/level_loop/results.txt`, which runs every case at every corner through tian.sp and broken.sp. results.txt holds its output.

| Corner | 32 rows, phase margin | 32 rows, unity gain | No idle rows, phase margin | No idle rows, unity gain | 32 rows without keepers, phase margin | 32 rows without keepers, unity gain |
|---|---|---|---|---|---|---|
| tt -40 C | 72.74 deg | 149.7 kHz | 72.89 deg | 150.7 kHz | 72.96 deg | 149.8 kHz |
| tt 85 C | 72.38 deg | 118.1 kHz | 72.77 deg | 119.1 kHz | 72.84 deg | 118.3 kHz |
| ss -40 C | 72.74 deg | 149.0 kHz | 72.90 deg | 150.0 kHz | 72.96 deg | 149.1 kHz |
| ss 85 C | 72.35 deg | 117.7 kHz | 72.75 deg | 118.6 kHz | 72.82 deg | 117.9 kHz |
| ff -40 C | 72.74 deg | 150.3 kHz | 72.90 deg | 151.2 kHz | 72.96 deg | 150.4 kHz |
| ff 85 C | 72.42 deg | 118.5 kHz | 72.80 deg | 119.5 kHz | 72.86 deg | 118.7 kHz |

The loop gain at 1 Hz is 49.6 to 50.0 dB in every case. The worst corner of each case is ss 85 C. With 32 rows the least margin is 72.35 deg, which holds the 60 degrees at which the level_ringing row's 8 % was set with 12 degrees to spare. The runner fails when any corner of the 32-row case falls below 60 degrees.

The 31 idle rows cost 0.15 to 0.16 deg at -40 C and 0.38 to 0.40 deg at 85 C, and about 1 kHz of unity-gain frequency. The keepers account for all of it. Without them the idle rows give 0.06 to 0.07 deg more margin than the core alone, because the drain capacitance of the idle M4c on col_n lowers the unity-gain frequency slightly. The keepers therefore cost 0.22 deg at -40 C and 0.44 to 0.47 deg at 85 C, under the 1 degree that the plan allowed. Our reading is that the keepers' own capacitance adds to the tail node, whose pole is the second pole of the loop, but we did not run the case that would separate it.

The keepers matter for the operating point rather than for the margin. In the op.txt of each run, read at Xidle1 since the 31 rows are alike, the kept islands sit 7.6 to 18.5 mV below the tail, and the islands without keepers fall to 0.1 to 0.2 mV at -40 C and to 76 to 94 mV at 85 C, 216 to 241 mV below the tail.

## Checks

- Probe against the broken loop. The inductor break gives 0.16 to 0.18 deg less margin and a unity-gain frequency 1.2 to 1.3 % higher than Tian's probe at every corner (rows32_broken in results.txt). This is the gate load of M8, which the break moves off col_n.
- Node conductance. ngspice puts its default gmin of 1e-12 S across every junction, which sets the level of a floating island and pulls a kept one off the tail. `python3 study/level_loop/run.py rows32 rows32_no_keeper --gmin 1e-15 > study/level_loop/results_gmin.txt` repeats the 32-row cases at 1e-15 S. The kept islands then sit 0.3 to 1.3 mV below the tail, and the margin moves by at most 0.13 deg (72.29 to 72.63 deg). The islands without keepers still fall to 0.2 to 0.5 mV at -40 C but rise to 145 to 169 mV at 85 C, so their level is set by leakage and gmin, not by the design.
- Measurement. tests/test_loop_gain.py compares tairo.checks.loop_gain with a hand calculation on tests/cases/two_pole.txt, which ngspice wrote from tests/cases/two_pole.sp. That loop has a gain of 1000 and poles at 1 kHz and 1 MHz behind the same probe, with a resistor loading the break so that the voltage ratio alone reads twice the gain. The module reads 786.1 kHz and 51.90 deg, as the hand calculation gives.

## Limits of this study

- These are schematic netlists without parasitics. The level bench on the extracted core is a separate row of sign-off.
- The row lines are static. A row change and the gap between rows, which the plan also asks the level bench to cover, are not part of an AC analysis.
- We did not run tt 27 C, which is not one of the six corners.

## Files

| File | Contents |
|---|---|
| run.py | Runner. Writes the study copies, the corner and the idle rows into runs/CASE/CORNER and reads each probe file with tairo.checks.loop_gain |
| tian.sp | Deck with Tian's probe at the M8 gate |
| broken.sp | Deck with the loop opened by a large inductor and capacitor |
| results.txt | Output of the default run, every case at every corner |
| results_gmin.txt | Output of the 32-row cases at a gmin of 1e-15 S |
