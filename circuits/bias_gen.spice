* Constant-gm bias generator

.subckt bias_gen VDD VSS ibias_core ibias_buf ibias_det irep en en_n test_n

* Build the K = 4 beta multiplier
* Unit of every PMOS mirror, 10 uA at a Vdsat near 0.2 V, 1 um long for output resistance
XPA1 gate_n gate_p VDD VDD sg13_lv_pmos w=4u l=1u ng=2
XPA2 gate_n gate_p VDD VDD sg13_lv_pmos w=4u l=1u ng=2
XPB1 gate_p gate_p VDD VDD sg13_lv_pmos w=4u l=1u ng=2
XPB2 gate_p gate_p VDD VDD sg13_lv_pmos w=4u l=1u ng=2
* 4 um long to follow square law, W/L of 2 to hold the drop on XR near 0.12 V
XNA gate_n gate_n VSS VSS sg13_lv_nmos w=8u l=4u ng=2
XNB1 gate_p gate_n degeneration VSS sg13_lv_nmos w=8u l=4u ng=2
XNB2 gate_p gate_n degeneration VSS sg13_lv_nmos w=8u l=4u ng=2
XNB3 gate_p gate_n degeneration VSS sg13_lv_nmos w=8u l=4u ng=2
XNB4 gate_p gate_n degeneration VSS sg13_lv_nmos w=8u l=4u ng=2
* 6.1 kohm sets the gm of XNA to 1/R at 20 uA a branch
XR degeneration VSS VSS rppd w=1u l=23.4u b=0

* Start the loop from zero current
* XSENSE holds sense low whenever the loop carries current, so XSTART conducts
* only while gate_n sits below threshold.
* Minimum width and 10 um length keep the pull-up under 1.1 uA at every corner
XPULL sense VSS VDD VDD sg13_lv_pmos w=0.15u l=10u
* Sinks many times the pull-up current once gate_n reaches threshold
XSENSE sense gate_n VSS VSS sg13_lv_nmos w=1u l=1u
* 1 um length limits the start-up current
XSTART gate_p sense start_tail VSS sg13_lv_nmos w=0.5u l=1u
* cuts the start-up path in power-down, so it never fights the hold on gate_p
XCUT start_tail en VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* Hold the loop at zero current in power-down
* gate_p carries about 3 pF of mirror gates, which 1 um of PMOS pulls up in about 20 ns.
* Waking up releases the loop from this state, so the start-up device runs every time.
XHOLDP gate_p en VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XHOLDN gate_n en_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* Source the LNA core bias
* 22 units for 220 uA, one instance of 44 fingers
XCORE ibias_core gate_p VDD VDD sg13_lv_pmos w=88u l=1u ng=44

* Source the buffer bias
* 12.5 units for 125 uA, one instance of 25 fingers
XBUF ibias_buf gate_p VDD VDD sg13_lv_pmos w=50u l=1u ng=25

* Source the detector bias
* 10 units for 100 uA, one instance of 20 fingers
XDET det_source gate_p VDD VDD sg13_lv_pmos w=40u l=1u ng=20
* cut it outside test mode
* The detector's hold sinks ibias_det to VSS outside test mode, and without the cut it sank
* the whole 100 uA there. In test mode its source sits near 0.75 V, where 8 um drops about
* 130 mV and leaves XDET 99% of its current (4 um dropped 200 mV and left 98%).
XDETCUT ibias_det test_n det_source VDD sg13_lv_pmos w=8u l=0.13u ng=1

* Copy the reference for TEST
* 5 units for 50 uA, 2.5 times the reference branch, one instance of 10 fingers
XREP irep gate_p VDD VDD sg13_lv_pmos w=20u l=1u ng=10
.ends bias_gen
