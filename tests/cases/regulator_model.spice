* Regulating macro model with the ports of ldo

.param vos=0 line=0 rout=1m coupling=1 corner=1meg
.param vo2_level=0.9 diode2_level=0.6 mirror_level=0.63 low_level=0.2 vbn_level=0.78 vo1_level=0.75

.subckt ldo VIN VSS VREF FB VOUT
* Hold the replicas' bias nets
Vvo2 vo2 VSS {vo2_level}
Vdiode2 diode2 VSS {diode2_level}
Vmirror mirror VSS {mirror_level}
Vlow vo1_low VSS {low_level}
Vvbn vbn VSS {vbn_level}
Vvo1 vo1 VSS {vo1_level}
Rsense FB VSS 1meg

* Follow VREF with an offset, a line sensitivity about 1.8 V and the coupled ripple
Bdrive drive VSS V = V(VREF) + {vos} + {line} * (V(VIN) - 1.8) + {coupling} * V(ripple)
Rout drive VOUT {rout}

* Couple VIN through a first-order high-pass with its corner at corner
Cripple VIN ripple 1n
Rripple ripple VSS {1 / (6.283185307 * corner * 1n)}
.ends
