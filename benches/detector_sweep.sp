Detector rise at TEST against input power in both bands
.include chip.inc
.include supply.inc
.include test_mode.inc
xdut RFIN RFOUT TEST TEST_EN EN LG VDD 0 dualband_lna
rload RFOUT 0 50

* one tone from 50 ohm after an idle window, its amplitude set from the power of each run
.param tone_freq=2.45e9 tone=35.57m idle=10n
btone source 0 v = (time > {idle}) ? {tone}*sin(2*pi*tone_freq*(time - {idle})) : 0
rsource source RFIN 50

* Trapezoidal integration and a 10 ps step, as in the detector bench, whose figures the
* -25 dBm runs repeat.
.options method=trap

.control
set num_threads=1
set stop = 120n
set minus = "_m"
set unit = "_mv"
echo "* band_ghz power_dbm idle_v rise_mv" > detector_rise.txt

* run each band and power from the operating point, held 110 ns as in the detector bench
foreach band 2.45 5.25
  set tag = "5g25"
  if $band < 3
    set tag = "2g45"
  end
  foreach loss 40 32 25 18 10
    let amplitude = sqrt(8*50*1e-3*10^(-$loss/10))
    let frequency_hz = $band*1e9
    alterparam tone=$&amplitude
    alterparam tone_freq=$&frequency_hz
    reset
    * reset drops the save list, so it is given again after each reset
    save v(TEST)
    tran 10p $stop 0 10p

    * rise over whole periods in the last 4 ns
    meas tran idle_v avg v(TEST) from=2n to=10n
    let periods = floor(4n*frequency_hz + 0.5)
    let from = $stop - periods/frequency_hz
    meas tran level_v avg v(TEST) from=$&from to=$stop
    let rise_mv = (level_v - idle_v)*1e3
    echo "rise_$tag$minus$loss$unit = $&rise_mv"
    echo "$band -$loss $&idle_v $&rise_mv" >> detector_rise.txt
  end
end
.endc
.end
