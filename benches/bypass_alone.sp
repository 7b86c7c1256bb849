Impedance and isolation of the bypass alone
* bypass on
xon rfin_on out_on bypass_on 0 bypass
von bypass_on 0 {vdd}

* drive RFIN, out to ground through a 0 V source
vrf_on rfin_on 0 dc 0 ac 1
vout_on out_on 0 0

* bypass off, bypass_on at VSS
xoff rfin_off out_off 0 0 bypass

* drive RFIN from 50 ohm into a 50 ohm load at out
vrf_off source_off 0 dc 0 ac 1
rsource source_off rfin_off 50
rload out_off 0 50

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(rfin_on) i(vrf_on) v(out_off) v(xon.channel_bias)

* check the channel level of the on bypass
op
let channel_bias_v = v(xon.channel_bias)
echo "channel_bias_v = $&channel_bias_v"

* impedance from RFIN to out with the bypass on, at the lower band
ac lin 3 2.40e9 2.50e9
let z_on = mag(v(rfin_on)/i(vrf_on))
let z_on_2g45_ohm = z_on[1]
echo "z_on_2g45_ohm = $&z_on_2g45_ohm"

* transfer from RFIN to out with the bypass off, at the upper band
ac lin 3 5.20e9 5.30e9
let transfer = 2*mag(v(out_off))
let isolation_5g25_db = -20*log10(transfer[1])
echo "isolation_5g25_db = $&isolation_5g25_db"
.endc
.end
