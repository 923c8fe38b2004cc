kind = "models"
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

[[spec]]
name = "lock_typical"
figure = "loop.lock_err_ps"
max = 20
unit = "ps"
corners = ["tt"]
reason = "one lock row at the typical corner"
about = "largest phase error over the last 5 cycles"

[[spec]]
name = "lock_all"
figure = "loop.lock_err_ps"
max = 20
unit = "ps"
about = "largest phase error over the last 5 cycles"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 20
unit = "mW"
corners = ["tt"]
reason = "power at the typical corner"

[[spec]]
name = "agreement"
figure = "loop.agree_pct"
max = 20
unit = "%"
about = "model against transistors on the same phase step"

[[spec]]
name = "frac_lock"
figure = "loop.frac_err_ps"
max = 20
unit = "ps"
about = "fractional lock on transistors"

[[spec]]
name = "agreement_stretch"
figure = "loop.agree_fine_pct"
max = 10
unit = "%"
stretch = true

[[spec]]
name = "divide_ratio"
figure = "div.ratio"
min = 31.997
max = 32.003
