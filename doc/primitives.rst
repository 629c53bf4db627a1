Primitives
==========

The readout's cells are built from five primitives. Each is a Python function that takes its parameters and returns Magic Tcl for the layout and the SPICE subcircuit of the same drawing. Devices are placed with Magic's sky130 device generators, one finger each, and the rows, routing, vias, rings and plates around them are our own drawing. Each primitive is signed off on its own in signoff/primitives.toml at two sizes or more, with drc, lvs (sizes and ports) and pex, and with its own rows where a figure of it matters to a later cell.

Guard ring
----------

The guard ring is a tap ring around a given inner box. Its tap is on li1 and met1 and is contacted on every side, in pieces 1 um long every 10 um with one at each end of a side. A psub ring ties the substrate. An nwell ring ties the nwell that it draws over its inner box and 0.4 um past its outer edge, so the pfets inside sit in that well. Every row of the other primitives and of the readout core draws its ring through it, and the readout core's layout came out the same to the last Magic command when the rows moved onto it.

The contacts are not run along the whole ring. A ring contacted end to end gave the RC extraction of the readout core tens of thousands of resistors on vss, which slowed every bench on the extracted core tenfold.

.. list-table:: Parameters (tairo/primitives/guard_ring.py)
   :header-rows: 1

   * - Parameter
     - Meaning
     - Limits
   * - kind
     - psub or nwell
     -
   * - inner box
     - box that the ring encloses, in nm
     - 1 um a side or more, on the 5 nm grid
   * - width
     - width of the tap
     - 0.41 um or more, so that a contact has 0.12 um of tap on both sides

A caller may pass the box of what the ring must enclose, and a ring smaller than its contents is refused.

LVS refuses a cell with no device, so the primitive as signed off guards one finger of its kind at the centre of its box, an nfet in a psub ring and a pfet in an nwell ring. Its ports are drain, gate and source of that finger and body, the ring's net.

.. list-table:: Signed-off sizes
   :header-rows: 1

   * - Cell
     - Kind
     - Inner box
     - Width
     - Guarded finger
   * - ring_psub
     - psub
     - 6 x 6 um
     - 0.41 um
     - nfet 2/1
   * - ring_nwell
     - nwell
     - 40 x 20 um
     - 0.61 um
     - pfet 4/1

Both pass drc, lvs and pex in ``signoff run signoff/primitives.toml`` at 30d5d91, with all five primitives (SIGNOFF PASS).

The ring has no own row. It is one net in the extracted netlist, and the kit's models hold no substrate, so no bench can simulate what the ring collects. Its part in the design is judged by drc, in which the kit's latch-up rules want every diffusion within reach of a tap, and by the layout rule check below.

Cascoded mirror
---------------

The cascoded mirror is the current source of the column mirror and of the buffer's folding stage and bias generation. tairo.primitives.mirror.cascoded_mirror draws it and writes the SPICE subcircuit of the same drawing.

Design
~~~~~~

The mirror is the wide-swing cascode. The input side is a diode through its cascode. The mirror fingers' gates join ``in``, which is the drain of the input cascode, so the input current sets the mirror's gate voltage while the mirror's drains stay low. One port, ``bias``, drives the gates of every cascode finger. The output cascode's drain is ``out``. The sources of the mirror fingers, every dummy and the tap rings are on ``rail``, which is vss for an nfet mirror and vdd for a pfet mirror in its nwell. The cascodes' bodies are on the rail too, so they work with body effect.

``bias`` must sit about one Vgs of the cascode plus one saturation voltage of the mirror from the rail. That puts the mirror's drains (mid_in and mid_out) about one saturation voltage from the rail and equal on both sides, so the ratio hardly moves with the output level. The input cascode is left Vgs(mirror) minus that voltage across it, so in weak and moderate inversion the headroom is about 0.2 V to 0.3 V, not more. The output must stay at least that headroom plus one saturation voltage of the cascode from the rail. A diode of one cascode finger at one input finger's current, standing on the headroom, gives such a bias at every corner, and the bench uses one.

