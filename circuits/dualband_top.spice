* Dual-band LNA, drawn circuit without its inductors

.subckt dualband_top RFIN RFOUT TEST TEST_EN EN LG lg_in tank_in gate src out ld_in l2_in VDD VSS
xmode EN LG en_n m1_off bypass_on bypass_off VDD VSS mode_control
xcore RFIN lg_in tank_in gate src out ld_in l2_in ibias_core m1_off VDD VSS lna_core
xbypass RFIN out bypass_on VSS bypass
xbuffer out RFOUT ibias_buf en_n VDD VSS sf_buffer
xbias VDD VSS ibias_core ibias_buf ibias_det irep EN en_n test_n bias_gen
xdetector out det TEST_EN test_n en_n ibias_det VDD VSS power_detector
xswitch det irep TEST TEST_EN test_n EN en_n VDD VSS test_switch
.ends dualband_top
