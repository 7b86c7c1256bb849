Dual-band LNA datasheet
=======================

The IP is a concurrent dual-band low-noise amplifier for an 802.11a/b/g access-point chip
on IHP SG13G2. It amplifies 2.40 to 2.4835 GHz and 5.15 to 5.35 GHz at the same time from
one 50 ohm input into one 50 ohm output, with a notch between the bands. It runs from
1.2 V (1.08 to 1.32 V) over -40 to 85 C and takes 12.6 mW at typical. A test mode switches
a square-law detector on the LNA output to the TEST pin, so a wafer-sort tester can check
the gain and the position of the bands with RF tones and a DC voltmeter. A low level on
EN powers the amplifier down for the access point's own transmit bursts. A high level on LG
selects a low-gain mode for the strongest signals, 17 to 20 dB below high gain.

The core is an inductively degenerated cascode on sg13_lv MOS. A parallel L1-C1 tank in
series with the gate of M1 matches both bands with one real part, and a series L2-C2
branch at the cascode drain puts a zero of the load between the two gain peaks. A source
follower drives RFOUT. A constant-gm bias with a start-up circuit feeds every block. In
low gain M1's gate is grounded and a bypass of two NMOS switches between cap_cmim DC blocks
carries RFIN to out, so the same follower drives RFOUT and the detector sees both gains.

::

                 Lg      L1 || C1                  VDD: Ld + Rd, L2 - C2
    RFIN -+-Cin--@---------@------- M1 gate            |
          |                    lna_core ------- out ---+----> sf_buffer --Cout--> RFOUT
          |                     |  Ls            |     |
          |                     @                |     +--Cc--> power_detector --> det
          +-- bypass: Ca - S1 - S2 - Cb ---------+                                 |
    bias_gen --ibias_core--> lna_core                         test_switch <--------+
             --ibias_buf---> sf_buffer                          |    ^---- irep (bias_gen)
             --ibias_det---> power_detector                   TEST <---- TEST_EN
    EN, LG --> mode_control --en_n, m1_off--> the blocks, --bypass_on--> bypass
    @ = inductor terminal, a pin of the drawn cell; the inductors are off-cell

Pins
----

The drawn cell is dualband_top. Its ports are labelled on metal, the inductor terminals on
TopMetal2 at the left edge of the cell.

=========  ===========  ==============================================================
Pin        Direction    Function
=========  ===========  ==============================================================
RFIN       in           50 ohm RF input, DC blocked inside
RFOUT      out          50 ohm RF output, DC blocked inside
TEST       analog out   test mode: detector voltage; normal mode: irep, about 50 uA at
                        tt, sourced into a tester that holds the pin at 0.2 V
TEST_EN    in           high selects test mode; pulled low inside, so an open pin is
                        normal mode
EN         in           high turns the amplifier on, low is power-down; pulled low
                        inside, so an open pin is power-down
LG         in           high selects low gain while EN is high; pulled low inside, so
                        an open pin is high gain; EN low wins
