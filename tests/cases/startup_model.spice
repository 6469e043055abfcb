* First-order start-up macro model with the ports of ldo

.param tau=10u on=1 vos=0 bump=0 bump2=0 drift=0

.subckt ldo VIN VSS VREF FB VOUT
Rsense FB VSS 1meg

* Follow VREF when on, through a first-order lag of time constant tau
Bfollow follow VSS V = {on} * V(VREF)
Rlag follow lag 1k
Clag lag VSS {tau / 1k}

* Add triangular bumps 1 us wide at 30 us and 60 us, and a drift from 151 us
* Hold these at 0 by a dc value, since a DC sweep sets time to the swept value
Vlate late VSS dc 0 pwl(0 0 29u 0 30u {bump} 31u 0 59u 0 60u {bump2} 61u 0 150u 0 151u {drift})

* Drive VOUT with an offset and the late terms
Bdrive VOUT VSS V = V(lag) + {vos} + V(late)
.ends
