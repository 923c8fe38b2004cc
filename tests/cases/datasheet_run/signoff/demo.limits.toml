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
name = "vco_reach_low"
figure = "vco.reach_low_ghz"
cell = "fc_vco"
max = 3.90
unit = "GHz"
about = "lowest frequency that any band reaches"

[[spec]]
name = "spe_mismatch"
figure = "vco.spe_ps"
min = -30
max = 30
unit = "ps"
samples = 3
about = "static phase error over 3 fixed-seed mismatch samples"

[[spec]]
name = "bandwidth"
figure = "model.bw_mhz"
min = 1.4
max = 2.6
unit = "MHz"

[[spec]]
name = "ref_spur"
figure = "model.spur_dbc"
cell = "fc_cp"
max = -40
unit = "dBc"

[[spec]]
name = "ref_spur_stretch"
figure = "model.spur_dbc"
cell = "fc_cp"
max = -45
unit = "dBc"
stretch = true

[[spec]]
name = "jitter"
figure = "budget.rj_ps"
max = 1.5
unit = "ps rms"
about = "integrated 10 kHz to 40 MHz"

[[spec]]
name = "lock_typical"
figure = "vco.lock_ps"
max = 20
unit = "ps"
corners = ["tt"]
reason = "one row at the typical corner alone"
about = "largest phase error over the last 5 cycles"

[[spec]]
name = "lock_all"
figure = "vco.lock_ps"
max = 20
unit = "ps"
about = "largest phase error over the last 5 cycles"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "RTL simulation has no process corner"
