# Pair cases through extraction and the pair bench; run with signoff sim -D case=NAME -D schematic=PATH
kind = "analog"
kit = "sky130"

[vars]
case = "one_sided_strap"
schematic = "build/sky130/netlist/diffpair.spice"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -40
res = "low"
cap = "low"

[library]
cells = ["diffpair"]
layout = "build/cases/$case/{cell}.gds"
schematic = "$schematic"
parasitics = "rc"

[[bench]]
name = "pair_dc"
deck = "benches/sky130/pair_dc.sp"
cell = "diffpair"
