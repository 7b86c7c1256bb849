* Chip fixture
.include ../circuits/ind_q12.spice
.include ../circuits/lna_inductors.spice
.include ../circuits/lna_rf_top.spice
.include ../circuits/lna_rf.spice
.include ../circuits/dualband_top.spice
.include ../circuits/dualband_lna.spice

* pad and ESD estimate
cpad_in RFIN 0 80f
cpad_out RFOUT 0 80f

.options method=gear reltol=1e-4
