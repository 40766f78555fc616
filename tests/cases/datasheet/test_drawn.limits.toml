kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.89
temp = -40
res = "low"
cap = "low"

[[spec]]
name = "quad"
figure = "divq.quad_error_ps"
max = 5
unit = "ps"
about = "Quadrature error, nominal (extracted divider)"
