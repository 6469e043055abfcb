# Bias tree with both cascodes, two groups of four (test case for the tree's design file, nets and sizer)
#
# Sizes are in micrometres, w and l of one finger. The root MR is one finger
# 4 um wide and 20 um long, the branch MP eight fingers 4 um wide and 8 um long.

[design]
cell = "bias_tree"
nmos = "nfet_01v8"
pmos = "pfet_01v8"
outputs = 8
groups = 2
iref_ua = 0.7

[transistor.MR]
w = 4.0
l = 20.0

[transistor.MRC]
w = 4.0
l = 2.0
fingers = 4

[transistor.MP]
w = 4.0
l = 8.0
fingers = 8

[transistor.MPC]
w = 4.0
l = 1.0
fingers = 4

[transistor.MNB]
w = 0.5
l = 20.0

[transistor.MBP]
w = 1.0
l = 20.0

[transistor.MBQ]
w = 2.0
l = 20.0

[transistor.MBN]
w = 0.5
l = 20.0
series = 2
