# Converter cases for signoff sim on SKY130; choose the netlists with -D netlists=FOLDER
kind = "analog"
kit = "sky130"

[vars]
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
cells = ["cvc", "ota"]
layout = ""
schematic = "$netlists/{cell}.spice"

[[bench]]
name = "transfer"
deck = "benches/sky130/transfer.sp"
cell = "cvc"

[[bench]]
name = "power"
deck = "benches/sky130/power.sp"
cell = "cvc"

[[bench]]
name = "settling"
deck = "benches/sky130/settling.sp"
cell = "cvc"

[[bench]]
name = "ota_ac"
deck = "benches/sky130/ota_ac.sp"
cell = "ota"

# Record the figures that the tests read from spec/values.csv; a stretch row gates nothing
[[spec]]
name = "sensitivity"
figure = "transfer.sensitivity_mv_per_ff"
unit = "mV/fF"
stretch = true
at = {fs = 100000, csensor = 5e-13, cstray = 5e-13, cload = 5e-13, dcmax = 4e-14}

[[spec]]
name = "nonlinearity"
figure = "transfer.nonlinearity_pct"
unit = "%"
stretch = true
at = {fs = 100000, csensor = 5e-13, cstray = 5e-13, cload = 5e-13, dcmax = 4e-14}

[[spec]]
name = "input_cm_excursion"
figure = "transfer.input_cm_excursion_mv"
unit = "mV"
stretch = true
at = {fs = 100000, csensor = 5e-13, cstray = 5e-13, cload = 5e-13, dcmax = 4e-14}

[[spec]]
name = "zero_output"
figure = "transfer.zero_output_ff"
unit = "fF"
stretch = true
at = {fs = 100000, csensor = 5e-13, cstray = 5e-13, cload = 5e-13, dcmax = 4e-14}

[[spec]]
name = "static_gain"
figure = "transfer.static_gain_db"
unit = "dB"
stretch = true
at = {fs = 100000, csensor = 5e-13, cstray = 5e-13, cload = 5e-13, dcmax = 4e-14}

[[spec]]
name = "supply_current"
figure = "power.supply_current_ua"
unit = "uA"
stretch = true
at = {fs = 100000, csensor = 5e-13, cstray = 5e-13, cload = 5e-13, dcmax = 4e-14}

[[spec]]
name = "settling"
figure = "settling.settling_error_pct"
unit = "%"
stretch = true
at = {fs = 100000, csensor = 5e-13, cstray = 5e-13, cload = 5e-13, dcmax = 4e-14}

[[spec]]
name = "time_constant"
figure = "settling.time_constant_us"
unit = "us"
stretch = true
at = {fs = 100000, csensor = 5e-13, cstray = 5e-13, cload = 5e-13, dcmax = 4e-14}

[[spec]]
name = "ota_gain"
figure = "ota_ac.dc_gain_db"
unit = "dB"
stretch = true

[[spec]]
name = "ota_phase_margin"
figure = "ota_ac.phase_margin_deg"
unit = "degrees"
stretch = true

[[spec]]
name = "ota_unity_gain"
figure = "ota_ac.unity_gain_mhz"
unit = "MHz"
stretch = true

[[bench]]
name = "clock_phases"
deck = "benches/sky130/clock_phases.sp"
cell = "cvc"

[[spec]]
name = "reset_to_amplify"
figure = "clock_phases.reset_to_amplify_ns"
unit = "ns"
stretch = true
at = {fs = 100000, csensor = 5e-13, cstray = 5e-13, cload = 5e-13}

[[spec]]
name = "amplify_to_reset"
figure = "clock_phases.amplify_to_reset_ns"
unit = "ns"
stretch = true
at = {fs = 100000, csensor = 5e-13, cstray = 5e-13, cload = 5e-13}

[[spec]]
name = "nonoverlap"
figure = "clock_phases.nonoverlap_ns"
unit = "ns"
stretch = true
at = {fs = 100000, csensor = 5e-13, cstray = 5e-13, cload = 5e-13}

[[spec]]
name = "early_lead"
figure = "clock_phases.early_lead_ns"
unit = "ns"
stretch = true
at = {fs = 100000, csensor = 5e-13, cstray = 5e-13, cload = 5e-13}
