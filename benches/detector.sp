Test-mode detector response at the TEST pin
.include chip.inc
.include supply.inc
xdut RFIN RFOUT TEST TEST_EN VDD 0 dualband_lna
rload RFOUT 0 50

* tester in test mode, enable held high, voltmeter load on TEST
ven enable_drive 0 {vdd}
ren enable_drive TEST_EN 1k
rmeter TEST 0 1meg
cmeter TEST 0 10p

* tones from 50 ohm, each for five time constants after a window with no RF:
* -25 dBm at 2.45 and 5.25 GHz, then the sort tones at -10 dBm at 3.3 and 3.9 GHz
.param window=400n band_tone=35.57m sort_tone=200m
btone source 0 v = (time > {window} && time <= {2*window}) ? {band_tone}*sin(2*pi*2.45e9*(time - {window}))
+ : (time > {2*window} && time <= {3*window}) ? {band_tone}*sin(2*pi*5.25e9*(time - {2*window}))
+ : (time > {3*window} && time <= {4*window}) ? {sort_tone}*sin(2*pi*3.3e9*(time - {3*window}))
+ : (time > {4*window}) ? {sort_tone}*sin(2*pi*3.9e9*(time - {4*window})) : 0
rsource source RFIN 50

.control
set num_threads=1
tran 5p 2000n 0 20p

* average the last 20 ns of each window
meas tran idle_v avg v(TEST) from=380n to=400n
meas tran level_2g45 avg v(TEST) from=780n to=800n
meas tran level_5g25 avg v(TEST) from=1180n to=1200n
meas tran level_3g3 avg v(TEST) from=1580n to=1600n
meas tran level_3g9 avg v(TEST) from=1980n to=2000n
let rise_2g45_mv = (level_2g45 - idle_v)*1e3
let rise_5g25_mv = (level_5g25 - idle_v)*1e3
let rise_3g3_mv = (level_3g3 - idle_v)*1e3
let rise_3g9_mv = (level_3g9 - idle_v)*1e3
let sort_ratio_db = 10*log10(rise_3g3_mv/rise_3g9_mv)
echo "idle_v = $&idle_v"
echo "rise_2g45_mv = $&rise_2g45_mv"
echo "rise_5g25_mv = $&rise_5g25_mv"
echo "rise_3g3_mv = $&rise_3g3_mv"
echo "rise_3g9_mv = $&rise_3g9_mv"
echo "sort_ratio_db = $&sort_ratio_db"
.endc
.end
