command = "signoff run signoff/primitives.toml --only drc,lvs,pex,spec"
source = "build/signoff/primitives/spec/values.csv"

[[figure]]
row = "mim_small_capacitance"
cell = "mim_small"
corner = "tt_m40"
value = 0.222989
unit = "pF"

[[figure]]
row = "mim_cint_capacitance"
cell = "mim_cint"
corner = "tt_m40"
value = 8.01622
unit = "pF"

[[figure]]
row = "mim_edge_capacitance"
cell = "mim_edge"
corner = "tt_m40"
value = 0.409037
unit = "pF"

[[figure]]
row = "mim_small_capacitance"
cell = "mim_small"
corner = "ss_m40"
value = 0.256199
unit = "pF"

[[figure]]
row = "mim_cint_capacitance"
cell = "mim_cint"
corner = "ss_m40"
value = 8.97423
unit = "pF"

[[figure]]
row = "mim_edge_capacitance"
cell = "mim_edge"
corner = "ss_m40"
value = 0.474353
unit = "pF"

[[figure]]
row = "mim_small_capacitance"
cell = "mim_small"
corner = "ff_85"
value = 0.192747
unit = "pF"

[[figure]]
row = "mim_cint_capacitance"
cell = "mim_cint"
corner = "ff_85"
value = 7.11197
unit = "pF"

[[figure]]
row = "mim_edge_capacitance"
cell = "mim_edge"
corner = "ff_85"
value = 0.349917
unit = "pF"
