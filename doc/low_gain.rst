Low-gain mode
=============

A client next to the access point arrives far above the high-gain compression. The
receiver maximum input level is -10 dBm for DSSS (802.11b) and -20 dBm for ERP-OFDM
(802.11g), and OFDM peaks sit about 10 dB above the mean (IEEE 802.11, receiver maximum input
level of each PHY). Pin LG selects a low-gain path for these signals. In low gain M1's gate
is grounded by the power-down gate switch, and a switched bypass from RFIN joins the
amplifier at out, so the follower drives RFOUT in both gains and the detector sees both.

=====  =====  ===========  =================================  =======================
EN     LG     Mode         M1 path                            Bypass
=====  =====  ===========  =================================  =======================
0      any    power-down   gate grounded, no bias             off, middle held at VSS
1      0      high gain    on                                 off, middle held at VSS
1      1      low gain     gate grounded, replica held off    on
=====  =====  ===========  =================================  =======================

An open LG pin is high gain, because a long NMOS pair in mode_control pulls it low as on EN.
EN low wins over LG, so in power-down the bypass is off and 0 dBm of transmitter leakage
meets the same grounded gate as before the low-gain mode.

Hand calculation
----------------

This calculation fixed the topology and the first sizes before any of it was drawn. The
reactances are arithmetic on the netlists' values. The impedance at out and the bypass's
S-parameters come from one-off AC and S-parameter runs at the four corners on the extracted
top cell of the power-down mode (commit 7e1c702), with M1's gate tied to VSS through 13 ohm
in place of the gate switch and the bypass added as a schematic.

Grounding M1's gate or steering its current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Steering M1's current away from out keeps the high-gain input match, so the bypass must then
present a high impedance at RFIN, and out receives only the fraction of RFIN that a high
series impedance passes: about -9.5 dB of S21 at tt before the follower's slow_cold loss.
Steering also leaves the cascode with out at VDD plus the bypass's swing across its gate and
drain (finding 41 of the design review) and adds a dump device to the overstress list.

Grounding M1's gate reuses the power-down switch, draws no core current in low gain (about
6.5 mW in all at tt against 12.6 mW) and leaves the input network as a reactance. With the
gate at VSS through the switch (12.5 ohm), Cin (2.4 pF), Lg (4.8 nH) and the L1-C1 tank
(2.4 nH, 0.79 pF) present

=========  ==========  ==========  ==========  ===============
Band       Cin         Lg          L1 || C1    RFIN
=========  ==========  ==========  ==========  ===============
2.45 GHz   -j27 ohm    +j74 ohm    +j67 ohm    about +j114 ohm
5.25 GHz   -j13 ohm    +j158 ohm   -j74 ohm    about +j71 ohm
=========  ==========  ==========  ==========  ===============

The bypass must then carry a conductance of 20 mS with a susceptance of about +8.8 mS at
2.45 GHz and +14 mS at 5.25 GHz, so that RFIN sees 50 ohm. The gate is grounded, so M1 sees
no swing in low gain, and the gate switch's drive and sink share m1_off (finding 37), so its
gate stays 60 to 110 mV below VDD with the low-gain current through it. Grounding is chosen.

The load the bypass drives
~~~~~~~~~~~~~~~~~~~~~~~~~~

With M1 off, out is the double-tuned load with the follower's gate. Its impedance in the
one-off AC runs is 62 to 83 ohm at 2.45 GHz and 131 to 155 ohm near 5.25 GHz over the four
corners, with a reactance that crosses zero in each band. The follower passes 0.53 of out to
a 50 ohm RFOUT at tt. A path of about 20 ohm from RFIN to out therefore gives

- S21 near -5 dB at tt and near -8 dB at slow_cold, inside -10 to 0 dB and 16 to 19 dB
  below high gain;
- an input of about 105 + j23 ohm at 2.45 GHz and 85 + j38 ohm at 5.25 GHz, since the shunt
  reactance of the input network raises the real part: S11 near -8.5 dB at tt and -7.3 dB at
  the slow corners, too close to the -7 dB aimed at.

Two changes recover the match. Larger series capacitors bring the path's reactance nearer
the -j18 ohm that cancels the input network, and a capacitor to VSS at the middle of the
bypass, which the off state holds at VSS anyway, cancels some of out's capacitive reactance in
the upper band. In the one-off runs:

==================================  ===================  ============================
Bypass (60 um switches)             Worst S11 in a band  S21 at 2.45 GHz, slow_cold
==================================  ===================  ============================
2.7 pF blocks, no middle capacitor  -7.0 dB              -8.2 dB
5.4 pF blocks, no middle capacitor  -7.2 dB              -7.8 dB
5.4 pF blocks, 0.3 pF middle        -8.7 dB              -8.2 dB
4 pF blocks, 0.3 pF middle          -8.3 dB              -8.4 dB
==================================  ===================  ============================

The bypass
~~~~~~~~~~

The bypass is a T of NMOS switches between two DC blocks. Every switch is NMOS (finding 32).

