* Two-state start-up macro model with the ports of ldo

.param start=0 kick=0 push=0.5

.subckt ldo VIN VSS VREF FB VOUT
Rsense FB VSS 1meg

* Hold the latch at 0 or 1 by a cubic positive feedback, unstable at 0.5
* Push it out of 0 with start once VIN passes 0.8 V, as a start-up circuit does, and stop once it is on
Blatch VSS latch I = 1u * (-V(latch) * (V(latch) - 0.5) * (V(latch) - 1)
+ + {start} * {push} * (1 - V(latch)) * min(max((V(VIN) - 0.8) / 0.2, 0), 1))
Clatch latch VSS 1p

* Couple the VIN ramp into the latch with kick, which a DC sweep does not see
Ckick VIN latch {kick * 1p}

* Drive VOUT at VREF times the latch
Bdrive VOUT VSS V = V(VREF) * V(latch)
.ends
