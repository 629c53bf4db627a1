Cascoded mirror
===============

The cascoded mirror is the current source of the column mirror and of the buffer's folding stage and bias generation. tairo.mirror.cascoded_mirror draws it and writes the SPICE subcircuit of the same drawing.

Design
------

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
-------

The mirror fingers sit in one Row of tairo/row.py and the cascode fingers in a second Row 3 um above it, each in its own tap ring on the rail. In each row the active fingers alternate their orientation, as in the pair. The mirror row has gate buses for ``in`` and the dummies' rail, and diffusion buses for rail, mid_in and mid_out. The cascode row has gate buses for ``bias`` and the rail, and diffusion buses for mid_in, mid_out, in, out and the rail. Six metal3 trunks at the left end join each net's buses across both rows and the rail's rings. The four ports are labelled on their trunks above the upper ring. The inner nodes mid_in and mid_out have trunks but no labels.

Sizes signed off
----------------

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
     - 2/4
     - 2/1
     - (4, 2)
     - 1
     - DABAABAD
     - 1.75 uA in, 0.875 uA out
     - 1136 um2
   * - mirror_large
     - pfet
     - 20/2
     - 20/1
     - (4, 8)
     - 1
     - DBABBABBABBABD
     - 10 uA in, 20 uA out
     - 2875 um2

mirror_small is the column mirror's unit from design/sizes.toml [mirror] at the column's bias current. Its input fingers carry 0.44 uA each, close to the 0.35 uA of the column mirror's diode fingers, at a gm/Id of 15 to 21 /V. mirror_large is a provisional folding source of the buffer, which is not sized yet. It mirrors 1:2 from 10 uA, with 2.5 uA a finger at a gm/Id of 13 to 19 /V, in moderate inversion. Both are set in tairo/build.py (mirror_cells), with the bench's levels.

Bench
-----

benches/mirror.sp feeds each cell its design current into ``in`` and biases ``bias`` from a diode of one cascode finger at one input finger's current, standing on 0.2 V (small) or 0.3 V (large) from the rail. The output is held at 0.6 V (small, near the column's load diode, which it feeds) or 1.0 V (large). The figures are these.

- ratio_error_*_pct, the output current over the input current against the finger ratio, minus one, in percent.
- rout_*_mohm, 0.1 V over the change of the output current as the held level moves from 50 mV below to 50 mV above. The tolerances of the DC solution are set far below ngspice's defaults, because the change is a few parts in 1e5 of the current. tests/test_mirror.py runs the bench on stand-ins of known ratio and resistance.
- gm_id_*, gm_c_*_us, gmb_c_*_us, gds_c_*_ns and gds_m_*_ns, the operating point of a replica of one output finger (mirror and cascode) with the same gate, bias and output voltages, for the hand figures.

tairo.build writes the levels, the bias diodes and the replicas into build/netlist/mirror_bench.spice. The diodes and replicas are kit devices outside the layout, which signoff notes.

Own rows
--------

The figures are from ``signoff run signoff/primitives.toml -j 2`` (SIGNOFF PASS) on the RC-extracted layouts. The sigma rows are over 40 fixed-seed mismatch samples at tt_m40.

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
     - -0.011
     - 0.000
     - -0.013
     - -0.003
     - -0.009
     - 0.004
   * - mirror_small_ratio_sigma (%)
     - at most 4
     - 2.31
     -
     -
     -
     -
     -
   * - mirror_small_rout (MOhm)
     - at least 100
     - 858
     - 610
     - 860
     - 604
     - 855
     - 614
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
- The column mirror's output feeds the load diode Mp, whose level moves by about 0.2 V across corners. 100 MOhm holds the output current to 0.23 % of 0.875 uA over that move.
- We take a folding source of the buffer to carry its input's 20 uA and about 10 uA more for its cascode branch. Three sigma of 2 % then moves that branch by under 20 %. The systematic error takes 1 %, as in the small mirror.
- For a unity-gain error of 0.1 % the buffer needs about 60 dB of gain. At its input's 0.35 mS that is 2.9 MOhm at its output, so about 6 MOhm on each side of it. We hold the large mirror to 20 MOhm while the buffer is unsized.

The systematic error is about 0.01 % because both sides of the mirror see equal drain voltages. The output resistance falls by about 30 % from -40 C to 85 C, where gm/Id and the cascode's gain fall.

Hand calculation
----------------

tairo.mirror.by_hand gives two figures from the replica's operating point. tests/test_mirror.py compares them with the run's figures at tt_m40, recorded in tests/cases/primitives/mirror.toml, within 35 % for the sigma (three standard errors of a 40-sample sigma) and 10 % for the output resistance.

The ratio error's sigma is Pelgrom's. The kit draws each finger's threshold with sigma A / sqrt(W L), where A is 3.356 mV um for the nfet and 5.856 mV um for the pfet (models_global.spice). The nfet's shift is further scaled by its geometry factor, 1.103 at 2/4. The ratio compares the mean of the input fingers with the mean of the output fingers, so

    sigma(dI/I) = gm/Id x sigma(Vt) x sqrt(1/n_in + 1/n_out).

The output resistance is (gm_c + gmb_c) ro_c ro_m of one output finger, over the n_out fingers in parallel.

.. list-table::
   :header-rows: 1

   * - Figure at tt_m40
     - Signed-off run
     - Hand
     - 300 samples
   * - mirror_small ratio sigma
     - 2.31 %
     - 2.33 % (gm/Id 20.5, sigma(Vt) 1.31 mV)
     - 2.23 %
   * - mirror_large ratio sigma
     - 1.37 %
     - 1.06 % (gm/Id 18.7, sigma(Vt) 0.93 mV)
     - 1.12 %
   * - mirror_small output resistance
     - 858 MOhm
     - 849 MOhm
     -
   * - mirror_large output resistance
     - 400 MOhm
     - 389 MOhm
     -

The large mirror's 40-sample sigma is 29 % above the hand figure, which is 2.5 standard errors of a 40-sample sigma. A run of 300 samples on the extracted layouts, ``signoff sim signoff/primitives.toml mirror --corner tt_m40 --samples 300 -j 2``, gave 1.12 %, 6 % above it, and 2.23 % for the small mirror, 4 % below. The hand output resistance leaves out ro_c + ro_m, which is why it reads 1 to 3 % low at every corner.

Open points
-----------

- mirror_large is provisional until the buffer is sized, and its limits come from the plan's buffer figures, not from a drawn buffer.
- The pfet cell has no substrate tap of its own. A cell that places it must tie the substrate around it.
