* Ideal bias loop with a zero-current state

.param bias_gm=10m bias_r=100k bias_c=2p

.subckt coil a b
lcoil a b 1n
.ends

* gate_n charges through bias_r once released, gate_p is tied to VDD
.subckt bias VDD VSS source
rpull VDD gate_p 1k
rstart VDD gate_n {bias_r}
cgate gate_n VSS {bias_c}
gm1 VDD source gate_n VSS {bias_gm}
.ends

* M1's current through Ls
.subckt lna_rf VDD VSS
xbias VDD VSS source bias
xls source VSS coil
.ends

.subckt dualband_lna RFIN RFOUT TEST TEST_EN VDD VSS
xrf VDD VSS lna_rf
.ends

.options method=gear reltol=1e-4
