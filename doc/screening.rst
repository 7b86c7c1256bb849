Band-shift screening
====================

Every capacitor and inductor of the LNA can sit up to 10% off its drawn value, and such a
die can move its bands and its notch out of the specification while its gain stays high.
``make screening`` draws dies through the model, judges each one against the specification,
reads the detector as the wafer-sort tester does, and sets and scores the tester's limits.
The figures on this page are from the run of ``make -j6 screening`` at commit 90556e9, with
the low-gain mode built, on the extracted top cell (the model's parameters and the transistor
benches both simulate the flat extraction of dualband_top). The dies are judged and read in
high gain.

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
tt         0.875            0.897            0.856            0.918
slow_cold  0.884            0.889            0.930            1.041
slow_hot   0.829            0.851            0.795            0.923
fast_cold  0.905            0.940            0.897            0.902
sort_slow  0.877            0.897            0.875            0.922
sort_fast  0.876            0.896            0.845            0.924
=========  ===============  ===============  ===============  ===============

The model reads the in-band rises 6 to 21% high (the ratios 0.83 to 0.94 above). Before
the low-gain mode, at commit e8f493a, it read them 2 to 7% high, and about 3% of that is the
quasi-static average of the follower's DC characteristic over one RF period, which a one-off
transient of the detector alone gave at slow_cold (Model page). What added the rest with the
low-gain mode, while the model's S21 stays within 0.06 dB of the transistors', was not traced;
the detector's bias now passes the 8 um cut PMOS of bias_gen in test mode, which the model does
not carry. The correction by the ratio at each corner's nominal die takes it out of the
readings. The sort tones sit on the notch's flanks, where a few megahertz of notch position
move the rise by several percent, and they agree within 21%.

Limits and result
-----------------

One set of limits serves every process, because the tester does not know the corner of a
die. The limits are set on the good dies of seed 1, leaving 0.1% of them outside each side
of each limit, and scored on the fresh dies of seed 2.

==================  ===========  ===========
Reading             Low limit    High limit
==================  ===========  ===========
Rise at 2.45 GHz    25.9 mV      none
Rise at 5.25 GHz    17.1 mV      none
Rise at 3.3 GHz     0.30 mV      97.7 mV
Rise at 3.9 GHz     0.33 mV      84.0 mV
Sort ratio          -24.0 dB     23.9 dB
==================  ===========  ===========

=========  ======================  ==================  ========================  =====================
Group      Out of specification    Caught (95% CI)     Good                      Rejected (95% CI)
=========  ======================  ==================  ========================  =====================
typical    112 of 4,000            89.3% (82.2-93.8)   3,888                     0.7% (0.5-1.1)
slow       124 of 4,000            48.4% (39.8-57.1)   3,876                     0.3% (0.2-0.5)
fast       83 of 4,000             98.8% (93.5-99.8)   3,917                     1.1% (0.8-1.4)
all        319 of 12,000           75.9% (70.9-80.2)   11,681                    0.7% (0.6-0.9)
=========  ======================  ==================  ========================  =====================

The intervals are 95% Wilson score intervals. About 2.7% of the dies leave the
specification, nearly all through the notch position. The slow group is caught least: of its
124 failing dies, 75 miss S21 at 5.25 GHz at slow_cold (9.46 dB at the nominal die, against
8 dB) and 63 the low-band S11, and a detector at the output reads gain, not the input match.
The screen caught 83.1% (78.4-86.9) before the low-gain mode (commit e8f493a); the slow group's
S21 at 5.25 GHz at slow_cold fell by 0.6 dB with the low-gain mode (the bypass's off-state
capacitance at RFIN and out, and the centring capacitor at out taken out), and more of its
dies now miss that row with the notch in place.

The limits are a trade between escapes and good dies thrown away. Set and scored the same
way, a wider or narrower guard band gives the following.

=====================  ==================  ==================
Good dies outside      Caught (95% CI)     Rejected (95% CI)
each side (seed 1)
=====================  ==================  ==================
0                      47.6% (42.2-53.1)   0.1% (0.0-0.1)
0.05%                  69.0% (63.7-73.8)   0.4% (0.3-0.6)
0.1% (chosen)          75.9% (70.9-80.2)   0.7% (0.6-0.9)
0.25%                  85.0% (80.6-88.5)   1.4% (1.2-1.6)
0.5%                   90.6% (86.9-93.3)   2.7% (2.4-3.0)
=====================  ==================  ==================

Each sort tone sits on a specification edge of the notch, so a die whose notch is just
inside an edge reads almost the same as one just outside it, and the ratio folds over
where the notch crosses a tone. The remaining escapes are such marginal dies. A one-off
run of the same dies (2,000 a group, tones every 100 MHz from 3.0 to 4.2 GHz, limits at
the good dies' range on the ratio alone) caught at most 68% with the pair 3.2 and 4.2 GHz,
whose ratio does not fold, against 2% for 3.3 and 3.9 GHz on the ratio alone. Tones outside
the notch's range may therefore screen better with all five readings too. That was not run,
and the tones stay at 3.3 and 3.9 GHz, where the sort_tones bench measures them.
