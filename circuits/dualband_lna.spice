* Concurrent dual-band LNA

.subckt dualband_lna RFIN RFOUT TEST TEST_EN VDD VSS
xtop RFIN RFOUT TEST TEST_EN lg_in tank_in gate src out ld_in l2_in VDD VSS dualband_top
xind lg_in tank_in gate src out ld_in l2_in VDD VSS lna_inductors

* estimated wiring of out to the follower and detector, and of the enable pin
xwout out VSS cparasitic c=25f
xwen TEST_EN VSS cparasitic c=10f
.ends dualband_lna
