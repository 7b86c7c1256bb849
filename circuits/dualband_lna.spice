* Concurrent dual-band LNA

.subckt dualband_lna RFIN RFOUT TEST TEST_EN VDD VSS
xrf RFIN RFOUT out ibias_det irep VDD VSS lna_rf
xdetector out det TEST_EN ibias_det VDD VSS power_detector
xswitch det irep TEST TEST_EN VDD VSS test_switch

* estimated wiring, 15 fF from out to the detector, 10 fF elsewhere
xwout out VSS cparasitic c=15f
xwdet det VSS cparasitic c=10f
xwbd ibias_det VSS cparasitic c=10f
xwrep irep VSS cparasitic c=10f
xwen TEST_EN VSS cparasitic c=10f
.ends dualband_lna
