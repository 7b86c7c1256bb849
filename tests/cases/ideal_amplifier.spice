* Ideal dual-band amplifier with a series trap

.param rin=100 lin=3n cin=1u
.param gain_in=4 gain_out=2 trap_hz=3.6022e9 trap_l=2n trap_r=1
.param feedback=10k detector_load=2k

.subckt lna_rf RFIN RFOUT EN LG out ibias_det irep VDD VSS
* input branch, the only noisy element
rin RFIN in_mid {rin}
lin in_mid in_low {lin}
cin in_low VSS {cin}

* trap fed from a copy of the input
ein drive VSS RFIN VSS {gain_in}
rfeed drive out 50 noisy=0
rtrap out trap_mid {trap_r} noisy=0
ltrap trap_mid trap_low {trap_l}
ctrap trap_low VSS {1/((2*3.141592653589793*trap_hz)^2*trap_l)}

* output buffer and reverse path
eout buffer VSS out VSS {gain_out}
rout buffer RFOUT 50 noisy=0
rfeedback RFOUT RFIN {feedback} noisy=0
.ends

* detector load on the trap node
.subckt dualband_lna RFIN RFOUT TEST TEST_EN EN LG VDD VSS
xrf RFIN RFOUT EN LG out ibias_det irep VDD VSS lna_rf
rdetector out VSS {detector_load} noisy=0
.ends

.options method=gear reltol=1e-4
