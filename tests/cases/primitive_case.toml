# Primitive cases for signoff sim on SKY130; choose them with -D case=NAME -D netlists=FOLDER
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

# Record the figures that the tests read from spec/values.csv; a stretch row gates nothing
[[spec]]
name = "pair_offset"
figure = "pair_dc.offset_uv"
unit = "uV"
stretch = true

[[spec]]
name = "pair_gm_id"
figure = "pair_dc.gm_id"
unit = "1/V"
stretch = true

[[spec]]
name = "mirror_error"
figure = "mirror_dc.ratio_error_pct"
unit = "%"
stretch = true
