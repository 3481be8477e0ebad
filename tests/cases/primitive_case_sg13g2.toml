# Primitive cases for signoff sim on SG13G2; choose the netlists with -D netlists=FOLDER
kind = "analog"
kit = "ihp-sg13g2"

[vars]
case = "schematic"
netlists = "build/sg13g2/netlist"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 125
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.32
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

[library]
cells = ["diffpair", "mirror"]
layout = "build/cases/$case/{cell}.gds"
schematic = "$netlists/{cell}.spice"
parasitics = "rc"

[[bench]]
name = "pair_dc"
deck = "benches/sg13g2/pair_dc.sp"
cell = "diffpair"

[[bench]]
name = "mirror_dc"
deck = "benches/sg13g2/mirror_dc.sp"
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
