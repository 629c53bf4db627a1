Pixel and column load
=====================

This note describes the first two cells of the readout. The pixel is one pixel of the array with its blind reference beside it. The detector M1 integrates on Cint at pix, and the blind reference M1r and Cint_r hold ref at the same level without an antenna. The readout pair M3/M4 compares pix with ref, and the differential cascode M3c/M4c, the row switch M5 and the keeper Mk connect the pair to the column when its row is selected. The column load colload holds what the pixels of a column share: the load, the gain-setting conductance, the level loop, the column mirror, Ccol and the compensation capacitor. The readout core is now one pixel above one colload (Readout core, Layout), and its rows and the column bench of two pixels are in the readout core note.

Design
------

M1 is the detector and the reset device. Its gate rst sets the channel resistance and so the integrate and dump time constant, and its source is the antenna's common node vant. M1r is a copy of it on rst_ref and vant_ref with no antenna. Cint and Cint_r are equal arrays of cap_mim_m3_1 from pix and from ref to vss. The pair's gate is most of the capacitance on each node (the plan, section Signal path), so pix and ref carry the same devices and the same wiring, and a row selection, a reset release or a supply step moves both by the same amount.

When the row line rises to vcas, M3c and M4c join the pair's drains d3 and d4 to col_out and col_n, and M5 joins its common source cs to the column's tail. An unselected pair floats off both, and Mk holds cs at the tail's level through its long channel. Every body and every ring is on vss, and the cell has no vdd.

.. list-table::
   :header-rows: 1

   * - Device
     - Size (um)
     - Function
   * - M1, M1r
     - 1 finger of 4.5/0.5 each
     - Detector and reset device of pix, and its copy on ref
   * - Cint, Cint_r
     - 8 units of 19.4 x 24.4 each, 4 rows of 2
     - Integration capacitors from pix and from ref to vss, 7.68 pF each by the kit's model at tt
   * - M3, M4
     - 8 fingers of 120/16 a side, ABBA
     - Readout pair, gates on pix and ref
   * - M10
     - 2 fingers of 120/16, one at each end of the pair
     - The pair's dummies, every terminal on cs
   * - M3c, M4c
     - 20/2
     - Cascodes onto col_out and col_n, gates on row
   * - M5
     - 4/0.5
     - Row switch from cs to the tail, gate on row
   * - Mk
     - 0.55/20
     - Keeper from cs to the tail, gate on vkeep

The sizes are those of design/sizes.toml, where the sizing study writes [detector] and [cint] (Sizing study, Detector), and the schematic (xschem/pixel.sch) and the layout (tairo/cells/pixel.py) both read them, so a new size needs no edit of either. The schematic writes every device as fingers with mult, as the layout draws them. Cint takes two columns, as the signed-off array mim_cint does, and one column for an odd count of units.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - pix
     - analog
     - Integration node, gate of M3 and top plate of Cint
   * - ref
     - analog
     - Reference node, gate of M4 and top plate of Cint_r
   * - vant
     - bias
     - Source of M1, the antenna's common node
   * - vant_ref
     - bias
     - Source of M1r, a trim input equal to vant in the design
   * - rst, rst_ref
     - bias
     - Gates of M1 and M1r
   * - row
     - input
     - Row line, at vcas when selected and at vss otherwise, on M3c, M4c and M5
   * - vkeep
     - bias
     - Gate of the keeper Mk
   * - tail
     - analog
     - Column tail, shared with the other pixels of the column
   * - col_out
     - output
     - Drain of M3c
   * - col_n
     - analog
     - Drain of M4c
   * - vss
     - supply
     - Bodies, rings, the capacitors' bottom plates and the shield

The ports are in this order in the schematic, its symbol xschem/pixel.sym and the layout. Each is labelled on a metal3 trunk of the top cell, vant, rst, pix, ref, rst_ref and vant_ref above the detectors' rows and the rest below the switch row.

Floor plan
----------

.. image:: pixel.png
   :width: 100%

