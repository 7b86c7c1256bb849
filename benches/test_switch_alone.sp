On-resistance of the test switch alone
* en high and en_n low, so the switch is powered up
xdut det irep TEST TEST_EN test_n VDD 0 VDD 0 test_switch

* supply and test mode
vdd VDD 0 {vdd}
ven TEST_EN 0 {vdd}

* det and TEST 10 mV apart around the 0.3 V idle level
vdet det 0 0.305
vtest TEST 0 0.295
virep irep 0 0.3

.options method=gear reltol=1e-4
.control
set num_threads=1

* det path in test mode, through both gates
op
let ron_det_kohm = 0.01/abs(i(vdet))/1000
echo "ron_det_kohm = $&ron_det_kohm"

* irep path in normal mode, TEST forced near 0.2 V
alter ven dc=0
alter vdet dc=0.3
alter virep dc=0.205
alter vtest dc=0.195
op
let ron_irep_kohm = 0.01/abs(i(virep))/1000
echo "ron_irep_kohm = $&ron_irep_kohm"
.endc
.end
