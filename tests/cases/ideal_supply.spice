* Ideal supply load, series R-C across VDD with a shunt resistor

.param supply_c=15p supply_r=3 supply_shunt=500

.subckt dualband_lna RFIN RFOUT TEST TEST_EN EN LG VDD VSS
cdecouple VDD mid {supply_c}
rdamp mid VSS {supply_r}
rshunt VDD VSS {supply_shunt}
rin RFIN VSS 50
rout RFOUT VSS 50
.ends

.options method=gear reltol=1e-4
