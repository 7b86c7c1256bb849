* Mode control

.subckt mode_control EN LG en_n m1_off bypass_on bypass_off VDD VSS

* hold an open EN low
* 1.3 to 4.4 uA, 4 mV across the 1 kohm drive, as on TEST_EN
* Two 0.3/10 um halves in series stand in for 0.15/10 um, where the kit's generator
* puts the drain contact too close to the gate contact.
XMpd1 EN VDD pulldown_mid VSS sg13_lv_nmos w=0.3u l=10u ng=1
XMpd2 pulldown_mid VDD VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1

* invert the enable
* en_n drives about 0.2 pF of switch gates, which 2 um of PMOS charges in about 1 ns
XMip en_n EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMin en_n EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* hold an open LG low, so an open pin is high gain
XMpd3 LG VDD lg_pulldown_mid VSS sg13_lv_nmos w=0.3u l=10u ng=1
XMpd4 lg_pulldown_mid VDD VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1

* invert the gain select
* lg_n drives one gate of each NAND below
XMlp lg_n LG VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMln lg_n LG VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* turn M1's gate switch on in power-down or in low gain
* m1_off drives the core's 100 kohm and the gates of its sink, a few fF
XMap m1_off EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMbp m1_off lg_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMan m1_off EN m1_off_mid VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMbn m1_off_mid lg_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* hold the bypass off unless EN and LG are both high
* EN low wins, so in power-down the bypass is off whatever LG does
XMcp bypass_off EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMdp bypass_off LG VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMcn bypass_off EN bypass_off_mid VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMdn bypass_off_mid LG VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* turn the bypass on
* bypass_on sources about 12 uA into the bypass's channel divider, 2 um of PMOS drops
* under 20 mV of it
XMop bypass_on bypass_off VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMon bypass_on bypass_off VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

.ends mode_control
