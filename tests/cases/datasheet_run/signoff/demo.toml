include = "signoff/demo.limits.toml"

[models]
no_liberty = "analog blocks with no Liberty view"

[library]
cells = ["fc_cp", "fc_vco", "fc_tspc_div8"]
schematic = "ip/{cell}.spice"
bench = "vco"
reason = "an analog block"

[[cell]]
name = "fc_cp"
layout = "build/layout/{cell}.gds"
parasitics = "c"

[[bench]]
name = "vco"
command = "python3 benches/vco.py"
cell = ["fc_vco", "fc_cp"]

[[bench]]
name = "div"
command = "python3 benches/div.py"
cell = ["fc_tspc_div8"]

[[bench]]
name = "model"
command = "python3 benches/pll.py model"
cell = ["fc_cp", "fc_vco", "fc_tspc_div8"]

[[bench]]
name = "budget"
command = "python3 benches/budget.py"
cell = ["fc_cp", "fc_vco", "fc_tspc_div8"]

[[bench]]
name = "outclk"
command = "python3 benches/outclk.py"
cell = ["fc_vco"]

[[bench]]
name = "logic"
command = "python3 benches/logic.py"
no_corners = "RTL simulation has no process corner"

[[spec]]
name = "divide_ratio"
figure = "div.ratio"
cell = "fc_tspc_div8"
min = 31.997
max = 32.003
about = "input over fb frequency of the divider chain"

[[spec]]
name = "clock_duty"
figure = "outclk.duty_pct"
cell = "fc_vco"
min = 45
max = 55
unit = "%"
at = {vdd = [1.71, 1.89], temp = [-40, 110]}
about = "duty cycle at each crossing"
