A -30 dBm tone through the edges of EN or LG
.include chip.inc
.include supply.inc
xdut RFIN RFOUT TEST TEST_EN EN LG VDD 0 dualband_lna
rload RFOUT 0 50

* tester in normal mode, EN and LG through 1 kohm with 1 ns edges
* With gain_edges=0, EN falls at fall and rises at rise, into power-down and back. With
* gain_edges=1, EN stays high and LG rises at fall and falls at rise, into low gain and back.
vtest test_force 0 0.2
rtest test_force TEST 1k
vtest_en test_enable_drive 0 0
rtest_en test_enable_drive TEST_EN 1k
.param fall=0.1u rise=0.6u gain_edges=0
ven enable_drive 0 pwl(0 {vdd} {fall} {vdd} {fall + 1n} {gain_edges*vdd} {rise} {gain_edges*vdd} {rise + 1n} {vdd})
ren enable_drive EN 1k
vlg gain_drive 0 pwl(0 0 {fall} 0 {fall + 1n} {gain_edges*vdd} {rise} {gain_edges*vdd} {rise + 1n} 0)
rlg gain_drive LG 1k
.csparam gain_edges={gain_edges}

* -30 dBm from 50 ohm throughout
.param tone_freq=2.45e9
vtone source 0 dc 0 sin(0 20m {tone_freq})
rsource source RFIN 50

.control
set num_threads=1

* 20 points a period of each band, 1.6 us in all
set frequencies = ( 2.45e9 5.25e9 )
set names = ( low high )
set band = 1
repeat 2
  alterparam tone_freq = $frequencies[$band]
  reset
  * reset drops the save list, so it is given again after each reset
  save v(RFOUT) v(source)
  let step = 0.05/$frequencies[$band]
  set step = "$&step"
  tran $step 1.6u 0 $step
  linearize v(RFOUT) v(source)

  * transducer gain in 8 ns windows every 4 ns
  let count = floor(1.6u/4n) - 1
  let gain = vector(count)
  let centre = vector(count)
  let points = length(time)
  let dt = time[1] - time[0]
  let k = 0
  while k lt count
    let first = floor(k*4n/dt)
    let last = floor((k*4n + 8n)/dt) - 1
    if last ge points
      let last = points - 1
    end
    let t = time[first,last]
    let w = 2*pi*$frequencies[$band]*t
    let vout = v(RFOUT)[first,last]
    let vsrc = v(source)[first,last]
    let out_amp = sqrt(mean(vout*cos(w))^2 + mean(vout*sin(w))^2)
    let src_amp = sqrt(mean(vsrc*cos(w))^2 + mean(vsrc*sin(w))^2)
    let gain[k] = 20*log10(2*out_amp/src_amp)
    let centre[k] = k*4n + 4n
    let k = k + 1
  end

  * settled levels: power-down or low gain just before the rise, high gain at the end
  let down = (centre gt 0.5u)*(centre lt 0.59u)
  let middle_gain = mean(down*gain)/mean(down)
  let hg_gain = gain[count - 1]
  let up = (centre gt 0.02u)*(centre lt 0.09u)
  let start_gain = mean(up*gain)/mean(up)

  * Into power-down, the last window less than 20 dB under the gain before it, because the
  * power-down gain lies near the simulator's floor. Into low gain, the last window outside
  * 1 dB of the low gain. After the rise, the last window outside 1 dB of the final gain.
  * Each is counted from its edge. The windows of the first edge end by the second edge (the
  * last is centred 4 ns before it), so that none of them holds the second edge's change.
  let first_edge = (centre gt 0.1u)*(centre lt 0.598u)
  let off = (gain gt start_gain - 20)*first_edge
  if gain_edges > 0
    let off = (abs(gain - middle_gain) gt 1)*first_edge
  end
  let fall_us = (vecmax(centre*off) + 4n - 0.1u)/1u
  let on = (abs(gain - hg_gain) gt 1)*(centre gt 0.6u)
  let rise_us = (vecmax(centre*on) + 4n - 0.6u)/1u
  if fall_us lt 0
    let fall_us = 0
  end
  if rise_us lt 0
    let rise_us = 0
  end
  if abs(start_gain - hg_gain) gt 1
    echo "edge_tones: gain before the fall and after the rise differ by more than 1 dB"
  else
    echo "hg_gain_$names[$band]_db = $&hg_gain"
    if gain_edges > 0
      echo "lg_gain_$names[$band]_db = $&middle_gain"
    else
      echo "pd_gain_$names[$band]_db = $&middle_gain"
    end
    echo "fall_$names[$band]_us = $&fall_us"
    echo "rise_$names[$band]_us = $&rise_us"
  end
  let band = $band + 1
  set band = "$&band"
end
.endc
.end
