# Antenna case: a long metal1 wire on a lone gate

# Draw an nfet whose gate reaches metal1 through li and nothing else
cellname rename (UNNAMED) antenna_bad
edit
box 0 0 0.42um 1um
paint ndiffusion
box -0.2um 0.4um 0.62um 0.55um
paint polysilicon
box 0.62um 0.3um 0.95um 0.65um
paint polysilicon
box 0.65um 0.35um 0.82um 0.52um
paint pc
box 0.6um 0.3um 0.9um 0.6um
paint locali
box 0.65um 0.35um 0.82um 0.52um
paint viali

# Add 200 um of metal1, about six times the ratio that the rules allow
box 0.6um 0.3um 200um 0.6um
paint metal1

# Write the GDS that the environment names
gds write $env(ANTENNA_CASE_GDS)
quit -noprompt
