* Dual-band LNA core

.subckt lna_core RFIN lg_in tank_in gate src out ld_in l2_in ibias VDD VSS

* input DC block, part of the series capacitance of the match
xcin RFIN lg_in cap_cmim w=40u l=40u

* tank capacitor, pole with L1 near 3.6 GHz
xc1 tank_in gate cap_cmim w=23u l=23u

* gate-source capacitance added to Cgs so the match needs no more inductance
xcgs gate src cap_cmim w=9u l=9u

* M1, eight instances so the RF model's 40 ohm gate resistance drops to 5 ohm
xm1a mid gate src VSS sg13_lv_nmos w=32u l=0.13u ng=16 rfmode=1
xm1b mid gate src VSS sg13_lv_nmos w=32u l=0.13u ng=16 rfmode=1
xm1c mid gate src VSS sg13_lv_nmos w=32u l=0.13u ng=16 rfmode=1
xm1d mid gate src VSS sg13_lv_nmos w=32u l=0.13u ng=16 rfmode=1
xm1e mid gate src VSS sg13_lv_nmos w=32u l=0.13u ng=16 rfmode=1
xm1f mid gate src VSS sg13_lv_nmos w=32u l=0.13u ng=16 rfmode=1
xm1g mid gate src VSS sg13_lv_nmos w=32u l=0.13u ng=16 rfmode=1
xm1h mid gate src VSS sg13_lv_nmos w=32u l=0.13u ng=16 rfmode=1

* replica of M1 at 1/25 of its width
xmrep ibias ibias VSS VSS sg13_lv_nmos w=10.24u l=0.13u ng=5
xcrep ibias VSS cap_cmim w=30u l=30u

* gate bias, Rb*(Cin+C) well under 250 ns
xrb ibias gate VSS rppd w=0.5u l=38u b=0

* cascode, four instances to split the gate resistance
xm2a out cas mid VSS sg13_lv_nmos w=48u l=0.13u ng=24 rfmode=1
xm2b out cas mid VSS sg13_lv_nmos w=48u l=0.13u ng=24 rfmode=1
xm2c out cas mid VSS sg13_lv_nmos w=48u l=0.13u ng=24 rfmode=1
xm2d out cas mid VSS sg13_lv_nmos w=48u l=0.13u ng=24 rfmode=1

* cascode gate decoupled to VSS, fed from VDD through a damping resistor
xrcas VDD cas VSS rppd w=1u l=4u b=0
xccas cas VSS cap_cmim w=40u l=40u

* load de-Q resistor in series with Ld
xrd ld_in VDD VSS rppd w=9u l=1u b=0

* load zero between the bands, with L2
xc2 out l2_in cap_cmim w=11.9u l=11.9u

* supply decoupling
xcdec VDD VSS cap_cmim w=100u l=100u
.ends lna_core
