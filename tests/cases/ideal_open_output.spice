* Ideal amplifier with no path to its output

.subckt lna_rf RFIN RFOUT EN LG out ibias_det irep VDD VSS
rin RFIN VSS 100
rout RFOUT VSS 50 noisy=0
.ends

.subckt dualband_lna RFIN RFOUT TEST TEST_EN EN LG VDD VSS
xrf RFIN RFOUT EN LG out ibias_det irep VDD VSS lna_rf
.ends

.options method=gear reltol=1e-4
