* Ideal stack with known node voltages

.param mid_v=0.5 out_v=1.0 sink_v=0.4 m1_current=5m

.subckt coil a b
lcoil a b 1n
.ends

.subckt inductors src VSS
xls src VSS coil
.ends

* M1's current into src, the mid node and the follower's source, named as in the flattened top
.subckt top VDD VSS src out
imid VDD src dc {m1_current}
vmid xcore_mid VSS {mid_v}
vsrc xbuffer_src VSS {sink_v}
vout out VSS {out_v}
.ends

.subckt dualband_lna RFIN RFOUT TEST TEST_EN EN LG VDD VSS
xtop VDD VSS src out top
xind src VSS inductors
.ends

.options method=gear reltol=1e-4
