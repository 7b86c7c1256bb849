Power-down entry, leakage and wake-up of the dual-band LNA
.include chip.inc
.include supply.inc
xdut RFIN RFOUT TEST TEST_EN EN LG VDD 0 dualband_lna
vport1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
vport2 RFOUT 0 dc 0 ac 0 portnum 2 z0 50

* tester in normal mode, EN through 1 kohm with 1 ns edges, down at fall and up at rise
vtest test_force 0 0.2
rtest test_force TEST 1k
.param test_mode=0 fall=0.1u rise=4.1u
vtest_en test_enable_drive 0 {test_mode*vdd}
rtest_en test_enable_drive TEST_EN 1k
ven enable_drive 0 pwl(0 {vdd} {fall} {vdd} {fall + 1n} 0 {rise} 0 {rise + 1n} {vdd})
ren enable_drive EN 1k
.param low_gain=0
vlg gain_drive 0 {low_gain*vdd}
rlg gain_drive LG 1k

* DC offsets of M1's gate and out for the small-signal tolerance, idle in the transient
igate 0 xdut.gate dc 0
iout 0 xdut.out dc 0

.control
set num_threads=1

* take the high-gain operating point
* The follower's current is read as the supply current less M1's, so it also carries the
* bias generator's 0.6 mA.
op
let iop = abs(l.xdut.xind.xls.lcoil#branch)
let rest_op = -i(vsup) - iop
let dead = iop lt 1e-3
set iop = "$&iop"
set rest_op = "$&rest_op"
set dead = "$&dead"
let gate_op = v(xdut.gate)
let out_op = v(xdut.out)
set gate_op = "$&gate_op"
set out_op = "$&out_op"
sp lin 3 2.45e9 5.25e9
let s21 = db(S_2_1)
let s21_low = s21[0]
let s21_high = s21[2]
set s21_low = "$&s21_low"
set s21_high = "$&s21_high"

* map a DC offset of M1's gate to S21, both ways, steepest band
set gate_slope = 0
foreach offset 0.5u -0.5u
  alter igate dc=$offset
  op
  let shift = v(xdut.gate) - $gate_op
  set shift = "$&shift"
  sp lin 3 2.45e9 5.25e9
  let s21 = db(S_2_1)
  let change = abs(s21[0] - $s21_low)
  if abs(s21[2] - $s21_high) gt change
    let change = abs(s21[2] - $s21_high)
  end
  let slope = change/abs($shift)
  if slope gt $gate_slope
    set gate_slope = "$&slope"
  end
end
alter igate dc=0

* the same for out
set out_slope = 0
foreach offset 0.5m -0.5m
  alter iout dc=$offset
  op
  let shift = v(xdut.out) - $out_op
  set shift = "$&shift"
  sp lin 3 2.45e9 5.25e9
  let s21 = db(S_2_1)
  let change = abs(s21[0] - $s21_low)
  if abs(s21[2] - $s21_high) gt change
    let change = abs(s21[2] - $s21_high)
  end
  let slope = change/abs($shift)
  if slope gt $out_slope
    set out_slope = "$&slope"
  end
end
alter iout dc=0

* offsets that move S21 by 1 dB
let gate_tolerance = 1/$gate_slope
let out_tolerance = 1/$out_slope
set gate_tolerance = "$&gate_tolerance"
set out_tolerance = "$&out_tolerance"
let gate_tolerance_mv = gate_tolerance*1e3
let out_tolerance_mv = out_tolerance*1e3
echo "gate_tolerance_mv = $&gate_tolerance_mv"
echo "out_tolerance_mv = $&out_tolerance_mv"

* power down, stay down, wake up
tran 1n 6.6u 0 2n
let isup = -i(vsup)
let im1 = abs(l.xdut.xind.xls.lcoil#branch)
let last = length(time) - 1
let fall = 0.1u
let rise = 4.1u

* entry: last time the supply current is above 10 uA after EN falls
let above = (isup gt 10u)*(time gt fall)*(time lt rise)
let pd_entry_us = (vecmax(time*above) - fall)/1u
if pd_entry_us lt 0
  let pd_entry_us = 0
end
meas tran pd_current avg isup from=3.6u to=4.1u
meas tran pd_test avg i(vtest) from=3.6u to=4.1u
if pd_current gt 10u
  let pd_entry_us = 100
end
echo "pd_entry_us = $&pd_entry_us"

* the loop's hold: gate_p's distance below VDD and gate_n's above VSS, the worse of the two
meas tran hold_p avg v(xdut.xtop.xbias_gate_p) from=3.6u to=4.1u
meas tran hold_vdd avg v(VDD) from=3.6u to=4.1u
meas tran hold_n avg v(xdut.xtop.xbias_gate_n) from=3.6u to=4.1u
let pd_hold_mv = 1000*(hold_vdd - hold_p)
if 1000*hold_n gt pd_hold_mv
  let pd_hold_mv = 1000*hold_n
end
echo "pd_hold_mv = $&pd_hold_mv"
set pd_current = "$&pd_current"
set pd_test = "$&pd_test"

* wake-up: last time any of the four is outside its band after EN rises
let outside = abs(im1 - $iop) gt 0.1*$iop
let outside = outside + (abs(isup - im1 - $rest_op) gt 0.1*$rest_op)
let outside = outside + (abs(v(xdut.gate) - $gate_op) gt $gate_tolerance)
let outside = outside + (abs(v(xdut.out) - $out_op) gt $out_tolerance)
let late = (outside gt 0)*(time gt rise)
let wake_up_us = (vecmax(time*late) - rise)/1u
if late[last] + $dead gt 0
  let wake_up_us = 100
end
echo "wake_up_us = $&wake_up_us"

* the same power-down with TEST_EN held high, where TEST must stay open
alterparam test_mode=1
reset
tran 2n 4.1u 0 2n
let isup = -i(vsup)
meas tran test_mode_current avg isup from=3.6u to=4.1u
meas tran test_mode_test avg i(vtest) from=3.6u to=4.1u
let pd_current_test_mode_ua = test_mode_current*1e6
let pd_test_test_mode_ua = test_mode_test*1e6
echo "pd_current_test_mode_ua = $&pd_current_test_mode_ua"
echo "pd_test_test_mode_ua = $&pd_test_test_mode_ua"

* the worse of the two states
let pd_current_ua = $pd_current*1e6
if pd_current_test_mode_ua gt pd_current_ua
  let pd_current_ua = pd_current_test_mode_ua
end
let pd_test_ua = $pd_test*1e6
if abs(pd_test_test_mode_ua) gt abs(pd_test_ua)
  let pd_test_ua = pd_test_test_mode_ua
end
echo "pd_current_ua = $&pd_current_ua"
echo "pd_test_ua = $&pd_test_ua"
.endc
.end
