* Tester in normal mode, high gain unless a bench raises low_gain
vtest test_force 0 0.2
rtest test_force TEST 1k
vtest_en test_enable_drive 0 0
rtest_en test_enable_drive TEST_EN 1k
ven enable_drive 0 {vdd}
ren enable_drive EN 1k
.param low_gain=0
vlg gain_drive 0 {low_gain*vdd}
rlg gain_drive LG 1k
