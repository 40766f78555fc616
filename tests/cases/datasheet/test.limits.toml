kind = "models"
kit = "sky130"

[models]
no_liberty = "a datasheet test"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.71
temp = 105
res = "high"
cap = "high"

[[spec]]
name = "f_high"
figure = "vco.f_high_ghz"
min = 3.28
unit = "GHz"
about = "Highest frequency of the band set (transistors)"

[[spec]]
name = "spur"
figure = "pump.spur_dbc"
max = -40
unit = "dBc"
about = "Reference spur (transistors)"

[[spec]]
name = "bw"
figure = "model.bw_mhz"
min = 1.5
max = 3.0
unit = "MHz"
about = "Tracking bandwidth (model)"

[[spec]]
name = "phase_mismatch"
figure = "pump.static_phase_ps"
max = 50
unit = "ps"
samples = 3
about = "Static phase error, mismatch run (transistors)"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 36
unit = "mW"
corners = ["tt"]
reason = "power is stated at the typical corner"
about = "Power (transistors)"

[[spec]]
name = "speedup"
figure = "model.dual_speedup_pct"
min = 30
unit = "%"
stretch = true
about = "Dual-edge lock time shorter than single-edge, stretch (model)"

[[spec]]
name = "routed"
figure = "flow.route_violations"
max = 0
corners = ["tt"]
reason = "the flow sets its own corners"
about = "Violations after routing"
