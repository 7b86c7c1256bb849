Output levels of the mode control alone
* one copy for each case, EN driven high through the tester's 1 kohm or left open, and _lg where
* LG is driven the same way
xdriven en_driven lg_driven en_n_driven m1_off_driven bypass_on_driven bypass_off_driven VDD 0 mode_control
xdriven_lg en_driven_lg lg_driven_lg en_n_driven_lg m1_off_driven_lg bypass_on_driven_lg bypass_off_driven_lg VDD 0 mode_control
xopen en_open lg_open en_n_open m1_off_open bypass_on_open bypass_off_open VDD 0 mode_control
xopen_lg en_open_lg lg_open_lg en_n_open_lg m1_off_open_lg bypass_on_open_lg bypass_off_open_lg VDD 0 mode_control

* supply and drives
vdd VDD 0 {vdd}
vdrive drive 0 {vdd}
rdrive drive en_driven 1k
rdrive_en drive en_driven_lg 1k
rdrive_lg drive lg_driven_lg 1k
rdrive_lg_open drive lg_open_lg 1k

.options method=gear reltol=1e-4
.control
set num_threads=1

* operating point of every copy
op
let pulldown_ua = (v(drive) - v(en_driven))*1e3
let lg_pulldown_ua = (v(drive) - v(lg_driven_lg))*1e3
let en_open_v = v(en_open)
let lg_open_v = v(lg_open)
echo "pulldown_ua = $&pulldown_ua"
echo "lg_pulldown_ua = $&lg_pulldown_ua"
echo "en_open_v = $&en_open_v"
echo "lg_open_v = $&lg_open_v"

* print every output in every case
foreach case driven driven_lg open open_lg
  foreach output en_n m1_off bypass_on bypass_off
    let level = v({$output}_{$case})
    echo "{$output}_{$case}_v = $&level"
  end
end

* take the worse of the two LG cases in power-down
let m1_off_down_v = (v(m1_off_open) + v(m1_off_open_lg) - abs(v(m1_off_open) - v(m1_off_open_lg)))/2
let bypass_off_down_v = (v(bypass_off_open) + v(bypass_off_open_lg) - abs(v(bypass_off_open) - v(bypass_off_open_lg)))/2
let bypass_on_down_v = (v(bypass_on_open) + v(bypass_on_open_lg) + abs(v(bypass_on_open) - v(bypass_on_open_lg)))/2
echo "m1_off_down_v = $&m1_off_down_v"
echo "bypass_off_down_v = $&bypass_off_down_v"
echo "bypass_on_down_v = $&bypass_on_down_v"
.endc
.end
