# TAIRO

TAIRO is a Python library of SKY130 analog layout primitives and the readout of a THz focal-plane array built from them. The readout follows the active pixel of "A 1kPixel CMOS Camera Chip for 25fps Real-Time Terahertz Imaging Applications" (ISSCC 2012, paper 15.1), rebuilt at 1.8 V with nfet_01v8, pfet_01v8 and cap_mim_m3_1.

Each primitive is a Python function that returns Magic Tcl for its layout and the SPICE subcircuit of the same drawing. Devices come from Magic's sky130 device generators. Routing, vias, tap rings and labels are our own drawing. Cells of the readout have xschem schematics, which are the LVS references, and layouts generated from Python. Every size is written once, in design/sizes.toml, which the sizing study generates.

## Set-up

On a fresh machine with the tools below, from the project's root:

| Purpose | Command |
|---|---|
| Main job on the default design: run the sizing study and its cross-check, build every netlist and layout, then sign off | `python3 -m pip install -e . && make signoff` |
| Tests | `python3 -m pip install -e . && make test` |

`.ci/run` does both, prints signoff/pending and its wall time, and fails when a sign-off run fails.

## Tools

The project needs `signoff`, the sign-off command of this machine. It runs DRC (the kit's KLayout deck and Magic's full rules), LVS with Magic and Netgen, RC extraction, and every bench of a configuration at every corner on the extracted netlists. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

The build also needs Magic, Netgen, xschem, ngspice and KLayout, the sky130A kit under $PDK_ROOT, and Python 3.11 with numpy, scipy and pytest.

## Design

The readout core is one pixel cell above one column load cell, placed and routed as a column of one pixel. The pixel holds the detector M1 with its integration capacitor Cint, its blind reference M1r with Cint_r under a metal5 shield on vss, the readout pair M3/M4 with its differential cascode M3c/M4c, the row switch M5 and the keeper Mk. The column load colload holds what the pixels of a column share: the load current sources M6/M7 and their diode Mp, drawn as strings of fingers in series, the differential conductance (Ma, Mn and the sink Mg) that sets the gain, the level loop (M8 driving the tail nfet Mt, with a MOS capacitor on col_n) that holds col_n at a level referred to vss, the column capacitor Ccol (a MOS capacitor on col_out) and the column mirror fed from ibias_col. doc/pixel.rst describes both cells, doc/readout_core.rst the core and its benches, and doc/plan_changes.rst says where and why the design departs from the plan.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V column supply, where the column current is measured |
| pix, ref | analog | Integration node and blind-reference node of the pixel, gates of M3 and M4 |
| vant, vant_ref | bias | Sources of M1 and M1r; vant_ref is a trim input equal to vant in the design |
| rst, rst_ref | bias | Gates of M1 and M1r, at vdd in the dump state |
| row | input | Row line, at vcas when selected and at vss otherwise, on the gates of M5, M3c and M4c |
| ibias_col | bias | Bias current into the column mirror's diode |
| col_n | analog | Balance node, held by the level loop |
| col_out | output | Column output, drain of M3c and M7 |
| vkeep | bias | Gate of the keeper Mk |
| tail | analog | Tail node, shared with the other pixels of the column |

The sizing study (doc/sizing.rst) models nfet_01v8 and pfet_01v8 per corner from small ngspice runs of the kit (tairo/sizing/kit_model.py), sizes the pair, the load and its diode, the column mirror's unit, the cascodes, the bias and the column capacitor for the gain, column current, noise, offset and frame rate targets (tairo/sizing/study.py), with a nodal noise model of every device at col_out (tairo/sizing/column_noise.py). It sizes the pixel's detector M1 and M1r for their channel resistance in the dump state, tables the integrate time constant against rst, and writes design/sizes.toml. Its cross-check (tairo/sizing/crosscheck.py) runs ngspice op and .noise on the schematic core, read through its cells, at every corner and compares each device's current, gm/Id and Vgs, the gain, col_n, the noise and each device group's part of it with the model.

| Command | What it does |
|---|---|
| `make study` | The study into build/sizing (sizes, report, predictions) |
| `make sizing` | The same, and installs the sizes as design/sizes.toml |
| `make crosscheck` | The study, then the cross-check, which fails on any value out of tolerance |
| `make core` | The netlists and the layouts of the pixel, colload and the readout core alone, which the column's faults rebuild |
| `make mc` | 300 mismatch samples of the offset bench on the extracted core, and their sigma, mean and worst in doc/offset_mc.txt. It is not part of CI |

## Primitives

The five primitives of the plan are built, and each is signed off on its own in signoff/primitives.toml at two sizes or more. doc/primitives.rst describes each, with its own rows and their hand calculations.

| Primitive | Function | Parameters | Ports | Signed-off cells |
|---|---|---|---|---|
| Common-centroid pair | tairo.primitives.pair.pair | finger W and L, 1 to 8 fingers a side, dummies a side, a pattern of A and B that puts both sides on one centroid | drain_a, drain_b, gate_a, gate_b, source, body | pair_small, pair_large |
| Cascoded mirror | tairo.primitives.mirror.cascoded_mirror | kind (n or p), finger W and L of the mirror and of the cascode, ratio as input to output fingers (up to 16 each, not both odd), dummies at each end | in, out, bias (cascode gates), rail | mirror_small, mirror_large |
| MiM capacitor array | tairo.primitives.mim.mim_array | unit W and L (2 to 30 um), rows, columns | top, bottom | mim_small, mim_cint, mim_edge |
| Guard ring | tairo.primitives.guard_ring.guard_ring | kind (psub or nwell), inner box, width (0.41 um or more) | body (the ring), and drain, gate and source of the finger it guards | ring_psub, ring_nwell |
| Row switch | tairo.primitives.switch.row_switch | kind (n or p), finger W and L, one or two devices on one gate | drain, source, gate, body for one device, and drain_a, source_a, drain_b, source_b, gate, body for two | row_switch_cascode, row_switch_m5, row_switch_pfet |