The picture is the layout's GDS drawn by ``python3 -m tairo.flow.render build/gds/pixel.gds doc/pixel.png``. The pair's row fills the middle, with the switch row under it. Cint sits to the left of the pair and Cint_r to the right, each with its detector's row above it, and the dark frames are the shield. The cell is 411.9 um wide and 178.8 um tall.

- The pair is one row of the pair primitive's finger order, DABBAABBAABBAABBAD, in its own tap ring with a tap stripe between each finger and the next, 324 um by 128 um.
- The switch row holds M3c and M4c as the row switch primitive draws its pair, then M5 and Mk, in its own ring under the middle of the pair.
- M1 and M1r are rows of their own, each in its own ring.
- Cint and Cint_r are two instances of one MiM array drawn by the primitive, each 40 um by 102 um.

Every row draws its ring through the guard ring primitive, and the rings are joined on metal1. Each array's bottom plate runs out into a metal3 ledge below it, which a metal1 strap ties to the pair's ring and via3 and via4 tie to the shield. Magic's capm.11 keeps any other metal3 1.34 um from a mimcap, so no trunk runs under an array, and the nodes run across to the pair 2 um above the arrays' top.

pix and ref
~~~~~~~~~~~

The ref side is the pix side mirrored about the pair's middle. M1r's fingers are M1's in mirrored order, the trunk from each detector to its array and across to the pair is the same metal on the same layers, and each node reaches its gate bus at its own end of the pair. The arrays are moved rather than mirrored, so the metal4 from each array's top plate to its trunk is the same shape on both sides.

- The pair's gate buses run cs, pix and ref upwards from the fingers, and a second cs line runs above ref. pix and ref each lie between cs and the other node.
- The ref bus lies one pitch above the pix bus, so each of the 8 fingers on ref has a gate stub 0.8 um longer on metal1. tests/test_pixel.py holds every other layer of the two nets equal in area and perimeter, and metal1 different by these stubs alone.
- cs crosses the pair between a B and an A finger. In the first extraction it crossed between two A fingers, which gave pix 13 fF more to cs than ref.

Shield
------

A metal5 shield on vss covers both arrays and M1r, and M1 stays open to the antenna. The plan puts M1r and Cint_r under a shield (the plan, section Primitives), as the original shields its integrating capacitors, its blind reference and its differential cascode (the plan, section Signal path). The shield here covers Cint as well, so that pix and ref see the same metal above their top plates. Over Cint it reaches up to M1's ring, and over Cint_r it covers M1r's ring too. It does not cover M3c and M4c.

The shield over M1r is the one part of the cell in which the two sides differ on purpose. Each shield is tied to the ledge of its array's bottom plate by via3 and via4 at four places.

Capacitance at balance
----------------------

``python3 -m tairo.checks.pixel_balance`` measures the capacitance on pix and on ref of the extracted pixel (build/extracted/pixel.spice, from ``signoff extract signoff/column.toml pixel``). It joins the pieces of each net, whose resistance does not matter at 1 kHz, holds every net at its level by a source and drives pix or ref alone with an AC source at 1 kHz, so the node's current is its whole capacitance to every other net. It measures the MiM units, the gates on the node and the detector's diffusion apart, adds the wiring that the extraction lists, and fails when the parts do not make up the whole within 0.5 %. It also fails when pix and ref differ by more than 0.08 %, which is the bench row's 2 mV at about 25 mV of col_out for each 1 % of difference (Readout core, Selection step).

The levels are those of the readout core at balance. pix and ref sit at vant, row at vcas, vkeep at its bias and rst and rst_ref at 1.3 V, the integrate state (Readout core, Row changes). cs, d3, d4, the tail, col_out and col_n take the levels of an op of the schematic readout core at each corner, cs at 0.22 to 0.34 V and d3 and d4 at 0.40 to 0.50 V. vant and vant_ref sit 1 mV below pix and ref. With M1's drain and source both at 0.8 V, ngspice's op leaves a drain-source voltage of about 2e-16 V of either sign, and BSIM4 gives the terminal that it takes for the drain 15 fF and the other 6 fF of the channel at tt_85, so M1 and M1r read apart by 9 fF.

