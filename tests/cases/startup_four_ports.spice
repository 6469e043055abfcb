* Start-up macro model that lacks the FB port of ldo

.subckt ldo VIN VSS VREF VOUT
Bdrive VOUT VSS V = V(VREF)
.ends
