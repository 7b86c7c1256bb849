Test-mode detector response to the sort tones
.include chip.inc
.include supply.inc
.include test_mode.inc
xdut RFIN RFOUT TEST TEST_EN EN LG VDD 0 dualband_lna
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

* Each tone starts from the operating point. By 60 ns TEST settles with one time constant of
* the follower and switch into the 10 pF meter, so the level is read in three windows of ten
* periods ending 60, 70 and 80 ns after the tone starts and extrapolated as a geometric series.
set stop = 90n

* idle level, then the rise at 3.3 GHz
tran 5p $stop 0 5p
meas tran idle_v avg v(TEST) from=2n to=10n
echo "idle_v = $&idle_v"
set idle_v = "$&idle_v"
let periods = 10/3.3e9
let from = 70n - periods
meas tran first_v avg v(TEST) from=$&from to=70n
let from = 80n - periods
meas tran second_v avg v(TEST) from=$&from to=80n
let from = $stop - periods
meas tran third_v avg v(TEST) from=$&from to=$stop
let step_early = second_v - first_v
let step_late = third_v - second_v
let ratio = 0
if abs(step_early) gt 1u
  let ratio = step_late/step_early
end
let final_v = third_v
if (ratio gt 0) & (ratio lt 0.9)
  let final_v = third_v + step_late*ratio/(1 - ratio)
end
let rise_3g3_mv = (final_v - $idle_v)*1e3
echo "settling_ratio_3g3 = $&ratio"
echo "rise_3g3_mv = $&rise_3g3_mv"
set rise_3g3_mv = "$&rise_3g3_mv"

* the same from rest at 3.9 GHz, with no idle window
alterparam idle = 0
alterparam tone_freq=3.9e9
reset
* reset drops the save list, so it is given again after each reset
save v(TEST)
set stop = 80n
tran 5p $stop 0 5p
let periods = 10/3.9e9
let from = 60n - periods
meas tran first_v avg v(TEST) from=$&from to=60n
let from = 70n - periods
meas tran second_v avg v(TEST) from=$&from to=70n
let from = $stop - periods
meas tran third_v avg v(TEST) from=$&from to=$stop
let step_early = second_v - first_v
let step_late = third_v - second_v
let ratio = 0
if abs(step_early) gt 1u
  let ratio = step_late/step_early
end
let final_v = third_v
if (ratio gt 0) & (ratio lt 0.9)
  let final_v = third_v + step_late*ratio/(1 - ratio)
end
let rise_3g9_mv = (final_v - $idle_v)*1e3
echo "settling_ratio_3g9 = $&ratio"
echo "rise_3g9_mv = $&rise_3g9_mv"

* ratio of the two sides of the notch
let sort_ratio_db = 10*log10($rise_3g3_mv/rise_3g9_mv)
echo "sort_ratio_db = $&sort_ratio_db"
.endc
.end
