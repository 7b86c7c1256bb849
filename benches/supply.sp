Supply impedance seen by the dual-band LNA in normal mode
.include chip.inc
.include supply.inc
.include normal_mode.inc
xdut RFIN RFOUT TEST TEST_EN EN LG VDD 0 dualband_lna
rsource RFIN 0 50
rload RFOUT 0 50

* 1 A of AC current into VDD reads the impedance directly
iprobe 0 VDD dc 0 ac 1

.control
set num_threads=1
ac dec 200 0.1e9 15e9
let impedance = mag(v(VDD))
let supply_peak_ohm = vecmax(impedance)

* find the frequency of the peak
let k = 0
let count = length(impedance)
let supply_peak_ghz = 0
while k lt count
  if impedance[k] eq supply_peak_ohm
    let supply_peak_ghz = real(frequency[k])/1e9
  end
  let k = k + 1
end
echo "supply_peak_ohm = $&supply_peak_ohm"
echo "supply_peak_ghz = $&supply_peak_ghz"
.endc
.end
