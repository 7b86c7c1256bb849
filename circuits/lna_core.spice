* Dual-band LNA core

.subckt lna_core RFIN lg_in tank_in gate src out ld_in l2_in ibias m1_off VDD VSS

* block DC at the input
* 2.4 pF, five times the gate-side capacitance, so it shifts the match little
* Four 20 um squares, because the cmim generator stops at 30 um.
xcin1 RFIN lg_in cap_cmim w=20u l=20u
xcin2 RFIN lg_in cap_cmim w=20u l=20u
xcin3 RFIN lg_in cap_cmim w=20u l=20u
xcin4 RFIN lg_in cap_cmim w=20u l=20u

* resonate the input tank
* 0.79 pF, pole with L1 (2.4 nH) near 3.6 GHz, between the bands
xc1 tank_in gate cap_cmim w=23u l=23u

* add gate-source capacitance
* 0.1 pF, brings C near 0.5 pF with the gate switch, so Lg + Ls stays near 4 nH
xcgs gate src cap_cmim w=8u l=8u

* amplify, M1
* Eight instances cut the RF model's 40 ohm gate resistance to 5 ohm. 256 um
* at 0.13 um carries about 5 mA at 20 uA/um, where gm*Ls/C is near 40 ohm.
* Three 10.67 um fingers an instance keep the extracted netlist short.
xm1a mid gate src VSS sg13_lv_nmos w=32.01u l=0.13u ng=3 rfmode=1
xm1b mid gate src VSS sg13_lv_nmos w=32.01u l=0.13u ng=3 rfmode=1
xm1c mid gate src VSS sg13_lv_nmos w=32.01u l=0.13u ng=3 rfmode=1
xm1d mid gate src VSS sg13_lv_nmos w=32.01u l=0.13u ng=3 rfmode=1
xm1e mid gate src VSS sg13_lv_nmos w=32.01u l=0.13u ng=3 rfmode=1
xm1f mid gate src VSS sg13_lv_nmos w=32.01u l=0.13u ng=3 rfmode=1
xm1g mid gate src VSS sg13_lv_nmos w=32.01u l=0.13u ng=3 rfmode=1
xm1h mid gate src VSS sg13_lv_nmos w=32.01u l=0.13u ng=3 rfmode=1

* bias M1 from a replica
* One finger like each of M1's 24, so 220 uA from bias_gen sets about 5.1 mA at tt
xmrep ibias ibias VSS VSS sg13_lv_nmos w=10.67u l=0.13u ng=1
* 1.35 pF, filters the replica's noise before Rb
xcrep ibias VSS cap_cmim w=30u l=30u
* 19.4 kohm, Rb*(Cin + C) near 60 ns, well under the 250 ns budget
xrb ibias gate VSS rppd w=0.5u l=38u b=0

* ground M1's gate in power-down and in low gain
* Rb alone lets the gate ring with the input network and 0 dBm of transmitter leakage would
* swing it by about 1 V. 40 um, 13 to 22 ohm over the corners, holds the swing under 0.15 V.
* Its 30 fF in high gain joins the gate's capacitance. Eight 5 um fingers.
xgsw gate switch_gate VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8
* holds the replica off in power-down
xrepoff ibias switch_gate VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* drive both switches a little below VDD
* At 1.32 V a gate on VDD would see the supply plus M1's residual gate swing across its oxide.
* 100 kohm into the sink's 0.5 to 1.1 uA drops 60 to 110 mV in power-down and in low gain, and
* it keeps the gate's noise off M1's gate in high gain. Drive and sink share m1_off, so the
* switch also stays below VDD in low gain, where 0 dBm at RFIN passes mA through it.
xrsw m1_off switch_gate VSS rppd w=0.5u l=192u b=0
* eight 0.3/10 um devices in series
xsink1 switch_gate m1_off sink1 VSS sg13_lv_nmos w=0.3u l=10u ng=1
xsink2 sink1 m1_off sink2 VSS sg13_lv_nmos w=0.3u l=10u ng=1
xsink3 sink2 m1_off sink3 VSS sg13_lv_nmos w=0.3u l=10u ng=1
xsink4 sink3 m1_off sink4 VSS sg13_lv_nmos w=0.3u l=10u ng=1
xsink5 sink4 m1_off sink5 VSS sg13_lv_nmos w=0.3u l=10u ng=1
xsink6 sink5 m1_off sink6 VSS sg13_lv_nmos w=0.3u l=10u ng=1
xsink7 sink6 m1_off sink7 VSS sg13_lv_nmos w=0.3u l=10u ng=1
xsink8 sink7 m1_off VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1

