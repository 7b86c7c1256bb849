Operating point and headroom of the core and the follower
.include chip.inc
.include supply.inc
.include normal_mode.inc
xdut RFIN RFOUT TEST TEST_EN EN LG VDD 0 dualband_lna
rsource RFIN 0 50
rload RFOUT 0 50

.control
set num_threads=1

* settle from the supply ramp of the operating point, then read the last step
tran 1n 3u 0 2n
let last = length(time) - 1
let m1_ma = 1000*abs(l.xdut.xind.xls.lcoil#branch[last])
let supply_ma = -1000*i(vsup)[last]
let m1_vds = v(xdut.xtop.xcore_mid)[last] - v(xdut.src)[last]
let m2_vds = v(xdut.out)[last] - v(xdut.xtop.xcore_mid)[last]
let sink_vds = v(xdut.xtop.xbuffer_src)[last]
echo "m1_ma = $&m1_ma"
echo "supply_ma = $&supply_ma"
echo "m1_vds = $&m1_vds"
echo "m2_vds = $&m2_vds"
echo "sink_vds = $&sink_vds"
.endc
.end
