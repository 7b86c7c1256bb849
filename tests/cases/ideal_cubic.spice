* Ideal amplifier with a cubic transfer

.param gain=4 cubic=2000

* 50 ohm input, output from an ideal cubic source
.subckt dualband_lna RFIN RFOUT TEST TEST_EN EN LG VDD VSS
rin RFIN VSS 50
bout RFOUT VSS v = {gain}*v(RFIN) - {cubic}*v(RFIN)*v(RFIN)*v(RFIN)
.ends

.options method=gear reltol=1e-4
