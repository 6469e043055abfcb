* Two-pole loop with an unstable inner loop at VOUT

.param vos=0 vo2_level=0.9 diode2_level=0.6 sense=1
.param mirror_level=0.63 low_level=0.2 vbn_level=0.78 vo1_level=0.75
.param gm1=1m r1=100k c1=1n gm2=1m r2=10k c2=10p gm3=1m ro=1k rin=1meg cin=1p grow=0.9m ltank=50u

.subckt ldo VIN VSS VREF FB VOUT
* Hold the replicas' bias nets
Vvo2 vo2 VSS {vo2_level}
Vdiode2 diode2 VSS {diode2_level}
Vmirror mirror VSS {mirror_level}
Vlow vo1_low VSS {low_level}
Vvbn vbn VSS {vbn_level}
Vvo1 vo1 VSS {vo1_level}

* Gain stages
Vos vref_shifted VREF {vos}
G1 VSS n1 vref_shifted FB {gm1}
R1 n1 VSS {r1}
C1 n1 VSS {c1}
G2 VSS n2 n1 VSS {gm2}
R2 n2 VSS {r2}
C2 n2 VSS {c2}

* Output stage around a 1.4 V level
Vlevel level VSS 1.4
G3 level VOUT n2 VSS {sense*gm3}
Ro VOUT level {ro}
Rin FB level {rin}
Cin FB VSS {cin}

* Tank with net negative damping, limited at about 0.1 V
Ltank tank VSS {ltank}
Ctank tank VSS 20p
Rtank tank VSS 2k
Bgrow VSS tank I = {grow} * 0.1 * tanh(v(tank) / 0.1)

* Couple the tank and VOUT both ways
Gin VSS tank VOUT level 10u
Gout VSS VOUT tank VSS 10u
.ends
