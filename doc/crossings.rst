Crossings
=========

The specification's ranges allow corners that the sign-off run does not
reach. ``make crossings`` runs the shortest bench of each block and the
two-tone intercept once at four of them, outside CI, from the configuration
in ``benches/crossings.toml``. Every figure below is from extracted leaves,
estimated wiring between blocks, in the run of ``make -j4 crossings`` at
commit af5a754 on 2026-12-22.

==============  =======  ======  =====  ========  ==============================
Crossing        Process  Supply  Temp   res/cap   Why it is run
==============  =======  ======  =====  ========  ==============================
slow_cold_bcs   ss       1.08 V  -40 C  wcs/bcs   slow and cold with the smaller capacitors
slow_hot_bcs    ss       1.08 V  85 C   wcs/bcs   the detector's and the match's worst case
fast_hot_low    ff       1.08 V  85 C   typical   fast and hot at the low supply
fast_cold_wcs   ff       1.32 V  -40 C  wcs/wcs   fast transistors against slow passives
==============  =======  ======  =====  ========  ==============================

Figures
-------

=================================  =============  ============  ============  =============
Figure                             slow_cold_bcs  slow_hot_bcs  fast_hot_low  fast_cold_wcs
=================================  =============  ============  ============  =============
S21 at 2.45 GHz (dB)               11.12          12.76         13.70         12.40
S21 at 5.25 GHz (dB)               9.38           10.95         12.31         11.78
Worst S11, low band (dB)           -9.64          -9.14         -12.43        -16.62
Worst S11, high band (dB)          -12.61         -11.26        -15.62        -11.55
Notch frequency (GHz)              3.809          3.809         3.620         3.456
Notch depth (dB)                   35.7           35.0          34.3          34.3
Least K                            51.9           41.4          33.8          42.4
Least mu                           1.075          1.060         1.061         1.090
NF at 2.45 GHz (dB)                1.99           2.50          2.43          1.95
NF at 5.25 GHz (dB)                3.38           3.99          3.50          2.80
Zero-state start (us)              0.23           0.26          0.24          0.26
Start-up after 1 us ramp (us)      0.96           0.98          0.93          0.91
Supply power (mW)                  6.25           10.82         13.86         10.71
irep in normal mode (uA)           30.9           52.8          62.5          35.4
Detector idle (V)                  0.105          0.177         0.188         0.127
Rise, -25 dBm at 2.45 GHz (mV)     34.1           30.5          30.7          34.8
Rise, -25 dBm at 5.25 GHz (mV)     26.1           22.1          23.8          32.5
Rise, -10 dBm at 3.3 GHz (mV)      58.5           57.4          15.2          2.3
Rise, -10 dBm at 3.9 GHz (mV)      0.58           0.58          6.46          35.9
IIP3 at 2.45 GHz (dBm)             -10.04         -7.68         -7.76         -8.17
IIP3 at 5.25 GHz (dBm)             -8.10          -5.95         -7.54         -7.73
=================================  =============  ============  ============  =============

Every block works at every crossing, and every figure that a specification
row covers meets its limit there, so no crossing needed a row of its own. The
margins are thinnest in three places:

- S21 at 5.25 GHz is 9.4 dB at slow_cold_bcs, 1.4 dB above the 8 dB limit and
  just under the 9.5 dB aimed at for the worst corner. The smaller capacitors
  move the high-band gain peak up while the slow, cold bias is at its lowest.
- The low-band S11 is -9.1 dB at slow_hot_bcs, inside the -7 dB limit but
  outside the -10 dB stretch goal, because the smaller capacitors lift the
  low-band input resonance.
- The transistors' IIP3 at 2.45 GHz is -10.04 dBm at slow_cold_bcs, 0.04 dB
  short of the -10 dBm aimed at and 2 dB inside the specification's -12 dBm,
  which the model will judge.

Power is only limited at tt. The 13.9 mW at fast_hot_low is the highest
supply power seen anywhere.

Power-down at the crossings
---------------------------

The power_down bench ran once at each crossing on the extracted top cell, with
fast_hot_high (ff, 1.32 V, 85 C) added as the leakage's worst case (``signoff
sim benches/crossings.toml power_down --corner slow_cold_bcs,slow_hot_bcs,
fast_hot_low,fast_hot_high,fast_cold_wcs``, commit ea384ba). The rest of
``make crossings`` was not rerun with the power-down mode built; the table
above is from commit af5a754.

====================================  =============  ============  ============  =============  =============
Figure                                slow_cold_bcs  slow_hot_bcs  fast_hot_low  fast_hot_high  fast_cold_wcs
====================================  =============  ============  ============  =============  =============
Supply current in power-down (uA)     0.60           0.48          2.90          3.52           1.23
Current at TEST, 0.2 V forced (nA)    -0.0001        0.19          -6.7          -6.7           -0.014
Loop hold (mV)                        0.000003       0.081         0.34          0.29           0.001
Entry (us)                            0.025          0.026         0.026         0.025          0.026
Wake-up (us)                          0.26           0.27          0.25          0.23           0.28
====================================  =============  ============  ============  =============  =============

Every figure is inside the power-down rows' limits (10 uA, 0.1 uA, 50 mV,
1 us, 2 us). The supply current at fast_hot_high, 3.5 uA, is near the 3.7 uA
of the hand calculation (Power-down mode page); the 1 uA held at typical is
not a limit there.
