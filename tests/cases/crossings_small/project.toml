# Small project configuration for the crossing study tests: one crossing joined, one row of its own
include = "ldo.limits.toml"

[[corner]]
name = "ss_lowrc_hot"
process = "ss"
vdd = 1.95
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "quiescent_current_mismatch"
figure = "quiescent.iq_ua"
max = 20
unit = "uA"
samples = 2
corners = ["ff_hot"]
reason = "the highest Iq of the corners"
about = "supply current at no load, whole block, over mismatch samples"
