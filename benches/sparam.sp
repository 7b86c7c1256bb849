S-parameters of the dual-band LNA in normal mode
.include chip.inc
.include supply.inc
.include normal_mode.inc
xdut RFIN RFOUT TEST TEST_EN EN VDD 0 dualband_lna
vport1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
vport2 RFOUT 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1

* sweep the whole range in 25 MHz steps, which holds both band centres
sp lin 597 0.1e9 15e9
let s21 = db(S_2_1)
meas sp s21_2g45_db find s21 at=2.45e9
meas sp s21_5g25_db find s21 at=5.25e9
echo "s21_2g45_db = $&s21_2g45_db"
echo "s21_5g25_db = $&s21_5g25_db"
set s21_2g45 = "$&s21_2g45_db"

* least Rollett factor over the whole sweep
let delta = S_1_1*S_2_2 - S_1_2*S_2_1
let rollett = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(delta)^2)/(2*mag(S_1_2*S_2_1))
let k_min = vecmin(rollett)
echo "k_min = $&k_min"

* least Edwards-Sinsky factor, which alone shows stability
let cross_re = real(S_2_2) - real(delta)*real(S_1_1) - imag(delta)*imag(S_1_1)
let cross_im = imag(S_2_2) - imag(delta)*real(S_1_1) + real(delta)*imag(S_1_1)
let edwards = (1 - mag(S_1_1)^2)/(sqrt(cross_re^2 + cross_im^2) + mag(S_1_2*S_2_1))
let mu_min = vecmin(edwards)
echo "mu_min = $&mu_min"

* find the notch in 5 MHz steps, refined by a parabola through the lowest step and its neighbours
sp lin 161 3.2e9 4.0e9
let s21 = db(S_2_1)
let lowest = vecmin(s21)
let index = 0
let count = length(s21)
let k = 0
while k lt count
  if s21[k] eq lowest
    let index = k
  end
  let k = k + 1
end
* a minimum on the window's edge is no notch, so print no notch figures then
let inside = (index gt 0) & (index lt count - 1)
if inside
  let ym = s21[index - 1]
  let y0 = s21[index]
  let yp = s21[index + 1]
  let step = real(frequency[index + 1] - frequency[index])
  let shift = 0.5*(ym - yp)/(ym - 2*y0 + yp)
  let notch_ghz = (real(frequency[index]) + shift*step)/1e9
  let notch_min_db = y0 - 0.25*(ym - yp)*shift
  let notch_depth_db = $s21_2g45 - notch_min_db
  echo "notch_ghz = $&notch_ghz"
  echo "notch_depth_db = $&notch_depth_db"
else
  echo "notch: lowest step on the edge of 3.2 to 4.0 GHz"
end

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
