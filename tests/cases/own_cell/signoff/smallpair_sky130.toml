# Small pair on SKY130
kind = "analog"
kit = "sky130"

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
cells = ["smallpair"]
layout = "build/sky130/gds/{cell}.gds"
schematic = "build/sky130/netlist/{cell}.spice"
parasitics = "rc"

[[bench]]
name = "smallpair_dc"
deck = "benches/sky130/smallpair_dc.sp"
cell = "smallpair"

[[spec]]
name = "offset"
figure = "smallpair_dc.offset_uv"
min = -50
max = 50
unit = "uV"
about = "input offset from the layout alone, without mismatch"
