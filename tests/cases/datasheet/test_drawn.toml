include = "tests/cases/datasheet/test_drawn.limits.toml"

[library]
cells = ["cell_b"]
schematic = "analog/{cell}.spice"
layout = "build/gds/{cell}.gds"

[[bench]]
name = "divq"
command = "true"
cell = "cell_b"
