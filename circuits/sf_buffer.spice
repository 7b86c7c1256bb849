* Output source follower

.subckt sf_buffer out RFOUT ibias VDD VSS

* follow out into 50 ohm
* Four instances split the gate resistance. 128 um gives 32 mS at 3.6 mA at tt.
xm3a VDD out src VSS sg13_lv_nmos w=32u l=0.13u ng=16 rfmode=1
xm3b VDD out src VSS sg13_lv_nmos w=32u l=0.13u ng=16 rfmode=1
xm3c VDD out src VSS sg13_lv_nmos w=32u l=0.13u ng=16 rfmode=1
xm3d VDD out src VSS sg13_lv_nmos w=32u l=0.13u ng=16 rfmode=1

* sink the follower current
* diode for the 100 uA from bias_gen, 0.26 um long for output resistance
xm4d ibias ibias VSS VSS sg13_lv_nmos w=4u l=0.26u ng=2
* four times 40 um, 40 times the diode, 3.6 mA at tt at the lower drain voltage
xm4a src ibias VSS VSS sg13_lv_nmos w=40u l=0.26u ng=20
xm4b src ibias VSS VSS sg13_lv_nmos w=40u l=0.26u ng=20
xm4c src ibias VSS VSS sg13_lv_nmos w=40u l=0.26u ng=20
xm4e src ibias VSS VSS sg13_lv_nmos w=40u l=0.26u ng=20
* 0.6 pF, keeps RF off the mirror gate
xcm4 ibias VSS cap_cmim w=20u l=20u

* block DC at the output
* 9.6 pF, 3 ohm at 5.25 GHz
xcout src RFOUT cap_cmim w=80u l=80u
.ends sf_buffer
