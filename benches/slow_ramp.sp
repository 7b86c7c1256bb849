Start-up of the dual-band LNA bias on a slow supply ramp
.include chip.inc
.include normal_mode.inc
xdut RFIN RFOUT TEST TEST_EN EN LG VDD 0 dualband_lna
rsource RFIN 0 50
rload RFOUT 0 50

* supply ramps from start to vdd in 100 us, start is vdd for the operating point
.param start={vdd} ramp=100u
vsup supply 0 pwl(0 {start} {ramp} {vdd})
rsup supply vdd_wire 0.5
lsup vdd_wire VDD 0.5n

.control
set num_threads=1

* take M1's current from Ls at the operating point
op
let iop = abs(l.xdut.xind.xls.lcoil#branch)
print iop
let dead = iop lt 1e-3
set iop = "$&iop"
set dead = "$&dead"

* ramp in 100 us from every node at 0 V and time the settling after the ramp ends
alterparam start=0
reset
tran 20n 104u 0 20n uic
let im1 = abs(l.xdut.xind.xls.lcoil#branch)
let outside = abs(im1 - $iop) gt 0.1*$iop
let last = length(outside) - 1
let slow_ramp_us = vecmax(time*outside)/1e-6 - 100
if slow_ramp_us lt 0
  let slow_ramp_us = 0
end
if outside[last] + $dead gt 0
  let slow_ramp_us = 100
end
echo "slow_ramp_us = $&slow_ramp_us"
.endc
.end
