Noise figure of the dual-band LNA in normal mode
.include chip.inc
.include supply.inc
.include normal_mode.inc
xdut RFIN RFOUT TEST TEST_EN EN LG VDD 0 dualband_lna

* noiseless source and load, so F is referred to a 290 K source
vsource source 0 dc 0 ac 1
rsource source RFIN 50 noisy=0
rload RFOUT 0 50 noisy=0

.control
set num_threads=1
let ktr = 4*1.380649e-23*290*50

* take each band with the contribution of every element
noise v(RFOUT) vsource lin 1 2.45e9 2.45e9 1
* ngspice gives no input-referred noise when nothing reaches RFOUT, so print no figure then
if inoise_spectrum gt 0
  let nf_2g45_db = 10*log10(1 + inoise_spectrum^2/ktr)
  echo "nf_2g45_db = $&nf_2g45_db"
else
  echo "noise: no gain from RFIN to RFOUT"
end
print all > noise_2g45.txt
noise v(RFOUT) vsource lin 1 5.25e9 5.25e9 1
* ngspice gives no input-referred noise when nothing reaches RFOUT, so print no figure then
if inoise_spectrum gt 0
  let nf_5g25_db = 10*log10(1 + inoise_spectrum^2/ktr)
  echo "nf_5g25_db = $&nf_5g25_db"
else
  echo "noise: no gain from RFIN to RFOUT"
end
print all > noise_5g25.txt

* the same in low gain, printed against the 10 dB aimed at
alterparam low_gain=1
reset
noise v(RFOUT) vsource lin 1 2.45e9 2.45e9 1
if inoise_spectrum gt 0
  let nf_2g45_db_lg = 10*log10(1 + inoise_spectrum^2/ktr)
  echo "nf_2g45_db_lg = $&nf_2g45_db_lg"
else
  echo "noise: no gain from RFIN to RFOUT in low gain"
end
noise v(RFOUT) vsource lin 1 5.25e9 5.25e9 1
if inoise_spectrum gt 0
  let nf_5g25_db_lg = 10*log10(1 + inoise_spectrum^2/ktr)
  echo "nf_5g25_db_lg = $&nf_5g25_db_lg"
else
  echo "noise: no gain from RFIN to RFOUT in low gain"
end
.endc
.end
