* LNA signal path with bias, drawn without the detector and test switch

.subckt lna_rf_top RFIN RFOUT EN LG lg_in tank_in gate src out ld_in l2_in ibias_det irep test_n VDD VSS
xmode EN LG en_n m1_off bypass_on bypass_off VDD VSS mode_control
xcore RFIN lg_in tank_in gate src out ld_in l2_in ibias_core m1_off VDD VSS lna_core
xbypass RFIN out bypass_on VSS bypass
xbuffer out RFOUT ibias_buf en_n VDD VSS sf_buffer
xbias VDD VSS ibias_core ibias_buf ibias_det irep EN en_n test_n bias_gen
.ends lna_rf_top
