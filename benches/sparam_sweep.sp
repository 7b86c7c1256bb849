S-parameter sweeps of the dual-band LNA for the datasheet
.include chip.inc
.include supply.inc
.include normal_mode.inc
xdut RFIN RFOUT TEST TEST_EN EN LG VDD 0 dualband_lna
vport1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
vport2 RFOUT 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1

* sweep the whole range in 25 MHz steps, the grid of the sparam bench
* wrs2p takes the reference impedance from a vector named Rbase.
sp lin 597 0.1e9 15e9
let Rbase = 50
wrs2p sparam_wide.s2p
let s21 = db(S_2_1)
meas sp s21_2g45_db find s21 at=2.45e9
meas sp s21_5g25_db find s21 at=5.25e9

* sweep both bands and the notch in 5 MHz steps
sp lin 801 2e9 6e9
let Rbase = 50
wrs2p sparam_zoom.s2p
let points = length(frequency)
echo "zoom_points = $&points"

* sweep the same window in low gain
alterparam low_gain = 1
reset
sp lin 801 2e9 6e9
let Rbase = 50
wrs2p sparam_zoom_lg.s2p
let s21 = db(S_2_1)
meas sp s21_2g45_db_lg find s21 at=2.45e9
meas sp s21_5g25_db_lg find s21 at=5.25e9

* sweep it again in power-down, where EN low overrides LG
alterparam low_gain = 0
reset
alter ven dc=0
sp lin 801 2e9 6e9
let Rbase = 50
wrs2p sparam_zoom_pd.s2p
let s21 = db(S_2_1)
meas sp pd_s21_2g45_db find s21 at=2.45e9
meas sp pd_s21_5g25_db find s21 at=5.25e9
.endc
.end
