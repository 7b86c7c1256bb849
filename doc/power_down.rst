Power-down mode
===============

The access point transmits on the same antenna, so the LNA is switched off for every
transmit burst and must be back inside the SIFS (10 us at 2.4 GHz, 16 us at 5 GHz) once the
burst ends. The pin EN turns the amplifier on when high. An open pin is power-down, because
a long NMOS in mode_control pulls it low, as the TEST_EN pin is pulled low in test_switch.

Each block switches itself from EN and from en_n, the output of mode_control's one inverter:

=================  ============================================================================
Block              In power-down
=================  ============================================================================
bias_gen           gate_p held at VDD, gate_n at VSS, the start-up device's path cut, so
                   every output carries no current and the two never fight
lna_core           M1's gate grounded by a 40 um NMOS of its own at the gate node, the
                   replica node held at VSS
sf_buffer          M4's mirror gate held at VSS
power_detector     det and ibias_det held at VSS and the follower's drain cut from VDD,
                   whenever the detector is not in use (power-down or TEST_EN low)
                   (bias_gen also cuts the detector's 100 uA at its source then, below)
test_switch        TEST cut from both of its sources by a third transmission gate on EN
=================  ============================================================================

Hand calculation
----------------

The first cut is sized by the estimates below. The off-state currents per micron and the
gate switch's on-resistance come from operating points of single kit devices at each corner
(a one-off run); the rest is arithmetic on the netlists' values.

Leakage in power-down
~~~~~~~~~~~~~~~~~~~~~

With gate_p at VDD, every PMOS of bias_gen is off with about VDD across it (186 um at
L = 1 um). M1 (256 um at 0.13 um) is off under M2, whose gate stays at VDD. The follower M3
keeps its gate at VDD, so the mirror M4 (160 um at 0.26 um) is off with about 0.9 V across
it. Everything else is off with no voltage across it, or is a capacitor.

==========  ==================  ==================  ===============  ==============
Corner      NMOS 0.13 um        NMOS 0.26 um        PMOS 1 um        Sum
==========  ==================  ==================  ===============  ==============
tt          63 pA/um, 16 nA     345 pA/um, 55 nA    2.9 pA/um        72 nA
slow_cold   0.1 pA/um           0.5 pA/um           0.1 pA/um        under 1 nA
slow_hot    76 pA/um, 19 nA     792 pA/um, 127 nA   16 pA/um, 3 nA   150 nA
fast_cold   16 pA/um, 4 nA      50 pA/um, 8 nA      2.5 pA/um        12 nA
fast_hot    3.7 nA/um, 0.95 uA  17 nA/um, 2.7 uA    148 pA/um        3.7 uA
==========  ==================  ==================  ===============  ==============

fast_hot (ff, 1.32 V, 85 C) is a crossing, outside the CI corners. Every corner is under the
1 uA aimed at typical and the 10 uA aimed at every corner. Note that a bench reading taken a
few microseconds after entry also sees M3 charging Cout (9.6 pF) as M3's source rises in
subthreshold. That current falls as C n kT/q / t, about 90 nA at 3.8 us.

Wake-up
~~~~~~~

=============================  =================================================  ============
Path                           Estimate                                           Time
=============================  =================================================  ============
bias loop                      the start-up device (0.5/1 um, 10 to 20 uA) pulls  0.15 to
                               gate_p (about 3 pF of mirror gates) down by         0.3 us
                               0.6 V, then the loop settles
M1's gate through Rb           19.4 kohm times Cin, Cgs, the extra Cgs and the    56 ns time
                               switch (about 2.9 pF), 2.9 time constants into     constant,
                               the 29 mV that moves S21 by 1 dB at tt             0.16 us
replica and M4's mirror        Crep (1.35 pF) charged by 220 uA, M4's gate         under 5 ns
                               (1.2 pF) by 125 uA
follower output                Cout discharged from 0.9 V by M4's 4.9 mA          1 ns
detector and test switch       det and the tester's 10 pF charged by the          about 0.1 us
(TEST_EN high)                 follower, then six 18 ns time constants to 0.2 mV
=============================  =================================================  ============

The loop dominates, so the wake-up is near 0.3 to 0.45 us at every corner, against the 2 us
limit and the 1 us aim.

M1's gate with 0 dBm at RFIN
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

0 dBm from 50 ohm is 0.632 V of source EMF. With M1 off its gate holds about 0.3 pF, and the
input network is Cin, Lg, the L1-C1 tank, the gate and Ls in series.

===================  ===========================  ========================  ================
Frequency            Series reactance, gate open  Gate voltage, no switch   With the switch
===================  ===========================  ========================  ================
2.45 GHz             -j94 ohm, 5.7 mA             1.2 V peak                0.07 to 0.11 V
5.25 GHz             -j12 ohm, 8.9 mA             0.9 V peak                0.09 to 0.16 V
===================  ===========================  ========================  ================

Without the switch the gate's DC level is 0 V (the replica node is held at VSS), so the peaks
turn M1 on, the off amplifier passes the burst, and M1 sees its gate swing plus the 1.1 V at
its drain, about 2.3 V. With the gate grounded, the network from RFIN is an inductive
reactance (about j114 ohm at 2.45 GHz and j71 ohm at 5.25 GHz), 5.1 and 7.3 mA flow, and the
switch's 12.5 ohm (fast_cold) to 21.5 ohm (slow_hot) leaves the swing above. Note that the
switch's own gate sits at en_n, which is VDD, so its gate-drain voltage reaches VDD plus
that swing. At fast_cold, where VDD is 1.32 V, that exceeds 1.32 V by the swing.

As built, the switch and the replica hold take their gate from en_n through 100 kohm of rppd
into a sink that is on only in power-down, so their gate sits 60 to 110 mV below VDD (failure
notes, "Gate switch oxide at fast_cold"). The overstress bench on the extracted top cell read
1.32 V in power-down and 1.317 V in high gain at -10 dBm at fast_cold (``signoff sim
signoff/dualband_lna.toml overstress --corner fast_cold``, after test_n was low-passed); the
sign-off run holds rows overstress_pd and overstress_hg at every corner. In the clean-clone CI run at commit
ea384ba they read 1.082 to 1.32 V in power-down and 1.076 to 1.317 V in high gain over the
four corners, the highest at fast_cold on the gate of the detector's det hold, where 1.32 V is
VDD itself, the hold's gate being at test_n.

With TEST_EN high and EN low, test_switch's third transmission gate, switched by EN, cuts TEST
from both det and irep, and the detector's holds keep det and ibias_det at VSS, since the
detector is in use only with EN and TEST_EN both high; TEST then carries no current (row
pd_test_current, with the tester forcing 0.2 V).

The detector's bias outside test mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the power-down mode first built, bias_gen still sourced the detector's 100 uA into
ibias_det whenever the detector was not in use, and the hold sank it to VSS, so the supply
power at tt rose from 12.58 to 12.70 mW (finding 36 of the design review). An 8 um PMOS in
series with that output of bias_gen, its gate on test_n, now cuts the current at its source
outside test mode; det and ibias_det stay held at VSS, and bias_gen's own configuration holds
the cut current (row det_bias_cut). The supply power at tt is 12.58 mW again, 0.12 mW saved
(startup bench on the extracted top cell; the run is named in the README's Results), and the
detector and loading rows are met at every corner in the same run.
