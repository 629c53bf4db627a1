# Test input of tests/test_column.py. A scratch configuration that runs the two
# hand decks and the column bench with 80 fF more on pixel B's ref, on the cells
# of signoff/column.toml, from the project's root, as
#   signoff sim tests/cases/column/hand_signoff.toml BENCH --corner tt_m40
# with the arguments that each deck names. It has no rows of its own and signs
# nothing off.
include = "signoff/column.limits.toml"

[[cell]]
name = "readout_core"
layout = "build/gds/readout_core.gds"
schematic = "build/netlist/readout_core.spice"
parasitics = "rc"

[[cell]]
name = "pixel"
layout = "build/gds/pixel.gds"
schematic = "build/netlist/pixel.spice"
parasitics = "rc"

[[cell]]
name = "colload"
layout = "build/gds/colload.gds"
schematic = "build/netlist/colload.spice"
parasitics = "rc"

# No noopiter, which signoff/column.toml sets. The hand deck's sweeps start
# from its nodesets, and with noopiter their first op failed gmin and source
# stepping on some extractions at tt_m40.

[[bench]]
name = "hand"
deck = "tests/cases/column/hand_extracted.sp"

[[bench]]
name = "column_ref_80f"
deck = "tests/cases/column/column_ref_80f.sp"
post = "python3 -m tairo.checks.column"
as_printed = ["select_mv", "memory_pct"]

[[bench]]
name = "hand_rows"
deck = "tests/cases/column/hand_rows.sp"
