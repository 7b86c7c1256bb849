Two concurrent tones through the whole dual-band LNA
.include chip.inc
.include supply.inc
.include normal_mode.inc
xdut RFIN RFOUT TEST TEST_EN EN LG VDD 0 dualband_lna

* -30 dBm available in each tone from 50 ohm
vtone_low tone_mid 0 dc 0 sin(0 20m 2.45e9)
vtone_high source tone_mid dc 0 sin(0 20m 5.25e9)
rsource source RFIN 50
rload RFOUT 0 50

.control
set num_threads=1

* run ten periods of 350 MHz on a grid of 1000 points a period
let period = 1/350e6
let step = period/1000
set step = "$&step"
tran $step 28.5714286n 0 $step
linearize v(RFOUT) v(source)

* transform the last four periods at 7 and 15 times 350 MHz
let t = time[6000,9999]
let vout = v(RFOUT)[6000,9999]
let vsrc = v(source)[6000,9999]
let wlow = 2*pi*2.45e9*t
let whigh = 2*pi*5.25e9*t
let out_low = 2*sqrt(mean(vout*cos(wlow))^2 + mean(vout*sin(wlow))^2)
let out_high = 2*sqrt(mean(vout*cos(whigh))^2 + mean(vout*sin(whigh))^2)
let src_low = 2*sqrt(mean(vsrc*cos(wlow))^2 + mean(vsrc*sin(wlow))^2)
let src_high = 2*sqrt(mean(vsrc*cos(whigh))^2 + mean(vsrc*sin(whigh))^2)

* transducer gain, twice the output over the open-circuit source
let gain_2g45_db = 20*log10(2*out_low/src_low)
let gain_5g25_db = 20*log10(2*out_high/src_high)
let gain_min_db = gain_2g45_db
if gain_5g25_db lt gain_2g45_db
  let gain_min_db = gain_5g25_db
end
echo "gain_2g45_db = $&gain_2g45_db"
echo "gain_5g25_db = $&gain_5g25_db"
echo "gain_min_db = $&gain_min_db"
.endc
.end
