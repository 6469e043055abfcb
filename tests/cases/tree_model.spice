* Bias tree macro model with the ports of bias_tree

* Give each output a gain error, an error per volt of the output above 0.3 V, an error per volt of VIN about 1.8 V,
* a lag time constant, and a creep per second from 91 us on in the transient
.param gain0=0 gain1=0 gain2=0 gain3=0 gain4=0 gain5=0 gain6=0 gain7=0
.param slope0=0 slope1=0 slope2=0 slope3=0 slope4=0 slope5=0 slope6=0 slope7=0
.param line0=0 line1=0 line2=0 line3=0 line4=0 line5=0 line6=0 line7=0
.param tau0=10n tau1=10n tau2=10n tau3=10n tau4=10n tau5=10n tau6=10n tau7=10n
.param creep0=0 creep1=0 creep2=0 creep3=0 creep4=0 creep5=0 creep6=0 creep7=0

* Give the whole tree the share of IREF its outputs follow, a fixed current per output, an error per volt squared
* of VIN about 1.8 V, and an extra draw from VIN with its change per volt of OUT0 above 0.3 V
.param follow=1 fixed=0 bow=0 overhead=0 overhead_per_v=0

.subckt bias_tree VIN VSS IREF OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7
* Sense IREF, 1 V per uA on drive
Rref IREF VSS 1k
Bdrive drive VSS V = V(IREF, VSS) * 1000

* Draw the overhead from VIN
Boverhead VIN VSS I = {overhead} + {overhead_per_v} * (V(OUT0, VSS) - 0.3)

* Count seconds from 91 us in a source, 1 V a second, since a B source's time is not zero in the dc sweeps
Vclock clock VSS pwl(0 0 91u 0 1 {1 - 91u})

* Output 0: lag drive by tau0, source the copy from VIN
Rlag0 drive lag0 1k
Clag0 lag0 VSS {tau0 / 1k}
Bout0 VIN OUT0 I = {follow} * V(lag0) * 1u * (1 + {gain0} + {slope0} * (V(OUT0, VSS) - 0.3)
+ + {line0} * (V(VIN, VSS) - 1.8) + {bow} * (V(VIN, VSS) - 1.8) ** 2 + {creep0} * V(clock, VSS)) + {fixed}

* Output 1: lag drive by tau1, source the copy from VIN
Rlag1 drive lag1 1k
Clag1 lag1 VSS {tau1 / 1k}
Bout1 VIN OUT1 I = {follow} * V(lag1) * 1u * (1 + {gain1} + {slope1} * (V(OUT1, VSS) - 0.3)
+ + {line1} * (V(VIN, VSS) - 1.8) + {bow} * (V(VIN, VSS) - 1.8) ** 2 + {creep1} * V(clock, VSS)) + {fixed}

* Output 2: lag drive by tau2, source the copy from VIN
Rlag2 drive lag2 1k
Clag2 lag2 VSS {tau2 / 1k}
Bout2 VIN OUT2 I = {follow} * V(lag2) * 1u * (1 + {gain2} + {slope2} * (V(OUT2, VSS) - 0.3)
+ + {line2} * (V(VIN, VSS) - 1.8) + {bow} * (V(VIN, VSS) - 1.8) ** 2 + {creep2} * V(clock, VSS)) + {fixed}

* Output 3: lag drive by tau3, source the copy from VIN
Rlag3 drive lag3 1k
Clag3 lag3 VSS {tau3 / 1k}
Bout3 VIN OUT3 I = {follow} * V(lag3) * 1u * (1 + {gain3} + {slope3} * (V(OUT3, VSS) - 0.3)
+ + {line3} * (V(VIN, VSS) - 1.8) + {bow} * (V(VIN, VSS) - 1.8) ** 2 + {creep3} * V(clock, VSS)) + {fixed}

* Output 4: lag drive by tau4, source the copy from VIN
Rlag4 drive lag4 1k
Clag4 lag4 VSS {tau4 / 1k}
Bout4 VIN OUT4 I = {follow} * V(lag4) * 1u * (1 + {gain4} + {slope4} * (V(OUT4, VSS) - 0.3)
+ + {line4} * (V(VIN, VSS) - 1.8) + {bow} * (V(VIN, VSS) - 1.8) ** 2 + {creep4} * V(clock, VSS)) + {fixed}

* Output 5: lag drive by tau5, source the copy from VIN
Rlag5 drive lag5 1k
Clag5 lag5 VSS {tau5 / 1k}
Bout5 VIN OUT5 I = {follow} * V(lag5) * 1u * (1 + {gain5} + {slope5} * (V(OUT5, VSS) - 0.3)
+ + {line5} * (V(VIN, VSS) - 1.8) + {bow} * (V(VIN, VSS) - 1.8) ** 2 + {creep5} * V(clock, VSS)) + {fixed}

* Output 6: lag drive by tau6, source the copy from VIN
Rlag6 drive lag6 1k
Clag6 lag6 VSS {tau6 / 1k}
Bout6 VIN OUT6 I = {follow} * V(lag6) * 1u * (1 + {gain6} + {slope6} * (V(OUT6, VSS) - 0.3)
+ + {line6} * (V(VIN, VSS) - 1.8) + {bow} * (V(VIN, VSS) - 1.8) ** 2 + {creep6} * V(clock, VSS)) + {fixed}

* Output 7: lag drive by tau7, source the copy from VIN
Rlag7 drive lag7 1k
Clag7 lag7 VSS {tau7 / 1k}
Bout7 VIN OUT7 I = {follow} * V(lag7) * 1u * (1 + {gain7} + {slope7} * (V(OUT7, VSS) - 0.3)
+ + {line7} * (V(VIN, VSS) - 1.8) + {bow} * (V(VIN, VSS) - 1.8) ** 2 + {creep7} * V(clock, VSS)) + {fixed}
.ends
