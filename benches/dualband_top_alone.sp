S21 of the drawn top cell with its inductors
.include ../circuits/ind_q12.spice
.include ../circuits/lna_inductors.spice
.include ../circuits/dualband_top.spice
.include supply.inc
.include normal_mode.inc

* hang the inductors on the top cell's pins
xtop RFIN RFOUT TEST TEST_EN EN LG lg_in tank_in gate src out ld_in l2_in VDD 0 dualband_top
xind lg_in tank_in gate src out ld_in l2_in VDD 0 lna_inductors

* load both RF pins with the pad and ESD estimate
cpad_in RFIN 0 80f
cpad_out RFOUT 0 80f

* drive and terminate through 50 ohm ports
vport1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
vport2 RFOUT 0 dc 0 ac 0 portnum 2 z0 50

.options method=gear reltol=1e-4
.control
set num_threads=1

* gain at both band centres
sp lin 3 2.40e9 2.50e9
let s21 = db(S_2_1)
let s21_2g45_db = s21[1]
echo "s21_2g45_db = $&s21_2g45_db"
sp lin 3 5.20e9 5.30e9
let s21 = db(S_2_1)
let s21_5g25_db = s21[1]
echo "s21_5g25_db = $&s21_5g25_db"
.endc
.end
