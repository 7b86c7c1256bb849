Device overstress with a strong signal at RFIN in power-down and in each gain
.include chip.inc
.include supply.inc
xdut RFIN RFOUT TEST TEST_EN EN LG VDD 0 dualband_lna
rload RFOUT 0 50

* tester in normal mode, EN set by enable
vtest test_force 0 0.2
rtest test_force TEST 1k
vtest_en test_enable_drive 0 0
rtest_en test_enable_drive TEST_EN 1k
.param enable=0
ven enable_drive 0 {enable*vdd}
ren enable_drive EN 1k

* LG driven through 1 kohm, or left open through 1 Tohm
.param low_gain=0 lg_open=0
vlg gain_drive 0 {low_gain*vdd}
rlg gain_drive LG {1k + lg_open*1e12}

* one tone from 50 ohm, from the operating point, its envelope rising over 2 ns
* An abrupt start rings the bond wire and the supply decoupling by 30 mV, which a
* transmitter's burst, ramped over microseconds, does not.
.param tone_freq=2.45e9 tone=632.5m
btone source 0 v = {tone}*sin(2*pi*tone_freq*time)*(time < 2n ? 0.5 - 0.5*cos(pi*time/2n) : 1)
rsource source RFIN 50

* 1 adds the two high-gain runs at 0 dBm, printed without a row by make strong, outside CI
.param hg_0dbm=0
.csparam hg_0dbm={hg_0dbm}

* a ground node that the control section can read
vground ground 0 0


* Start from gmin stepping. A node of the gate switch's rppd chain reads as singular in the
* extraction's first Newton attempt, and the transient from that operating point stopped at
* its first step in low gain at slow_hot.
.options noopiter
.control
set num_threads=1

* Devices on the signal nets, with their terminals as flat nets of the extraction (drain,
* gate, source, bulk) and the pairs that count (gate-source, gate-drain, drain-source,
* gate-bulk). A pair between two supply-driven nets is left to the supply's own range, and
* gate to bulk counts where the gate is on a signal net.
set names = ( bypass_in bypass_out m1 m2 gate_switch replica replica_hold follower drain_switch_test drain_switch_en det_hold_test det_hold_en bias_hold_test bias_hold_en det_pass_n det_pass_p irep_pass_n irep_pass_p pin_pass_n pin_pass_p )
set drains = ( xdut.xtop.xbypass_inner_in xdut.xtop.xbypass_middle xdut.xtop.xcore_mid xdut.out xdut.gate xdut.xtop.ibias_core xdut.xtop.ibias_core xdut.xtop.xdetector_drain xdut.xtop.xdetector_drain_a xdut.xtop.xdetector_drain xdut.xtop.det xdut.xtop.det xdut.xtop.ibias_det xdut.xtop.ibias_det xdut.xtop.det xdut.xtop.det xdut.xtop.irep xdut.xtop.irep xdut.xtop.xswitch_pass xdut.xtop.xswitch_pass )
set gates = ( xdut.xtop.xbypass_gate_in xdut.xtop.xbypass_gate_out xdut.gate xdut.xtop.xcore_cas xdut.xtop.xcore_switch_gate xdut.xtop.ibias_core xdut.xtop.xcore_switch_gate xdut.xtop.xdetector_gate xdut.xtop.test_n xdut.xtop.en_n xdut.xtop.test_n xdut.xtop.en_n xdut.xtop.test_n xdut.xtop.en_n TEST_EN xdut.xtop.test_n xdut.xtop.test_n TEST_EN EN xdut.xtop.en_n )
set sources = ( xdut.xtop.xbypass_middle xdut.xtop.xbypass_inner_out xdut.src xdut.xtop.xcore_mid ground ground ground xdut.xtop.det VDD xdut.xtop.xdetector_drain_a ground ground ground ground xdut.xtop.xswitch_pass xdut.xtop.xswitch_pass xdut.xtop.xswitch_pass xdut.xtop.xswitch_pass TEST TEST )
set bulks = ( ground ground ground ground ground ground ground ground VDD VDD ground ground ground ground ground VDD ground VDD ground VDD )
set count_gs = ( 1 1 1 1 1 1 1 1 0 1 0 0 0 0 1 1 1 1 1 1 )
set count_gd = ( 1 1 1 1 1 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 )
set count_ds = ( 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 )
set count_gb = ( 0 0 1 0 0 1 0 1 0 0 0 0 0 0 0 0 0 0 0 0 )

* Junctions on pins: n+ nets to VSS, then p+ nets to VDD
set n_junctions = ( xdut.gate xdut.src xdut.out TEST EN TEST_EN LG )
set p_junctions = ( TEST )

* runs: power-down at 0 dBm with LG open and then high, high gain at -10 dBm, low gain at
* 0 dBm, then with hg_0dbm high gain at 0 dBm, each in both bands
set modes = ( pd pd pd pd hg hg lg lg hg0 hg0 )
set kinds = ( 1 1 1 1 2 2 3 3 4 4 )
set enables = ( 0 0 0 0 1 1 1 1 1 1 )
set gains = ( 0 0 1 1 0 0 1 1 0 0 )
set opens = ( 1 1 0 0 0 0 0 0 0 0 )
set amplitudes = ( 632.5m 632.5m 632.5m 632.5m 200m 200m 632.5m 632.5m 632.5m 632.5m )
set frequencies = ( 2.45e9 5.25e9 2.45e9 5.25e9 2.45e9 5.25e9 2.45e9 5.25e9 2.45e9 5.25e9 )