Every device is a one-finger unit. The ratio is a pair of finger counts (input, output), each 1 to 16. Both rows use the same order of input (A) and output (B) fingers, which is a palindrome, so both centroids sit on the row's middle. A ratio whose two counts are both odd cannot be drawn that way, because the middle of the even row falls between two fingers and neither side can hold a finger there. The function refuses such a ratio and names the doubled one, (2, 6) for (1, 3). End dummies have their gate and both sides on the rail.

.. list-table:: Parameters
   :header-rows: 1

   * - Parameter
     - Meaning
   * - kind
     - "n" (rail vss) or "p" (rail vdd, in an nwell)
   * - mirror_w, mirror_l
     - Finger width and length of the mirror, in um
   * - cascode_w, cascode_l
     - Finger width and length of the cascode, in um
   * - ratio
     - (input fingers, output fingers), 1 to 16 each, not both odd
   * - dummies
     - Dummy fingers at each end of both rows
   * - name
     - Cell name

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - in
     - input
     - Input current, the drain of the input cascode and the mirror's gates
   * - out
     - output
     - Output current, the drain of the output cascode
   * - bias
     - bias
     - Cascode gates, one Vgs plus one saturation voltage from the rail
   * - rail
     - supply
     - Mirror sources, dummies and tap rings

Drawing
~~~~~~~

The mirror fingers sit in one Row of tairo/layout/row.py and the cascode fingers in a second Row 3 um above it, each in its own tap ring on the rail. In each row the active fingers alternate their orientation, as in the pair. The mirror row has gate buses for ``in`` and the dummies' rail, and diffusion buses for rail, mid_in and mid_out. The cascode row has gate buses for ``bias`` and the rail, and diffusion buses for mid_in, mid_out, in, out and the rail. Six metal3 trunks at the left end join each net's buses across both rows and the rail's rings. The four ports are labelled on their trunks above the upper ring. The inner nodes mid_in and mid_out have trunks but no labels.

Sizes signed off
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Cell
     - Kind
     - Mirror (um)
     - Cascode (um)
     - Ratio
     - Dummies
     - Order
     - Design current
     - Area
   * - mirror_small
     - nfet
     - 4/16
     - 2/1
     - (4, 2)
     - 1
     - DABAABAD
     - 2.6 uA in, 1.3 uA out
     - 3878 um2
   * - mirror_large
     - pfet
     - 20/2
     - 20/1
     - (4, 8)
     - 1
     - DBABBABBABBABD
     - 10 uA in, 20 uA out
     - 2875 um2

mirror_small is the column mirror's unit from design/sizes.toml [mirror] at the column's bias current. Its input fingers carry 0.65 uA each, close to the 0.52 uA of the column mirror's diode fingers, at a gm/Id of 11 to 15 /V. mirror_large is a provisional folding source of the buffer, which is not sized yet. It mirrors 1:2 from 10 uA, with 2.5 uA a finger at a gm/Id of 13 to 19 /V, in moderate inversion. Both are set in tairo/flow/build.py (mirror_cells), with the bench's levels.

Bench
~~~~~

benches/mirror.sp feeds each cell its design current into ``in`` and biases ``bias`` from a diode of one cascode finger at one input finger's current, standing on 0.2 V (small) or 0.3 V (large) from the rail. The output is held at 0.6 V (small, near the column's load diode, which it feeds) or 1.0 V (large). The figures are these.

- ratio_error_*_pct, the output current over the input current against the finger ratio, minus one, in percent.
- rout_*_mohm, 0.1 V over the change of the output current as the held level moves from 50 mV below to 50 mV above. The tolerances of the DC solution are set far below ngspice's defaults, because the change is a few parts in 1e5 of the current. tests/test_mirror.py runs the bench on stand-ins of known ratio and resistance.
- gm_id_*, gm_c_*_us, gmb_c_*_us, gds_c_*_ns and gds_m_*_ns, the operating point of a replica of one output finger (mirror and cascode) with the same gate, bias and output voltages, for the hand figures.

