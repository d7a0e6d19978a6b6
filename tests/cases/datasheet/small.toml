# Small case for the datasheet tests: one drawn cell, two schematic ones
include = "tests/cases/datasheet/small.limits.toml"

[library]
cells = ["gilbert", "bias"]
schematic = "circuits/{cell}.sp"

[[cell]]
name = "ifcore"
layout = "build/layout/ifcore.gds"
schematic = ["circuits/ifcore.sp"]
parasitics = "c"

[[bench]]
name = "irr"
command = "python3 benches/irr.py"
cell = ["gilbert", "ifcore", "bias"]

[[bench]]
name = "model"
command = "python3 benches/model.py"
cell = ["gilbert", "ifcore", "bias"]

[[bench]]
name = "noise"
command = "python3 benches/noise.py"
cell = ["gilbert", "ifcore", "bias"]

[[bench]]
name = "startup"
command = "python3 benches/startup.py"
cell = "bias"

[[spec]]
name = "bias_current"
figure = "startup.ibias_ua"
min = 10
unit = "uA"
about = "reference current after start-up"
