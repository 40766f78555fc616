include = "tests/cases/datasheet/test.limits.toml"

[library]
cells = ["cell_a", "cell_b"]
schematic = "analog/{cell}.spice"

[[cell]]
name = "cell_b"
bench = "vco"
layout = "build/gds/cell_b.gds"

[[bench]]
name = "vco"
command = "true"
cell = ["cell_a", "cell_b"]

[[bench]]
name = "pump"
command = "true"
cell = ["cell_a"]

[[bench]]
name = "loop"
command = "true"
cell = ["cell_a"]

[[bench]]
name = "model"
command = "true"
cell = ["cell_a"]

[[spec]]
name = "drift"
figure = "model.drift_mhz"
max = 3
unit = "MHz"
about = "Highest bandwidth after drift (model)"
