Two-tone intercept of the dual-band LNA in each band
.include chip.inc
.include supply.inc
.include normal_mode.inc
xdut RFIN RFOUT TEST TEST_EN EN LG VDD 0 dualband_lna

* two tones 20 MHz apart around the band centre, -35 dBm each from 50 ohm
.param centre=2.45e9 tone=11.25m
btone source 0 v = {tone}*(sin(2*pi*({centre} - 10e6)*time) + sin(2*pi*({centre} + 10e6)*time))
rsource source RFIN 50
rload RFOUT 0 50

.control
set num_threads=1
let tone_dbm = 10*log10((11.25e-3)^2/(8*50)*1e3)
set tone_dbm = "$&tone_dbm"

* settle 40 ns, then transform one 20 MHz period
set centres = ( 2.45e9 5.25e9 )
let k = 0
foreach band 2g45 5g25
  let k = k + 1
  set centre = $centres[$&k]
  alterparam centre=$centre
  reset
  tran 4p 90n 40n 4p
  linearize v(RFOUT)
  let t = time - 40n
  let vout = v(RFOUT)
  let f1 = $centre - 10e6
  let f2 = $centre + 10e6
  let fl = 2*f1 - f2
  let fu = 2*f2 - f1
  let a1 = 2*sqrt(mean(vout*cos(2*pi*f1*t))^2 + mean(vout*sin(2*pi*f1*t))^2)
  let a2 = 2*sqrt(mean(vout*cos(2*pi*f2*t))^2 + mean(vout*sin(2*pi*f2*t))^2)
  let al = 2*sqrt(mean(vout*cos(2*pi*fl*t))^2 + mean(vout*sin(2*pi*fl*t))^2)
  let au = 2*sqrt(mean(vout*cos(2*pi*fu*t))^2 + mean(vout*sin(2*pi*fu*t))^2)
  * intercept from the weaker side, output over the source's available power
  let fund = 10*log10((a1*a2)/(2*50)*1e3)
  let big = al
  if au gt al
    let big = au
  end
  let im3 = 10*log10(big^2/(2*50)*1e3)
  let iip3 = $tone_dbm + (fund - im3)/2
  let gain = fund - $tone_dbm
  echo "gain_{$band}_db = $&gain"
  echo "iip3_{$band}_dbm = $&iip3"
end
.endc
.end
