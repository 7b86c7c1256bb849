* Test-mode power detector

.subckt power_detector out det TEST_EN ibias_det VDD VSS

* couple out to the follower gate
* 135 fF, gate share about 0.95 against 7 fF at the gate
XCc out gate cap_cmim w=10u l=9u
* 31 kohm, far above the 0.5 kohm of Cc at 2.45 GHz
XRg gate ibias_det VSS rppd w=0.5u l=60u b=0

* follow and filter
* small gate, near weak inversion at 5 uA
XMf VDD gate det VSS sg13_lv_nmos w=3u l=0.13u ng=1
* 1 pF, RF ground at the source, 10 pF at TEST sets the settling
XCf det VSS cap_cmim w=26u l=26u

* sink 5 uA in test mode
* The sink is 4/3 as wide as its diode because it runs at 0.2 V against 0.45 V on the diode, and
* DIBL of the short channel would leave it near 4 uA.
* matched length to the diode
XMs det mirror sink_tail VSS sg13_lv_nmos w=4u l=0.13u ng=1
* 10 mV at 5 uA, same as the diode's switch
XSs sink_tail TEST_EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* set the gate bias with a replica
* The replica copies the follower at the same current, so det idles at its resistor drop. In
* normal mode the switches open both branches and ibias_det rises to VDD with no current.
* copy of the follower
XMr ibias_det ibias_det replica VSS sg13_lv_nmos w=3u l=0.13u ng=1
* 40 kohm, 0.2 V idle at 5 uA
XRr replica replica_tail VSS rppd w=0.5u l=77u b=0
* cuts the branch in normal mode
XSr replica_tail TEST_EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* split off the sink reference
* Resistor above and diode below match the replica branch in reverse order, which divides
* ibias_det about evenly over the corners.
* equal to the replica resistor
XRm ibias_det mirror VSS rppd w=0.5u l=77u b=0
* same device as the replica
XMm mirror mirror mirror_tail VSS sg13_lv_nmos w=3u l=0.13u ng=1
* cuts the branch in normal mode
XSm mirror_tail TEST_EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

.ends power_detector
