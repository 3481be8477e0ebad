# SKY130 sizes drawn by the primitives in tests/test_sizes.py
#
# A case with refused = "WORDS" must be refused before the kit's generator runs, with those words in
# the message. Every other case is drawn, run through signoff's DRC and LVS, and its devices compared
# with the schematic by the size check. finger and length are in um; units count two fingers each for
# a row (the reference first for a mirror) and one MIM unit each for an array.

kit = "sky130"

# Strip bars of an odd multiple of 5 nm put bars, vias and metal 2 off the grid
[[case]]
name = "pair_bar_2p01"
primitive = "pair"
finger = 2.01
length = 0.84
units = [4, 4]

[[case]]
name = "mirror_bar_2p55"
primitive = "mirror"
finger = 2.55
length = 1.0
units = [2, 4]

# Gate pads that no bar joins miss metal 1's minimum area at short L
[[case]]
name = "pair_pad_l0p36"
primitive = "pair"
finger = 3.67
length = 0.36
units = [4, 4]

[[case]]
name = "pmirror_pad_l0p3"
primitive = "mirror"
model = "pfet_01v8"
finger = 2.0
length = 0.3
units = [2, 4]

# The generator draws widths and lengths in steps of 10 nm
[[case]]
name = "dnw_pair_4p745"
primitive = "pair"
finger = 4.745
length = 0.42
units = [6, 6]
isolated = true
refused = "use finger width W/nf = 4.74 or 4.75 um"

[[case]]
name = "dnw_pair_l0p415"
primitive = "pair"
finger = 4.74
length = 0.415
units = [6, 6]
isolated = true
refused = "use L = 0.41 or 0.42 um"

[[case]]
name = "mirror_l0p505"
primitive = "mirror"
finger = 2.0
length = 0.505
units = [2, 4]
refused = "use L = 0.50 or 0.51 um"

[[case]]
name = "dnw_pair_4p74"
primitive = "pair"
finger = 4.74
length = 0.42
units = [6, 6]
isolated = true

# Fingers too narrow for a strip bar of every net
[[case]]
name = "pair_finger_0p5"
primitive = "pair"
finger = 0.5
length = 0.5
units = [4, 4]
refused = "draw fingers of at least 1.36 um"

[[case]]
name = "pair_finger_1p35"
primitive = "pair"
finger = 1.35
length = 0.5
units = [4, 4]
refused = "draw fingers of at least 1.36 um"

[[case]]
name = "pair_finger_1p36"
primitive = "pair"
finger = 1.36
length = 0.5
units = [4, 4]

[[case]]
name = "mirror3_finger_1p87"
primitive = "mirror"
finger = 1.87
length = 1.0
units = [2, 2, 4]
refused = "draw fingers of at least 1.88 um"

[[case]]
name = "mirror3_finger_1p88"
primitive = "mirror"
finger = 1.88
length = 1.0
units = [2, 2, 4]

# Short L, where the generator alternates gate contacts
[[case]]
name = "pair_l0p25"
primitive = "pair"
finger = 2.0
length = 0.25
units = [4, 4]
refused = "draw L of at least 0.26 um"

[[case]]
name = "pmirror_l0p15"
primitive = "mirror"
model = "pfet_01v8"
finger = 2.0
length = 0.15
units = [2, 4]
refused = "draw L of at least 0.26 um"

[[case]]
name = "pair_l0p26"
primitive = "pair"
finger = 2.0
length = 0.26
units = [4, 4]

[[case]]
name = "pmirror_l0p26"
primitive = "mirror"
model = "pfet_01v8"
finger = 1.5
length = 0.26
units = [2, 4]

# Strip bars wider than 3 um are wide metal 2, which needs 0.28 um of space
[[case]]
name = "pair_wide_10"
primitive = "pair"
finger = 10.0
length = 0.5
units = [4, 4]

[[case]]
name = "pmirror_wide_20"
primitive = "mirror"
model = "pfet_01v8"
finger = 20.0
length = 2.0
units = [2, 4]

# Limits of the ranges that the row accepts
[[case]]
name = "pair_finger_30"
primitive = "pair"
finger = 30.0
length = 0.5
units = [2, 2]

[[case]]
name = "pair_finger_30p01"
primitive = "pair"
finger = 30.01
length = 0.5
units = [2, 2]
refused = "split the device into more fingers"

[[case]]
name = "dnw_pair_finger_20"
primitive = "pair"
finger = 20.0
length = 1.0
units = [2, 2]
isolated = true

[[case]]
name = "pair_l20"
primitive = "pair"
finger = 2.0
length = 20.0
units = [2, 2]

[[case]]
name = "pair_l20p01"
primitive = "pair"
finger = 2.0
length = 20.01
units = [2, 2]
refused = "above the 20 um that wiscap draws"

[[case]]
name = "pair_units_16"
primitive = "pair"
finger = 2.0
length = 0.5
units = [16, 16]
dummies = 2

[[case]]
name = "pair_units_1"
primitive = "pair"
finger = 2.0
length = 0.5
units = [1, 1]
refused = "double the fingers of every device, or draw two rows"

[[case]]
name = "mirror_1to8"
primitive = "mirror"
finger = 2.0
length = 1.0
units = [2, 16]

[[case]]
name = "mirror_1to3"
primitive = "mirror"
finger = 2.0
length = 1.0
units = [1, 3]
refused = "double the fingers of every device, or draw two rows"

# MIM units with a short side, whose top-plate contact a centred via4 would cut into slivers
[[case]]
name = "array_2p19"
primitive = "array"
unit = [2.19, 2.19]
units = [4, 4]

[[case]]
name = "array_2p31"
primitive = "array"
unit = [2.31, 2.31]
units = [2, 2, 4]

[[case]]
name = "array_2_by_30"
primitive = "array"
unit = [2.0, 30.0]
units = [4, 4]

# Limits of the unit sides that the array accepts
[[case]]
name = "array_2"
primitive = "array"
unit = [2.0, 2.0]
units = [2, 2, 4]

[[case]]
name = "array_30"
primitive = "array"
unit = [30.0, 30.0]
units = [2, 2, 4]

[[case]]
name = "array_4_by_7p6"
primitive = "array"
unit = [4.0, 7.6]
units = [4, 4]

[[case]]
name = "array_1p99"
primitive = "array"
unit = [1.99, 7.6]
units = [4, 4]
refused = "W = 1.99 um lies outside the kit's 2.0 to 30.0 um"

[[case]]
name = "array_30p01"
primitive = "array"
unit = [7.6, 30.01]
units = [4, 4]
refused = "L = 30.01 um lies outside the kit's 2.0 to 30.0 um"

[[case]]
name = "array_2p195"
primitive = "array"
unit = [2.195, 2.195]
units = [4, 4]
refused = "use W = 2.19 or 2.20 um"
