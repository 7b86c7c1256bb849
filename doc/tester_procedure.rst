Wafer-sort procedure
====================

At wafer sort you test each die through three DC readings and eight RF tones at one pin,
and through its supply current in power-down.
In normal mode TEST carries irep, a copy of the bias reference, into the tester's 0.2 V
force. In test mode the detector on the LNA output drives TEST, and you read its rise with
each tone. The procedure below screens the bias, the gain in each band and the position of
the bands, which the in-band tones alone cannot show (Band-shift screening page).

Conditions
----------

Sort at 27 C and 1.2 V. Apply RF at RFIN from a 50 ohm source and terminate RFOUT in 50 ohm.
In normal mode, hold TEST at 0.2 V through at most 1 kohm. In test mode, read TEST with a DC
voltmeter of at least 1 Mohm, with at most 10 pF of pin and cable. Drive EN high (VDD) through
at most 1 kohm at every step except the power-down step; an open EN pin is power-down,
because mode_control pulls it low inside. Hold LG low, or leave it open, except where step 5
raises it; an open LG pin is high gain.

Sequence
--------

1. Hold TEST_EN low (an open pin reads low) and TEST at 0.2 V, and ramp VDD to 1.2 V.
   Wait 10 us. The bias settles within 1.0 us of a 1 us ramp at every corner.
2. Read the current that TEST sources into the 0.2 V force (irep).
3. Raise TEST_EN with the force still applied, then switch TEST from the force to the
   voltmeter. Wait 1 us and read TEST with RF off (idle).
4. Apply each tone below from RF off, wait 1 us, read TEST, and turn RF off. Wait 1 us
   before the next tone. The rise is the reading less the idle reading.
5. With TEST_EN still high, read the gain step: apply -31 dBm at 2.45 GHz, wait 1 us, read
   TEST, turn RF off; raise LG through at most 1 kohm, wait 1 us, apply -15 dBm at 2.45 GHz,
   wait 1 us, read TEST, turn RF off and lower LG. Repeat at 5.25 GHz. Each rise is the
   reading less the idle reading.
6. Apply the 0.2 V force again, then lower TEST_EN.
7. Lower EN with RF off, TEST_EN low and the force still applied. Wait 50 us, then read the
   supply current (power-down current) and the current at TEST.
8. Raise EN, wait 10 us and read irep again (irep after wake-up).

============  ============  ============================================
Tone          Power         Reads
============  ============  ============================================
2.45 GHz      -25 dBm       gain in the low band
5.25 GHz      -25 dBm       gain in the high band
3.3 GHz       -10 dBm       the notch's lower flank
3.9 GHz       -10 dBm       the notch's upper flank
============  ============  ============================================

Keep the force on while TEST_EN rises and falls. If the force is released first, irep
charges the pin to the supply, and when TEST_EN rises the detector's sink must pull det
back from there through the middle of the supply, where the test switch conducts least.
The test_entry bench (``signoff sim signoff/dualband_lna.toml test_entry --corner C``)
measured both orders on the extracted top cell at commit 267f2a1, one 16.5 us transient
a corner.

==================================================  ======  =========  ========  =========
Figure of the test_entry bench                      tt      slow_cold  slow_hot  fast_cold
==================================================  ======  =========  ========  =========
TEST within 0.5 mV of idle after the force is       51      101        49        57
released, TEST_EN already high (ns)
TEST within 0.5 mV of idle after TEST_EN rises,     198     290        218       192
force released first (ns)
TEST before TEST_EN rises, force released (V)       1.19    1.07       1.07      1.31
irep within 1% after TEST_EN falls, force           54      52         54        56
already on (ns)
Highest TEST in that exit (V)                       0.251   0.231      0.253     0.247
irep within 1% after the force returns, TEST_EN     107     122        109       104
already low (ns)
==================================================  ======  =========  ========  =========

