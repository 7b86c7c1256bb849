Loading of the RF path by the detector and test switch
.include chip.inc
.include supply.inc
.include normal_mode.inc
xdut RFIN RFOUT TEST TEST_EN EN LG VDD 0 dualband_lna
vport1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
vport2 RFOUT 0 dc 0 ac 0 portnum 2 z0 50

* the RF path alone on its own supply, bias outputs for the test blocks sunk to ground
vsup_bare supply_bare 0 {vdd}
rsup_bare supply_bare vdd_wire_bare 0.5
lsup_bare vdd_wire_bare VDD_BARE 0.5n
cpad_in_bare RFIN_BARE 0 80f
cpad_out_bare RFOUT_BARE 0 80f
ren_bare enable_drive EN_BARE 1k
rlg_bare gain_drive LG_BARE 1k
xbare RFIN_BARE RFOUT_BARE EN_BARE LG_BARE out_bare 0 0 VDD_BARE 0 lna_rf
vport3 RFIN_BARE 0 dc 0 ac 0 portnum 3 z0 50
vport4 RFOUT_BARE 0 dc 0 ac 0 portnum 4 z0 50

.control
set num_threads=1

* compare S21 of the two at both band centres
sp lin 57 2.45e9 5.25e9
let change = abs(db(S_2_1) - db(S_4_3))
let ds21_2g45_db = change[0]
let ds21_5g25_db = change[56]
echo "ds21_2g45_db = $&ds21_2g45_db"
echo "ds21_5g25_db = $&ds21_5g25_db"
.endc
.end
