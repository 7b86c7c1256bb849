* Ideal bias with a filtered start-up

.param bias_gm=1m bias_r=200k bias_c=1p supply_load=12k irep_current=50u

.subckt coil a b
lcoil a b 1n
.ends

.subckt inductors source VSS
xls source VSS coil
.ends

* M1's current from a filtered copy of the supply
.subckt bias_core VDD VSS source
rfilter VDD filtered {bias_r}
cfilter filtered VSS {bias_c}
gm1 VDD source filtered VSS {bias_gm}
.ends

.subckt dualband_lna RFIN RFOUT TEST TEST_EN EN LG VDD VSS
xtop VDD VSS source bias_core
xind source VSS inductors
rsupply VDD VSS {supply_load}
irep VDD TEST dc {irep_current}
.ends

.options method=gear reltol=1e-4