tairo.flow.build writes the levels, the bias diodes and the replicas into build/netlist/mirror_bench.spice. The diodes and replicas are kit devices outside the layout, which signoff notes.

Own rows
~~~~~~~~

The figures are from ``signoff run signoff/primitives.toml -j 3`` at 4fea853, with all five primitives (SIGNOFF PASS), on the RC-extracted layouts. The sigma rows are over 40 fixed-seed mismatch samples at tt_m40.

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
   * - mirror_small_ratio_error (%)
     - -1 to 1
     - -0.025
     - -0.028
     - -0.027
     - -0.035
     - -0.023
     - -0.022
   * - mirror_small_ratio_sigma (%)
     - at most 4
     - 0.50
     -
     -
     -
     -
     -
   * - mirror_small_rout (MOhm)
     - at least 100
     - 553
     - 183
     - 550
     - 180
     - 556
     - 186
   * - mirror_large_ratio_error (%)
     - -1 to 1
     - 0.004
     - 0.002
     - 0.004
     - 0.002
     - 0.004
     - 0.003
   * - mirror_large_ratio_sigma (%)
     - at most 2
     - 1.37
     -
     -
     -
     -
     -
   * - mirror_large_rout (MOhm)
     - at least 20
     - 400
     - 270
     - 412
     - 277
     - 386
     - 263

The limits follow the cells that use the mirror.

- The column mirror's ratio scales the column current, which at its highest corner (4.39 uA) is 14 % under its 5 uA row. We give 1 % of that to the systematic error and 12 % to three sigma, so the small mirror's sigma may be 4 %.
- The column mirror's output feeds the load diode Mp, whose level moves by about 0.2 V across corners. 100 MOhm holds the output current to 0.15 % of 1.3 uA over that move.
- We take a folding source of the buffer to carry its input's 20 uA and about 10 uA more for its cascode branch. Three sigma of 2 % then moves that branch by under 20 %. The systematic error takes 1 %, as in the small mirror.
- For a unity-gain error of 0.1 % the buffer needs about 60 dB of gain. At its input's 0.35 mS that is 2.9 MOhm at its output, so about 6 MOhm on each side of it. We hold the large mirror to 20 MOhm while the buffer is unsized.

The systematic error is 0.03 % or less because both sides of the mirror see equal drain voltages. The output resistance falls from -40 C to 85 C, where gm/Id and the cascode's gain fall, by about 30 % in the large mirror and to a third in the small one, whose 2/1 cascode is at IC 2 to 3.

Hand calculation
~~~~~~~~~~~~~~~~

tairo.primitives.mirror.by_hand gives two figures from the replica's operating point. tests/test_mirror.py compares them with the run's figures at tt_m40, recorded in tests/cases/primitives/mirror.toml, within 35 % for the sigma (three standard errors of a 40-sample sigma) and 10 % for the output resistance.

The ratio error's sigma is Pelgrom's. The kit draws each finger's threshold with sigma A / sqrt(W L), where A is 3.356 mV um for the nfet and 5.856 mV um for the pfet (models_global.spice). The nfet's shift is further scaled by its geometry factor, 1.022 at 4/16. The ratio compares the mean of the input fingers with the mean of the output fingers, so

    sigma(dI/I) = gm/Id x sigma(Vt) x sqrt(1/n_in + 1/n_out).

The output resistance is (gm_c + gmb_c) ro_c ro_m of one output finger, over the n_out fingers in parallel.

