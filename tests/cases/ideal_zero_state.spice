* Ideal bias loop with a zero-current state

.param bias_gm=10m bias_r=100k bias_c=2p

.subckt coil a b
lcoil a b 1n
.ends

.subckt inductors source VSS
xls source VSS coil
.ends

* gate_n charges through bias_r once released, gate_p is tied to VDD, named as in the flattened top
.subckt top VDD VSS source
rpull VDD xbias_gate_p 1k
rstart VDD xbias_gate_n {bias_r}
cgate xbias_gate_n VSS {bias_c}
gm1 VDD source xbias_gate_n VSS {bias_gm}
.ends

.subckt dualband_lna RFIN RFOUT TEST TEST_EN EN LG VDD VSS
xtop VDD VSS source top
xind source VSS inductors
.ends

.options method=gear reltol=1e-4
