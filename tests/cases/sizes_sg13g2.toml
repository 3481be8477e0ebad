# SG13G2 sizes drawn by the primitives in tests/test_sizes.py
#
# Read as tests/cases/sizes.toml. finger and length are in um, and model defaults to sg13_lv_nmos.
# The kit draws finger widths in 5 nm steps and lengths in 10 nm steps.

kit = "sg13g2"

# Fingers too narrow for a strip bar of every net: 0.29 um bars, 0.21 um apart, 30 nm in from each side
[[case]]
name = "pair_finger_1p35"
primitive = "pair"
finger = 1.35
length = 0.5
units = [4, 4]

[[case]]
name = "pair_finger_1p34"
primitive = "pair"
finger = 1.34
length = 0.5
units = [4, 4]
refused = "draw fingers of at least 1.35 um"

[[case]]
name = "mirror_finger_1p35"
primitive = "mirror"
finger = 1.35
length = 1.0
units = [2, 4]

[[case]]
name = "mirror3_finger_1p85"
primitive = "mirror"
finger = 1.85
length = 1.0
units = [2, 2, 4]

[[case]]
name = "mirror3_finger_1p84"
primitive = "mirror"
finger = 1.84
length = 1.0
units = [2, 2, 4]
refused = "draw fingers of at least 1.85 um"

# Widest fingers
[[case]]
name = "pair_finger_10"
primitive = "pair"
finger = 10.0
length = 0.5
units = [2, 2]

[[case]]
name = "mirror3_finger_10"
primitive = "mirror"
finger = 10.0
length = 1.0
units = [2, 2, 4]

[[case]]
name = "pair_finger_10p005"
primitive = "pair"
finger = 10.005
length = 0.5
units = [2, 2]
refused = "split the device into more fingers"

# Shortest and longest L
[[case]]
name = "pair_l0p13"
primitive = "pair"
finger = 2.0
length = 0.13
units = [4, 4]

[[case]]
name = "mirror_l0p13"
primitive = "mirror"
finger = 2.0
length = 0.13
units = [2, 4]

[[case]]
name = "pair_l0p12"
primitive = "pair"
finger = 2.0
length = 0.12
units = [4, 4]
refused = "below the kit's minimum of 0.13 um"

[[case]]
name = "pair_l10"
primitive = "pair"
finger = 2.0
length = 10.0
units = [2, 2]

[[case]]
name = "pair_l10p01"
primitive = "pair"
finger = 2.0
length = 10.01
units = [2, 2]
refused = "above the 10 um that wiscap draws"

# Sizes off the kit's steps
[[case]]
name = "pair_finger_2p003"
primitive = "pair"
finger = 2.003
length = 0.5
units = [4, 4]
refused = "use finger width W/ng = 2.000 or 2.005 um"

[[case]]
name = "pair_l0p135"
primitive = "pair"
finger = 2.0
length = 0.135
units = [4, 4]
refused = "use L = 0.13 or 0.14 um"

# Fingers wide enough that the bars stop at 0.38 um and spread, to stay below wide Metal2
[[case]]
name = "pair_wide_5"
primitive = "pair"
finger = 5.0
length = 0.5
units = [4, 4]

[[case]]
name = "mirror3_wide_5"
primitive = "mirror"
finger = 5.0
length = 1.0
units = [2, 2, 4]

# Unit counts and dummies
[[case]]
name = "pair_units_8"
primitive = "pair"
finger = 2.0
length = 0.5
units = [8, 8]

[[case]]
name = "pair_dummies_2"
primitive = "pair"
finger = 2.0
length = 0.5
units = [4, 4]
dummies = 2

[[case]]
name = "mirror_1to3"
primitive = "mirror"
finger = 2.0
length = 1.0
units = [2, 6]

[[case]]
name = "pair_units_1"
primitive = "pair"
finger = 2.0
length = 0.5
units = [1, 1]
refused = "double the fingers of every device, or draw two rows"

[[case]]
name = "mirror_1to3_odd"
primitive = "mirror"
finger = 2.0
length = 1.0
units = [1, 3]
refused = "double the fingers of every device, or draw two rows"

# PMOS rows, inside their own n-well body ring and a substrate ring
[[case]]
name = "pmirror_2"
primitive = "mirror"
model = "sg13_lv_pmos"
finger = 2.0
length = 0.5
units = [2, 4]

[[case]]
name = "ppair_1p35"
primitive = "pair"
model = "sg13_lv_pmos"
finger = 1.35
length = 0.13
units = [4, 4]

# Random sizes inside the accepted ranges, drawn once with Python's random.Random(2026): the finger
# uniform on 5 nm steps from the narrowest to 10 um, L log-uniform from 0.13 to 10 um on 10 nm steps.
# The three whose finger is an odd count of 5 nm steps (1.375, 5.415 and 7.105 um) once put the ring
# contacts off the grid.
[[case]]
name = "random_pair_4p62"
primitive = "pair"
finger = 4.62
length = 1.15
units = [2, 2]

[[case]]
name = "random_mirror3_8p21"
primitive = "mirror"
finger = 8.21
length = 1.46
units = [2, 2, 4]

[[case]]
name = "random_pair_1p375"
primitive = "pair"
finger = 1.375
length = 1.87
units = [2, 2]

[[case]]
name = "random_pair_5p95"
primitive = "pair"
finger = 5.95
length = 0.14
units = [4, 4]

[[case]]
name = "random_pair_5p415"
primitive = "pair"
finger = 5.415
length = 0.39
units = [4, 4]

[[case]]
name = "random_mirror3_7p105"
primitive = "mirror"
finger = 7.105
length = 2.07
units = [2, 2, 4]

# Isolated pairs: the row's p+ ring on VPW, nBuLay under an n-well ring with its n+ tap on VDD, and a
# substrate ring on VSS outside. A pair's narrowest finger is 1.35 um, so the kit's 0.565 um is refused.
[[case]]
name = "nbl_pair_finger_1p35"
primitive = "pair"
finger = 1.35
length = 0.5
units = [4, 4]
isolated = true

[[case]]
name = "nbl_pair_finger_0p565"
primitive = "pair"
finger = 0.565
length = 0.5
units = [4, 4]
isolated = true
refused = "draw fingers of at least 1.35 um"

[[case]]
name = "nbl_pair_finger_2p005"
primitive = "pair"
finger = 2.005
length = 0.13
units = [4, 4]
isolated = true

[[case]]
name = "nbl_pair_finger_10"
primitive = "pair"
finger = 10.0
length = 0.5
units = [2, 2]
isolated = true

[[case]]
name = "nbl_pair_l10"
primitive = "pair"
finger = 2.0
length = 10.0
units = [2, 2]
isolated = true

[[case]]
name = "nbl_pair_units_12"
primitive = "pair"
finger = 1.35
length = 0.13
units = [12, 12]
isolated = true

[[case]]
name = "nbl_pair_units_1"
primitive = "pair"
finger = 2.0
length = 0.5
units = [1, 1]
isolated = true
refused = "double the fingers of every device, or draw two rows"

[[case]]
name = "nbl_pair_l0p135"
primitive = "pair"
finger = 2.0
length = 0.135
units = [4, 4]
isolated = true
refused = "use L = 0.13 or 0.14 um"