.. list-table::
   :header-rows: 1

   * - Figure at tt_m40
     - Signed-off run
     - Hand
     - 300 samples
   * - mirror_small ratio sigma
     - 0.50 %
     - 0.55 % (gm/Id 14.7, sigma(Vt) 0.43 mV)
     -
   * - mirror_large ratio sigma
     - 1.37 %
     - 1.06 % (gm/Id 18.7, sigma(Vt) 0.93 mV)
     - 1.12 %
   * - mirror_small output resistance
     - 553 MOhm
     - 548 MOhm
     -
   * - mirror_large output resistance
     - 400 MOhm
     - 389 MOhm
     -

The large mirror's 40-sample sigma is 29 % above the hand figure, which is 2.5 standard errors of a 40-sample sigma. A run of 300 samples on the extracted layouts, ``signoff sim signoff/primitives.toml mirror --corner tt_m40 --samples 300 -j 2`` at 30d5d91, gave 1.12 %, 6 % above it. That run had the small mirror at the earlier unit of 2/4 and was not repeated at 4/16, where the 40-sample sigma is 9 % under the hand figure. The hand output resistance leaves out ro_c + ro_m, which is why it reads 1 to 3 % low at every corner.

Open points
~~~~~~~~~~~

- mirror_large is provisional until the buffer is sized, and its limits come from the plan's buffer figures, not from a drawn buffer.
- The pfet cell has no substrate tap of its own. A cell that places it must tie the substrate around it.

MiM capacitor array
-------------------

``tairo.primitives.mim.mim_array(unit_w, unit_l, rows, columns, name)`` draws an array of sky130_fd_pr__cap_mim_m3_1 units and returns the Magic Tcl of the layout and the SPICE subcircuit of the same drawing. It is meant for Cint and Cint_r of the pixel.

Design
~~~~~~

Every unit is painted by us, not placed by Magic's device generator. A unit is a mimcap rectangle W wide (along x) and L long (along y), with a mimcap contact inside it and metal4 over the contact. All units sit on one metal3 rectangle, the common bottom plate. The top plates are joined on metal4 by 1 um bars through the middle of each row and each column. Magic extracts each painted mimcap as one sky130_fd_pr__cap_mim_m3_1 with W and L as drawn, top plate first, which is what ``signoff extract`` showed on a 2 x 3 array of 4 x 6 um units before we chose this drawing.

The bottom plate carries a 1 um ledge of metal3 below the array, where the port bottom is labelled. A metal4 tab leaves the first column's bar above the array, where the port top is labelled. In the pixel the bottom plate goes to vss and the top plate to pix, so the metal3 plate's capacitance to the substrate (62 fF for Cint) lands on vss and pix sees only about 10 fF.

We took the rules from Magic's full rules in sky130A.tech and the kit's KLayout deck sky130A_mr.drc. They are named constants in tairo/primitives/mim.py.

.. list-table::
   :header-rows: 1

   * - Constant
     - Value
     - Rule
   * - UNIT_SPACE
     - 0.84 um
     - capm.2a, mimcap to mimcap
   * - PLATE_SURROUND
     - 0.14 um
     - capm.3, metal3 around mimcap
   * - CONTACT_INSET
     - 0.20 um
     - the device generator's contact inset, which leaves the via3 cuts 0.26 um inside the mimcap (capm.4 asks 0.14 um)
   * - CONTACT_TOP_SURROUND
     - 0.005 um
     - metal4 over the contact, as the device generator draws it
   * - MIN_SIZE, MAX_SIZE
     - 2 um, 30 um
     - unit W and L, from the device generator's limits in sky130A.tcl

The kit's model files bound neither W nor L, so the unit limits are those of the kit's device generator. A unit below 2 um or above 30 um, zero rows or columns, a count that is not a whole number, or a size off the 5 nm grid is a LayoutError.

Parameters and ports
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
   * - unit_w, unit_l
     - Unit W (along x) and L (along y) in um, 2 to 30, on the 5 nm grid
   * - rows, columns
     - Units along y and along x, one or more
   * - name
     - Name of the cell and of the subcircuit

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - top
     - metal4
     - Top plates of all units, the mimcap side of each device
   * - bottom
     - metal3
     - The common bottom plate