.. list-table:: Capacitance on pix and on ref
   :header-rows: 1

   * - Corner
     - Cint (pF)
     - Gate of M3 or M4 (pF)
     - Detector (fF)
     - Wiring on pix / ref (fF)
     - pix (pF)
     - ref (pF)
     - pix - ref
   * - tt_m40
     - 7.6792
     - 65.4047
     - 4.77
     - 903.15 / 905.66
     - 73.9918
     - 73.9943
     - -2.51 fF, -0.0034 %
   * - tt_85
     - 7.6792
     - 60.6420
     - 8.26
     - 903.15 / 905.66
     - 69.2326
     - 69.2351
     - -2.51 fF, -0.0036 %
   * - ss_m40
     - 7.6792
     - 65.5285
     - 4.83
     - 903.15 / 905.66
     - 74.1157
     - 74.1182
     - -2.51 fF, -0.0034 %
   * - ss_85
     - 7.6792
     - 60.7859
     - 8.30
     - 903.15 / 905.66
     - 69.3766
     - 69.3791
     - -2.51 fF, -0.0036 %
   * - ff_m40
     - 7.6792
     - 65.2836
     - 4.71
     - 903.15 / 905.66
     - 73.8707
     - 73.8732
     - -2.51 fF, -0.0034 %
   * - ff_85
     - 7.6792
     - 60.5019
     - 8.19
     - 903.15 / 905.66
     - 69.0925
     - 69.0950
     - -2.51 fF, -0.0036 %

The figures are from ``python3 -m tairo.checks.pixel_balance`` at commit 710ff17 on the netlist of ``signoff extract signoff/column.toml pixel`` at that commit. The devices are equal on the two nodes at every corner, so the difference is the wiring's. At 25 mV for each 1 % it is 0.09 mV on col_out at a selection, a twentieth of the bench row's 2 mV. The MiM part is the same at every corner because the kit's process sections carry its typical capacitance, and signoff's high and low capacitance corners were not run here.

The table of the wiring by net below is from the same check at commit 4bd5c77, with a placeholder detector of 8/0.5 whose wiring put 1.16 fF more on each node than the detector of 4.5/0.5 does. The difference between the nodes was 2.66 fF then and is 2.51 fF now.

.. list-table:: Extracted wiring on each node (fF), commit 4bd5c77
   :header-rows: 1

   * - To
     - pix
     - ref
   * - vss
     - 668.31
     - 671.06
   * - cs
     - 123.66
     - 123.60
   * - Own drain (d3 for pix, d4 for ref)
     - 84.43
     - 84.38
   * - The other node
     - 24.66
     - 24.66
   * - Own detector's source and gate
     - 3.17
     - 3.17
   * - The other drain
     - 0.09
     - 0.12

Most of the wiring to vss is the arrays' metal4 over their own bottom plates, 337 fF in the signed-off array (Primitives, MiM capacitor array), and the metal4 under the shield. The 2.75 fF that ref has more to vss comes from two places. We extracted two variants of the generator of commit a469b4a once each, which were not committed. Without the shield over M1r, ref had 1.0 fF less to vss. With the gate buses of pix and ref swapped, the outer bus's node had 1.9 fF more to vss than the inner one's.

By hand
~~~~~~~

The kit's MiM density at tt is 2.0 fF/um2 with 0.15 um of edge growth, which gives 7.679 pF for 8 units of 19.4 x 24.4 um, the model's figure itself. The sizing study puts the gate capacitance of a pair device in weak inversion at about 4 fF/um2 (Sizing study, Model), which gives 61.44 pF for the 15,360 um2 of M3. Together that is 69.12 pF a node, 6.6 % under the measured 74.00 pF at tt_m40 and 0.2 % under 69.24 pF at tt_85. The oxide alone would give 128 pF at 8.3 fF/um2, so the measured gate is 0.51 of it at tt_m40 and 0.47 at tt_85. tests/test_pixel_balance.py holds the hand figure within 10 % of the recorded run.

Faults
------

