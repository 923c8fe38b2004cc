include = "signoff/demo.limits.toml"

[models]
no_liberty = "analog blocks with no Liberty view"

[library]
cells = ["fc_cp", "fc_vco"]
schematic = "ip/{cell}.spice"
bench = "loop"
reason = "an analog block"

[[cell]]
name = "fc_cp"
layout = "build/layout/{cell}.gds"
parasitics = "c"

[[bench]]
name = "loop"
command = "python3 benches/pll.py loop"
cell = ["fc_cp", "fc_vco"]

[[bench]]
name = "div"
command = "python3 benches/div.py"
cell = ["fc_vco"]