* cascode, M2
* Four instances split the gate resistance. 192 um keeps M1's drain near 0.5 V
* and holds S21 at 5.25 GHz, which drops 1.7 dB at 128 um.
xm2a out cas mid VSS sg13_lv_nmos w=48u l=0.13u ng=4 rfmode=1
xm2b out cas mid VSS sg13_lv_nmos w=48u l=0.13u ng=4 rfmode=1
xm2c out cas mid VSS sg13_lv_nmos w=48u l=0.13u ng=4 rfmode=1
xm2d out cas mid VSS sg13_lv_nmos w=48u l=0.13u ng=4 rfmode=1

* hold the cascode gate at VDD
* 1.1 kohm damps the supply path into the gate
xrcas VDD cas VSS rppd w=1u l=4u b=0
* 2.4 pF, RF ground for the gate, as four 20 um squares
xccas1 cas VSS cap_cmim w=20u l=20u
xccas2 cas VSS cap_cmim w=20u l=20u
xccas3 cas VSS cap_cmim w=20u l=20u
xccas4 cas VSS cap_cmim w=20u l=20u

* de-Q the load
* 36.6 ohm in series with Ld damps the 2.45 GHz pole about 4.6 times harder
* than the 5.25 GHz pole, which brings the two bands within about 1 dB at tt
xrd ld_in VDD VSS rppd w=9u l=1u b=0

* de-Q the output node
* About 325 ohm in parallel with the load holds its loaded Q near 4, so a few
* tens of fF at out (the detector and its wiring) move S21 at 5.25 GHz by under 0.2 dB.
xrq out VDD VSS rppd w=2u l=2.5u b=0

* place the load zero
* 0.21 pF, series resonance with L2 (9 nH) near 3.6 GHz
xc2 out l2_in cap_cmim w=11.9u l=11.9u

* decouple the supply
* 15 pF, holds VDD at RF against the 0.5 nH bond wire, as sixteen 25 um squares
xcdec1 VDD VSS cap_cmim w=25u l=25u
xcdec2 VDD VSS cap_cmim w=25u l=25u
xcdec3 VDD VSS cap_cmim w=25u l=25u
xcdec4 VDD VSS cap_cmim w=25u l=25u
xcdec5 VDD VSS cap_cmim w=25u l=25u
xcdec6 VDD VSS cap_cmim w=25u l=25u
xcdec7 VDD VSS cap_cmim w=25u l=25u
xcdec8 VDD VSS cap_cmim w=25u l=25u
xcdec9 VDD VSS cap_cmim w=25u l=25u
xcdec10 VDD VSS cap_cmim w=25u l=25u
xcdec11 VDD VSS cap_cmim w=25u l=25u
xcdec12 VDD VSS cap_cmim w=25u l=25u
xcdec13 VDD VSS cap_cmim w=25u l=25u
xcdec14 VDD VSS cap_cmim w=25u l=25u
xcdec15 VDD VSS cap_cmim w=25u l=25u
xcdec16 VDD VSS cap_cmim w=25u l=25u

* damp the supply resonance
* Without it the bond wire and xcdec resonate at 1.8 GHz with Q near 5
* (29 ohm peak). Another 15 pF through about 7 ohm brings the peak to 9 ohm
* at 1.45 GHz, Q near 2. Sixteen 25 um squares make the 15 pF.
xcdamp1 VDD damp cap_cmim w=25u l=25u
xcdamp2 VDD damp cap_cmim w=25u l=25u
xcdamp3 VDD damp cap_cmim w=25u l=25u
xcdamp4 VDD damp cap_cmim w=25u l=25u
xcdamp5 VDD damp cap_cmim w=25u l=25u
xcdamp6 VDD damp cap_cmim w=25u l=25u
xcdamp7 VDD damp cap_cmim w=25u l=25u
xcdamp8 VDD damp cap_cmim w=25u l=25u
xcdamp9 VDD damp cap_cmim w=25u l=25u
xcdamp10 VDD damp cap_cmim w=25u l=25u
xcdamp11 VDD damp cap_cmim w=25u l=25u
xcdamp12 VDD damp cap_cmim w=25u l=25u
xcdamp13 VDD damp cap_cmim w=25u l=25u
xcdamp14 VDD damp cap_cmim w=25u l=25u
xcdamp15 VDD damp cap_cmim w=25u l=25u
xcdamp16 VDD damp cap_cmim w=25u l=25u
xrdamp damp VSS VSS rppd w=45u l=1u b=0
.ends lna_core