Three faults are patches of the layout generator in tests/faults, each with its entry in signoff/column.toml. The column run plants each in a copy of the project, rebuilds the layouts and runs the check that must catch it. The figures are from ``signoff run signoff/column.toml -j 4`` at commit f8c8c96.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
     - Figure
   * - cint_short_lvs
     - metal4 from Cint's top plate round the outside of the array to a via3 on its ledge, within every rule
     - lvs
     - the ports pix and vss are shorted
   * - cint_short_drc
     - a metal4 strap from a unit's top plate to a via3 on the bottom plate 0.1 um from the mimcap
     - drc
     - Magic's capm.5 - via3.4 at two places, and the kit's deck's capm.5
   * - cascode_bypassed
     - a metal3 strap between the switch row's d3 and col_out buses, the drain and source of M3c
     - the own row row_memory of the column bench
     - 37.8 to 49.4 % at the six corners, against 0.006 to 0.018 % without it

Each patch changes the layout alone, so lvs fails under each of them too. Without the cascode the previous row's swing on col_out reaches M3's drain and, through M3's gate-drain capacitance, the floating pix of the pixel read next, so about half the swing stays.

Column load
-----------

colload is the column part of the earlier readout core in a cell of its own, with the devices and sizes that the sizing study gives (Sizing study). It holds the load M6/M7 with its diode Mp, the gain-setting diodes Ma and Mn with their sink stack Mg, the level loop (the follower M8, the tail nfet Mt and the compensation capacitor Mc on col_n), the column mirror and Ccol. The pair, its cascodes, M5 and the keeper are in the pixel, so every pixel of a column hangs on the same col_out, col_n and tail.

.. list-table::
   :header-rows: 1

   * - Device
     - Size (um)
     - Function
   * - M6, M7
     - 2 strings a side, each of 4 fingers of 25/20 in series
     - Load current sources onto col_n and col_out, gates on load_gate
   * - M9
     - 2 fingers of 25/20
     - The load's dummies, every terminal on vdd
   * - Mp (M15)
     - one string of 4 fingers of 3.6/20
     - Diode on load_gate that M6 and M7 mirror
   * - Ma, Mn
     - 4/2 each
     - Diodes from col_out and from col_n into gs, which set the gain
   * - Mgd
     - 2 fingers of 4/2
     - Dummies of Ma and Mn
   * - Mg
     - 5 fingers of 8/16 in series
     - Sink of gs, gate on ibias_col
   * - M11, M16, M13
     - 16, 1 and 1 fingers of 8/16
     - Column mirror: the diode on ibias_col, the sink that feeds Mp and the one that biases M8
   * - M14
     - 2 fingers of 8/16
     - The mirror's dummies
   * - Mt (M12)
     - 10/8
     - Tail nfet, gate on tail_gate
   * - M8
     - 8 fingers of 10/2
     - Follower from col_n onto tail_gate
   * - Mc (M17)
     - 24 fingers of 30/10
     - MOS capacitor on col_n, the level loop's dominant pole
   * - Ccol (Mcol)
     - 15 fingers of 50/20
     - MOS capacitor on col_out

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - Column supply and ground. The column current is measured at vdd
   * - ibias_col
     - bias
     - Bias current into the mirror's diode
   * - col_n
     - analog
     - Balance node, drain of M6 and of every pixel's M4c
   * - col_out
     - output
     - Column output, drain of M7 and of every pixel's M3c
   * - tail
     - analog
     - Drain of Mt, the tail of every pixel's M5 and keeper

The schematic is xschem/colload.sch with its symbol xschem/colload.sym, and the layout is tairo/cells/colload.py. The ports are in the order of the table in both.

Floor plan
~~~~~~~~~~

.. image:: colload.png
   :width: 100%

The picture is drawn by ``python3 -m tairo.flow.render build/gds/colload.gds doc/colload.png``. The cell is 499.2 um wide and 163.5 um tall. Its four rows run from the bottom up, each in its own tap ring, with 3 um between rings.

