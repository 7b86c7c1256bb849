Transconductance of the LNA core alone
xdut RFIN lg_in tank_in gate src out ld_in l2_in ibias m1_off VDD 0 lna_core

* supply and replica bias as bias_gen feeds it
vdd VDD 0 {vdd}
vm1_off m1_off 0 0
ibias VDD ibias 220u

* load: out at VDD through Ld, the source through Ls to ground
vout VDD out 0
vsrc src 0 0
vld ld_in VDD 0
vl2 l2_in VDD 0
rsource RFIN 0 50
rlg lg_in 0 1meg
rtank tank_in 0 1meg

* drive the gate through a large coupling capacitor so Rb still sets its DC level
vdrive drive 0 dc 0 ac 1
cdrive drive gate 1u

.options method=gear reltol=1e-4
.control
set num_threads=1

* operating point
op
let core_ma = -1000*i(vdd) - 0.22
echo "core_current_ma = $&core_ma"

* cascode transconductance at the lower band
ac lin 3 2.40e9 2.50e9
let gm = mag(i(vout))/mag(v(gate))
let gm_2g45_ms = 1000*gm[1]
echo "gm_2g45_ms = $&gm_2g45_ms"
.endc
.end
