* Bias tree with seven outputs, one port short of bias_tree

.subckt bias_tree VIN VSS IREF OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6
* Copy IREF into each output from VIN
Vref IREF VSS 0
Fout0 VIN OUT0 Vref 1
Fout1 VIN OUT1 Vref 1
Fout2 VIN OUT2 Vref 1
Fout3 VIN OUT3 Vref 1
Fout4 VIN OUT4 Vref 1
Fout5 VIN OUT5 Vref 1
Fout6 VIN OUT6 Vref 1
.ends
