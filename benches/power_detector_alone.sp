Power detector alone
xdut out det TEST_EN test_n en_n ibias_det VDD 0 power_detector

* supply, test mode and the bias that bias_gen feeds it
vdd VDD 0 {vdd}
ven TEST_EN 0 {vdd}
vtest_n test_n 0 0
ven_n en_n 0 0
ibias VDD ibias_det 100u
rmeter det 0 1meg

* 80 mV at 2.45 GHz on out from an ideal source, after 5 ns at rest
.param tone=80m start=5n
bdrive drive 0 v = {vdd - 0.2} + ((time > {start}) ? {tone}*sin(2*pi*2.45e9*(time - {start})) : 0)
vout out drive dc 0 ac 1

.options method=gear reltol=1e-4
.control
set num_threads=1

* share of out's swing at the follower gate
ac lin 29 2.45e9 5.25e9
let share = mag(v(xdut.gate))/mag(v(out))
let gate_share_2g45 = share[0]
let gate_share_5g25 = share[28]
echo "gate_share_2g45 = $&gate_share_2g45"
echo "gate_share_5g25 = $&gate_share_5g25"
let source_share = mag(v(det))/mag(v(out))
print source_share[0] source_share[28]

* rise of det over 49 periods after 20 ns of tone
tran 10p 45n 0 20p
meas tran idle_v avg v(det) from=0 to=5n
meas tran level_v avg v(det) from=25n to=45n
let rise_mv = (level_v - idle_v)*1e3
echo "idle_v = $&idle_v"
echo "rise_mv = $&rise_mv"

* hold-downs in normal mode, test_n raised to the supply
let supply = v(VDD)[0]
alter vtest_n dc = supply
op
let normal_det_v = v(det)
let normal_ibias_v = v(ibias_det)
echo "normal_det_v = $&normal_det_v"
echo "normal_ibias_v = $&normal_ibias_v"
.endc
.end
