* Supply-current macro model with the ports of ldo

.param idraw=18u vos=0

.subckt ldo VIN VSS VREF FB VOUT
Idraw VIN VSS {idraw}
Edrive VOUT offset VREF VSS 1
Voffset offset VSS {vos}
Rsense FB VSS 1meg
.ends
