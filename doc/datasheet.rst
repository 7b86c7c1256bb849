Dual-band LNA datasheet
=======================

The IP is a concurrent dual-band low-noise amplifier for an 802.11a/b/g access-point chip
on IHP SG13G2. It amplifies 2.40 to 2.4835 GHz and 5.15 to 5.35 GHz at the same time from
one 50 ohm input into one 50 ohm output, with a notch between the bands. It runs from
1.2 V (1.08 to 1.32 V) over -40 to 85 C and takes 12.6 mW at typical. A test mode switches
a square-law detector on the LNA output to the TEST pin, so a wafer-sort tester can check
the gain and the position of the bands with RF tones and a DC voltmeter. A low level on
EN powers the amplifier down for the access point's own transmit bursts.

The core is an inductively degenerated cascode on sg13_lv MOS. A parallel L1-C1 tank in
series with the gate of M1 matches both bands with one real part, and a series L2-C2
branch at the cascode drain puts a zero of the load between the two gain peaks. A source
follower drives RFOUT. A constant-gm bias with a start-up circuit feeds every block.

::

                Lg      L1 || C1               VDD: Ld + Rd, L2 - C2
    RFIN --Cin--@---------@------- M1 gate           |
                             lna_core ------ out ----+----> sf_buffer --Cout--> RFOUT
                              |  Ls                  |
                              @                      +--Cc--> power_detector --> det
    bias_gen --ibias_core--> lna_core                                           |
             --ibias_buf---> sf_buffer                     test_switch <--------+
             --ibias_det---> power_detector                  |    ^---- irep (bias_gen)
                                                           TEST <---- TEST_EN
    EN --> mode_control --en_n--> every block (EN itself to bias_gen, test_switch)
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
lumped inductor with a Q of 12 at 2.45 and 5.25 GHz (circuits/ind_q12.spice) and 80 fF of
pad and ESD capacitance at RFIN and RFOUT.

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

====  =======  ===========  ================  ==================================================
EN    TEST_EN  Mode         Detector          TEST
====  =======  ===========  ================  ==================================================
1     0        normal       off, no current   irep, sourced into a tester holding 0.2 V
1     1        test         on                det, read as DC with RF off and with each tone
0     either   power-down   off, det held at  open: cut from det and irep, no current
                            VSS
====  =======  ===========  ================  ==================================================

In power-down no block carries current: the bias loop is held at zero current, M1's gate
is grounded by a switch of its own against the transmitter's leakage at RFIN, and the
follower, the replica and the detector are off. The amplifier is back when EN rises, with
the bias start-up device running at every wake-up (Power-down mode page).

In normal mode the detector and switches change S21 by at most 0.06 and 0.18 dB at 2.45
and 5.25 GHz. The wafer-sort procedure, its tones and its limits are in the Wafer-sort
procedure page.

Performance
-----------

Every row of the specification at each corner, from ``signoff run
signoff/dualband_lna.toml``, run by ``.ci/run`` on a clean clone at commit e8f493a. Rows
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
     - 13.42
     - 10.56
     - 12.26
     - 13.85
   * - S21 at 5.25 GHz, extracted
     - at least 8 dB
     - extracted
     - 12.35
     - 10.01
     - 11.7
     - 12.15
   * - Noise figure at 2.45 GHz from .noise, 290 K source, extracted
     - at most 5 dB
     - extracted
     - 2.168
     - 2.157
     - 2.694
     - 1.69
   * - Noise figure at 5.25 GHz from .noise, 290 K source, extracted
     - at most 5.5 dB
     - extracted
     - 3.193
     - 3.228
     - 3.748
     - 2.79
   * - Worst S11 from 2.40 to 2.4835 GHz, extracted
     - at most -7 dB
     - extracted
     - -12.41
     - -17.7
     - -15.15
     - -10.75
   * - Worst S11 from 5.15 to 5.35 GHz, extracted
     - at most -7 dB
     - extracted
     - -15.6
     - -10.49
     - -11.55
     - -12.56
   * - Frequency of the S21 minimum between the bands, extracted
     - at least 3.3 GHz, at most 3.9 GHz
     - extracted
     - 3.58
     - 3.421
     - 3.421
     - 3.764
   * - S21 at 2.45 GHz less S21 at the notch minimum, extracted
     - at least 12 dB
     - extracted
     - 32.65
     - 33.13
     - 32.54
     - 32.49
   * - Least Rollett factor K from 0.1 to 15 GHz, above 1, extracted
     - at least 1
     - extracted
     - 40.14
     - 55.65
     - 43.99
     - 39.46
   * - IIP3 at 2.45 GHz, from the model
     - at least -12 dBm
     - model
     - -7.206
     - -9.374
     - -6.776
     - -7.463
   * - IIP3 at 5.25 GHz, from the model
     - at least -12 dBm
     - model
     - -6.521
     - -8.689
     - -6.301
     - -6.034
   * - Model S21 at 2.45 GHz against the extracted transistors, absolute error
     - at most 1 dB
     - model
     - 0.0067
     - 0.0001
     - 0.0016
     - 0.0144
   * - Model S21 at 5.25 GHz against the extracted transistors, absolute error
     - at most 1 dB
     - model
     - 0.0144
     - 0.0168
     - 0.0165
     - 0.0133
   * - Test mode: detector output rise at the test pin with -25 dBm in at 2.45 GHz, extracted
     - at least 10 mV
     - extracted
     - 34.62
     - 29.74
     - 26.69
     - 40.65
   * - Test mode: detector output rise at the test pin with -25 dBm in at 5.25 GHz, extracted
     - at least 10 mV
     - extracted
     - 29.46
     - 28.54
     - 25.07
     - 30.9
   * - Normal mode: absolute change of S21 at 2.45 GHz caused by the detector and switches, extracted
     - at most 0.3 dB
     - extracted
     - 0.03699
     - 0.05949
     - 0.05749
     - 0.01427
   * - Normal mode: absolute change of S21 at 5.25 GHz caused by the detector and switches, extracted
     - at most 0.3 dB
     - extracted
     - 0.09204
     - 0.1781
     - 0.1597
     - 0.02077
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
     - 0.9261
     - 0.988
     - 0.998
     - 0.894
   * - Least concurrent gain of two tones at 2.45 and 5.25 GHz, whole circuit in transient
     - at least 8 dB
     - extracted
     - 12.2
     - 
     - 
     - 
   * - Least concurrent gain of two tones at 2.45 and 5.25 GHz, whole circuit in transient
     - at least 8 dB
     - extracted
     - 12.2
     - 9.733
     - 11.52
     - 12.03
   * - S21 at 2.45 GHz over mismatch samples (10 mismatch samples)
     - at least 8 dB
     - extracted
     - 13.1 to 13.52
     - 
     - 
     - 
   * - S21 at 5.25 GHz over mismatch samples (10 mismatch samples)
     - at least 8 dB
     - extracted
     - 12.05 to 12.45
     - 
     - 
     - 
   * - Bias start-up over mismatch samples (10 mismatch samples)
     - at most 2 us
     - extracted
     - 0.9241 to 0.9286
     - 
     - 
     - 
   * - Test mode: det idles at or below 0.3 V, where the test switch passes, in the sort-tone runs
     - at most 0.3 V
     - extracted
     - 0.1594
     - 0.1048
     - 0.1771
     - 0.1338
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
     - 0.2364
     - 0.2858
     - 0.3
     - 0.1774
   * - Least Edwards-Sinsky factor mu from 0.1 to 15 GHz, above 1
     - at least 1
     - extracted
     - 1.067
     - 1.107
     - 1.086
     - 1.053