VDD        supply       1.2 V, 1.08 to 1.32 V
VSS        ground       RF and DC ground
lg_in      inductor     Lg from lg_in to tank_in
tank_in    inductor     Lg and L1 meet here
gate       inductor     L1 from tank_in to gate (M1's gate)
src        inductor     Ls from src to VSS (M1's source)
out        inductor     Ld from out to ld_in (the cascode's drain)
ld_in      inductor     Ld's far end, Rd to VDD inside
l2_in      inductor     L2 from l2_in to VDD
=========  ===========  ==============================================================

Inductors
---------

You supply the five inductors next to the cell. Every figure on this page assumes a
lumped inductor with a Q of 12 at 2.45 and 5.25 GHz (circuits/ind_q12.spice), 80 fF of
pad and ESD capacitance at RFIN and RFOUT, VDD fed through 0.5 ohm and 0.5 nH, and VSS
tied to the ground of the RF ports with no inductance between them. Inductance in series
with VSS adds to Ls and is shared by the input and the output, so it moves the match and
lowers the stability margin; keep VSS on a low-inductance ground such as a downbonded
paddle.

========  =======  =================  =====================================================
Name      Value    Terminals          Role
========  =======  =================  =====================================================
Lg        4.8 nH   lg_in, tank_in     input match, with Ls and M1's gate capacitance
L1        2.4 nH   tank_in, gate      tank with C1, resonant between the bands
Ls        0.55 nH  src, VSS           degeneration, sets the real part of the input
Ld        3.7 nH   out, ld_in         load, with Rd in series
L2        9 nH     l2_in, VDD         series branch with C2, the load's zero (notch)
========  =======  =================  =====================================================

Modes
-----

====  ====  =======  ============  ================  ==================================================
EN    LG    TEST_EN  Mode          Detector          TEST
====  ====  =======  ============  ================  ==================================================
1     0     0        high gain     off, no current   irep, sourced into a tester holding 0.2 V
1     1     0        low gain      off, no current   irep, sourced into a tester holding 0.2 V
1     0/1   1        test          on                det, read as DC with RF off and with each tone, in
                                                     either gain
0     any   either   power-down    off, det held at  open: cut from det and irep, no current
                                   VSS
====  ====  =======  ============  ================  ==================================================

In low gain M1's gate is grounded by the power-down gate switch, the replica is held off
and the bypass is on; the follower and the bias loop run as in high gain, so the supply power
falls by the core's share (Low-gain mode below). EN low wins over LG: in power-down the bypass
is off too, and 0 dBm of transmitter leakage meets the same grounded gate as without LG.

In power-down no block carries current: the bias loop is held at zero current, M1's gate
is grounded by a switch of its own against the transmitter's leakage at RFIN, and the
follower, the replica and the detector are off. The amplifier is back when EN rises, with
the bias start-up device running at every wake-up (Power-down mode page).

In normal mode the detector and switches change S21 by at most 0.06 and 0.25 dB at 2.45
and 5.25 GHz (extracted top cell, the sign-off run of the Performance table). The
wafer-sort procedure, its tones and its limits are in the Wafer-sort procedure page.

Performance
-----------

Every row of the specification, and the project's own rows of the power-down and low-gain
modes, at each corner, from ``signoff run signoff/dualband_lna.toml``, run by ``.ci/run`` on a
clean clone at commit 37179b7. Rows
marked extracted are simulated on the extracted layout of the whole drawn cell
(dualband_top, flat, with its wiring) and the inductor models. The IIP3 rows and the model's
S21 error come from the model, whose parameters come from simulations of the same
extraction at the same corner. The corners are tt (1.2 V, 27 C), slow_cold (ss, wcs
resistors and capacitors, 1.08 V, -40 C), slow_hot (the same at 85 C) and fast_cold (ff,
bcs, 1.32 V, -40 C). The table was printed by ``doc/datasheet_table.py`` from that run's
values and pasted here.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Source
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - S21 at 2.45 GHz, extracted
     - at least 8 dB
     - extracted
     - 13.1
     - 10.31
     - 11.99
     - 13.54
   * - S21 at 5.25 GHz, extracted
     - at least 8 dB
     - extracted
     - 11.7
     - 9.46
     - 11.13
     - 11.44
   * - Noise figure at 2.45 GHz from .noise, 290 K source, extracted
     - at most 5 dB
     - extracted
     - 2.216
     - 2.195
     - 2.749
     - 1.728
   * - Noise figure at 5.25 GHz from .noise, 290 K source, extracted
     - at most 5.5 dB
     - extracted
     - 3.284
     - 3.235
     - 3.785
     - 2.922
   * - Worst S11 from 2.40 to 2.4835 GHz, extracted
     - at most -7 dB
     - extracted
     - -12.53
     - -16.62
     - -15.21
     - -10.89
   * - Worst S11 from 5.15 to 5.35 GHz, extracted
     - at most -7 dB
     - extracted
     - -17.96
     - -11.3
     - -12.58
     - -12.47
   * - Frequency of the S21 minimum between the bands, extracted
     - at least 3.3 GHz, at most 3.9 GHz
     - extracted
     - 3.577
     - 3.417
     - 3.418
     - 3.758
   * - S21 at 2.45 GHz less S21 at the notch minimum, extracted
     - at least 12 dB
     - extracted
     - 32.46
     - 32.85
     - 32.32
     - 32.35
   * - Least Rollett factor K from 0.1 to 15 GHz, above 1, extracted
     - at least 1
     - extracted
     - 18.31
     - 29.16
     - 21.25
     - 16.98
   * - IIP3 at 2.45 GHz, from the model
     - at least -12 dBm
     - model
     - -6.933
     - -9.273
     - -6.577
     - -7.185
   * - IIP3 at 5.25 GHz, from the model
     - at least -12 dBm
     - model
     - -6.113
     - -8.42
     - -5.934
     - -5.67
   * - Model S21 at 2.45 GHz against the extracted transistors, absolute error
     - at most 1 dB
     - model
     - 0.0027
     - 0.0081
     - 0.0088
     - 0.0129
   * - Model S21 at 5.25 GHz against the extracted transistors, absolute error
     - at most 1 dB
     - model
     - 0.0398
     - 0.0571
     - 0.0513
     - 0.032
   * - Test mode: detector output rise at the test pin with -25 dBm in at 2.45 GHz, extracted
     - at least 10 mV
     - extracted
     - 30.2
     - 26.91
     - 22.09
     - 36.87
   * - Test mode: detector output rise at the test pin with -25 dBm in at 5.25 GHz, extracted
     - at least 10 mV
     - extracted
     - 23.49
     - 24.02
     - 19.86
     - 24.98
   * - Normal mode: absolute change of S21 at 2.45 GHz caused by the detector and switches, extracted
     - at most 0.3 dB
     - extracted
     - 0.04515
     - 0.06268
     - 0.06045
     - 0.02932
   * - Normal mode: absolute change of S21 at 5.25 GHz caused by the detector and switches, extracted
     - at most 0.3 dB
     - extracted
     - 0.1859
     - 0.2537
     - 0.2287
     - 0.1436
   * - Supply power in normal mode, from a transient, extracted
     - at most 14 mW
     - extracted
     - 12.58
     - 
     - 
     - 
   * - Bias settled after the start of a 1 us supply ramp
     - at most 2 us
     - extracted
     - 0.9264
     - 0.9874
     - 0.9988
     - 0.8932
   * - Least concurrent gain of two tones at 2.45 and 5.25 GHz, whole circuit in transient
     - at least 8 dB
     - extracted
     - 11.53
     - 
     - 
     - 
   * - Least concurrent gain of two tones at 2.45 and 5.25 GHz, whole circuit in transient
     - at least 8 dB
     - extracted
     - 11.53
     - 9.183
     - 10.94
     - 11.31
   * - S21 at 2.45 GHz over mismatch samples (10 mismatch samples)
     - at least 8 dB
     - extracted
     - 12.88 to 13.26
     - 
     - 
     - 
   * - S21 at 5.25 GHz over mismatch samples (10 mismatch samples)
     - at least 8 dB
     - extracted
     - 11.48 to 11.84
     - 
     - 
     - 
   * - Bias start-up over mismatch samples (10 mismatch samples)
     - at most 2 us
     - extracted
     - 0.9243 to 0.9278
     - 
     - 
     - 
   * - Test mode: det idles at or below 0.3 V, where the test switch passes, in the sort-tone runs
     - at most 0.3 V
     - extracted
     - 0.156
     - 0.1023
     - 0.1697
     - 0.1319
   * - Bias settled after the end of a 100 us supply ramp
     - at most 2 us
     - extracted
     - 0
     - 0
     - 0
     - 0
   * - Bias settled after the loop is released from its zero-current state with the supply up
     - at most 2 us
     - extracted
     - 0.2429
     - 0.2882
     - 0.3072
     - 0.1804
   * - Least Edwards-Sinsky factor mu from 0.1 to 15 GHz, above 1
     - at least 1
     - extracted
     - 1.067
     - 1.108
     - 1.086
     - 1.054
   * - Supply current in power-down at typical, from a transient 3.5 us after EN falls
     - at most 1 uA
     - extracted
     - 0.7188
     - 
     - 
     - 
   * - Supply current in power-down, from a transient 3.5 us after EN falls
     - at most 10 uA
     - extracted
     - 0.7188
     - 0.6096
     - 0.4891
     - 1.238
   * - Current at TEST in power-down, with the tester forcing 0.2 V
     - at least -0.1 uA, at most 0.1 uA
     - extracted
     - -0.000102
     - -1.559e-06
     - 0.0001636
     - -1.437e-05
   * - In power-down, the worse of gate_p's distance below VDD and gate_n's above VSS
     - at most 50 mV
     - extracted
     - 0.017
     - 0.001
     - 0.081
     - 0.001
   * - EN falling to the supply current under 10 uA
     - at most 1 us
     - extracted
     - 0.03026
     - 0.03058
     - 0.03385
     - 0.02582
   * - EN rising to M1's and the follower's currents within 10% and M1's gate and out within the offsets that move S21 by 1 dB
     - at most 2 us
     - extracted
     - 0.2437
     - 0.3097
     - 0.3144
     - 0.1873
   * - Peak gate-source, gate-drain and drain-source voltage of the devices on the signal nets, 0 dBm at 2.45 and 5.25 GHz in power-down
     - at most 1.32 V
     - extracted
     - 1.2
     - 1.084
     - 1.114
     - 1.32
   * - The same in high gain with -10 dBm at 2.45 and 5.25 GHz
     - at most 1.32 V
     - extracted
     - 1.199
     - 1.08
     - 1.079
     - 1.318
   * - Largest reverse voltage across an n+ or p+ junction on a pin, in every overstress run
     - at most 5 V
     - extracted
     - 1.621
     - 1.482
     - 1.471
     - 1.748
   * - S21 at 2.45 GHz in low gain
     - at least -10 dB, at most 0 dB
     - extracted
     - -6.727
     - -8.511
     - -8.155
     - -6.069
   * - S21 at 5.25 GHz in low gain
     - at least -10 dB, at most 0 dB
     - extracted
     - -6.032
     - -7.631
     - -7.194
     - -6.09
   * - High-gain S21 less low-gain S21 at 2.45 GHz
     - at least 12 dB
     - extracted
     - 19.83
     - 18.82
     - 20.14
     - 19.6
   * - High-gain S21 less low-gain S21 at 5.25 GHz
     - at least 12 dB
     - extracted
     - 17.73
     - 17.09
     - 18.32
     - 17.53
   * - Worst S11 from 2.40 to 2.4835 GHz in low gain
     - at most -7 dB
     - extracted
     - -9.549
     - -9.015
     - -9.102
     - -10.19
   * - Worst S11 from 5.15 to 5.35 GHz in low gain
     - at most -7 dB
     - extracted
     - -9.345
     - -8.942
     - -9.156
     - -11.84
   * - Least Edwards-Sinsky factor mu from 0.1 to 15 GHz in low gain, above 1
     - at least 1
     - extracted
     - 1.068
     - 1.108
     - 1.086
     - 1.054
   * - Input 1 dB compression at 2.45 GHz in low gain, one tone
     - at least -5 dBm
     - extracted
     - 3.612
     - -0.7205
     - 3.435
     - 3.308
   * - Input 1 dB compression at 5.25 GHz in low gain, one tone
     - at least -5 dBm
     - extracted
     - 2.213
     - -1.691
     - 2.141
     - 1.757
   * - IIP3 at 2.45 GHz in low gain, from the model
     - at least 5 dBm
     - model
     - 14.88
     - 11.01
     - 14.24
     - 14.69
   * - IIP3 at 5.25 GHz in low gain, from the model
     - at least 5 dBm
     - model
     - 13.1
     - 9.23
     - 12.66
     - 13.48
   * - Each LG edge to the currents and DC levels of the new gain, within the offsets that move its S21 by 1 dB
     - at most 0.5 us
     - extracted
     - 0.2388
     - 0.3316
     - 0.2866
     - 0.1989
   * - Peak gate-source, gate-drain and drain-source voltage of the devices on the signal nets, 0 dBm at 2.45 and 5.25 GHz in low gain
     - at most 1.32 V
     - extracted
     - 1.199
     - 1.08
     - 1.094
     - 1.319
   * - Low-gain S21 at 2.45 GHz, model against the transistors, absolute error
     - at most 1 dB
     - model
     - 0.0067
     - 0.0002
     - 0.0001
     - 0.013
   * - Low-gain S21 at 5.25 GHz, model against the transistors, absolute error
     - at most 1 dB
     - model
     - 0.0111
     - 0.0163
     - 0.0157
     - 0.0068

The stretch rows are met too: NF at 2.45 GHz at most 2.75 dB (limit 4 dB), S11 at most
-10.89 and -11.30 dB in the low and high band (limit -10 dB), and the wake-up within
0.315 us (aim 1 us). The low-gain noise figure's aim of 10 dB is missed (Low gain below).

Other figures of the same run, printed by the benches and not held to a limit:

============================================  =======  =========  ========  =========
Figure                                        tt       slow_cold  slow_hot  fast_cold
============================================  =======  =========  ========  =========
Supply power, normal mode (mW)                12.58    6.25       10.81     13.76
irep into 0.2 V (uA)                          50.8     30.9       52.7      46.9
Detector idle in test mode (V)                0.156    0.102      0.170     0.132
Rise, -10 dBm at 3.3 GHz (mV)                 9.4      1.2        1.0       53.9
Rise, -10 dBm at 3.9 GHz (mV)                 10.6     38.8       32.4      1.7
============================================  =======  =========  ========  =========

M1's current follows the corner (2.76 mA at slow_cold against 5.09 mA at tt), because the
constant-gm loop holds the gm of its own devices. The rows are met with that spread.

Low gain
--------

LG high, with EN high, selects low gain; an open LG pin is high gain. Drive LG from a CMOS
output at VDD; the benches drive it through 1 kohm with 1 ns edges. Switch to low gain when
the input nears the high-gain compression below, -19 to -16 dBm at 2.45 GHz and -18 to
-15 dBm at 5.25 GHz over the corners, less the signal's peak-to-average ratio: an OFDM
client at the 802.11g maximum input level of -20 dBm, with its peaks about 10 dB above the
mean, needs low gain.

The low-gain rows are in the table above. Their worst figures over the four corners are S21
-8.51 and -7.63 dB, a step from high gain of 18.82 and 17.09 dB, S11 -8.94 dB, mu 1.054, an
input 1 dB compression of -0.72 and -1.69 dBm, and an IIP3 of +11.0 and +9.2 dBm from the
model and +10.0 and +8.4 dBm from the transistors, all at 2.45 and 5.25 GHz (slow_cold for
all but mu, at fast_cold). The compression rows come from one-tone transients of the
extracted transistors in CI (the compression bench: levels of -20, -3, 3, 7 and 11 dBm, up to
the first past 1 dB). The IIP3 rows hold the model's figure in CI: with the transistors' two
tones in CI as well, the clean-clone run took 31 minutes on 8 cores, over the 30 allowed.
The two-tone transients (two tones at -15 dBm 35 MHz either side of the band centre) run
from ``make compression``, recorded below.

Input 1 dB compression in both gains, and IIP3 in low gain, with the model's IIP3 beside the
transistors' (``make compression`` at commit 90556e9, before the bench stopped at the first
level past 1 dB, which leaves the figures as they are; transistors on the extracted top cell;
the model's from the model bench of the sign-off run):

=======================================  ======  =========  ========  =========
Figure, 2.45 / 5.25 GHz                  tt      slow_cold  slow_hot  fast_cold
=======================================  ======  =========  ========  =========
P1dB in, high gain (dBm)                 -17.2   -19.0      -16.2     -17.9
                                         -15.3   -18.0      -15.0     -15.1
P1dB in, low gain (dBm)                  +3.6    -0.7       +3.4      +3.3
                                         +2.2    -1.7       +2.1      +1.8
IIP3, low gain, transistors (dBm)        +13.9   +10.0      +13.2     +13.4
                                         +12.2   +8.4       +12.0     +12.0
IIP3, low gain, model (dBm)              +14.9   +11.0      +14.2     +14.7
                                         +13.1   +9.2       +12.7     +13.5
=======================================  ======  =========  ========  =========

The follower sets the low-gain compression: at slow_cold it carries 2.7 mA into 50 ohm, the
least of the corners, and compresses first there. The model's low-gain IIP3 sits 0.7 to
1.4 dB above the transistors', mostly in the follower's part (Model page).

Other low-gain figures of the sign-off run, printed by the benches and held to no limit:

=============================================  ======  =========  ========  =========
Figure                                         tt      slow_cold  slow_hot  fast_cold
=============================================  ======  =========  ========  =========
Noise figure at 2.45 GHz (dB)                  10.16   10.85      12.19     8.72
Noise figure at 5.25 GHz (dB)                  9.37    9.93       11.32     8.37
Supply power (mW)                              6.50    3.29       5.65      7.05
=============================================  ======  =========  ========  =========

The noise figure misses the 10 dB aimed at by up to 2.2 dB at slow_hot (signoff/pending). In
low gain no stage with gain sits ahead of the follower, so the load's Rd and the follower's
own noise reach RFOUT behind the bypass's loss. At the input level where the receiver
switches, near -20 dBm, the signal then sits about 70 dB above the noise in 20 MHz.

A -30 dBm tone through each LG edge (``make edges``: the edge_tones bench with gain_edges=1
on the extracted top cell at the four corners, commit 90556e9 with the bench's windows of
commit 5e5b528, one 1.6 us transient a band with EN high, LG rising at 0.1 us and falling
at 0.6 us, the gain taken in 8 ns windows every 4 ns). The entry is the time until the gain
stays within 1 dB of its low-gain level, and the exit the time until it stays within 1 dB of
its final high-gain level, both counted from the edge and rounded up to the 4 ns window step:

===============================  =======  =========  ========  =========
Figure                           tt       slow_cold  slow_hot  fast_cold
===============================  =======  =========  ========  =========
Gain at 2.45 GHz, high (dB)      12.92    10.01      11.69     13.44
Gain at 2.45 GHz, low (dB)       -6.59    -8.07      -7.89     -5.98
Gain at 5.25 GHz, high (dB)      11.40    9.00       10.74     11.27
Gain at 5.25 GHz, low (dB)       -5.88    -7.22      -6.94     -5.84
Entry at 2.45 / 5.25 GHz (ns)    8 / 12   16 / 16    16 / 16   8 / 8
Exit at 2.45 GHz (us)            0.192    0.260      0.224     0.152
Exit at 5.25 GHz (us)            0.180    0.256      0.220     0.148
===============================  =======  =========  ========  =========

Entry takes only the bypass's gates, fed through 50 kohm, and M1's gate switch; the exit waits
for M1's gate to recharge through Rb, as after a wake-up. The exit agrees with row lg_switch,
which times both edges on the bias currents and DC levels without RF (0.20 to 0.33 us). The
transient's gains are within 0.5 dB of S21 from the sparam bench in both gains.

Power-down
----------

EN low, or an open EN pin, powers the amplifier down; EN high turns it on. Drive EN from
a CMOS output at VDD; the benches drive it through 1 kohm with 1 ns edges.

=========================================  =======  =========  ========  =========
Figure (same run as the table above)       tt       slow_cold  slow_hot  fast_cold
=========================================  =======  =========  ========  =========
Supply current 3.5 us after EN falls (uA)  0.72     0.61       0.49      1.24
EN falling to under 10 uA (ns)             30       31         34        26
EN rising to the amplifier settled (us)    0.24     0.31       0.31      0.19
Current at TEST, 0.2 V forced (nA)         -0.10    -0.0016    0.16      -0.014
Peak device voltage, 0 dBm, LG any (V)     1.20     1.08       1.11      1.32
RFOUT's peak, 0 dBm at RFIN (mV)           1.61     1.60       1.57      1.55
=========================================  =======  =========  ========  =========

The supply current still holds the follower's subthreshold charge of Cout 3.5 us after
entry, about 90 nA, and falls after it. Over ten mismatch samples at tt it was 0.703 to
0.723 uA and the wake-up 0.241 to 0.246 us (``signoff sim signoff/dualband_lna.toml
power_down --corner tt --samples 10``, commit 9b0b709). At the crossing of fast
transistors, 1.32 V and 85 C it was 3.5 uA (Crossings page). The wake-up is the time until
M1's and the follower's currents are within 10% and M1's gate and RFOUT within the offsets
that move S21 by 1 dB, inside the 10 us SIFS at 2.4 GHz and 16 us at 5 GHz with a wide
margin. With 0 dBm of the transmitter's own signal at RFIN in power-down, with LG open or
high, M1's gate is held by its own switch, the bypass stays off, no device sees more than VDD,
and RFOUT swings by at most 1.6 mV.

A -30 dBm tone through each edge of EN (``make edges``: the edge_tones bench on the
extracted top cell at the four corners, commit ea384ba, before the low-gain mode was built and
not run again since, one 1.6 us transient a band with
EN falling at 0.1 us and rising at 0.6 us, the gain taken in 8 ns windows every 4 ns). The
fall is the time until the gain is 20 dB under its level before the edge, and the rise the
time until it is within 1 dB of its final level, both counted from the edge and rounded up
to the 4 ns window step:

===============================  =======  =========  ========  =========
Figure                           tt       slow_cold  slow_hot  fast_cold
===============================  =======  =========  ========  =========
Gain at 2.45 GHz, on (dB)        13.35    10.36      12.10     13.88
Gain at 2.45 GHz, off (dB)       -77.4    -76.7      -76.2     -78.0
Gain at 5.25 GHz, on (dB)        12.14    9.65       11.41     12.07
Gain at 5.25 GHz, off (dB)       -61.7    -60.8      -60.3     -62.3
Fall, both bands (ns)            8        12         12        8
Rise at 2.45 GHz (us)            0.192    0.260      0.252     0.152
Rise at 5.25 GHz (us)            0.188    0.256      0.248     0.140
===============================  =======  =========  ========  =========

The gain with a tone agrees with the power_down bench's wake-up on bias currents and DC
levels (0.19 to 0.31 us). The on gain is the transient's, within 0.5 dB of S21 from the
sparam bench.

Output match and isolation
--------------------------

The sparam bench prints S22 and S12 in each gain and S11 and S21 in power-down at every
corner, with no limit (same run as the table above, extracted top cell):

=====================================  =============  =============  =============  =============
Figure, 2.45 / 5.25 GHz (dB)           tt             slow_cold      slow_hot       fast_cold
=====================================  =============  =============  =============  =============
S22, high gain                         -6.39 / -7.03  -8.68 / -9.98  -6.99 / -7.85  -6.02 / -6.49
S22, low gain                          -6.32 / -6.24  -8.54 / -7.90  -6.90 / -6.74  -5.95 / -5.92
S12, high gain                         -66.5 / -48.1  -73.2 / -46.4  -69.0 / -47.8  -64.3 / -48.2
S12, low gain                          -36.4 / -28.4  -39.5 / -26.9  -38.5 / -28.8  -34.5 / -28.7
S11, power-down                        -2.00 / -4.59  -2.05 / -3.82  -2.16 / -4.05  -1.96 / -6.63
S21, power-down                        -60.2 / -46.0  -60.7 / -45.9  -60.8 / -46.1  -59.7 / -46.3
=====================================  =============  =============  =============  =============

The output is the follower's source, about 1/gm = 17 ohm at tt, behind Cout. Against 50 ohm
that is a reflection of (50 - 17) / (50 + 17) = 0.49, S22 near -6.2 dB, as printed; at the
slow corners the follower's smaller gm brings 1/gm nearer 50 ohm, and S22 falls to -8.7 dB. Into an exact 50 ohm load S22 costs
nothing: S21 already counts the power delivered. Into a load that is itself off 50 ohm, for
instance a filter with -10 dB of return loss (0.32), the two reflections make the gain ripple
by 20 log10(1 +- 0.49 x 0.32), +1.3 / -1.5 dB over frequency, by hand. Raising S22 to -10 dB
needs a source of 26 ohm: 9 ohm of series resistance at the follower's output would do it at
the same power, and would lower S21 by 20 log10((50/76) / (50/67)), 1.1 dB, while the
follower's swing for a given input falls with the gain, so the input-referred IIP3 would rise
by about as much. Lowering the follower's gm to 1/26 S instead would cut its current to about
0.4 of today's (gm goes as the square root of the current in strong inversion), saving about
3 mW at tt, but would cost the same 1.1 dB of S21 and would lower the follower's compression
with its current. Neither was built; the figures are by hand.

In power-down RFIN is nearly reflective (S11 -2 dB at 2.45 GHz), since the grounded gate
leaves the input network a reactance, and RFOUT sees the off follower. In low gain S12 rises
to about -36 / -28 dB at tt, because the bypass is a passive path from RFIN to out.

Curves
------

The curves come from ``make curves`` at commit 90556e9, with the low-gain mode built, on the
extracted top cell with its inductor models: the sparam_sweep and noise_sweep decks at the
four corners, and the detector_sweep deck at tt and slow_hot, each power a transient from the
operating point. ``doc/plot_curves.py`` draws them into ``build/curves/plots``, and the PNG
files below are copies of s21_wide, s11_zoom, noise_figure, detector_rise, s21_zoom_lg,
s11_zoom_lg, s22_zoom_gains, s12_zoom_gains, s21_zoom_pd and s11_zoom_pd from that run. The
sweeps repeat the sign-off benches at the band centres (S21 13.10 and 11.70 dB, NF 2.22 and
3.28 dB, rises 30.2 and 23.5 mV at tt in high gain).

.. image:: datasheet_s21.png

.. image:: datasheet_s11.png

.. image:: datasheet_noise_figure.png

.. image:: datasheet_detector_rise.png

Low gain (LG high):

.. image:: datasheet_s21_zoom_lg.png

.. image:: datasheet_s11_zoom_lg.png

Output match and reverse isolation in both gains:

.. image:: datasheet_s22_zoom_gains.png

.. image:: datasheet_s12_zoom_gains.png

Power-down (EN low):

.. image:: datasheet_s21_zoom_pd.png

.. image:: datasheet_s11_zoom_pd.png

Layout
------

.. image:: dualband_top_layout.png

The drawn cell is 386 by 381 um (147,200 um2) without the inductors. layout/dualband_top.tcl
places the seven leaf cells, each drawn by its own script, and wires them; mode_control
(40 by 13 um) sits near the left edge, above the pins EN and LG, and the bypass (120 by
80 um) sits below the core, between RFIN at the bottom edge and a Metal4 riser up to out.
The RF path runs up the cell from RFIN through the core, out and the follower to RFOUT at
the top edge. The inductor terminals sit on TopMetal2 at the left edge. The VSS and VDD
straps that feed the blocks above the core run side by side on TopMetal2, each 4.5 um wide,
5 um apart, as the kit's rule asks beside a line over 5 um wide. The same script
draws lna_rf_top, the cell without the detector and test switch, with the same placement and
the same wiring of out, which the loading rows compare against. The picture is made by
``layout/plot_layout.py`` from ``build/gds/dualband_top.gds`` at commit 37179b7.

Linearity
---------

IIP3 is from the model, which carries the power series of M1, M2, M3 and M4 from DC sweeps
at their operating points through the circuit's equations (Model page). Its worst figure
in the sign-off run above is -9.27 and -8.42 dBm at 2.45 and 5.25 GHz at slow_cold, against
-12 dBm. Two-tone transients of the transistors (the linearity bench, -35 dBm a tone) agreed
within 0.5 dB at every corner in both bands on the extracted top cell at commit 373cdb6,
before the power-down and low-gain modes (Model page); the linearity bench was not run again
since. The low-gain compression and intercept are in Low gain above.
