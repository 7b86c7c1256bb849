Gain switching of the dual-band LNA through LG
.include chip.inc
.include supply.inc
xdut RFIN RFOUT TEST TEST_EN EN LG VDD 0 dualband_lna
vport1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
vport2 RFOUT 0 dc 0 ac 0 portnum 2 z0 50

* tester in normal mode, LG through 1 kohm with 1 ns edges, up at rise and down at fall
vtest test_force 0 0.2
rtest test_force TEST 1k
vtest_en test_enable_drive 0 0
rtest_en test_enable_drive TEST_EN 1k
ven enable_drive 0 {vdd}
ren enable_drive EN 1k
.param rise=0.1u fall=1.1u
vlg gain_edges 0 pwl(0 0 {rise} 0 {rise + 1n} {vdd} {fall} {vdd} {fall + 1n} 0)
* held high for the low-gain operating point only
vlg_hold gain_drive gain_edges dc 0
rlg gain_drive LG 1k

* DC offsets of the watched nodes for the small-signal tolerances, idle in the transient
igate 0 xdut.gate dc 0
iout 0 xdut.out dc 0
igate_in 0 xdut.xtop.xbypass_gate_in dc 0
igate_out 0 xdut.xtop.xbypass_gate_out dc 0
imiddle 0 xdut.xtop.xbypass_middle dc 0
.csparam supply_level={vdd}
.csparam rise={rise}
.csparam fall={fall}

.control
set num_threads=1

* operating points of both gains: M1's current, the rest of the supply current (the follower
* and the bias generator) and the watched nodes, each list led by a placeholder
set nodes = ( xdut.gate xdut.out xdut.xtop.xbypass_gate_in xdut.xtop.xbypass_gate_out xdut.xtop.xbypass_middle )
set sources = ( igate iout igate_in igate_out imiddle )
set offsets = ( 0.5u 0.5m 2u 2u 2u )
set names = ( gate out gate_in gate_out middle )
set levels = ( 0 )
set tolerances = ( 0 )
set currents = ( 0 )
set gain = 1
repeat 2
  if $gain eq 2
    alter vlg_hold dc=$&supply_level
  else
    alter vlg_hold dc=0
  end
  op
  let m1 = abs(l.xdut.xind.xls.lcoil#branch)
  let rest = -i(vsup) - m1
  set currents = ( $currents $&m1 $&rest )
  set node = 1
  repeat $#nodes
    let level = v($nodes[$node])
    set levels = ( $levels $&level )
    let node = $node + 1
    set node = "$&node"
  end
  sp lin 3 2.45e9 5.25e9
  let s21 = db(S_2_1)
  let s21_low = s21[0]
  let s21_high = s21[2]
  set s21_low = "$&s21_low"
  set s21_high = "$&s21_high"

  * offset of each node that moves S21 by 1 dB in this gain, steepest band, both ways
  set node = 1
  repeat $#nodes
    let place = ($gain - 1)*$#nodes + $node + 1
    set place = "$&place"
    set slope = 0
    foreach sign 1 -1
      let offset = $sign*$offsets[$node]
      alter $sources[$node] dc=$&offset
      op
      let shift = v($nodes[$node]) - $levels[$place]
      set shift = "$&shift"
      sp lin 3 2.45e9 5.25e9
      let s21 = db(S_2_1)
      let change = abs(s21[0] - $s21_low)
      if abs(s21[2] - $s21_high) gt change
        let change = abs(s21[2] - $s21_high)
      end
      let slope = change/abs($shift)
      if slope gt $slope
        set slope = "$&slope"
      end
    end
    alter $sources[$node] dc=0
    let tolerance = 1/$slope
    set tolerances = ( $tolerances $&tolerance )
    let tolerance_mv = tolerance*1e3
    echo "gain_switch: gain $gain, $names[$node] within $&tolerance_mv mV"
    let node = $node + 1
    set node = "$&node"
  end
  let gain = $gain + 1
  set gain = "$&gain"
end
alter vlg_hold dc=0
echo "gain_switch: M1 $currents[2] and $currents[4] A, the rest $currents[3] and $currents[5] A"

* into low gain and back
tran 2n 2.1u 0 2n
let reached = time[length(time) - 1]
if reached lt 2.099u
  echo "gain_switch: the transient stopped at $&reached s"
  quit 1
end
let isup = -i(vsup)
let im1 = abs(l.xdut.xind.xls.lcoil#branch)
let last = length(time) - 1

* into low gain: M1 off within a tenth of its high-gain current, the rest within 10%, and
* the nodes within their low-gain tolerances, until the falling edge
let outside = abs(im1 - $currents[4]) gt 0.1*$currents[2]
let outside = outside + (abs(isup - im1 - $currents[5]) gt 0.1*$currents[5])
set node = 1
repeat $#nodes
  let place = $#nodes + $node + 1
  set place = "$&place"
  let outside = outside + (abs(v($nodes[$node]) - $levels[$place]) gt $tolerances[$place])
  let node = $node + 1
  set node = "$&node"
end
let late = (outside gt 0)*(time gt rise)*(time lt fall)
let to_low_us = (vecmax(time*late) - rise)/1u
if to_low_us lt 0
  let to_low_us = 0
end
let stuck = (outside gt 0)*(time gt fall - 50n)*(time lt fall)
if vecmax(stuck) gt 0
  let to_low_us = 100
end
echo "to_low_us = $&to_low_us"

* back to high gain: both currents within 10% and the nodes within their high-gain tolerances
let outside = abs(im1 - $currents[2]) gt 0.1*$currents[2]
let outside = outside + (abs(isup - im1 - $currents[3]) gt 0.1*$currents[3])
set node = 1
repeat $#nodes
  let place = $node + 1
  set place = "$&place"
  let outside = outside + (abs(v($nodes[$node]) - $levels[$place]) gt $tolerances[$place])
  let node = $node + 1
  set node = "$&node"
end
let late = (outside gt 0)*(time gt fall)
let to_high_us = (vecmax(time*late) - fall)/1u
if to_high_us lt 0
  let to_high_us = 0
end
if late[last] gt 0
  let to_high_us = 100
end
echo "to_high_us = $&to_high_us"

let lg_switch_us = to_low_us
if to_high_us gt lg_switch_us
  let lg_switch_us = to_high_us
end
echo "lg_switch_us = $&lg_switch_us"
.endc
.end
