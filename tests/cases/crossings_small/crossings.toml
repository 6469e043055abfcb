# Small crossing study for the tests
include = "project.toml"
name = "crossings"

[[corner]]
name = "ss_lowrc_cold"
process = "ss"
vdd = 1.65
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ff_highrc_hot"
process = "ff"
vdd = 1.65
temp = 85
res = "high"
cap = "high"