- Series switches of 60 um at 0.13 um. Their gates are fed from bypass_on through 50 kohm,
  so an on gate rides its channel at RF. The first cut set the channel at a fifth of VDD with
  an rppd divider on bypass_on, so that an on switch holds about 0.84 V of Vgs at slow_cold
  and 1.06 V at fast_cold, and with 0 dBm at RFIN (0.32 to 0.46 V peak) no terminal pair sees
  VDD plus the signal (finding 38).
- The middle node held at VSS while the bypass is off: 0.3 pF to VSS at RF and its 40 kohm
  channel feed, with the divider at VSS whenever bypass_on is low, at DC. In high gain the
  two off series switches then isolate RFIN from out, so S12 and mu do not move. In
  power-down 0 dBm swings RFIN 0.5 to 0.6 V peak, and the off switch on the RFIN side can
  conduct a little on the negative half, since its gate rides through 50 kohm and sees about
  half of the swing, but only into the held middle and never on toward out (finding 39).
- DC blocks of 5.4 pF on each side (3600 um2 of cap_cmim each) and 0.3 pF from the middle
  to VSS.

The first drawn cut also had a 10 um NMOS shunt from the middle to VSS, on whenever the
bypass was off. With its gate at VDD it saw more than 1.32 V at fast_cold, and a second cut
that held the channel with a diode stack made the extracted transients stop (Design failures
page). Neither is in the circuit.

In high gain the off bypass adds the RFIN side's junction and overlap capacitance to RFIN
and the out side's to out. The match is recentred on the extracted top cell with it; the
noise figure may rise by at most 0.2 dB against the power-down mode.

Compression
~~~~~~~~~~~

The follower limits the low-gain compression. At slow_cold it carries about 2.7 mA into
50 ohm, and low-gain S21 near -8 dB there keeps the output swing at -5 dBm in to about
-13 dBm out, well inside the follower's class-A range. The bypass switches see under 0.2 V
across their channels at -5 dBm.

As built
--------

The drawn bypass (circuits/bypass.spice, layout/bypass.tcl) keeps the topology and sizes of
the hand calculation: 60 um series switches at 0.13 um, 5.4 pF DC blocks (six 24 by 25 um
cap_cmim plates each), 0.3 pF from the middle to VSS, 50 kohm gate feeds and 40 kohm channel
feeds. The divider on bypass_on is 78 and 20 kohm, so the channel sits at about 0.24 V in low
gain and at VSS otherwise. The cell is 120 by 80 um and sits below the core, between RFIN at
the bottom edge and a Metal4 riser to out. lna_core's 73 fF centring capacitor at out was
taken out, because the bypass's off-state capacitance and wiring now centre out's tuning in
its place.

Against the hand calculation, in the sign-off run named in the README's Results (extracted
top cell):

==================================  =========================  ================================
Figure                              Hand calculation           As built
==================================  =========================  ================================
S21 at 2.45 GHz, tt / slow_cold     about -5 / -8 dB           -6.73 / -8.51 dB
Worst S11 in a band                 -8.7 dB (one-off run)      -8.94 dB (slow_cold, high band)
Input 1 dB compression, slow_cold   above -5 dBm               -0.72 / -1.69 dBm
Supply power at tt                  about 6.5 mW               6.50 mW
==================================  =========================  ================================

S21 at tt sits 1.7 dB below the hand estimate, which took the follower's tt gain and a
20 ohm path, and at slow_cold 0.3 dB below the one-off run with the same bypass sizes; the
part of the difference at tt that the drawn wiring makes was not separated. Every low-gain
row is met at every corner; the noise figure's aim of 10 dB is not (Datasheet, Low gain).

What the low-gain mode costs high gain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The off bypass adds its junction, overlap and wiring capacitance at RFIN and at out. High
gain against the power-down mode's clean-clone CI run at commit ea384ba, both on the
extracted top cell, the figures after from the sparam and noise benches at commit 90556e9
(``signoff sim signoff/dualband_lna.toml sparam noise --corner C``):

=========================  =============  =============  =============  =============
Figure, 2.45 / 5.25 GHz    tt             slow_cold      slow_hot       fast_cold
=========================  =============  =============  =============  =============
S21 before (dB)            13.56 / 12.42  10.68 / 10.10  12.41 / 11.80  13.98 / 12.17
S21 after (dB)             13.10 / 11.70  10.31 / 9.46   11.99 / 11.13  13.54 / 11.44
NF before (dB)             2.16 / 3.19    2.15 / 3.19    2.69 / 3.73    1.68 / 2.80
NF after (dB)              2.22 / 3.28    2.19 / 3.23    2.75 / 3.78    1.73 / 2.92
=========================  =============  =============  =============  =============

S21 falls by 0.37 to 0.46 dB at 2.45 GHz and 0.64 to 0.73 dB at 5.25 GHz, and the noise
figure rises by 0.04 to 0.13 dB, inside the 0.2 dB allowed; every row of the specification
stays met at every corner.
