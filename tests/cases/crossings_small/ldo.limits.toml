# Small specification for the crossing study tests
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.65
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.95
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "quiescent_current"
figure = "quiescent.iq_ua"
max = 20
unit = "uA"
about = "supply current at no load, whole block"

[[spec]]
name = "phase_margin"
figure = "stability.pm_deg"
min = 45
unit = "deg"
at = {iload = [0, "10m"], cload = ["10p"]}

[[spec]]
name = "output_error_mismatch"
figure = "regulation.vout_error_mv"
max = 20
unit = "mV"
samples = 2
corners = ["tt"]
reason = "mismatch is sampled at the typical corner"

[[spec]]
name = "area"
figure = "$top.area_um2"
max = 100000
unit = "um2"

[[spec]]
name = "psrr_10k"
figure = "psrr.psrr_10k_db"
unit = "dB"
at = {iload = [0]}
stretch = true