The SPICE holds one sky130_fd_pr__cap_mim_m3_1 per unit, ``X1 top bottom sky130_fd_pr__cap_mim_m3_1 w=W l=L``.

Sizes signed off
~~~~~~~~~~~~~~~~

The three arrays are listed in tairo/flow/build.py (MIM_ARRAYS) and signed off in signoff/primitives.toml (drc, lvs with the ports top and bottom, pex with capacitance only).

.. list-table::
   :header-rows: 1

   * - Cell
     - Units
     - Rows x columns
     - Drawn size
     - Purpose
   * - mim_small
     - 5 x 5 um
     - 2 x 2
     - 11.12 x 13.12 um
     - A small array
   * - mim_cint
     - 19.4 x 24.4 um
     - 4 x 2
     - 39.92 x 102.4 um
     - Cint and Cint_r of the pixel, 8 pF extracted at tt
   * - mim_edge
     - 2 x 30 um
     - 1 x 3
     - 7.96 x 32.28 um
     - The kit's narrowest and longest unit

The drawn size runs from the ledge to the tab. Magic's LVS reports the areas as 145.89, 4087.8 and 256.95 um2.

LVS merges the parallel units and compares their summed mimcap area, so it does not see the count or the shape of the units as long as the area agrees. Against the layout of mim_edge, a schematic with two of its three 2 x 30 um units failed and one with 2 x 31 um units failed, but one with 30 x 2 um units passed. The model is the same for W and L swapped, and the units rows of the bench below hold the count.

Cint and the pixel pitch
~~~~~~~~~~~~~~~~~~~~~~~~

cap_mim_m3_1 gives 2 fF/um2, so 8 pF is about 4,000 um2 of plate. mim_cint draws 3,787 um2 of mimcap and reaches 8 pF at tt with the perimeter term and the extracted wiring. In two columns 40 um wide it is 102 um tall. The pixel's 80 um pitch with Cint and Cint_r side by side leaves each about 40 x 80 um. That holds three rows of 19.4 x 25.3 um units (39.92 x 79.86 um), which gave 6.23 pF at tt in ``signoff extract`` (5.97 pF by hand and 261 fF of wiring). The kit does not allow 8 pF of cap_mim_m3_1 in 40 x 80 um. It would take one of these:

- Cint of 6.2 pF in 40 x 80 um. The sizing study puts Cint + Cgg at 64 to 100 pF on pix, so the integrate time constant falls by about 2 to 3 %.
- A cap_mim_m3_2 array (metal4 to metal5, also 2 fF/um2) stacked over each unit with its metal5 plate on vss, which would bring the height to about 52 um and would also shield pix. This primitive does not draw it, and we have not checked such a stack against the kit's rules.
- Cint and Cint_r 102 um tall, and a pixel pitch above 80 um in that direction.

