* Sink loop macro model with the ports of ldo

.param threshold=30m gm1=1m r1=200k c1=10n gm2=15.38u rbleed=300k gmain=1m fight=0
.param couple=0 grow=0 ltank=31.7m ctank=20p rtank=1meg flip=0

.subckt ldo VIN VSS VREF FB VOUT
* Set the sink's threshold above VREF
Vthreshold threshold VREF {threshold}

* Compare FB with the threshold into the first pole
G1 VSS n1 FB threshold {gm1}
R1 n1 VSS {r1}
C1 n1 VSS {c1}

* Load FB by 1 Gohm only, since the probe divides by the current that leaves FB
Rfb FB VSS 1g

* Sink from VOUT, off below zero, and the bleeder
Bsink VOUT VSS I = {gm2} * max(v(n1, VSS), 0)
Rbleed VOUT VSS {rbleed}

* Stand in for the main loop, off above VREF, with a current that fights the sink
Bpass VIN VOUT I = {gmain} * max(v(VREF, FB), 0) + {fight}

* Hold the replicas' gate nets at 1 V per mA of the sink's and the pass device's current
Esinkgate sink_gate VSS vol = '{gm2} * max(v(n1, VSS), 0) * 1000'
Epassgate vo2 VSS vol = '({gmain} * max(v(VREF, FB), 0) + {fight}) * 1000'

* Optionally a tank at 200 kHz, coupled to VOUT both ways, with net negative damping set by grow
Ltank tank VSS {ltank}
Ctank tank VSS {ctank}
Rtank tank VSS {rtank}
Bgrow VSS tank I = {grow} * 0.1 * tanh(v(tank) / 0.1)
Gin VSS tank VOUT threshold {couple}
Gout VSS VOUT tank VSS {couple}

* Optionally draw a step from VOUT with the kick, to turn its first swing downward
Bflip VOUT VSS I = {flip} * min(max((time - 1u) / 10n, 0), 1)
.ends
