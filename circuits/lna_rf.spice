* LNA signal path with bias and inductors

.subckt lna_rf RFIN RFOUT EN out ibias_det irep VDD VSS
xtop RFIN RFOUT EN lg_in tank_in gate src out ld_in l2_in ibias_det irep VDD VSS lna_rf_top
xind lg_in tank_in gate src out ld_in l2_in VDD VSS lna_inductors
.ends lna_rf
