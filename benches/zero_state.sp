Start-up of the bias loop from its zero-current state
.include chip.inc
.include supply.inc
.include normal_mode.inc
xdut RFIN RFOUT TEST TEST_EN EN LG VDD 0 dualband_lna
rsource RFIN 0 50
rload RFOUT 0 50

* clamp the loop off until 0.5 us
* The fixture holds both mirror rails in the loop's zero-current state with the
* supply already up, so only the start-up device can bring the loop out of it.
.param hold=1
vclamp clamp 0 pwl(0 {hold} 0.5u {hold} 0.51u 0)
sclamp_p xdut.xtop.xbias_gate_p VDD clamp 0 clampswitch
sclamp_n xdut.xtop.xbias_gate_n 0 clamp 0 clampswitch
.model clampswitch sw vt=0.5 vh=0.1 ron=1 roff=1e12

.control
set num_threads=1

* take M1's current with the clamp released
alterparam hold=0
reset
op
let iop = abs(l.xdut.xind.xls.lcoil#branch)
let dead = iop lt 1e-3
set iop = "$&iop"
set dead = "$&dead"

* release the loop at 0.5 us and time M1's current into 10% of its final value
alterparam hold=1
reset
tran 2n 4.5u 0 5n
let im1 = abs(l.xdut.xind.xls.lcoil#branch)
let held = im1[0]
let outside = abs(im1 - $iop) gt 0.1*$iop
let last = length(outside) - 1
let zero_state_us = vecmax(time*outside)/1e-6 - 0.5
if outside[last] + $dead gt 0
  let zero_state_us = 100
end

* fail a clamp that never held the loop, such as one on a probe node that does not exist
if held gt 0.1*$iop
  let zero_state_us = 100
end
let held_ma = held*1e3
echo "held_ma = $&held_ma"
echo "zero_state_us = $&zero_state_us"
.endc
.end
