* Supply-current macro model with the ports of ldo_core

.param idraw=18u vos=0

.subckt ldo_core VIN VSS VREF FB VOUT IBIAS
Idraw VIN VSS {idraw}
Rbias IBIAS VSS 1meg
Edrive VOUT offset VREF VSS 1
Voffset offset VSS {vos}
Rsense FB VSS 1meg
.ends
