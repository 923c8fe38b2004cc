kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 110
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.89
temp = -40
res = "low"
cap = "low"

[library]
cells = ["fc_cp"]
schematic = "ip/{cell}.spice"
layout = "build/layout/{cell}.gds"

[[bench]]
name = "pump"
command = "python3 benches/pump.py"
cell = ["fc_cp"]

[[spec]]
name = "pump_match"
figure = "pump.match_pct"
cell = "fc_cp"
min = -4
max = 4
unit = "%"
about = "up less down current over their mean"
