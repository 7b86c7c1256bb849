* Output source follower

.subckt sf_buffer out RFOUT ibias VDD VSS

* follower, four instances to split the gate resistance
xm3a VDD out src VSS sg13_lv_nmos w=32u l=0.13u ng=16 rfmode=1
xm3b VDD out src VSS sg13_lv_nmos w=32u l=0.13u ng=16 rfmode=1
xm3c VDD out src VSS sg13_lv_nmos w=32u l=0.13u ng=16 rfmode=1
xm3d VDD out src VSS sg13_lv_nmos w=32u l=0.13u ng=16 rfmode=1

* sink mirror, 40 times its diode
xm4d ibias ibias VSS VSS sg13_lv_nmos w=4u l=0.26u ng=2
xm4a src ibias VSS VSS sg13_lv_nmos w=40u l=0.26u ng=20
xm4b src ibias VSS VSS sg13_lv_nmos w=40u l=0.26u ng=20
xm4c src ibias VSS VSS sg13_lv_nmos w=40u l=0.26u ng=20
xm4e src ibias VSS VSS sg13_lv_nmos w=40u l=0.26u ng=20
xcm4 ibias VSS cap_cmim w=20u l=20u

* output DC block
xcout src RFOUT cap_cmim w=80u l=80u
.ends sf_buffer