Each tone settles within 0.2 mV of its final rise in 110 ns on the detector bench, and
the -10 dBm in-band tones left 0.6% of their rise in 110 ns (one-off 360 ns run of the
detector_sweep deck at tt, extracted leaves with estimated wiring between blocks). When RF turns off, the detector's 50 uA sink discharges det
and the 10 pF of the pin, about 0.35 V in about 80 ns at -10 dBm. That fall was estimated
from the sink current and was not simulated, so the procedure waits 1 us.

The circuit needs about 10 us for the power-up and under 1 us for each step after it,
about 20 us in all with the waits above, and then the power-down step's 50 us and the
wake-up's 10 us, about 80 us in all. The test time is then set by the tester's own
RF source switching and voltmeter aperture, which the test program chooses.

Limits
------

Reject a die that falls outside any limit.

===================  =============  =============  ===============================================
Reading              Low            High           Catches
===================  =============  =============  ===============================================
irep                 39 uA          66 uA          a bias loop that is dead or runs away, an open
                                                   reference resistor, an open TEST path
idle                 0.05 V         0.30 V         a detector without bias, a test switch that does
                                                   not pass (above 0.3 V the switch's resistance
                                                   rises)
Rise at 2.45 GHz     25.9 mV                       lost gain in the low band, a slipped bias ratio
Rise at 5.25 GHz     17.1 mV                       lost gain in the high band
Rise at 3.3 GHz      0.30 mV        97.7 mV        a notch moved onto or far above the tone
Rise at 3.9 GHz      0.33 mV        84.0 mV        a notch moved onto or far below the tone
Sort ratio           -24.0 dB       23.9 dB        which way the bands moved (the 3.3 GHz rise
(3.3 over 3.9 GHz)                                 over the 3.9 GHz rise, in dB)
Gain step at         12 dB          24 dB          a dead or weak bypass (no low-gain rise, or a
2.45 GHz                                           step far above 24 dB), an LG pin or gate that
                                                   does not switch (a step near 0 dB), an M1 path
                                                   left on in low gain
Gain step at         12 dB          24 dB          the same in the high band
5.25 GHz
Power-down current                  5 uA           a power-down that does not cut the bias loop,
                                                   the follower or the detector, an EN pull-down
                                                   or inverter that does not switch
TEST in power-down   -0.1 uA        0.1 uA         a test switch that does not open in power-down
irep after wake-up   39 uA          66 uA          a bias loop that stays in its zero-current
                                                   state when EN rises
===================  =============  =============  ===============================================

The detector limits come from the screening run of the model (Band-shift screening page,
``make screening`` at commit 90556e9). They pass all but 0.7% of the good dies and catch
75.9% of the dies whose bands have moved out of the specification, 48.4% of the slow
group's.

The gain step is read through the detector in step 5: each gain at its own level, high gain
at -31 dBm and low gain at -15 dBm, so that both rises stay within the detector's square-law
range of a few millivolts. The step is 10 log10 of the high-gain rise over the low-gain rise,
plus the 16 dB between the levels. The gain_step bench does the same on the extracted top
cell (``make screening`` at commit 90556e9, and ``signoff sim signoff/dualband_lna.toml
gain_step --corner tt --samples 10`` on the circuit of the same commit), and the sparam
bench's S21 step on that circuit is beside it:

==========================  =========  ======  =========  =========  =========  =========  =============
Figure                      sort_slow  tt      sort_fast  slow_cold  slow_hot   fast_cold  tt, 10
                                                                                           samples
                                                                                           (sigma)
==========================  =========  ======  =========  =========  =========  =========  =============
Rise, high gain, 2.45 GHz   7.63       7.58    8.18       6.85       5.57       9.42       7.33 to 7.87
(mV)                                                                                       (0.16)
Rise, low gain, 2.45 GHz    3.33       3.15    3.14       3.60       2.17       4.12       3.05 to 3.21
(mV)                                                                                       (0.05)
Step read, 2.45 GHz (dB)    19.60      19.82   20.16      18.80      20.10      19.59      19.66 to 19.97
                                                                                           (0.11)
