Band-shift screening
====================

Every capacitor and inductor of the LNA can sit up to 10% off its drawn value, and such a
die can move its bands and its notch out of the specification while its gain stays high.
``make screening`` draws dies through the model, judges each one against the specification,
reads the detector as the wafer-sort tester does, and sets and scores the tester's limits.
The figures on this page are from the run of ``make -j6 screening`` at commit e8f493a, on the
extracted top cell (the model's parameters and the transistor benches both simulate the
flat extraction of dualband_top).

How the dies are drawn
----------------------

Each die gets a capacitor factor and an inductor factor, each drawn uniformly within
plus and minus 10% and apart from the other, and a Gaussian local factor of 1% for every
capacitor and inductor of the model. The capacitor factor takes the place of the corner's
own capacitor scale (1.1 at cap wcs, 0.9 at bcs), so no die leaves the kit's range.

The dies are drawn in three process groups, 4,000 dies a group and seed. Each die is
judged at the specification's corners of its process and read at the sort condition of
its process.

==========  =========================  ===========================================
Group       Judged at                  Read at sort
==========  =========================  ===========================================
typical     tt                         tt (1.2 V, 27 C)
slow        slow_cold and slow_hot     sort_slow (ss, res wcs, 1.2 V, 27 C)
fast        fast_cold                  sort_fast (ff, res bcs, 1.2 V, 27 C)
==========  =========================  ===========================================

A die is out of specification when it misses any of these rows at any of its corners:
S21 at least 8 dB at 2.45 and 5.25 GHz, S11 at most -7 dB across each band, and the notch
between 3.3 and 3.9 GHz and at least 12 dB below S21 at 2.45 GHz.

What the tester reads
---------------------

The tester reads four detector rises in test mode: -25 dBm at 2.45 and at 5.25 GHz, and
-10 dBm at 3.3 and at 3.9 GHz, and takes the ratio of the two sort-tone rises in dB. Each
reading is the model's rise, corrected by the ratio of the transistors' rise to the
model's at the same corner for the nominal die, plus the meter's repeatability (0.1 mV
rms a reading, two readings a rise). Below one repeatability a sort-tone rise is floored
before the ratio is taken.

The model was checked against the transistors at every corner before it was trusted.
The transistor rises come from the detector and sort_tones benches of the same run.

=========  ===============  ===============  ===============  ===============
Corner     2.45 GHz         5.25 GHz         3.3 GHz          3.9 GHz
=========  ===============  ===============  ===============  ===============
tt         0.943            0.967            0.955            1.000
slow_cold  0.931            0.939            1.025            1.102
slow_hot   0.954            0.962            0.926            1.040
fast_cold  0.942            0.984            0.942            0.952
sort_slow  0.941            0.963            0.979            0.996
sort_fast  0.943            0.965            0.932            1.004
=========  ===============  ===============  ===============  ===============

The model reads the in-band rises 2 to 7% high. Most of it comes from the quasi-static
average of the follower's DC characteristic over one RF period, which a one-off transient of
the detector alone put at about 3% at slow_cold (Model page). The sort tones sit on the
notch's flanks, where a few megahertz of notch position move the rise by several percent,
and they agree within 10%.

Limits and result
-----------------

One set of limits serves every process, because the tester does not know the corner of a
die. The limits are set on the good dies of seed 1, leaving 0.1% of them outside each side
of each limit, and scored on the fresh dies of seed 2.

==================  ===========  ===========
Reading             Low limit    High limit
==================  ===========  ===========
Rise at 2.45 GHz    29.5 mV      none
Rise at 5.25 GHz    20.2 mV      none
Rise at 3.3 GHz     0.38 mV      112.1 mV
Rise at 3.9 GHz     0.38 mV      92.5 mV
Sort ratio          -23.1 dB     24.0 dB
==================  ===========  ===========

=========  ======================  ==================  ========================  =====================
Group      Out of specification    Caught (95% CI)     Good                      Rejected (95% CI)
=========  ======================  ==================  ========================  =====================
typical    107 of 4,000            87.9% (80.3-92.8)   3,893                     0.8% (0.5-1.1)
slow       98 of 4,000             62.2% (52.4-71.2)   3,902                     0.7% (0.5-1.0)
fast       91 of 4,000             100% (95.9-100)     3,909                     0.7% (0.5-1.0)
all        296 of 12,000           83.1% (78.4-86.9)   11,704                    0.7% (0.6-0.9)
=========  ======================  ==================  ========================  =====================

The intervals are 95% Wilson score intervals. About 2.5% of the dies leave the
specification, nearly all through the notch position. The slow group is caught least,
because 28 of its failing dies miss the low-band S11 at slow_hot and 13 miss S21 at
5.25 GHz at slow_cold with the notch in place, and a detector at the output reads gain,
not the input match.

The limits are a trade between escapes and good dies thrown away. Set and scored the same
way, a wider or narrower guard band gives the following.

=====================  ==================  ==================
Good dies outside      Caught (95% CI)     Rejected (95% CI)
each side (seed 1)
=====================  ==================  ==================
0                      52.0% (46.3-57.7)   0.0% (0.0-0.1)
0.05%                  75.3% (70.1-79.9)   0.3% (0.2-0.4)
0.1% (chosen)          83.1% (78.4-86.9)   0.7% (0.6-0.9)
0.25%                  94.6% (91.4-96.6)   1.3% (1.1-1.6)
0.5%                   96.6% (93.9-98.2)   2.7% (2.4-3.0)
=====================  ==================  ==================

Each sort tone sits on a specification edge of the notch, so a die whose notch is just
inside an edge reads almost the same as one just outside it, and the ratio folds over
where the notch crosses a tone. The remaining escapes are such marginal dies. A one-off
run of the same dies (2,000 a group, tones every 100 MHz from 3.0 to 4.2 GHz, limits at
the good dies' range on the ratio alone) caught at most 68% with the pair 3.2 and 4.2 GHz,
whose ratio does not fold, against 2% for 3.3 and 3.9 GHz on the ratio alone. Tones outside
the notch's range may therefore screen better with all five readings too. That was not run,
and the tones stay at 3.3 and 3.9 GHz, where the sort_tones bench measures them.