* 8 ns holds 20 periods of the lower band after the 2 ns onset, and the peaks of a 12 ns run
* at a 5 ps step were within 1 mV in power-down at fast_cold. With LG high in power-down the
* lower band runs 40 ns, over five time constants of the bypass's gate and middle nodes.
set stops = ( 8n 8n 40n 8n 8n 8n 8n 8n 8n 8n )
set pd_v = 0
set hg_v = 0
set lg_v = 0
set hg0_v = 0
set rfout_pd_v = 0
set junction_v = 0
set forward_v = 0

set runs = 8
if hg_0dbm > 0
  set runs = 10
end
set run = 1
repeat $runs
  alterparam enable = $enables[$run]
  alterparam low_gain = $gains[$run]
  alterparam lg_open = $opens[$run]
  alterparam tone = $amplitudes[$run]
  alterparam tone_freq = $frequencies[$run]
  reset
  * keep only the nets the peaks are taken from; reset drops the save list, so it is given
  * after each reset
  save $drains $gates $sources $bulks $n_junctions $p_junctions RFOUT
  tran 10p $stops[$run] 0 10p

  * A first step can fail to converge at one step length and not at another, so a run that
  * stops short is repeated once with a 9 ps step, and one that stops short again gives no
  * figures.
  let reached = time[length(time) - 1]
  if reached lt 0.999*$stops[$run]
    echo "overstress: run $run stopped at $&reached s, repeated with a 9 ps step"
    tran 9p $stops[$run] 0 9p
    let reached = time[length(time) - 1]
  end
  if reached lt 0.999*$stops[$run]
    echo "overstress: run $run stopped at $&reached s again"
    quit 1
  end

  * peak across each terminal pair of each device
  set mode = $modes[$run]
  set worst = 0
  set worst_name = none
  set device = 1
  repeat $#names
    let d = v($drains[$device])
    let g = v($gates[$device])
    let s = v($sources[$device])
    let b = v($bulks[$device])
    let gs = vecmax(abs(g - s))*$count_gs[$device]
    let gd = vecmax(abs(g - d))*$count_gd[$device]
    let ds = vecmax(abs(d - s))*$count_ds[$device]
    let gb = vecmax(abs(g - b))*$count_gb[$device]
    let peak = gs
    if gd gt peak
      let peak = gd
    end
    if ds gt peak
      let peak = ds
    end
    if gb gt peak
      let peak = gb
    end

    * round to the millivolt, the accuracy a reltol of 1e-4 gives at 1.3 V
    let peak = floor(peak*1000 + 0.5)/1000
    if peak gt $worst
      set worst = "$&peak"
      set worst_name = $names[$device]
    end
    let device = $device + 1
    set device = "$&device"
  end
  echo "overstress: $mode at $frequencies[$run] Hz, LG $gains[$run] open $opens[$run], worst $worst V on $worst_name"
  set kind = $kinds[$run]
  if $kind eq 1
    if $worst gt $pd_v
      set pd_v = $worst
    end

    * RFOUT in power-down, where any rectified burst would show
    let rfout_peak = vecmax(abs(v(RFOUT)))
    if rfout_peak gt $rfout_pd_v
      set rfout_pd_v = "$&rfout_peak"
    end
  end
  if $kind eq 2
    if $worst gt $hg_v
      set hg_v = $worst
    end
  end
  if $kind eq 3
    if $worst gt $lg_v
      set lg_v = $worst
    end
  end
  if $kind eq 4
    if $worst gt $hg0_v
      set hg0_v = $worst
    end
  end

  * reverse and forward peaks of the junctions on pins
  set index = 1
  repeat $#n_junctions
    let reverse = vecmax(v($n_junctions[$index]))
    let forward = -vecmin(v($n_junctions[$index]))
    if reverse gt $junction_v
      set junction_v = "$&reverse"
    end
    if forward gt $forward_v
      set forward_v = "$&forward"
    end
    let index = $index + 1
    set index = "$&index"
  end
  set index = 1
  repeat $#p_junctions
    let reverse = vecmax(v(VDD) - v($p_junctions[$index]))
    let forward = vecmax(v($p_junctions[$index]) - v(VDD))
    if reverse gt $junction_v
      set junction_v = "$&reverse"
    end
    if forward gt $forward_v
      set forward_v = "$&forward"
    end
    let index = $index + 1
    set index = "$&index"
  end

  let run = $run + 1
  set run = "$&run"
end

echo "pd_v = $pd_v"
echo "hg_v = $hg_v"
echo "lg_v = $lg_v"
echo "rfout_pd_v = $rfout_pd_v"
if $runs eq 10
  echo "hg_0dbm_v = $hg0_v"
end
echo "junction_v = $junction_v"
echo "junction_forward_v = $forward_v"
.endc
.end
