# Limits of a small two-corner case for the datasheet tests
kind = "models"
kit = "sky130"

[models]
no_liberty = "a test case of the datasheet writer"

# Corners
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

# Rows
[[spec]]
name = "irr_10mhz"
figure = "irr.irr_db"
min = 28
unit = "dB"
about = "image rejection at a 10 MHz IF"

[[spec]]
name = "irr_model_mismatch"
figure = "model.irr_db"
min = 28
unit = "dB"
samples = 3
about = "image rejection at 10 MHz from the model, per mismatch sample"

[[spec]]
name = "supply_current"
figure = "irr.idd_ma"
max = 6.5
unit = "mA"
corners = ["tt"]
reason = "one corner keeps the case short"
about = "mean current from VDD"

[[spec]]
name = "model_agreement"
figure = "irr.model_error_db"
max = 2
unit = "dB"
about = "model against transistors at 10 MHz"

[[spec]]
name = "noise_figure"
figure = "noise.nf_dsb_db"
max = 14
unit = "dB"
corners = ["tt"]
stretch = true
about = "double-sideband noise figure, an estimate"
