* Dual-band LNA, drawn circuit without its inductors

.subckt dualband_top RFIN RFOUT TEST TEST_EN lg_in tank_in gate src out ld_in l2_in VDD VSS
xcore RFIN lg_in tank_in gate src out ld_in l2_in ibias_core VDD VSS lna_core
xbuffer out RFOUT ibias_buf VDD VSS sf_buffer
xbias VDD VSS ibias_core ibias_buf ibias_det irep bias_gen
xdetector out det TEST_EN ibias_det VDD VSS power_detector
xswitch det irep TEST TEST_EN VDD VSS test_switch
.ends dualband_top
