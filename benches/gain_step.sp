Gain step read through the test-mode detector
.include chip.inc
.include supply.inc
.include test_mode.inc
xdut RFIN RFOUT TEST TEST_EN EN LG VDD 0 dualband_lna
rload RFOUT 0 50

* one tone from 50 ohm after an idle window, one tone a run
.param tone_freq=2.45e9 tone=10m idle=10n
btone source 0 v = (time > {idle}) ? {tone}*sin(2*pi*tone_freq*(time - {idle})) : 0
rsource source RFIN 50

* the detector bench's integration and step
.options method=trap

* Start from gmin stepping. A node of the gate switch's rppd chain reads as singular in the
* extraction's first Newton attempt, and the transient from that operating point stopped at
* its first step in low gain.
.options noopiter

.control
set num_threads=1

* Each gain is read at its own level, 16 dB apart, so both rises stay in the detector's
* square-law range of a few mV: high gain at -31 dBm and low gain at -15 dBm.
set gains = ( 0 1 )
set names = ( hg lg )
set powers = ( -31 -15 )
set centres = ( 2.45e9 5.25e9 )
set bands = ( _2g45 _5g25 )
set cycles = ( 10 21 )
set stop = 120n
set band = 1
repeat 2
  set rises = ( 0 )
  set index = 1
  repeat 2
    alterparam low_gain = $gains[$index]
    alterparam tone_freq = $centres[$band]
    let amplitude = sqrt(8*50*1e-3*10^($powers[$index]/10))
    alterparam tone = $&amplitude
    reset
    * reset drops the save list, so it is given again after each reset
    save v(TEST)

    * idle level, then the rise over the last whole periods
    tran 10p $stop 0 10p
    let reached = time[length(time) - 1]
    if reached lt 0.999*$stop
      echo "gain_step: the transient stopped at $&reached s"
      quit 1
    end
    meas tran idle_v avg v(TEST) from=2n to=10n
    let from = $stop - $cycles[$band]/$centres[$band]
    meas tran level_v avg v(TEST) from=$&from to=$stop
    let rise_mv = (level_v - idle_v)*1e3
    echo "rise$bands[$band]_$names[$index]_mv = $&rise_mv"
    set rises = ( $rises $&rise_mv )
    let index = $index + 1
    set index = "$&index"
  end

  * the gain step: the rise ratio in dB, since the rise goes as the power at out, plus the
  * 16 dB between the two levels
  if $rises[3] gt 0
    let step_db = 10*log10($rises[2]/$rises[3]) + 16
    echo "step$bands[$band]_db = $&step_db"
  else
    echo "gain_step: no rise in low gain at $centres[$band] Hz"
  end
  let band = $band + 1
  set band = "$&band"
end
.endc
.end
