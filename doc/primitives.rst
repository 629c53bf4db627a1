Row switch
==========

Design
------

The row switch is one or two devices of one finger each on one gate, drawn by ``row_switch(kind, w, l, devices, name)`` in tairo/switch.py. It serves the pixel twice. As a pair it is the differential cascode M3c/M4c on the row line, and as a single device it is M5 between the pair's common source and the tail, and later the column mux's source switch.

The cell is one Row of tairo/row.py. The fingers sit side by side with their sources on the left, so the two devices of a pair are alike, with their currents in the same direction. The gate bus runs above the fingers and the diffusion buses below them, and the row's tap ring is the body. Metal3 trunks from tairo/row.py's ``trunk()`` carry each net to its port label, the gate above the ring and the rest below it.

The pair is drawn so that both devices reach their ports through the same metal. Device a takes the first and the last of the four diffusion buses and device b the two between, so the strips and trunks of each device add up to the same length. Each device's source and drain trunks sit a quarter of the finger pitch to either side of its own finger, and the gate trunk sits midway between the two fingers. The extracted on-resistances of the two devices differ by under 1e-6 %.

``switch_fingers()`` gives the same fingers with a larger cell's net names, for a pixel that puts the switch into a row of its own.

.. list-table:: Parameters
   :header-rows: 1

   * - Parameter
     - Range
     - Notes
   * - kind
     - "n" or "p"
     - nfet_01v8 or pfet_01v8
   * - w
     - 0.42 to 100 um
     - Finger width. The kit's model bins end at 100 um. A wider switch is to be drawn as several devices
   * - l
     - 0.5 um or longer
     - Finger length. Row draws no finger under 0.5 um, whose gate contact needs the poly
   * - devices
     - 1 or 2
     - Devices on the one gate
   * - name
     - text
     - Name of the cell and of its subcircuit

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - One device
     - Two devices
   * - drain, source
     - The device's drain and source
     - drain_a, source_a, drain_b, source_b, one pair for each device
   * - gate
     - The common gate, on the row line in the pixel
     - The same
   * - body
     - The tap ring, p-substrate for an nfet and the n-well for a pfet
     - The same

Parameters outside these ranges give a LayoutError that names the fault: a device count other than 1 or 2, a kind other than n or p, a size below the kit's minimum or off the 5 nm grid, and a width above 100 um.

Fingers up to 20 um tall reach the ring's top and bottom sides, and a single finger has the ring beside both its diffusions, so these need no tap stripe at any length. Row puts its own stripes between taller fingers, every second finger while they are short enough, which leaves two tall fingers without one. From L = 12.32 um the diffusion between them is then more than 15 um from the ring, so the switch asks Row for a stripe between its two devices there. A 30/13 pair drawn without it fails Magic's LU.2, and with it passes drc and lvs in a run of these shapes alone, as do a 30/40 pfet pair, a 20/13 pair and a single 40/27 finger.

Signed-off sizes
----------------

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Size (um)
     - Area (um2)
     - Use
   * - row_switch_cascode
     - 2 nfet
     - 10/1, design/sizes.toml [cascode]
     - 184.3
     - M3c/M4c in the pixel
   * - row_switch_m5
     - 1 nfet
     - 4/0.5, design/sizes.toml [row_switch]
     - 85.2
     - M5 in the pixel, and the column mux's source switch
   * - row_switch_pfet
     - 2 pfet
     - 4/2
     - 170.4
     - No use yet. A size that the kit model extracts, so that the hand figure has its values

All three pass drc, lvs and pex in ``signoff run signoff/primitives.toml``, whose verdict was SIGNOFF PASS, with lock, lef, rebuilt, goals and faults not applicable in this tree.

Bench
-----

benches/switch.sp measures each device's on-resistance as a 1 mV drain-source step, centred on zero, over the change in its drain current. The nfet gates sit at vcas (1.1 V) and their sources at the levels they have in the readout core. The pfet pair passes vdd with its gate at vss and its body at vdd.

We took the levels from the core schematic's operating point. ``signoff sim signoff/column.toml op --corner CORNER --schematic`` ran benches/op.sp at each corner, and its deck was run again by ngspice with the tail, the common source and the pair's drains printed.

