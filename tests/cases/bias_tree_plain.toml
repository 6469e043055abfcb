# Bias tree without cascodes, four groups of two (test case for the tree's design file and nets)
#
# Sizes are in micrometres, w and l of one finger. Neither mirror has a
# cascode, so the design has no cascode bias.

[design]
cell = "bias_tree"
nmos = "nfet_01v8"
pmos = "pfet_01v8"
outputs = 8
groups = 4
iref_ua = 0.7

[transistor.MR]
w = 4.0
l = 8.0
fingers = 2

[transistor.MP]
w = 4.0
l = 4.0
fingers = 3
