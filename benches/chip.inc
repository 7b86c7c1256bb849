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

* 1 Tohm from every node to ground, because a node of the gate switch's rppd chain reads as
* singular in the extraction's first Newton attempt, and the transient from that operating
* point stopped at its first step in low gain at slow_hot
.options method=gear reltol=1e-4 rshunt=1e12
