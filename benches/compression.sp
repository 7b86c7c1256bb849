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

* 1 adds the low-gain two-tone intercept and the high-gain compression, for make compression,
* outside CI; in CI the bench reads the low-gain compression alone, and the intercept rows take
* the model's figure
.param full_runs=0
.csparam full_runs={full_runs}


* Start from gmin stepping. A node of the gate switch's rppd chain reads as singular in the
* extraction's first Newton attempt, and the transient from that operating point stopped at
* its first step in low gain at slow_hot.
.options noopiter
.control
set num_threads=1

* available power of each tone in dBm: the small-signal reference, the compression levels,
* then, with full_runs, the two tones, 10 dB under the limit of the low-gain compression
set low_levels = ( -20 -3 3 7 11 )
if full_runs > 0
  set low_levels = ( -20 -3 3 7 11 -15 )
end
set high_levels = ( -40 -20 -15 -10 -5 )
set centres = ( 2.45e9 5.25e9 )
set bands = ( _2g45 _5g25 )
set gains = ( 1 )
if full_runs > 0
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
    set first = 1
    set found = 0
    set previous_level = 0
    set previous_drop = 0
    set run = 1
    foreach level $levels

      * with full_runs the last low-gain level is the two-tone run, in 40 points a period,
      * since its products sit about 50 dB under the tones; a single tone takes 25
      set two_tones = 0
      if full_runs > 0
        if $low eq 1
          if $run eq $#levels
            set two_tones = 1
          end
        end
      end

      * a one-tone level past the first beyond 1 dB is not run: the figure is interpolated
      * below it already
      set skip = 0
      if $found ne 0
        if $two_tones eq 0
          set skip = 1
        end
      end
      if $skip eq 0
        let amplitude = sqrt(8*50*1e-3*10^($level/10))
        alterparam tone = $&amplitude
        alterparam second = $two_tones
        reset
        * reset drops the save list, so it is given after each reset
        save v(RFOUT) v(source)
        let period = 1/$centres[$band]
        let step = period/25
        let stop = 4n + 12*period
        if $two_tones eq 1
          let step = period/40
          let stop = 4n + 1/70e6
        end
        set step = "$&step"
        set stop = "$&stop"

        * A first step can fail to converge at one step length and not at another, so a run
        * that stops short is repeated once with a 3% shorter step.
        tran $step $stop 0 $step
        let reached = time[length(time) - 1]
        if reached lt 0.999*$stop
          echo "compression: $gain $bands[$band] stopped at $&reached s, repeated with a shorter step"
          let step = 0.97*$step
          set step = "$&step"
          tran $step $stop 0 $step
          let reached = time[length(time) - 1]
        end
        if reached lt 0.999*$stop
          echo "compression: $gain $bands[$band] at $level dBm stopped at $&reached s, no figure"
          set found = -1
        else
          * the window holds whole cycles of every frequency read from it, its last point left
          * out so that no sample counts twice
          linearize v(RFOUT) v(source)
          let window = (time gt 4n - $step/2)*(time lt $stop - $step/2)
          if $two_tones eq 0

            * one tone: the gain from the last 12 whole periods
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
          else

            * two tones: lower product, lower tone, upper tone, upper product over one window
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
              let iip3 = $level + 10*log10(tone_out/product)
              echo "iip3$bands[$band]_dbm_lg = $&iip3"
            else
              echo "compression: no third-order product at $bands[$band]"
            end
          end
        end
      end
      let run = $run + 1
      set run = "$&run"
    end
    * a gain that has not dropped 1 dB at the last level prints that level, a lower bound
    if $found eq 0
      echo "compression: $gain $bands[$band] under 1 dB at every level up to $previous_level dBm"
      echo "p1db$bands[$band]_dbm_$gain = $previous_level"
    end
    if $found eq 1
      echo "p1db$bands[$band]_dbm_$gain = $p1db"
    end
    let band = $band + 1
    set band = "$&band"
  end
end
.endc
.end
