* Mode control

.subckt mode_control EN en_n VDD VSS

* hold an open pin low
* 1.3 to 4.4 uA, 4 mV across the 1 kohm drive, as on TEST_EN
* Two 0.3/10 um halves in series stand in for 0.15/10 um, where the kit's generator
* puts the drain contact too close to the gate contact.
XMpd1 EN VDD pulldown_mid VSS sg13_lv_nmos w=0.3u l=10u ng=1
XMpd2 pulldown_mid VDD VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1

* invert the enable
* en_n drives about 0.2 pF of switch gates, which 2 um of PMOS charges in about 1 ns
XMip en_n EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMin en_n EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

.ends mode_control
