Test-mode entry and exit as the wafer-sort tester drives them
.include chip.inc
.include supply.inc
xdut RFIN RFOUT TEST TEST_EN EN LG VDD 0 dualband_lna
rsource RFIN 0 50
rload RFOUT 0 50

* Tester sequence, one step a microsecond after the last and three microseconds to settle.
* A longer step changes nothing, because TEST reaches its end level well inside one.
* (a) TEST_EN up at 0.5 us with the force held, force released at 1.5 us
* exit with TEST open: TEST_EN down at 4.5 us, force back at 5.5 us
* (b) force released at 8.5 us, TEST_EN up at 9.5 us
* exit with the force held: force back at 12.5 us, TEST_EN down at 13.5 us

* drive TEST_EN through 1 kohm with 1 ns edges, and EN high throughout
vtest_en test_enable_drive 0 pwl(0 0 0.5u 0 0.501u {vdd} 4.5u {vdd} 4.501u 0
+ 9.5u 0 9.501u {vdd} 13.5u {vdd} 13.501u 0)
rtest_en test_enable_drive TEST_EN 1k
ven enable_drive 0 {vdd}
ren enable_drive EN 1k
.param low_gain=0
vlg gain_drive 0 {low_gain*vdd}
rlg gain_drive LG 1k

* force 0.2 V through 1 kohm, switched by force_on in 1 ns
vtest test_force 0 0.2
vswitch force_on 0 pwl(0 1 1.5u 1 1.501u 0 5.5u 0 5.501u 1 8.5u 1 8.501u 0 12.5u 0 12.501u 1)
bforce TEST test_force i = v(force_on)*(v(TEST) - v(test_force))/1k

* keep the meter on the pin throughout
* The 10 pF is the pin and cable, so it also loads TEST while the force is on.
rmeter TEST 0 1meg
cmeter TEST 0 10p

.control
set num_threads=1
save v(TEST) v(force_on)

* run the whole sequence from the normal-mode operating point
tran 0.5n 16.5u 0 2n
let irep = v(force_on)*(v(TEST) - 0.2)/1k

* check that the bias runs before entry
meas tran irep_start avg irep from=0.3u to=0.5u
let irep_start_ua = irep_start*1e6
echo "irep_start_ua = $&irep_start_ua"

* current the force carries while TEST_EN is high and the force still on
meas tran forced_det avg irep from=1.3u to=1.5u
let forced_det_ua = forced_det*1e6
echo "forced_det_ua = $&forced_det_ua"

* (a) settling from the release of the force in test mode
meas tran idle_v avg v(TEST) from=4.3u to=4.5u
meas tran idle_early avg v(TEST) from=4.1u to=4.3u
let idle_drift_mv = (idle_v - idle_early)*1e3
let late = (abs(v(TEST) - idle_v) gt 0.5m)*(time gt 1.5u)*(time lt 4.5u)
let entry_settle_forced_ns = (vecmax(time*late) - 1.5u)*1e9
if entry_settle_forced_ns lt 0
  let entry_settle_forced_ns = 0
end
echo "idle_drift_mv = $&idle_drift_mv"
echo "entry_settle_forced_ns = $&entry_settle_forced_ns"

* exit with TEST open: its level, then irep from the return of the force
meas tran exit_peak_v max v(TEST) from=4.5u to=5.5u
meas tran irep_end avg irep from=8.3u to=8.5u
let irep_end_ua = irep_end*1e6
let off = (abs(irep - irep_end) gt 0.01*irep_end)*(time gt 5.5u)*(time lt 8.5u)
let exit_settle_released_ns = (vecmax(time*off) - 5.5u)*1e9
if exit_settle_released_ns lt 0
  let exit_settle_released_ns = 0
end
echo "irep_end_ua = $&irep_end_ua"
echo "exit_settle_released_ns = $&exit_settle_released_ns"

* (b) TEST before TEST_EN rises, then settling from the rise
meas tran released_v avg v(TEST) from=9.45u to=9.5u
meas tran idle_released_v avg v(TEST) from=12.3u to=12.5u
let late = (abs(v(TEST) - idle_released_v) gt 0.5m)*(time gt 9.5u)*(time lt 12.5u)
let entry_settle_released_ns = (vecmax(time*late) - 9.5u)*1e9
if entry_settle_released_ns lt 0
  let entry_settle_released_ns = 0
end
echo "entry_settle_released_ns = $&entry_settle_released_ns"

* exit with the force held: TEST, then irep from the fall of TEST_EN
meas tran exit_held_max_v max v(TEST) from=12.5u to=16.5u
meas tran irep_held avg irep from=16.3u to=16.5u
let off = (abs(irep - irep_held) gt 0.01*irep_held)*(time gt 13.5u)*(time lt 16.5u)
let exit_settle_forced_ns = (vecmax(time*off) - 13.5u)*1e9
if exit_settle_forced_ns lt 0
  let exit_settle_forced_ns = 0
end
echo "exit_settle_forced_ns = $&exit_settle_forced_ns"
.endc
.end
