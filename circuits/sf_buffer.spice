* Output source follower

.subckt sf_buffer out RFOUT ibias en_n VDD VSS

* couple out to the follower gate
* 2 pF as two 26 um squares, 15 ohm at 5.25 GHz against the follower's
* bootstrapped gate, so under 3% of the swing is lost
xcc1 out gate cap_cmim w=26u l=26u
xcc2 out gate cap_cmim w=26u l=26u

* bias the gate at VDD
* The gate sits at VDD and not at out, which is about 0.2 V lower, so the
* sink keeps 0.37 V or more at slow_cold. 20 kohm, 40 ns with the coupling capacitor.
xrg VDD gate VSS rppd w=0.5u l=38u b=0

* follow into 50 ohm
* Five instances split the gate resistance. 160 um at about 4.9 mA gives
* gm*RL near 2.2 into 50 ohm, where two -20 dBm tones at RFOUT swing the
* current by under 30%.
xm3a VDD gate src VSS sg13_lv_nmos w=32u l=0.13u ng=4 rfmode=1
xm3b VDD gate src VSS sg13_lv_nmos w=32u l=0.13u ng=4 rfmode=1
xm3c VDD gate src VSS sg13_lv_nmos w=32u l=0.13u ng=4 rfmode=1
xm3d VDD gate src VSS sg13_lv_nmos w=32u l=0.13u ng=4 rfmode=1
xm3e VDD gate src VSS sg13_lv_nmos w=32u l=0.13u ng=4 rfmode=1

* sink the follower current
* diode for the 125 uA from bias_gen, 0.26 um long for output resistance
xm4d ibias ibias VSS VSS sg13_lv_nmos w=4u l=0.26u ng=1
* four times 40 um, 40 times the diode, in 4 um fingers like the diode's,
* because 10 um fingers raise the current by a fifth
xm4a src ibias VSS VSS sg13_lv_nmos w=40u l=0.26u ng=10
xm4b src ibias VSS VSS sg13_lv_nmos w=40u l=0.26u ng=10
xm4c src ibias VSS VSS sg13_lv_nmos w=40u l=0.26u ng=10
xm4e src ibias VSS VSS sg13_lv_nmos w=40u l=0.26u ng=10
* 0.6 pF, keeps RF off the mirror gate
xcm4 ibias VSS cap_cmim w=20u l=20u
* holds the mirror off in power-down, when bias_gen sources nothing
xm4off ibias en_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* block DC at the output
* 9.6 pF as nine 26.6 um squares, 3 ohm at 5.25 GHz
* top plates on RFOUT, so the bottom plates' substrate capacitance lands on src
xcout1 RFOUT src cap_cmim w=26.6u l=26.6u
xcout2 RFOUT src cap_cmim w=26.6u l=26.6u
xcout3 RFOUT src cap_cmim w=26.6u l=26.6u
xcout4 RFOUT src cap_cmim w=26.6u l=26.6u
xcout5 RFOUT src cap_cmim w=26.6u l=26.6u
xcout6 RFOUT src cap_cmim w=26.6u l=26.6u
xcout7 RFOUT src cap_cmim w=26.6u l=26.6u
xcout8 RFOUT src cap_cmim w=26.6u l=26.6u
xcout9 RFOUT src cap_cmim w=26.6u l=26.6u
.ends sf_buffer
