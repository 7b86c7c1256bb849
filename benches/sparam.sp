S-parameters of the dual-band LNA in high gain, low gain and power-down
.include chip.inc
.include supply.inc
.include normal_mode.inc
xdut RFIN RFOUT TEST TEST_EN EN LG VDD 0 dualband_lna
vport1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
vport2 RFOUT 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1

* sweep the whole range in 25 MHz steps in each gain, which holds both band centres
set levels = ( 0 1 )
set gain = 1
repeat 2
  alterparam low_gain = $levels[$gain]
  reset
  set suffix = ""
  if $gain eq 2
    set suffix = "_lg"
  end

  * supply power, since the low gain turns M1 off
  op
  let power_mw = -i(vsup)*v(supply)*1000
  echo "power_mw$suffix = $&power_mw"

  * points 94 and 206 are 2.45 and 5.25 GHz
  sp lin 597 0.1e9 15e9
  let s21 = db(S_2_1)
  let s22 = db(S_2_2)
  let s12 = db(S_1_2)
  let s21_2g45_db = s21[94]
  let s21_5g25_db = s21[206]
  let s22_2g45_db = s22[94]
  let s22_5g25_db = s22[206]
  let s12_2g45_db = s12[94]
  let s12_5g25_db = s12[206]
  echo "s21_2g45_db$suffix = $&s21_2g45_db"
  echo "s21_5g25_db$suffix = $&s21_5g25_db"
  echo "s22_2g45_db$suffix = $&s22_2g45_db"
  echo "s22_5g25_db$suffix = $&s22_5g25_db"
  echo "s12_2g45_db$suffix = $&s12_2g45_db"
  echo "s12_5g25_db$suffix = $&s12_5g25_db"
  if $gain eq 1
    set s21_2g45 = "$&s21_2g45_db"
    set s21_5g25 = "$&s21_5g25_db"
  else
    let lg_step_2g45_db = $s21_2g45 - s21_2g45_db
    let lg_step_5g25_db = $s21_5g25 - s21_5g25_db
    echo "lg_step_2g45_db = $&lg_step_2g45_db"
    echo "lg_step_5g25_db = $&lg_step_5g25_db"
  end

  * least Rollett factor over the whole sweep
  let delta = S_1_1*S_2_2 - S_1_2*S_2_1
  let rollett = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(delta)^2)/(2*mag(S_1_2*S_2_1))
  let k_min = vecmin(rollett)
  echo "k_min$suffix = $&k_min"

  * least Edwards-Sinsky factor, which alone shows stability
  let cross_re = real(S_2_2) - real(delta)*real(S_1_1) - imag(delta)*imag(S_1_1)
  let cross_im = imag(S_2_2) - imag(delta)*real(S_1_1) + real(delta)*imag(S_1_1)
  let edwards = (1 - mag(S_1_1)^2)/(sqrt(cross_re^2 + cross_im^2) + mag(S_1_2*S_2_1))
  let mu_min = vecmin(edwards)
  echo "mu_min$suffix = $&mu_min"

  * worst input match inside each band
  sp lin 18 2.40e9 2.4835e9
  let s11 = db(S_1_1)
  let s11_low_band_db = vecmax(s11)
  echo "s11_low_band_db$suffix = $&s11_low_band_db"
  sp lin 41 5.15e9 5.35e9
  let s11 = db(S_1_1)
  let s11_high_band_db = vecmax(s11)
  echo "s11_high_band_db$suffix = $&s11_high_band_db"

  * find the notch in high gain in 5 MHz steps, refined by a parabola through the lowest step
  * and its neighbours
  if $gain eq 1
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
  end
  let gain = $gain + 1
  set gain = "$&gain"
end

* power-down, where the transmitter's switch sees the input and the output
alterparam low_gain = 0
reset
alter ven dc=0
sp lin 3 2.45e9 5.25e9
let s11 = db(S_1_1)
let s21 = db(S_2_1)
let pd_s11_2g45_db = s11[0]
let pd_s11_5g25_db = s11[2]
let pd_s21_2g45_db = s21[0]
let pd_s21_5g25_db = s21[2]
echo "pd_s11_2g45_db = $&pd_s11_2g45_db"
echo "pd_s11_5g25_db = $&pd_s11_5g25_db"
echo "pd_s21_2g45_db = $&pd_s21_2g45_db"
echo "pd_s21_5g25_db = $&pd_s21_5g25_db"
.endc
.end