.. list-table::
   :header-rows: 1

   * - Row
     - Contents from the left
   * - Ccol
     - Mcol
   * - Mc
     - M17
   * - Bias
     - M14, Mg, the mirror's fingers in the order BBBBBBBBQSBBBBBBBB (B the diode, Q M16, S M13), M14, Mt, M8
   * - Load, in one nwell
     - M9, the strings of M7, M6, M6 and M7, M9, Mp, Mgd, Ma, Mn, Mgd

Metal3 trunks at the left end join each net's buses. vdd, vss and ibias_col are labelled at the top edge. col_n, col_out and tail are labelled at the bottom edge, and their trunks also reach the top edge, where the readout core joins them to the pixel above.

Supply strap
~~~~~~~~~~~~

A metal4 strap on vdd runs over the top of the load row, fed from the vdd trunk, and a metal3 riser with via2 and via3 ties it to the source of each string of the load and of Mp. Without it the load's sources hung on the row's metal2 bus of vdd, 0.4 um wide and about 400 um long. The strings draw their current from that bus at different distances from the trunk, so the sources of M6 and of M7 sat at different levels. With the strings in the order M7, M6, M6, M7 and each drawing about 1.1 uA, the drop along the bus was by hand about 110 uV on average at M7's sources and 170 uV at M6's. gm/Id of the load is about 7 /V and of the pair about 30 /V, so 60 uV between the sides is about 14 uV at the pair's input.

We found this by an op of the extracted readout core at tt_m40 with pix = ref, with every extracted resistor of a group of nets set to 1 mOhm in turn. col_out - col_n read 1.71 mV as extracted, 0.01 mV with all resistors shorted and -0.17 mV with those of vdd alone shorted, and no other group moved it by more than 0.4 mV. With the strap the offset bench's systematic offset at tt_m40 fell from 14.2 uV to 1.1 uV (``signoff sim signoff/column.toml offset --corner tt_m40``, at commits 4ffdaaa and 909ebcd), and col_out - col_n at the op from 1.71 mV to 0.13 mV. At the core's gain of 115 the old offset alone left 1.6 to 2.0 mV on col_out at balance, which is the whole of the selection offset's row.

Results
-------

The figures are from ``signoff run signoff/column.toml -j 4`` at commit f8c8c96 unless the run column names another.

.. list-table::
   :header-rows: 1

   * - Figure
     - pixel
     - colload
     - Run
   * - drc
     - no violation
     - no violation
     - the column run
   * - lvs
     - devices and the 12 ports match
     - devices and the 6 ports match
     - the column run
   * - pex, wiring
     - 711 resistors
     - 9,702 resistors before the supply strap
     - the column run, and ``signoff run signoff/column.toml --only drc,lvs,pex,faults -j 2`` at 7c236d0 for colload's count
   * - Area
     - 72,388 um2, 411.9 um by 175.3 um
     - 81,616 um2, 499.2 um by 163.5 um
     - the column run
   * - Layout rule check
     - PASS, 24 nfets, 4 closed tap rings, 1 matched row
     - PASS, 73 nfets, 26 pfets, 4 closed tap rings, 3 matched rows
     - ``make rules`` at f8c8c96
   * - Capacitance on pix and ref
     - 2.51 fF more on ref, the tables above
     -
     - ``python3 -m tairo.checks.pixel_balance`` at 710ff17
   * - Faults
     - the table above
     -
     - the column run

The stretch rows pixel_width and pixel_height read the pixel, and the run prints them as missed at 411.87 um and 175.33 um. Both are far over the 80 um pitch, which the plan accepts at the pair's area (the plan, section Noise). The readout core's rows, which both cells carry, are in the readout core note (Readout core, Results).

Open points
-----------

- The signed-off array mim_cint of the primitives' configuration is fixed at 4 rows of 2 units of 19.4 x 24.4 um, and tests/test_pixel.py fails when [cint] gives another array, so that the primitive is signed off again at a new shape.
- The difference of 2.51 fF is the extraction's. The mismatch of the pair's gates and of the MiM units is not in it, and the column bench takes no mismatch samples.
- The shield is metal5 over the arrays and M1r. It does not cover M3c and M4c, which the original's shield covers.
