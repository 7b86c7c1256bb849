* Tester in normal mode
vtest test_force 0 0.2
rtest test_force TEST 1k
ven enable_drive 0 0
ren enable_drive TEST_EN 1k
