* Ideal stack with known node voltages

.param mid_v=0.5 out_v=1.0 sink_v=0.4 m1_current=5m

.subckt coil a b
lcoil a b 1n
.ends

* M1's current through Ls, the mid node and the follower's source
.subckt core VDD VSS src
imid VDD src dc {m1_current}
vmid mid VSS {mid_v}
.ends

.subckt buffer VDD VSS
vsrc src VSS {sink_v}
.ends

.subckt lna_rf out VDD VSS
xcore VDD VSS src core
xls src VSS coil
xbuffer VDD VSS buffer
vout out VSS {out_v}
.ends

.subckt dualband_lna RFIN RFOUT TEST TEST_EN VDD VSS
xrf out VDD VSS lna_rf
.ends

.options method=gear reltol=1e-4
