Primitives
==========

The readout's cells are built from five primitives. Each is a Python function that takes its parameters and returns Magic Tcl for the layout and the SPICE subcircuit of the same drawing. Devices are placed with Magic's sky130 device generators, one finger each, and the rows, routing, vias, rings and plates around them are our own drawing. Each primitive is signed off on its own in signoff/primitives.toml at two sizes or more, with drc, lvs (sizes and ports) and pex, and with its own rows where a figure of it matters to a later cell.

Guard ring
----------

The guard ring is a tap ring around a given inner box. Its tap is on li1 and met1 and is contacted on every side, in pieces 1 um long every 10 um with one at each end of a side. A psub ring ties the substrate. An nwell ring ties the nwell that it draws over its inner box and 0.4 um past its outer edge, so the pfets inside sit in that well. Every row of the other primitives and of the readout core draws its ring through it, and the readout core's layout came out the same to the last Magic command when the rows moved onto it.

The contacts are not run along the whole ring. A ring contacted end to end gave the RC extraction of the readout core tens of thousands of resistors on vss, which slowed every bench on the extracted core tenfold.

.. list-table:: Parameters (tairo/guard_ring.py)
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

The ring has no own row. It is one net in the extracted netlist, and the kit's models hold no substrate, so no bench can simulate what the ring collects. Its part in the design is judged by drc, in which the kit's latch-up rules want every diffusion within reach of a tap, and by the layout rule check below.
