Test-mode detector response to the sort tones
.include chip.inc
.include supply.inc
.include test_mode.inc
xdut RFIN RFOUT TEST TEST_EN EN VDD 0 dualband_lna
rload RFOUT 0 50

* -10 dBm from 50 ohm after an idle window, one tone a run
.param tone_freq=3.3e9 tone=200m idle=10n
btone source 0 v = (time > {idle}) ? {tone}*sin(2*pi*tone_freq*(time - {idle})) : 0
rsource source RFIN 50

* Trapezoidal integration, because gear damps the notch branch and moved the sort-tone rises by
* 10 to 20% between 20 and 2.5 ps steps.
.options method=trap

.control
set num_threads=1
save v(TEST)

* Each tone starts from the operating point and is held 110 ns, about six time constants of
* the follower and switch into the 10 pF meter, which leaves it within 0.2 mV of its final level.
set stop = 120n

* idle level, then the rise at 3.3 GHz over its last ten periods
tran 5p $stop 0 5p
meas tran idle_v avg v(TEST) from=2n to=10n
let from = $stop - 10/3.3e9
meas tran level_v avg v(TEST) from=$&from to=$stop
let rise_3g3_mv = (level_v - idle_v)*1e3
echo "idle_v = $&idle_v"
echo "rise_3g3_mv = $&rise_3g3_mv"
set idle_v = "$&idle_v"
set rise_3g3_mv = "$&rise_3g3_mv"

* the same from rest at 3.9 GHz
alterparam tone_freq=3.9e9
reset
tran 5p $stop 0 5p
let from = $stop - 10/3.9e9
meas tran level_v avg v(TEST) from=$&from to=$stop
let rise_3g9_mv = (level_v - $idle_v)*1e3
echo "rise_3g9_mv = $&rise_3g9_mv"

* ratio of the two sides of the notch
let sort_ratio_db = 10*log10($rise_3g3_mv/rise_3g9_mv)
echo "sort_ratio_db = $&sort_ratio_db"
.endc
.end
