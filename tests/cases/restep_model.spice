* Re-step macro model with the ports of ldo: a dip of its own at chosen delays after a release

.param ro=10 tau=1u depth1=0 delay1=1.6 depth2=0 delay2=4.4 width=0.15 decay=2u

.subckt ldo VIN VSS VREF FB VOUT
Rsense FB VSS 1meg

* Sense the output current, 1 V at 10 mA, and low-pass it with the time constant tau
Vsense drive VOUT 0
Hsense sensed VSS Vsense 100
Rlow sensed low 1k
Clow low VSS {tau / 1k}

* Count the time since the current fell below 5 mA, 1 V a microsecond, and reset it once the current is back
Bclock VSS since I = 1u * u(0.5 - V(sensed)) - 1m * V(since) * u(V(sensed) - 0.5)
Cclock since VSS 1p

* Track the extra depth of the coming step while the load is away, from bumps in log delay; hold it, decaying in decay
Bdepth VSS depth I = 1m * ({depth1} * exp(-pow((ln(max(V(since) - 1, 1e-3)) - ln({delay1})) / {width}, 2))
+ + {depth2} * exp(-pow((ln(max(V(since) - 1, 1e-3)) - ln({delay2})) / {width}, 2)) - V(depth)) * u(0.5 - V(sensed))
Cdepth depth VSS 1p
Rdepth depth VSS {decay / 1p}

* Drive VOUT: VREF less the filtered drop and the held depth
Bdrive drive VSS V = V(VREF) - ({ro} / 100 + V(depth)) * V(low)
.ends