S21 step, 2.45 GHz (dB)                19.83              18.82      20.14      19.60
Rise, high gain, 5.25 GHz   6.16       5.84    5.97       6.01       4.98       6.26       5.66 to 6.04
(mV)                                                                                       (0.12)
Rise, low gain, 5.25 GHz    4.29       4.01    3.93       4.85       3.02       4.49       3.89 to 4.09
(mV)                                                                                       (0.07)
Step read, 5.25 GHz (dB)    17.57      17.63   17.81      16.94      18.18      17.45      17.48 to 17.77
                                                                                           (0.10)
S21 step, 5.25 GHz (dB)                17.73              17.09      18.32      17.53
==========================  =========  ======  =========  =========  =========  =========  =============

The reading follows the S21 step within 0.15 dB at every corner, and mismatch spreads it
by about 0.1 dB (sigma). The limits, 12 to 24 dB in each band, hold every reading above with
more than 3.8 dB to spare. The low limit is the
lg_step rows' own 12 dB. The high limit sits above the largest step a die inside the
specification and the low-gain rows can have, which is the high-gain S21 at its fast corner
(13.5 dB at 2.45 GHz) less the low-gain S21's floor of -10 dB, 23.5 dB. The readings of a
faulty die below are expected from the square law and the benches' S21, not simulated:

- a dead bypass, or one whose gates stay low: the low-gain reading is the power-down
  leakage of the off path, S21 near -60 dB at 2.45 GHz and -46 dB at 5.25 GHz, a rise of
  microvolts, so no rise or a step far above 24 dB;
- LG stuck low, or a pin that does not reach mode_control: both readings are high gain, and
  the step is near 0 dB, a few dB above it, since high gain compresses near -17 dBm and the
  -15 dBm reading falls short of the square law;
- LG stuck high: both readings are low gain, again near 0 dB;
- M1's gate not grounded in low gain: the core's gain adds to the bypass's at out, and the
  step falls well under 12 dB.

The irep window holds every good die at the sort condition. The bias benches give irep at
43.6 uA for a slow die and 59.9 uA for a fast die at 27 C and 1.2 V (startup bench at the
sort corners of the screening configuration, commit 373cdb6, extracted top cell), and 50.8 uA at tt. Over ten
mismatch samples at tt irep varies with a sigma of 1.14 uA (2.2%), so the window sits four
sigma outside the process range on each side. Over the specification's corners and the
crossings irep spans 30.9 uA (slow_cold) to 62.5 uA (fast and hot at 1.08 V), which is why
the window holds only at the sort condition.

The idle window is wide on purpose. Idle is 0.102 to 0.170 V over the corners and 0.149 to
0.163 V at the sort condition (detector bench in the screening run at commit 90556e9).

The power-down limits come from the power_down bench on the extracted top cell (``signoff sim
benches/screening.toml power_down --corner sort_slow,sort_fast`` and ``signoff sim
signoff/dualband_lna.toml power_down --corner tt --samples 10``, commit 9b0b709). The bench
reads the supply current 3.5 to 4 us after EN falls, when it still holds the follower's
subthreshold charging of Cout (Power-down mode page, Leakage in power-down):

==========================  ==========  ==========  ==========  ========================
Figure of the power_down    sort_slow   tt          sort_fast   tt, 10 mismatch samples
bench                                                           (sigma)
==========================  ==========  ==========  ==========  ========================
Supply current in           0.596 uA    0.715 uA    0.998 uA    0.703 to 0.723 uA
power-down                                                      (5.2 nA)
Current at TEST, 0.2 V      -0.006 nA   -0.10 nA    -0.63 nA    -0.12 to -0.08 nA
forced
Wake-up                     0.276 us    0.244 us    0.214 us    0.241 to 0.246 us
==========================  ==========  ==========  ==========  ========================

The 5 uA limit sits five times above the fast sort corner's reading, taken earlier than the
procedure's 50 us; the current at 50 us was not simulated, and it is expected to be lower,
because the follower's charging of Cout decays with time. A die whose loop is not held, or
whose follower or detector still conducts, is expected to draw from tens of microamperes up to
the 10.5 mA of normal mode; no such faulty die was simulated. The wait of 10 us after EN rises is forty times
the slowest wake-up above.
