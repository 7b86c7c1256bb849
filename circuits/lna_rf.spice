* LNA signal path with bias and inductors

* test_n is tied high, as in normal mode, so the detector's bias stays off.
.subckt lna_rf RFIN RFOUT EN LG out ibias_det irep VDD VSS
xtop RFIN RFOUT EN LG lg_in tank_in gate src out ld_in l2_in ibias_det irep VDD VDD VSS lna_rf_top
xind lg_in tank_in gate src out ld_in l2_in VDD VSS lna_inductors
.ends lna_rf
