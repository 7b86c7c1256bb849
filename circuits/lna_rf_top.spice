* LNA signal path with bias, drawn without the detector and test switch

.subckt lna_rf_top RFIN RFOUT lg_in tank_in gate src out ld_in l2_in ibias_det irep VDD VSS
xcore RFIN lg_in tank_in gate src out ld_in l2_in ibias_core VDD VSS lna_core
xbuffer out RFOUT ibias_buf VDD VSS sf_buffer
xbias VDD VSS ibias_core ibias_buf ibias_det irep bias_gen
.ends lna_rf_top
