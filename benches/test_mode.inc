* Tester in test mode
ven enable_drive 0 {vdd}
ren enable_drive TEST_EN 1k
rmeter TEST 0 1meg
cmeter TEST 0 10p
