Gain of the output follower alone
* en_n low, so the buffer runs
xdut out RFOUT ibias 0 VDD 0 sf_buffer

* supply and mirror bias as bias_gen feeds it
vdd VDD 0 {vdd}
ibias VDD ibias 125u

* drive out from 0.2 V below VDD, the drop across Rd, into the 50 ohm port
vout out 0 dc {vdd-0.2} ac 1
rload RFOUT 0 50

.options method=gear reltol=1e-4
.control
set num_threads=1

* operating point
op
let follower_ma = -1000*i(vdd) - 0.125
echo "follower_ma = $&follower_ma"

* gain into 50 ohm at the lower band
ac lin 3 2.40e9 2.50e9
let gain = mag(v(RFOUT))/mag(v(out))
let gain_2g45_db = 20*log10(gain[1])
echo "gain_2g45_db = $&gain_2g45_db"
.endc
.end
