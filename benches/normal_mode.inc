* Tester in normal mode
vtest test_force 0 0.2
rtest test_force TEST 1k
vtest_en test_enable_drive 0 0
rtest_en test_enable_drive TEST_EN 1k
ven enable_drive 0 {vdd}
ren enable_drive EN 1k
