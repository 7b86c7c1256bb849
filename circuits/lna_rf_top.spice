* LNA signal path with bias, drawn without the detector and test switch

.subckt lna_rf_top RFIN RFOUT EN lg_in tank_in gate src out ld_in l2_in ibias_det irep VDD VSS
xmode EN en_n VDD VSS mode_control
xcore RFIN lg_in tank_in gate src out ld_in l2_in ibias_core en_n VDD VSS lna_core
xbuffer out RFOUT ibias_buf en_n VDD VSS sf_buffer
xbias VDD VSS ibias_core ibias_buf ibias_det irep EN en_n bias_gen
.ends lna_rf_top
