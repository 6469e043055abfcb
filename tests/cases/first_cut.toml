# First-cut capacitors and second stage, a design that oscillates (test case for finding R10),
# with the current reference of designs/ldo.toml
#
# Sizes are in micrometres. A transistor's w and l are those of one finger,
# and fingers are repeated instances in parallel. A capacitor is a number of
# equal cap_mim_m3_1 units in parallel. The bleeder is a chain of equal
# poly segments in series. The topology is fixed by the generator.

[design]
cell = "ldo_core"
nmos = "nfet_01v8"
pmos = "pfet_01v8"
ibias_ua = 0.5

# Bias from the IBIAS port
[transistor.MB0]
w = 2.0
l = 4.0

[transistor.MB1]
w = 2.0
l = 4.0

[transistor.MB2]
w = 2.0
l = 4.0

[transistor.MBP]
w = 4.0
l = 8.0

[transistor.MBC]
w = 0.5
l = 8.0

# Cascode gate bias, 0.25 uA into a long diode
[transistor.MBF]
w = 2.0
l = 8.0

[transistor.MBN]
w = 0.42
l = 10.0

# First stage, folded cascode
[transistor.M0]
w = 2.0
l = 4.0

[transistor.M1]
w = 4.0
l = 4.0

[transistor.M2]
w = 4.0
l = 4.0

[transistor.M3]
w = 9.0
l = 8.0

[transistor.M4]
w = 9.0
l = 8.0

[transistor.M5]
w = 4.0
l = 0.5

[transistor.M6]
w = 4.0
l = 0.5

[transistor.M7]
w = 4.0
l = 8.0

[transistor.M8]
w = 4.0
l = 8.0

# Wide-swing cascodes, holding both mirror drains near 0.15 V
[transistor.M7C]
w = 4.0
l = 1.0

[transistor.M8C]
w = 4.0
l = 1.0

# Second stage
[transistor.M9]
w = 4.0
l = 0.5

[transistor.M10]
w = 1.0
l = 1.0

[transistor.M11]
w = 6.0
l = 1.0

[transistor.M12]
w = 20.0
l = 8.0

# Pass device, 360 um in all
[transistor.MP]
w = 5.0
l = 0.15
fingers = 72

# Compensation and the explicit first-stage load
[capacitor.CC1]
w = 17.2
l = 17.2
units = 1

[capacitor.CC2]
w = 27.25
l = 27.25
units = 7

[capacitor.CM]
w = 22.2
l = 22.2
units = 2

[capacitor.CO1]
w = 2.0
l = 2.0
units = 1

# Bleeder, about 230 kOhm
[resistor.RB]
type = "res_high_po_0p35"
l = 51.0
segments = 5

# Current reference, a beta multiplier: MQ2 is four MQ1 in parallel over RQ,
# so the current is n UT ln 4 / RQ, about 0.25 uA in each branch at tt
[transistor.MQ1]
w = 5.0
l = 2.0

[transistor.MQ2]
w = 5.0
l = 2.0
fingers = 4

[transistor.MQ3]
w = 2.0
l = 8.0

[transistor.MQ4]
w = 2.0
l = 8.0

# Output into the core's IBIAS, twice a branch
[transistor.MQ5]
w = 2.0
l = 8.0
fingers = 2

# About 190 kOhm
[resistor.RQ]
type = "res_high_po_0p35"
l = 46.5
segments = 4

# Start-up: MS3 and MS4 pull the start node up weakly, MS1 then pulls the
# PMOS gates down, and MS2 holds the start node low once the reference runs
[transistor.MS1]
w = 1.0
l = 1.0

[transistor.MS2]
w = 10.0
l = 2.0
fingers = 2

[transistor.MS3]
w = 0.42
l = 8.0

[transistor.MS4]
w = 0.42
l = 8.0
