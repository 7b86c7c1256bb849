* Tester in test mode
vtest_en test_enable_drive 0 {vdd}
rtest_en test_enable_drive TEST_EN 1k
ven enable_drive 0 {vdd}
ren enable_drive EN 1k
rmeter TEST 0 1meg
cmeter TEST 0 10p
