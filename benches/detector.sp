Test-mode detector response to the in-band tones
.include chip.inc
.include supply.inc
.include test_mode.inc
xdut RFIN RFOUT TEST TEST_EN EN LG VDD 0 dualband_lna
rload RFOUT 0 50

* -25 dBm from 50 ohm after an idle window, one tone a run
.param tone_freq=2.45e9 tone=35.57m idle=10n
btone source 0 v = (time > {idle}) ? {tone}*sin(2*pi*tone_freq*(time - {idle})) : 0
rsource source RFIN 50

* Trapezoidal integration, because gear damps the notch branch and moved the sort-tone rises by
* 10 to 20% between 20 and 2.5 ps steps.
.options method=trap
* The in-band rises move under 0.5% between 10 and 5 ps steps on the extracted leaves, so
* this bench takes 10 ps, which holds it under 200 s of CPU a corner.

.control
set num_threads=1
save v(TEST)

* Each tone starts from the operating point and is held 110 ns, about six time constants of
* the follower and switch into the 10 pF meter, which leaves it within 0.2 mV of its final level.
set stop = 120n

* idle level, then the rise at 2.45 GHz over its last ten periods
tran 10p $stop 0 10p
meas tran idle_v avg v(TEST) from=2n to=10n
let from = $stop - 10/2.45e9
meas tran level_v avg v(TEST) from=$&from to=$stop
let rise_2g45_mv = (level_v - idle_v)*1e3
echo "idle_v = $&idle_v"
echo "rise_2g45_mv = $&rise_2g45_mv"
set idle_v = "$&idle_v"

* the same from rest at 5.25 GHz
alterparam tone_freq=5.25e9
reset
* reset drops the save list, so it is given again after each reset
save v(TEST)
tran 10p $stop 0 10p
let from = $stop - 21/5.25e9
meas tran level_v avg v(TEST) from=$&from to=$stop
let rise_5g25_mv = (level_v - $idle_v)*1e3
echo "rise_5g25_mv = $&rise_5g25_mv"
.endc
.end
