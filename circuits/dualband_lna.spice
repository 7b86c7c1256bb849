* Concurrent dual-band LNA

.subckt dualband_lna RFIN RFOUT TEST TEST_EN EN LG VDD VSS
xtop RFIN RFOUT TEST TEST_EN EN LG lg_in tank_in gate src out ld_in l2_in VDD VSS dualband_top
xind lg_in tank_in gate src out ld_in l2_in VDD VSS lna_inductors
.ends dualband_lna
