Noise figure of the dual-band LNA against frequency for the datasheet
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

* sweep 1 to 7 GHz in 50 MHz steps
noise v(RFOUT) vsource lin 121 1e9 7e9
setplot noise1
let nf_db = 10*log10(1 + inoise_spectrum^2/ktr)
wrdata noise_figure.txt nf_db

* print both band centres, steps 29 and 85 of the sweep
let nf_2g45_db = nf_db[29]
let nf_5g25_db = nf_db[85]
echo "nf_2g45_db = $&nf_2g45_db"
echo "nf_5g25_db = $&nf_5g25_db"
.endc
.end
