* Ideal amplifier with an enable, two bias time constants and a leak

.param tau=100n gate_r=2k low_power=2 high_power=2 bias_v=0.5 leak=0.5u test_r=1meg
+ normal_extra=0 test_extra=0 test_pin=0 hold_p=0 hold_n=0 tau_lg=50n

.subckt coil a b
lcoil a b 1n
.ends

.subckt inductors src VSS
xls src VSS coil
.ends

* The enable state follows EN with tau, the gate follows bias_v times the state through gate_r and
* 10 pF, M1 draws 20 mA/V2 times the gate squared, the rest of the supply 1 mA times the
* state, and the leak stays in power-down.
* The bias loop's two gates, named as in the flat extraction of the top cell: on, gate_p sits
* 0.6 V below VDD and gate_n 0.6 V above VSS; off, hold_p below VDD and hold_n above VSS.
.subckt loop VDD state VSS
bp xbias_gate_p VSS v = v(VDD) - {hold_p}*(1 - v(state)) - 0.6*v(state)
bn xbias_gate_n VSS v = {hold_n}*(1 - v(state)) + 0.6*v(state)
.ends

.subckt dualband_lna RFIN RFOUT TEST TEST_EN EN LG VDD VSS
bdrive drive VSS v = v(EN)/{vdd}
rstate drive state 1k
cstate state VSS {tau/1k}
xtop VDD state VSS loop
bbias bias VSS v = {bias_v}*v(state)
rgate bias gate {gate_r}
cgate RFIN gate 10p
bm1 VDD src i = 20m*v(gate)*v(gate)
xind src VSS inductors
brest VDD VSS i = 1m*v(state)
ileak VDD VSS dc {leak}
rtest TEST VSS {test_r}

* the low-gain state follows LG with tau_lg and scales both bands to a tenth, 20 dB down
bdrive_lg lg_drive VSS v = v(LG)/{vdd}
rlg lg_drive lg_state 1k
clg lg_state VSS {tau_lg/1k}

* extra supply current in normal or in test mode, and a current out of TEST in test mode
bextra VDD VSS i = v(TEST_EN) > 0.6 ? {test_extra} : {normal_extra}
btest VSS TEST i = v(TEST_EN) > 0.6 ? {test_pin} : 0

* out at VDD through 100 ohm scales both bands
rout VDD out 100

* each band's output current goes as a power of the gate into a Q = 20 tank at its centre
blow low VSS i = -10m*pow(v(gate), {low_power})*v(out)*(1 - 0.9*v(lg_state))
rlow low VSS 50
llow low VSS 0.1624n
clow low VSS 25.98p
bhigh high VSS i = -10m*pow(v(gate), {high_power})*v(out)*(1 - 0.9*v(lg_state))
rhigh high VSS 50
lhigh high VSS 0.0758n
chigh high VSS 12.12p
bsum sum VSS v = v(low) + v(high)
rport sum RFOUT 50
.ends

.options method=gear reltol=1e-4
