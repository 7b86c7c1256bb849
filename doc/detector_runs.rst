Detector runs
=============

These are one-off records of the test-mode detector at its final sizing. The follower and its
replica are 6/0.13 um and carry 50 uA each, Cc is 0.3 pF, Rg is 40 kohm and bias_gen feeds
100 uA into ibias_det. A 30 um follower was dropped because its gate loaded out, and in normal
mode it moved S21 at 5.25 GHz by 0.47 to 0.53 dB at the slow corners.

Every figure names the command and the corner that made it. ``--schematic`` marks a run on the
schematic. A run without it simulates power_detector from its layout, with its ``layout`` key in
the ``[[cell]]`` table of the models configuration, and the other blocks still as schematics. CPU
is the user time of the whole command on one thread.

These runs were made before lna_core gained its shunt resistor and centring capacitor at out,
and before the input match was re-centred, so the gain in front of the detector was higher
than now. The sign-off run named in the README gives the rises of the final circuit (25.4 mV
and more at every corner).

Benches
-------

The in-band tones and the sort tones have a bench each. Every tone is one transient that starts
from the operating point, idles for 10 ns and then holds the tone for 110 ns. The idle level is
the mean of v(TEST) from 2 to 10 ns, and each level is the mean over the last ten periods of the
tone (21 periods at 5.25 GHz). Both benches integrate with the trapezoidal rule and a 5 ps
maximum step.

A tone is never applied on top of another one's settled level, so the single-tone check at
fast_cold is the normal behaviour of both benches and needs no run of its own.

Corners on the schematic
------------------------

You can repeat each row with
``signoff sim signoff/dualband_lna.toml detector --corner C --schematic`` and the same for
``sort_tones``.

========== ====== ========= ========= ======== ======== ========= ======== ========
Corner     idle_v rise 2.45 rise 5.25 rise 3.3 rise 3.9 ratio     CPU det. CPU sort
========== ====== ========= ========= ======== ======== ========= ======== ========
tt         0.159  44.0 mV   35.6 mV   8.76 mV  9.05 mV  -0.15 dB  61 s     61 s
slow_cold  0.105  33.0 mV   31.8 mV   0.99 mV  31.9 mV  -15.1 dB  57 s     58 s
slow_hot   0.177  30.9 mV   27.5 mV   0.90 mV  29.9 mV  -15.2 dB  59 s     61 s
fast_cold  0.134  55.7 mV   40.6 mV   57.0 mV  1.26 mV  16.6 dB   58 s     57 s
========== ====== ========= ========= ======== ======== ========= ======== ========

The weakest in-band rise is 27.5 mV at slow_hot, against the 10 mV limit. The idle level is
the same in both benches at every corner.

Extracted detector
------------------

With power_detector listed with its layout, ``signoff sim signoff/dualband_lna.toml BENCH
--corner C`` gives the following.

========== ====== ========= ========= ======== ======== ========= ======== ========
Corner     idle_v rise 2.45 rise 5.25 rise 3.3 rise 3.9 ratio     CPU det. CPU sort
========== ====== ========= ========= ======== ======== ========= ======== ========
tt         0.159  43.7 mV   35.1 mV   8.69 mV  9.10 mV  -0.20 dB  63 s     63 s
slow_hot   0.177  30.6 mV   27.0 mV   0.89 mV  30.1 mV  -15.3 dB  63 s     63 s
========== ====== ========= ========= ======== ======== ========= ======== ========

The extracted in-band rises are 0.7 to 1.7% below the schematic's. The block alone
(``signoff run signoff/power_detector.toml``) passes DRC, LVS and its row. After extraction its
follower gate sees 0.958 of out's swing at 2.45 GHz at tt, 0.961 at slow_cold and 0.952 at
fast_cold, against 0.955 to 0.963 on the schematic, and the rise with 80 mV on out is 9.3, 11.3
and 10.1 mV.

Loading in normal mode
----------------------

The loading bench compares S21 with and without the detector and the test switch. Rg is drawn
as five segments in series so that its gate end, the follower gate and the tap of Cc sit
together, because each femtofarad on the gate net moves S21 at 5.25 GHz by about 0.01 dB at
the slow corners. The bottom plate of Cc adds 3.3 fF on out and the gate net carries 3.1 fF to
VSS after extraction, largely from the edges of the top plate. Each run takes 1.6 to 1.9 s of
CPU.

========== ============= ============= ============= =============
Corner     2.45 GHz sch. 5.25 GHz sch. 2.45 GHz ext. 5.25 GHz ext.
========== ============= ============= ============= =============
tt         0.054 dB      0.057 dB      0.071 dB      0.123 dB
slow_cold  0.103 dB      0.200 dB      0.127 dB      0.289 dB
slow_hot   0.102 dB      0.187 dB      0.126 dB      0.268 dB
fast_cold  0.003 dB      0.112 dB      0.010 dB      0.072 dB
========== ============= ============= ============= =============

The rows allow 0.3 dB. The extracted run at slow_cold leaves 0.011 dB of margin.

Time step
---------

Each rise was compared with a run at a 2.5 ps maximum step, on the schematic with
``--schematic`` at the corner named. The fine runs used copies of the benches with
``tran 2.5p $stop 0 2.5p`` in a scratch configuration that includes the same limits.

========== ====================== ======================
Corner     Bench at 5 ps (mV)     At 2.5 ps (mV)
========== ====================== ======================
tt         44.0 35.6 8.76 9.05    44.0 35.7 9.03 8.75
slow_hot   30.9 27.5 0.90 29.9    31.0 27.7 0.93 29.2
fast_cold  55.7 40.6 57.0 1.26    55.7 40.4 58.1 1.21
========== ====================== ======================

The columns are the rises at 2.45, 5.25, 3.3 and 3.9 GHz. The in-band rises agree within 0.5%
at every corner that was run. The sort tones do not stay within 2%. At tt the 3.3 and 3.9 GHz
rises move by +3.1% and -3.4% and their ratio changes sign (-0.15 dB against +0.13 dB). At
slow_hot the 3.9 GHz rise moves by -2.4%, and at fast_cold the 3.9 GHz rise moves by -3.7%
(0.05 mV). The tester limits on the sort tones must allow for that. A run at 2.5 ps took 113
to 138 s of CPU.

Mismatch
--------

``taskset -c 6,7 signoff sim signoff/dualband_lna.toml detector --corner tt --samples 10`` ran
the extracted detector with ten fixed seeds, two runs at a time, in 710 s of CPU for the
nominal run and the ten samples.

======= ====== ========= =========
Sample  idle_v rise 2.45 rise 5.25
======= ====== ========= =========
1       0.158  42.2 mV   34.0 mV
2       0.161  41.3 mV   33.4 mV
3       0.164  45.4 mV   36.2 mV
4       0.157  44.5 mV   36.0 mV
5       0.162  43.2 mV   34.6 mV
6       0.164  45.1 mV   36.1 mV
7       0.152  46.3 mV   36.6 mV
8       0.159  44.5 mV   35.6 mV
9       0.161  42.6 mV   34.3 mV
10      0.167  41.8 mV   33.7 mV
======= ====== ========= =========

The idle level spreads from 0.152 to 0.167 V (sigma 4.2 mV), the 2.45 GHz rise from 41.3 to
46.3 mV (sigma 1.7 mV) and the 5.25 GHz rise from 33.4 to 36.6 mV (sigma 1.2 mV). The nominal
run gives 0.159 V, 43.7 mV and 35.1 mV.

Not run
-------

The extracted benches were run at tt and slow_hot only. The mismatch samples were not run at
the other corners or on the sort tones.
