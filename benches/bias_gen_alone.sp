Output currents of the bias generator alone
* en high and en_n low, so the generator runs, test_n low for test mode
xdut VDD 0 ibias_core ibias_buf ibias_det irep VDD 0 0 bias_gen

* ramp the supply from 0 V in 1 us
vdd VDD 0 pwl(0 0 1u {vdd})

* load ibias_core with a copy of the LNA core's replica diode
vcore ibias_core core_diode 0
xreplica core_diode core_diode 0 0 sg13_lv_nmos w=10.67u l=0.13u ng=1

* load ibias_buf with a copy of the buffer's mirror diode
vbuf ibias_buf buf_diode 0
xmirror buf_diode buf_diode 0 0 sg13_lv_nmos w=4u l=0.26u ng=1

* hold ibias_det near the detector's bias level and irep at the tester's 0.2 V
vdet ibias_det 0 0.6
vtest test_force 0 0.2
rtest test_force irep 1k

* power down a second copy in test mode, on a supply of its own, with its outputs held where the loads sit
xoff VDD_off 0 off_core off_buf off_det off_rep 0 VDD_off 0 bias_gen
vdd_off VDD_off 0 pwl(0 0 1u {vdd})
vcore_off off_core 0 0.5
vbuf_off off_buf 0 0.5
vdet_off off_det 0 0.6
vrep_off off_rep 0 0.2

* run a third copy outside test mode, its ibias_det held at VSS as the detector's hold does
xcut VDD_cut 0 cut_core cut_buf cut_det cut_rep VDD_cut 0 VDD_cut bias_gen
vdd_cut VDD_cut 0 pwl(0 0 1u {vdd})
vcore_cut cut_core 0 0.5
vbuf_cut cut_buf 0 0.5
vdet_cut cut_det 0 0
vrep_cut cut_rep 0 0.2

.options method=gear reltol=1e-4
.control
set num_threads=1

* settle from the ramp, then average each output over the last 200 ns
tran 2n 3u 0 5n
meas tran core_a avg i(vcore) from=2.8u to=3u
meas tran buf_a avg i(vbuf) from=2.8u to=3u
meas tran det_a avg i(vdet) from=2.8u to=3u
meas tran irep_a avg i(vtest) from=2.8u to=3u
meas tran core_diode_v avg v(core_diode) from=2.8u to=3u
let core_ua = core_a*1e6
let buf_ua = buf_a*1e6
let det_ua = det_a*1e6
let irep_ua = irep_a*1e6
echo "core_ua = $&core_ua"
echo "buf_ua = $&buf_ua"
echo "det_ua = $&det_ua"
echo "irep_ua = $&irep_ua"
echo "core_diode_v = $&core_diode_v"

* average the powered-down copy's outputs and supply over the same window
meas tran off_core_a avg i(vcore_off) from=2.8u to=3u
meas tran off_buf_a avg i(vbuf_off) from=2.8u to=3u
meas tran off_det_a avg i(vdet_off) from=2.8u to=3u
meas tran off_rep_a avg i(vrep_off) from=2.8u to=3u
meas tran off_supply_a avg i(vdd_off) from=2.8u to=3u
let off_core_ua = off_core_a*1e6
let off_buf_ua = off_buf_a*1e6
let off_det_ua = off_det_a*1e6
let off_rep_ua = off_rep_a*1e6
let off_supply_ua = -off_supply_a*1e6
echo "off_core_ua = $&off_core_ua"
echo "off_buf_ua = $&off_buf_ua"
echo "off_det_ua = $&off_det_ua"
echo "off_rep_ua = $&off_rep_ua"
echo "off_supply_ua = $&off_supply_ua"

* average the cut copy's detector bias over the same window
meas tran cut_det_a avg i(vdet_cut) from=2.8u to=3u
let cut_det_ua = cut_det_a*1e6
echo "cut_det_ua = $&cut_det_ua"
.endc
.end
