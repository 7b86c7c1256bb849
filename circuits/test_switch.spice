* TEST pin switch

.subckt test_switch det irep TEST TEST_EN test_n en en_n VDD VSS

* hold an open pin low
* 1.3 to 4.4 uA, 4 mV across the 1 kohm drive
* Two 0.3/10 um halves in series stand in for 0.15/10 um, where the kit's generator
* puts the drain contact too close to the gate contact.
XMpd1 TEST_EN VDD pulldown_mid VSS sg13_lv_nmos w=0.3u l=10u ng=1
XMpd2 pulldown_mid VDD VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1

* invert the mode select
* threshold 0.55 to 0.69 V, test_n also drives the detector's switches
XMip test_raw TEST_EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMin test_raw TEST_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* low-pass test_n
* Straight from the inverter, test_n followed VDD's RF ripple, and a hold device with its gate
* on test_n and its drain at VSS saw 1.342 V at fast_cold with -10 dBm at RFIN. 19.4 kohm
* (38 um of rppd in four 9.5 um segments) into 0.1 pF (8.2 um square of cap_cmim) puts the
* corner near 80 MHz, and a 2 ns time constant slows test-mode entry by a few ns.
xrtf test_raw test_n VSS rppd w=0.5u l=38u b=0
xctf test_n VSS cap_cmim w=8.2u l=8.2u

* pass det in test mode
* Levels through either gate stay at or below 0.3 V, where the NMOS conducts. At slow_cold the
* PMOS is off there, and the NMOS width alone sets the on-resistance.
* 8 um, 0.31 kohm at 0.3 V and slow_cold, half of the path to TEST
XM1n det TEST_EN pass VSS sg13_lv_nmos w=8u l=0.13u ng=2
* conducts above mid-rail only
XM1p det test_n pass VDD sg13_lv_pmos w=4u l=0.13u ng=1

* pass irep in normal mode
* 31 mV at 50 uA and slow_cold
XM2n irep test_n pass VSS sg13_lv_nmos w=4u l=0.13u ng=1
* conducts above mid-rail only
XM2p irep TEST_EN pass VDD sg13_lv_pmos w=4u l=0.13u ng=1

* open TEST in power-down
* With EN low, TEST carries no current whatever TEST_EN does.
* 8 um, the other 0.31 kohm of the det path
XM3n pass en TEST VSS sg13_lv_nmos w=8u l=0.13u ng=2
XM3p pass en_n TEST VDD sg13_lv_pmos w=4u l=0.13u ng=1

.ends test_switch