The pixel cell must also keep other metal3 1.2 um from the plate (capm.2b_a in the kit's KLayout deck) and 1.34 um from the mimcap (capm.11 in Magic).

Own rows
~~~~~~~~

One bench, benches/mim.sp, drives each array's top plate with 1 V of AC at 1 MHz and reads the current of a source that holds the bottom plate at ground. The capacitance is that current over 2 pi f. The same is done for one kit unit of each array's size, from build/netlist/mim_units.spice, and the array over the unit is the count of units that the drawing holds, wiring included. The bench also prints the capacitance per unit and the top plate's capacitance to the substrate, which have no rows.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Why
   * - mim_cint_capacitance
     - 6.8 to 9.2 pF
     - The sizing study carries Cint at 8 pF, a tenth of the 64 to 100 pF on pix, so 15 % off moves the pixel's integrate time constant by under 2 %
   * - mim_cint_units, mim_small_units, mim_edge_units
     - 8, 4 and 3 units within half a unit
     - A missing or an extra unit fails at every corner
   * - mim_small_capacitance, mim_edge_capacitance
     - 0.16 to 0.27 pF, 0.30 to 0.50 pF
     - The kit model from its low to its high cap corner, 10 % wider for the wiring; no later cell uses these arrays

The figures below are from ``signoff run signoff/primitives.toml`` at 30d5d91, with all five primitives (SIGNOFF PASS), on the extracted layouts. The kit's MiM model has no temperature term, so each figure is the same at -40 C and 85 C. tt takes the kit's typical capacitance, ss the high one and ff the low one.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Cint (mim_cint), pF
     - 8.016
     - 8.974
     - 7.112
   * - Cint units
     - 8.351
     - 8.312
     - 8.398
   * - Small array, pF
     - 0.2230
     - 0.2562
     - 0.1927
   * - Small array units
     - 4.204
     - 4.176
     - 4.238
   * - Edge array, pF
     - 0.4090
     - 0.4744
     - 0.3499
   * - Edge array units
     - 3.155
     - 3.133
     - 3.183

Hand calculation
~~~~~~~~~~~~~~~~

The combined library models a unit as C = ca (W + dw)(L + dw). This is an area term ca W L, a perimeter term of ca dw / 2 for each um of the unit's edge, and ca dw^2. At the typical corner ca is 2.0 fF/um2 and dw is 0.15 um, so the perimeter term is 0.15 fF/um. The high corner has 2.23 fF/um2 and 0.245 um, and the low corner 1.78 fF/um2 and 0.055 um. ``tairo.primitives.mim.by_hand`` reads ca and dw from the kit's parameters_cap files and multiplies the unit by the count. tests/test_mim.py holds it against the figures of the run above, recorded in tests/cases/primitives/mim_array.toml, within 8 %.

.. list-table::
   :header-rows: 1

   * - Array
     - Corner
     - By hand
     - Extracted
     - Wiring
   * - mim_cint
     - tt
     - 7.679 pF
     - 8.016 pF
     - 337 fF, 4.4 %
   * - mim_cint
     - ss
     - 8.637 pF
     - 8.974 pF
     - 337 fF, 3.9 %
   * - mim_cint
     - ff
     - 6.775 pF
     - 7.112 pF
     - 337 fF, 5.0 %
   * - mim_small
     - tt
     - 0.2122 pF
     - 0.2230 pF
     - 10.8 fF, 5.1 %
   * - mim_edge
     - tt
     - 0.3889 pF
     - 0.4090 pF
     - 20.1 fF, 5.2 %

The wiring is the same at every corner, because Magic extracts it once, and it is the top-to-bottom capacitor of the extracted netlist. Most of it is Magic's metal4 over metal3 at 84 aF/um2 (sky130A.tech), which it counts over the whole metal4 of each unit. For Cint that is 3,664 um2 of metal4 over the plate, or 308 fF, and the edges of the metal4 add the other 29 fF. For the small array it is 90 um2, or 7.6 fF of the 10.8 fF. In silicon the mimcap's own top plate lies between metal4 and the bottom plate, so we expect the real array to be nearer the hand figure. We sized Cint on the extracted figure all the same, since every later bench simulates that netlist.

The kit's mismatch model gives a unit a sigma of 0.47 % over the square root of its area in um2. For Cint that is 0.008 % for each array and 0.011 % between Cint and Cint_r. Cint_r is about a ninth of Cref, so this is about 0.001 % of Cref, or 0.03 mV on col_out at 2.5 mV per 0.1 % (doc/readout_core.rst). The pixel's matching therefore rests on its drawing and not on the units.

Row switch
----------

Design
~~~~~~

The row switch is one or two devices of one finger each on one gate, drawn by ``row_switch(kind, w, l, devices, name)`` in tairo/primitives/switch.py. It serves the pixel twice. As a pair it is the differential cascode M3c/M4c on the row line, and as a single device it is M5 between the pair's common source and the tail, and later the column mux's source switch.

The cell is one Row of tairo/layout/row.py. The fingers sit side by side with their sources on the left, so the two devices of a pair are alike, with their currents in the same direction. The gate bus runs above the fingers and the diffusion buses below them, and the row's tap ring is the body. Metal3 trunks from tairo/layout/row.py's ``trunk()`` carry each net to its port label, the gate above the ring and the rest below it.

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

Fingers up to 20 um tall reach the ring's top and bottom sides, and a single finger has the ring beside both its diffusions, so these need no tap stripe at any length. Row puts stripes between taller fingers, every second finger while the end fingers reach the ring beyond their outer side, which holds up to L = 12.3 um, and between every two fingers above that. A 30/13 pair drawn without a stripe fails Magic's LU.2, and with one passes drc and lvs in a run of these shapes alone, as do a 20/13 pair and a single 40/27 finger. Row refuses fingers longer than 28.6 um in tall rows, whose middle it takes to be out of a tap's reach from both sides.

Signed-off sizes
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Size (um)
     - Area (um2)
     - Use
   * - row_switch_cascode
     - 2 nfet
     - 20/2, design/sizes.toml [cascode]
     - 334.0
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

All three pass drc, lvs and pex in ``signoff run signoff/primitives.toml -j 3`` at 4fea853, with all five primitives (SIGNOFF PASS).

Bench
~~~~~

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
~~~~~~~~

The figures are those of ``signoff run signoff/primitives.toml -j 3`` at 4fea853, with all five primitives (SIGNOFF PASS), on the RC-extracted cells.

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
     - 13.21
     - 16.41
     - 18.50
     - 20.76
     - 9.71
     - 13.16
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
     - 4.8e-7
     - 2.6e-7
     - 4.1e-7
     - -2.9e-8
     - 5.7e-7
     - 2.6e-7
   * - row_switch_pfet_mismatch (%)
     - -0.5 to 0.5
     - 1.3e-6
     - 1.0e-6
     - 1.2e-6
     - 1.0e-6
     - 1.3e-6
     - 1.1e-6

The sigma of 40 fixed-seed mismatch samples of the cascode pair's difference (row_switch_cascode_mismatch_sigma, at most 40 %) is 1.93 % at tt_m40.

The limits come from what the pixel needs.

- M3c must carry its 1.83 uA half tail with the pair's drains above cs + 0.1 V. At the operating point they keep 55 mV more than that at ss_85. In weak inversion the current a cascode carries at its source level is about UT / Ron. Up to 60 kOhm at 85 C it carries its half tail with at most 55 mV more Vgs.
- M5's drop at the 3.65 uA tail lowers the tail node. At ss_m40 the tail sits 91 mV above the saturation voltage of the tail nfet Mt. At 8 kOhm M5 drops 29 mV, a third of that.
- The two devices of a pair must be alike. A systematic difference of 0.5 % is 0.15 to 0.22 mV of Vgs in weak inversion, far under their random mismatch, so more would be a drawing fault.
- The random mismatch of M3c against M4c moves one of the pair's drains against the other. At 40 %, three sigma of their threshold difference fills the 55 mV of drain headroom at 85 C.

The pfet pair's on-resistance has no row, since no cell of the plan uses a pfet switch yet. It is 7.79 to 10.12 kOhm and appears in the hand comparison below.

Hand calculation
~~~~~~~~~~~~~~~~

The drain current of a MOS device is F(Vs) - F(Vd), a function of each end's level. Its on-resistance at Vds = 0 is therefore one over the source transconductance gms of the same device saturated at the same gate and source levels. In strong inversion gms is mu Cox W/L (Vgs - Vt), the usual triode form 1/(mu Cox W/L (Vgs - Vt - Vds/2)) at Vds = 0. In weak inversion it is near I/UT, the subthreshold form.

``by_hand()`` in tairo/primitives/switch.py takes the kit model of tairo/sizing/kit_model.py at the corner, which extracts the 20/2 and 4/0.5 nfets and the 4/2 pfet. It finds the saturated current at the bench's Vgs and Vsb from the model's Vgs, and gms from its gm/Id and gms/gm, all measured at a drain-source voltage of 0.6 V. ``python3 -m tairo.primitives.switch --models build/sizing/model --runs build/signoff/primitives/spec/switch`` prints the table below from the sizing study's kit model (``make study`` at 9bb6020) and the switch bench's logs of the sign-off run.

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
     - 0.30
     - 12.82 / 13.21
     - 6.2
     - 1.887 / 2.281
     - 67
     - 6.04 / 8.05
   * - tt_85
     - 0.25
     - 16.24 / 16.41
     - 2.8
     - 3.465 / 4.555
     - 58
     - 7.49 / 9.81
   * - ss_m40
     - 0.20
     - 18.55 / 18.50
     - 5.1
     - 2.172 / 2.637
     - 64
     - 6.26 / 8.32
   * - ss_85
     - 0.19
     - 21.21 / 20.76
     - 2.3
     - 4.066 / 5.280
     - 57
     - 7.74 / 10.12
   * - ff_m40
     - 0.43
     - 9.06 / 9.71
     - 7.4
     - 1.655 / 1.994
     - 69
     - 5.84 / 7.79
   * - ff_85
     - 0.32
     - 12.58 / 13.16
     - 3.3
     - 3.037 / 3.969
     - 60
     - 7.26 / 9.52

The cascode's hand figure is within 7 % of the extracted one at every corner. M5's is 17 to 24 % low. In the kit's own model at tt_m40 the 4/0.5 device saturated at Vds = 0.6 V has gm + gmbs + gds of 0.537 mS, while its conductance at Vds = 0 is 0.458 mS. The short channel's current depends on the drain's field, so the identity of a long channel does not hold there. The pfet's hand figure is 24 to 25 % low because it runs at IC 57 to 69, above the kit model's tables (IC 0.01 to 10). Beyond them the model carries its slope factor on and misses the mobility reduction. The kit's own op of the 4/2 pfet at tt_m40 gives gms within 4 % of its conductance at Vds = 0. At 30d5d91, with the cascode at 10/1, the extracted figures were 40 Ohm (cascode), 64 Ohm (M5) and 144 Ohm (pfet) above those of the schematic (``signoff sim signoff/primitives.toml switch --corner CORNER --schematic``), the resistance of the contacts and wiring.

The mismatch hand figure ``mismatch_by_hand()`` takes the kit model's avt (4.38 mV um for an nfet pair's Vgs difference) and abeta. The threshold part is gm/Id times the Vgs difference, and 20/2 at IC 0.30 gives 1.83 % at tt_m40, against 1.93 % from the 40 samples.

tests/test_switch.py holds the hand figures against the sign-off figures recorded in tests/cases/primitives/row_switch.toml (tt_m40 and ss_85) within 30 %, which catches a factor of 2 either way.

Faults
------

Three faults of signoff/primitives.toml guard the primitives. Each patch in tests/faults/ is applied to a copy of the project, which is rebuilt with ``python3 -m tairo.flow.build layout`` and judged. All three were caught in ``signoff run signoff/primitives.toml -j 3`` at 4fea853.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - cut_spacing
     - two via1 contacts of the pair 0.3 um apart, which puts their cuts 0.15 um apart against the kit's 0.17 um
     - drc, the KLayout deck's via.2 on pair_small, and Magic's via1 spacing rule
   * - guard_ring_removed
     - rows no longer draw their tap rings
     - ``make rules``, which prints "is not enclosed by a psub tap ring"
   * - dummy_removed
     - the pair drops the dummies at the right end of its row
     - ``make rules``, which prints "has no end dummy on its right"

