# A small good mismatch file for the tests of sneldo.mismatch.load; the real one is data/mismatch/sky130A.toml
generator = "sneldo mismatch"
kit = "sky130A"
kit_version = "3e0e31dcce8519a7dbb82590346db16d91b7244f"
ngspice = "45"
corner = "tt"
samples = 500
vds_v = 0.6
convention = "sigma of dI/I of a pair of equal devices, in %, is 100 * sqrt((gm/ID * AVT / 1000 / sqrt(W L))^2 + (Abeta / 100 / sqrt(W L))^2) with W and L in um, so that sigma(dVT) of the pair is AVT / sqrt(W L)"

[seeds]
"nfet_01v8 4x4" = 1050
"pfet_01v8 4x4" = 2050

[device.nfet_01v8]
avt_mv_um = 5.0
abeta_pct_um = 0.5
points = [
  {w = 4.0, l = 4.0, vgs = 0.5, id = 8.0e-08, gm_id = 23.2, sigma_pair_pct = 2.9, fitted_pct = 2.9},
]

[device.pfet_01v8]
avt_mv_um = 8.0
abeta_pct_um = 0.8
points = [
  {w = 4.0, l = 4.0, vgs = 1.1, id = 1.0e-06, gm_id = 14.0, sigma_pair_pct = 2.8, fitted_pct = 2.8},
]
