* First-order step macro model with the ports of ldo

.param vos=0 ro=10 tau=1u rx=0 hold=20u osc=0 osc_start=5u

.subckt ldo VIN VSS VREF FB VOUT
Rsense FB VSS 1meg

* Sense the output current, 1 V at 10 mA
Vsense drive VOUT 0
Hsense sensed VSS Vsense 100

* Low-pass it with the time constant tau
Rlow sensed low 1k
Clow low VSS {tau / 1k}

* Hold the recent peak of the current, decaying in 20 us
Bpeak VSS peak I = 1m * max(V(sensed) - V(peak), 0)
Cpeak peak VSS 1p
Rpeak peak VSS 20meg

* Remember a release, the current below half its recent peak, for hold
*
* Switch over 0.1 mA of the sensed current, not at once, so that the bench's release at 10 pF converges
Bmemory VSS memory I = 100u * (0.5 + 0.5 * tanh((V(peak) - V(sensed) - 0.5) / 0.01)) * (1 - V(memory))
Cmemory memory VSS 1p
Rmemory memory VSS {hold / 1p}

* Drive VOUT: VREF less the filtered drop, deeper by rx after a release, with an optional 1 MHz ringing from osc_start
Bdrive drive VSS V = V(VREF) + {vos} - ({ro} + {rx} * V(memory)) * V(low) / 100 + {osc} * sin(6.283185e6 * time) * u(time - {osc_start})
.ends
