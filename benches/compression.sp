Compression and intercept of the dual-band LNA
.include chip.inc
.include supply.inc
.include normal_mode.inc
xdut RFIN RFOUT TEST TEST_EN EN LG VDD 0 dualband_lna
rload RFOUT 0 50

* one or two tones from 50 ohm, from the operating point, their envelope rising over 2 ns
* The two tones sit 35 MHz either side of the band centre, so both, and both third-order
* products 105 MHz out, fit whole numbers of cycles into a 14.3 ns window.
.param centre=2.45e9 tone=10m second=0
btone source 0 v = {tone}*(sin(2*pi*(centre - {second}*35e6)*time) + {second}*sin(2*pi*(centre + 35e6)*time))*(time < 2n ? 0.5 - 0.5*cos(pi*time/2n) : 1)
rsource source RFIN 50

* 1 adds the high-gain compression, printed for the datasheet by make compression, outside CI
.param high_gain_runs=0
.csparam high_gain_runs={high_gain_runs}

.control
set num_threads=1

* available power of each level in dBm, the first the small-signal reference
set low_levels = ( -20 0 5 8 11 )
set high_levels = ( -40 -20 -15 -10 -5 )
set centres = ( 2.45e9 5.25e9 )
set bands = ( _2g45 _5g25 )
set gains = ( 1 )
if high_gain_runs > 0
  set gains = ( 1 0 )
end

foreach low $gains
  alterparam low_gain = $low
  set gain = lg
  set levels = ( $low_levels )
  if $low eq 0
    set gain = hg
    set levels = ( $high_levels )
  end
  set band = 1
  repeat 2
    alterparam centre = $centres[$band]

    * one tone at each level, the gain from 20 whole periods after 4 ns at 25 points a period
    set first = 1
    set found = 0
    set previous_level = 0
    set previous_drop = 0
    foreach level $levels
      let amplitude = 2*sqrt(50*1e-3*10^($level/10))
      alterparam tone = $&amplitude
      alterparam second = 0
      reset
      * reset drops the save list, so it is given after each reset
      save v(RFOUT) v(source)
      let period = 1/$centres[$band]
      let step = period/25
      let stop = 4n + 20*period
      set step = "$&step"
      set stop = "$&stop"
      tran $step $stop 0 $step
      linearize v(RFOUT) v(source)
      let window = (time ge 4n)
      let w = 2*pi*$centres[$band]*time
      let out_amp = 2*sqrt((mean(window*v(RFOUT)*cos(w))/mean(window))^2 + (mean(window*v(RFOUT)*sin(w))/mean(window))^2)
      let src_amp = 2*sqrt((mean(window*v(source)*cos(w))/mean(window))^2 + (mean(window*v(source)*sin(w))/mean(window))^2)
      let gain_db = 20*log10(2*out_amp/src_amp)
      if $first eq 1
        set first = 0
        set reference = "$&gain_db"
        echo "compression: $gain $bands[$band] small-signal gain $reference dB at $level dBm"
      else
        let drop = $reference - gain_db
        echo "compression: $gain $bands[$band] $&drop dB at $level dBm"

        * the first level past 1 dB, interpolated in dB from the level before it
        if drop ge 1
          if $found eq 0
            set found = 1
            let p1db = $previous_level + ($level - $previous_level)*(1 - $previous_drop)/(drop - $previous_drop)
            set p1db = "$&p1db"
          end
        end
        set previous_drop = "$&drop"
      end
      set previous_level = $level
    end
    if $found eq 0
      echo "compression: $gain $bands[$band] under 1 dB at every level up to $previous_level dBm"
    else
      echo "p1db$bands[$band]_dbm_$gain = $p1db"
    end

    * two tones 10 dB under the limit of compression, in low gain only, at 40 points a period
    * because the products sit about 50 dB under the tones
    if $low eq 1
      let amplitude = 2*sqrt(50*1e-3*10^(-15/10))
      alterparam tone = $&amplitude
      alterparam second = 1
      reset
      save v(RFOUT)
      let period = 1/$centres[$band]
      let step = period/40
      set step = "$&step"
      tran $step 18.3n 0 $step
      linearize v(RFOUT)
      let window = (time ge 4n)
      * lower product, lower tone, upper tone, upper product
      set offsets = ( -105e6 -35e6 35e6 105e6 )
      let amps = vector(4)
      set index = 1
      repeat 4
        let w = 2*pi*($centres[$band] + $offsets[$index])*time
        let amps[$index - 1] = 2*sqrt((mean(window*v(RFOUT)*cos(w))/mean(window))^2 + (mean(window*v(RFOUT)*sin(w))/mean(window))^2)
        let index = $index + 1
        set index = "$&index"
      end

      * the larger product against the smaller tone
      let tone_out = vecmin(amps[1,2])
      let product = vecmax(amps[0]*(amps[0] ge amps[3]) + amps[3]*(amps[3] gt amps[0]))
      if product gt 0
        let iip3 = -15 + 10*log10(tone_out/product)
        echo "iip3$bands[$band]_dbm_lg = $&iip3"
      else
        echo "compression: no third-order product at $bands[$band]"
      end
    end
    let band = $band + 1
    set band = "$&band"
  end
end
.endc
.end
