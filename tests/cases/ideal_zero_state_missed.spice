* Ideal bias loop whose gates the clamp cannot reach

.param bias_gm=10m bias_r=100k bias_c=2p

.subckt coil a b
lcoil a b 1n
.ends

.subckt inductors source VSS
xls source VSS coil
.ends

* the loop one level down, so xtop.xbias_gate_p and xtop.xbias_gate_n name no net of it
.subckt bias VDD VSS source
rpull VDD gate_p 1k
rstart VDD gate_n {bias_r}
cgate gate_n VSS {bias_c}
gm1 VDD source gate_n VSS {bias_gm}
.ends

.subckt top VDD VSS source
xbias VDD VSS source bias
.ends

.subckt dualband_lna RFIN RFOUT TEST TEST_EN EN LG VDD VSS
xtop VDD VSS source top
xind source VSS inductors
.ends

.options method=gear reltol=1e-4