.. list-table:: Core levels at the operating point (V)
   :header-rows: 1

   * - Corner
     - tail (M5's source)
     - cs (M5's drain)
     - d3, d4 (the cascodes' sources)
   * - tt_m40
     - 0.215
     - 0.223
     - 0.401
   * - tt_85
     - 0.298
     - 0.315
     - 0.472
   * - ss_m40
     - 0.203
     - 0.211
     - 0.387
   * - ss_85
     - 0.285
     - 0.304
     - 0.459
   * - ff_m40
     - 0.227
     - 0.235
     - 0.414
   * - ff_85
     - 0.311
     - 0.327
     - 0.486

The levels follow the temperature and barely the process, because the cascode and the pair each carry a fixed current. The bench therefore takes the tt levels at -40 C and 85 C and is linear in temperature between them. At the ss and ff corners the real level is up to 13 mV away.

The cascodes' sources sit at 0.39 to 0.49 V, at the low end of the plan's 0.40 to 0.60 V for the pair's drains, and the bench takes them as they are.

Own rows
--------

The figures are those of ``signoff run signoff/primitives.toml`` on the RC-extracted cells.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt_m40
     - tt_85
     - ss_m40
     - ss_85
     - ff_m40
     - ff_85
   * - row_switch_cascode_on_resistance (kOhm)
     - at most 60
     - 20.04
     - 25.27
     - 29.06
     - 33.16
     - 14.22
     - 19.52
   * - row_switch_m5_on_resistance (kOhm)
     - at most 8
     - 2.281
     - 4.555
     - 2.637
     - 5.280
     - 1.994
     - 3.969
   * - row_switch_cascode_mismatch (%)
     - -0.5 to 0.5
     - 3.1e-7
     - 8.8e-8
     - 2.2e-7
     - 1.0e-7
     - 3.0e-7
     - 8.8e-8
   * - row_switch_pfet_mismatch (%)
     - -0.5 to 0.5
     - 1.3e-6
     - 1.0e-6
     - 1.2e-6
     - 1.0e-6
     - 1.3e-6
     - 1.1e-6

The sigma of 40 fixed-seed mismatch samples of the cascode pair's difference (row_switch_cascode_mismatch_sigma, at most 40 %) is 4.26 % at tt_m40.

The limits come from what the pixel needs.

- M3c must carry its 1.83 uA half tail with the pair's drains above cs + 0.1 V. At the operating point they keep 55 mV more than that at ss_85. In weak inversion the current a cascode carries at its source level is about UT / Ron. Up to 60 kOhm at 85 C it carries its half tail with at most 55 mV more Vgs.
- M5's drop at the 3.65 uA tail lowers the tail node. At ss_m40 the tail sits 91 mV above the saturation voltage of the tail nfet Mt. At 8 kOhm M5 drops 29 mV, a third of that.
- The two devices of a pair must be alike. A systematic difference of 0.5 % is 0.15 to 0.22 mV of Vgs in weak inversion, far under their random mismatch, so more would be a drawing fault.
- The random mismatch of M3c against M4c moves one of the pair's drains against the other. At 40 %, three sigma of their threshold difference fills the 55 mV of drain headroom at 85 C.

The pfet pair's on-resistance has no row, since no cell of the plan uses a pfet switch yet. It is 7.79 to 10.12 kOhm and appears in the hand comparison below.

Hand calculation
----------------

The drain current of a MOS device is F(Vs) - F(Vd), a function of each end's level. Its on-resistance at Vds = 0 is therefore one over the source transconductance gms of the same device saturated at the same gate and source levels. In strong inversion gms is mu Cox W/L (Vgs - Vt), the usual triode form 1/(mu Cox W/L (Vgs - Vt - Vds/2)) at Vds = 0. In weak inversion it is near I/UT, the subthreshold form.

``by_hand()`` in tairo/switch.py takes the kit model of tairo/kit_model.py at the corner, which extracts the 10/1 and 4/0.5 nfets and the 4/2 pfet. It finds the saturated current at the bench's Vgs and Vsb from the model's Vgs, and gms from its gm/Id and gms/gm, all measured at |Vds| = 0.6 V. ``python3 -m tairo.switch --models runs/kit_model --runs DIR`` prints the table below from the runs of ``python3 -m tairo.kit_model --runs runs/kit_model`` and the switch bench's logs of the sign-off run.

.. list-table:: On-resistance by hand and extracted (kOhm)
   :header-rows: 1

   * - Corner
     - Cascode, IC
     - Cascode, hand / extracted
     - M5, IC
     - M5, hand / extracted
     - pfet, IC
     - pfet, hand / extracted
   * - tt_m40
     - 0.19
     - 20.07 / 20.04
     - 6.2
     - 1.887 / 2.281
     - 67
     - 6.04 / 8.05
   * - tt_85
     - 0.16
     - 25.61 / 25.27
     - 2.8
     - 3.465 / 4.555
     - 58
     - 7.49 / 9.81
   * - ss_m40
     - 0.13
     - 29.72 / 29.06
     - 5.1
     - 2.172 / 2.637
     - 64
     - 6.26 / 8.32
   * - ss_85
     - 0.12
     - 34.45 / 33.16
     - 2.3
     - 4.066 / 5.280
     - 57
     - 7.74 / 10.12
   * - ff_m40
     - 0.29
     - 13.88 / 14.22
     - 7.4
     - 1.655 / 1.994
     - 69
     - 5.84 / 7.79
   * - ff_85
     - 0.21
     - 19.25 / 19.52
     - 3.3
     - 3.037 / 3.969
     - 60
     - 7.26 / 9.52

The cascode's hand figure is within 4 % of the extracted one at every corner. M5's is 17 to 24 % low. In the kit's own model at tt_m40 the 4/0.5 device saturated at Vds = 0.6 V has gm + gmbs + gds of 0.537 mS, while its conductance at Vds = 0 is 0.458 mS. The short channel's current depends on the drain's field, so the identity of a long channel does not hold there. The pfet's hand figure is 24 to 25 % low because it runs at IC 57 to 69, above the kit model's tables (IC 0.01 to 10). Beyond them the model carries its slope factor on and misses the mobility reduction. The kit's own op of the 4/2 pfet at tt_m40 gives gms within 4 % of its conductance at Vds = 0. The extracted figures are 40 Ohm (cascode), 64 Ohm (M5) and 144 Ohm (pfet) above those of the schematic (``signoff sim signoff/primitives.toml switch --corner CORNER --schematic``), the resistance of the contacts and wiring.

The mismatch hand figure ``mismatch_by_hand()`` takes the kit model's avt (4.38 mV um for an nfet pair's Vgs difference) and abeta. The threshold part is gm/Id times the Vgs difference, and 10/1 at IC 0.19 gives 3.64 % at tt_m40, against 4.26 % from the 40 samples.

tests/test_switch.py holds the hand figures against the sign-off figures recorded in tests/cases/primitives/row_switch.toml (tt_m40 and ss_85) within 30 %, which catches a factor of 2 either way.
