Start-up of the dual-band LNA bias on a supply ramp
.include chip.inc
.include normal_mode.inc
xdut RFIN RFOUT TEST TEST_EN EN LG VDD 0 dualband_lna
rsource RFIN 0 50
rload RFOUT 0 50

* supply ramps from start to vdd, start is vdd for the operating point
.param start={vdd} ramp=1u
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

* ramp in 1 us from every node at 0 V
alterparam start=0
reset
tran 1n 4u 0 2n uic
let im1 = abs(l.xdut.xind.xls.lcoil#branch)
let outside = abs(im1 - $iop) gt 0.1*$iop
let last = length(outside) - 1
let startup_us = vecmax(time*outside)/1e-6
if outside[last] + $dead gt 0
  let startup_us = 100
end
let power = v(supply)*(-i(vsup))
meas tran power_w avg power from=3.8u to=4u
meas tran irep_a avg i(vtest) from=3.8u to=4u
let power_mw = power_w*1e3
let irep_ua = irep_a*1e6
echo "startup_us = $&startup_us"
echo "power_mw = $&power_mw"
echo "irep_ua = $&irep_ua"
.endc
.end