The other generators draw their rings through tairo.primitives.guard_ring.GuardRing. LVS takes no cell without a device, so the guard ring is signed off round one finger of its kind.

`make rules` runs our layout rule check (tairo/checks/layout_rules.py, doc/layout_rules.rst) with $PYTHON_EXE on every GDS in build/gds. It reads the devices from the layout's layers and flags any MOS device outside a tap ring of its kind and any pair or mirror row without a dummy at each end. CI runs it after the layouts are built.

## Results

The column's rows are from `signoff run signoff/column.toml -j 4` at commit f8c8c96 (its spec check, with every failure on the pending list), and the primitives' rows from `signoff run signoff/primitives.toml -j 3` at commit a5b9550 (SIGNOFF PASS). Both are on the RC-extracted layouts at the six corners of the specification (tt, ss and ff at -40 C and 85 C), at the sizes now in design/sizes.toml, and the primitives and their sizes did not change between the two commits. Rows marked own are the project's, not the specification's, and rows marked stretch gate nothing.

| Row | Limit | Least | Greatest |
|---|---|---|---|
| readout_gain | at least 40 dB | 41.21 dB | 41.64 dB |
| column_current | at most 5 uA | 4.15 uA | 4.44 uA |
| offset_sigma | at most 3 mV, sigma of 40 samples | 0.066 mV | 0.066 mV |
| offset_systematic | -3 to 3 mV | 0.0011 mV | 0.0016 mV |
| pixel_width (stretch) | at most 80 um | 411.9 um, missed | |
| pixel_height (stretch) | at most 80 um | 175.3 um, missed | |
| core_supply_rejection (own) | at least 40 dB at 1 kHz | 50.8 dB | 57.3 dB |
| level_ringing (own) | at most 8 %, 31 idle rows on the tail | 1.51 % | 1.67 % |
| balance_level (own) | 1.0 to 1.4 V | 1.09 V | 1.37 V |
| column_noise (own) | at most 170 uVrms at col_out | 130.6 uVrms | 158.4 uVrms |
| row_memory (own) | -0.5 to 0.5 %, a row after one at the top of the window, at 2.05 ms, both pixels released (rst and rst_ref at 0 V) before the change | 0.006 % | 0.018 % |
| selection_offset (own) | -2 to 2 mV after a row selection at zero input | 0.12 mV | 0.61 mV |
| pair_large_offset_sigma (own) | at most 0.15 mV | 0.038 mV | 0.038 mV |
| pair_large_gm_id (own) | at least 20 /V | 21.7 /V | 31.6 /V |
| mirror_small_ratio_error (own) | -1 to 1 % | -0.022 % | -0.0065 % |
| mirror_small_rout (own) | at least 100 MOhm | 413 MOhm | 747 MOhm |
| mirror_large_rout (own) | at least 20 MOhm | 263 MOhm | 412 MOhm |
| mim_cint_capacitance (own) | 6.8 to 9.2 pF | 7.11 pF | 8.97 pF |
| row_switch_cascode_on_resistance (own) | at most 60 kOhm | 9.71 kOhm | 20.8 kOhm |
| row_switch_m5_on_resistance (own) | at most 8 kOhm | 1.99 kOhm | 5.28 kOhm |

The specification's noise row is taken at the buffer's output and stays open until the buffer is built. column_noise is the core's part of it, with the pixel and its blind reference in the dump state. The column run plants seven faults in copies of the project and catches each (doc/readout_core.rst and doc/pixel.rst, Faults).

The rows still open, the cells and faults not built yet and the cases of the reviews that stand are listed with their reasons in signoff/pending. doc/design_review.rst keeps the reviews of the plan against the design.

## Layout of the repository

| Path | Contents |
|---|---|
| tairo/layout/ | Drawing in Magic Tcl: shapes, rows of fingers with their buses and trunks, and Magic's run |
| tairo/primitives/ | The five primitives |
| tairo/cells/ | Cells of the readout, built from the primitives |
| tairo/sizing/ | The sizing study, its kit model, noise model and cross-check |
| tairo/checks/ | Our own checks and measurements: the layout rule check, the offset's summary, the pixel's capacitance balance, the column bench's reader, the loop gain and row change readers |
| tairo/flow/ | Netlists and layouts of every cell (build), the sizes, the corners, ngspice runs and the pictures of layouts (render) |
| design/sizes.toml | Device sizes and biases, generated by the sizing study |
| xschem/ | Schematics and the project's xschemrc |
| benches/ | ngspice benches |
| signoff/ | Sign-off configurations, the locked limits and the pending list |
| tests/ | pytest tests, test inputs (cases) and planted faults |
| doc/ | Design notes, changes to the plan and the design review tables |
| study/ | Schematic studies behind the changes, with their decks and results |