The stretch rows are met too: NF at 2.45 GHz at most 2.69 dB (limit 4 dB) and S11 at most
-10.75 and -10.49 dB in the low and high band (limit -10 dB).

Other figures of the same run, printed by the benches and not held to a limit:

============================================  =======  =========  ========  =========
Figure                                        tt       slow_cold  slow_hot  fast_cold
============================================  =======  =========  ========  =========
Supply power, normal mode (mW)                12.58    6.25       10.81     13.76
irep into 0.2 V (uA)                          50.8     30.9       52.8      46.9
Detector idle in test mode (V)                0.159    0.105      0.177     0.134
Rise, -10 dBm at 3.3 GHz (mV)                 10.8     1.3        1.2       59.7
Rise, -10 dBm at 3.9 GHz (mV)                 11.6     40.9       36.5      1.8
============================================  =======  =========  ========  =========

M1's current follows the corner (2.76 mA at slow_cold against 5.09 mA at tt), because the
constant-gm loop holds the gm of its own devices. The rows are met with that spread.

Curves
------

The curves come from ``make curves`` at commit 5e0467f, with the power-down mode built, on
the extracted top cell with its inductor models: the sparam_sweep and noise_sweep decks at the four corners, and the
detector_sweep deck at tt and slow_hot, each power a transient from the operating point.
``doc/plot_curves.py`` draws them into ``build/curves/plots``, and the four PNG files below
are copies of s21_wide, s11_zoom, noise_figure and detector_rise from that run. The sweeps
repeat the sign-off benches at the band centres (S21 13.56 and 12.42 dB, NF 2.16 and
3.19 dB, rises 33.3 and 27.9 mV at tt).

.. image:: datasheet_s21.png

.. image:: datasheet_s11.png

.. image:: datasheet_noise_figure.png

.. image:: datasheet_detector_rise.png

Layout
------

.. image:: dualband_top_layout.png

The drawn cell is 386 by 300 um (115,800 um2) without the inductors. layout/dualband_top.tcl
places the six leaf cells, each drawn by its own script, and wires them; mode_control
(24 by 13 um) sits near the left edge, above the pin EN. The RF path runs up the cell from RFIN at the bottom edge through the core,
out and the follower to RFOUT at the top edge. The inductor terminals sit on TopMetal2 at
the left edge. The same script draws lna_rf_top, the cell without the detector and test
switch, with the same placement and the same wiring of out, which the loading rows compare
against. The picture is made by ``layout/plot_layout.py`` from ``build/gds/dualband_top.gds``
at commit a9764ad, with the power-down mode drawn.

Linearity
---------

IIP3 is from the model, which carries the power series of M1, M2, M3 and M4 from DC sweeps
at their operating points through the circuit's equations (Model page). Its worst figure
is -9.37 and -8.69 dBm at 2.45 and 5.25 GHz at slow_cold, against -12 dBm. Two-tone
transients of the transistors (the linearity bench, -35 dBm a tone) agree within 0.5 dB at
every corner in both bands (Model page, on the extracted top cell at commit 373cdb6).
