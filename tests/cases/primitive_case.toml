# Primitive cases for signoff sim; choose them with -D case=NAME -D netlists=FOLDER
kind = "analog"
kit = "sky130"

[vars]
case = "one_sided_strap"
netlists = "build/sky130/netlist"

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
cells = ["diffpair", "mirror"]
layout = "build/cases/$case/{cell}.gds"
schematic = "$netlists/{cell}.spice"
parasitics = "rc"

[[bench]]
name = "pair_dc"
deck = "benches/sky130/pair_dc.sp"
cell = "diffpair"

[[bench]]
name = "mirror_dc"
deck = "benches/sky130/mirror_dc.sp"
cell = "mirror"
