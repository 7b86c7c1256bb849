S-parameters of the dual-band LNA in normal mode
.include chip.inc
.include supply.inc
.include normal_mode.inc
xdut RFIN RFOUT TEST TEST_EN VDD 0 dualband_lna
vport1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
vport2 RFOUT 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1

* sweep the whole range in 5 MHz steps
sp lin 2981 0.1e9 15e9
let s21 = db(S_2_1)
meas sp s21_2g45_db find s21 at=2.45e9
meas sp s21_5g25_db find s21 at=5.25e9

* refine the notch with a parabola through the lowest step and its neighbours
let band = (frequency ge 3.2e9) & (frequency le 4.0e9)
let masked = s21 + 1000*(1 - band)
let lowest = vecmin(masked)
let index = 0
let count = length(masked)
let k = 0
while k lt count
  if masked[k] eq lowest
    let index = k
  end
  let k = k + 1
end
* a minimum on the window's edge is no notch, so print no notch figures then
let inside = (index gt 0) & (index lt count - 1)
if inside
  let inside = (band[index - 1] gt 0) & (band[index + 1] gt 0)
end
if inside
  let ym = s21[index - 1]
  let y0 = s21[index]
  let yp = s21[index + 1]
  let step = real(frequency[index + 1] - frequency[index])
  let shift = 0.5*(ym - yp)/(ym - 2*y0 + yp)
  let notch_ghz = (real(frequency[index]) + shift*step)/1e9
  let notch_min_db = y0 - 0.25*(ym - yp)*shift
  let notch_depth_db = s21_2g45_db - notch_min_db
  echo "notch_ghz = $&notch_ghz"
  echo "notch_depth_db = $&notch_depth_db"
else
  echo "notch: lowest step on the edge of 3.2 to 4.0 GHz"
end

* least Rollett factor over the whole sweep
let delta = S_1_1*S_2_2 - S_1_2*S_2_1
let rollett = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(delta)^2)/(2*mag(S_1_2*S_2_1))
let k_min = vecmin(rollett)
echo "s21_2g45_db = $&s21_2g45_db"
echo "s21_5g25_db = $&s21_5g25_db"
echo "k_min = $&k_min"

* worst input match inside each band
sp lin 18 2.40e9 2.4835e9
let s11 = db(S_1_1)
let s11_low_band_db = vecmax(s11)
echo "s11_low_band_db = $&s11_low_band_db"
sp lin 41 5.15e9 5.35e9
let s11 = db(S_1_1)
let s11_high_band_db = vecmax(s11)
echo "s11_high_band_db = $&s11_high_band_db"
.endc
.end
