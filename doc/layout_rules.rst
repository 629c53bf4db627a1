Layout rule check
=================

Sign-off has no rule that asks for a tap ring round each device or a dummy at each end of a matched row. LVS drops dummies whose terminals are shorted, and DRC's latch-up rules ask only for a tap within reach of each diffusion. Our own check, tairo/checks/layout_rules.py, reads each GDS and flags a MOS device without the right closed tap ring and a matched row without a dummy at each end. It judges only what was drawn, from the layers of the GDS, and never reads the generators' data.

Running it
----------

.. code-block:: sh

   $PYTHON_EXE -m tairo.checks.layout_rules build/gds/pair_small.gds build/gds/readout_core.gds
   make rules

``make rules`` runs the check on every GDS in build/gds and fails when there is none. $PYTHON_EXE needs the klayout module and falls back to python3. The check prints one line per finding with the GDS, what it found and where in um, then a summary line per GDS with its device, ring and matched row counts and its run time. ``--verbose`` also lists every device with its nets and every matched row.

.. list-table::
   :header-rows: 1

   * - Exit status
     - Meaning
   * - 0
     - Every GDS passed
   * - 1
     - At least one finding
   * - 2
     - At least one GDS could not be checked

What it reads
-------------

We read the one top cell of each GDS, flattened, on these sky130 layers, the numbers of the kit's KLayout LVS deck.

.. list-table::
   :header-rows: 1

   * - Layer
     - GDS
     - Use
   * - nwell
     - 64/20
     - Tells pfets from nfets and n-taps from p-taps, bulk of pfets
   * - diff, poly
     - 65/20, 66/20
     - Gates (poly over diff) and diffusion sides
   * - tap
     - 65/44
     - Tap rings
   * - nsdm, psdm
     - 93/44, 94/20
     - Kind of a tap
   * - licon, li1, mcon, met1, via, met2, via2, met3, via3, met4, via4, met5
     - 66/44 to 72/20
     - Connectivity
   * - capm
     - 89/44
     - MiM capacitors. A via3 on capm is the capacitor's contact, which joins metal4 and not the metal3 below
   * - Labels on li1 to met5
     - 67/5 to 72/5
     - Net names

KLayout's LayoutToNetlist extracts the devices with its MOS4 extractor. A gate is poly over diff. An nfet lies outside nwell and a pfet inside it. The diffusion sides connect through licon to li1 and on up through the metal stack, as do poly and the taps. A p-tap (tap with psdm, outside nwell) ties the substrate and an n-tap (tap with nsdm, inside nwell) ties its nwell. W and L are the extractor's. We find the net on each side of a gate by probing the diffusion just left and right of it.

Tap rings
---------

A ring is a merged polygon of one kind of tap with a hole. Every nfet must lie in a psub tap ring and every pfet in an n-tap ring, with its gate and whole diffusion inside the hole. Tap stripes that cross a ring split its hole into several, and a device may lie in any of them. For each device we report the first of these that applies.

- It lies in a closed ring of the right kind and passes.
- It lies in the hole of a ring of the wrong kind, or of tap that is neither kind (its implant or well does not match).
- Its gate or diffusion crosses into a ring of the right kind.
- It lies inside the bounding box of a right-kind tap shape that has no hole around it, which is an open ring.
- It is not enclosed by a ring.

End dummies
-----------

A dummy is a device whose gate and both diffusion sides are on one net. A row is the set of devices whose diffusions overlap in y, ordered by x. A run is a maximal stretch of neighbouring devices in a row with the same kind, W, L, diffusion bottom and top and the same tap ring. A run is a matched row when two of its non-dummy devices share a diffusion net (the source) and differ in gate (a pair) or in the net on their other side (a mirror). Each end of a matched row must be a dummy.

A MOS capacitor row, whose devices are all alike, is not a matched row. Neither is a series stack. We take a net to be a stack's inner node when it lies on the facing sides of two neighbours, on no other device terminal, and carries no label. Such a net is not counted as a shared source.

Failures
--------

The check never passes a GDS that it could not judge. Each of these ends the GDS's check with an ERROR line and exit status 2.

- A missing file, or one that KLayout cannot read, such as a garbled or truncated GDS.
- No top cell, or more than one.
- No shapes on any layer the check reads.
- Poly over diffusion that forms no device, an error in the extraction's log, or a device whose diffusion sides cannot be placed.
- Any other exception.

What it does not check
----------------------

- Whether the ring is contacted, tied to the right net or wide enough. DRC, LVS and the latch-up rules cover those.
- Dummies of rotated devices, whose diffusion lies above and below the gate. They are counted in the summary but put in no row.
- Rows that run vertically, and matching across rows or in a common-centroid array of more than one row.
- Whether a matched row's pattern is common-centroid.
- Devices other than nfet and pfet, such as MiM capacitors or resistors.

Results
-------

At 30d5d91 we built every GDS with ``python3 -m tairo.flow.build layout`` and ran ``make rules``. Every GDS passed. Each check took under 0.7 s, the readout core the longest.

.. list-table::
   :header-rows: 1

   * - GDS
     - Devices
     - Closed rings
     - Matched rows
     - Findings
   * - pair_small
     - 6 nfets
     - 1
     - 1
     - none
   * - pair_large
     - 18 nfets
     - 1
     - 1
     - none
   * - mirror_small
     - 16 nfets
     - 2
     - 1
     - none
   * - mirror_large
     - 28 pfets
     - 2
     - 1
     - none
   * - ring_psub
     - 1 nfet
     - 1
     - 0
     - none
   * - ring_nwell
     - 1 pfet
     - 1
     - 0
     - none
   * - row_switch_cascode
     - 2 nfets
     - 1
     - 0
     - none
   * - row_switch_m5
     - 1 nfet
     - 1
     - 0
     - none
   * - row_switch_pfet
     - 2 pfets
     - 1
     - 0
     - none
   * - mim_small, mim_cint, mim_edge
     - none
     - 0
     - 0
     - none
   * - readout_core
     - 94 nfets, 11 pfets
     - 5
     - 4
     - none

Every device lies in a closed ring of its kind. The mirrors' matched row is the mirror row. Their cascode rows share no diffusion net between devices, so they are not matched rows, though they are drawn with dummies too. The switch's two devices share only their gate. In readout_core the four matched rows are the pair row, the load row, the bias row's column mirror (with the series stack Mg beside it in one run) and the gain-setting diodes Ma and Mn. Each has a dummy at both ends.

The first run on readout_core, before Ma and Mn had dummies, flagged both ends of that row ("matched row of 2 pfets W=4 L=2 at y = 240.65 um has no end dummy on its left", and on its right). The diodes share gs and go to col_out and col_n, and the core now draws a dummy at each end of them.
