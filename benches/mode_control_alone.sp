Output levels of the mode control alone
* EN driven high through the tester's 1 kohm on one copy, left open on the other
xdriven EN en_n_driven VDD 0 mode_control
xopen EN_open en_n_open VDD 0 mode_control

* supply and drive
vdd VDD 0 {vdd}
vdrive drive 0 {vdd}
rdrive drive EN 1k

.options method=gear reltol=1e-4
.control
set num_threads=1

* operating point of both copies
op
let en_n_driven_v = v(en_n_driven)
let pulldown_ua = -i(vdrive)*1e6
let en_n_open_v = v(en_n_open)
let en_open_v = v(EN_open)
echo "en_n_driven_v = $&en_n_driven_v"
echo "pulldown_ua = $&pulldown_ua"
echo "en_n_open_v = $&en_n_open_v"
echo "en_open_v = $&en_open_v"
.endc
.end
