* Test-mode power detector

.subckt power_detector out det TEST_EN test_n en_n ibias_det VDD VSS

* couple out to the follower gate
* 0.3 pF, gate share above 0.9 against about 15 fF at the gate, top plate on the gate so
* that the bottom plate's substrate capacitance hangs on out
XCc gate out cap_cmim w=14.1u l=14.1u
* 40 kohm, because outside test mode ibias_det is held at VSS and a lower value loads out
* through Cc (9.6 kohm cost 0.1 dB of S21 at 5.25 GHz at slow_cold)
XRg gate ibias_det VSS rppd w=0.5u l=77u b=0

* supply the follower in test mode only
* Both PMOS conduct only with test_n and en_n low. Outside test mode the follower's drain
* is cut, so a strong signal at out can no longer pump det above VDD.
* 4 um each, about 20 mV at 50 uA
XPc1 drain_a test_n VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XPc2 drain en_n drain_a VDD sg13_lv_pmos w=4u l=0.13u ng=1

* follow and filter
* 6 um at 50 uA, five times the first cut's density. A wider follower settles faster but
* its gate loads out, and 30 um moved S21 at 5.25 GHz by 0.47 dB at slow_cold.
XMf drain gate det VSS sg13_lv_nmos w=6u l=0.13u ng=1
* 1.35 pF, the largest single cap_cmim, RF ground at the source
XCf det VSS cap_cmim w=30u l=30u

* sink 50 uA in test mode
* The sink is 4/3 as wide as its diode because it runs at 0.2 V against 0.45 V on the diode, and
* DIBL of the short channel would leave it near 40 uA.
* matched length to the diode
XMs det mirror sink_tail VSS sg13_lv_nmos w=40u l=0.13u ng=4
* 10 mV at 50 uA, same as the diode's switch
XSs sink_tail TEST_EN VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2

* hold det and the gate bias at VSS outside test mode
* Either switch holds its node, test_n in normal mode and en_n in power-down.
XDh1 det test_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XDh2 det en_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* 2 um, because in normal mode bias_gen sources 100 uA into ibias_det, held near 40 mV
XBh1 ibias_det test_n VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XBh2 ibias_det en_n VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* set the gate bias with a replica
* The replica copies the follower at the same current, so det idles at its resistor drop.
* Outside test mode the switches open both branches.
* copy of the follower
XMr ibias_det ibias_det replica VSS sg13_lv_nmos w=6u l=0.13u ng=1
* 4 kohm, 0.2 V idle at 50 uA
XRr replica replica_tail VSS rppd w=1u l=15.2u b=0
* cuts the branch in normal mode
XSr replica_tail TEST_EN VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2

* split off the sink reference
* Resistor above and diode below match the replica branch in reverse order, which divides
* ibias_det about evenly over the corners.
* equal to the replica resistor
XRm ibias_det mirror VSS rppd w=1u l=15.2u b=0
* same device as the replica
XMm mirror mirror mirror_tail VSS sg13_lv_nmos w=30u l=0.13u ng=4
* cuts the branch in normal mode
XSm mirror_tail TEST_EN VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2

.ends power_detector
