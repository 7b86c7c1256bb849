# das-dualband-lna: concurrent dual-band LNA on IHP SG13G2

This IP is a low-noise amplifier for an 802.11a/b/g access-point chip. It
amplifies 2.40 to 2.4835 GHz and 5.15 to 5.35 GHz at the same time from one
50 ohm input into one 50 ohm output, with a notch between the bands. It is
an inductively degenerated cascode on sg13_lv MOS at 1.2 V (1.08 to 1.32 V,
-40 to 85 C). A parallel L1-C1 tank in series with the gate matches both bands
with one real part, and a series L2-C2 branch at the cascode drain puts a load
zero between the two gain peaks. A source follower drives the output. In test
mode a square-law detector on the LNA output is switched to the TEST pin, so a
wafer-sort tester can check gain and band position with RF tones and a DC
voltmeter.

```
             Lg      L1 || C1                 VDD: Ld + Rd, L2 - C2
 RFIN --Cin--@---------@------- M1 gate           |
                          lna_core ------ out ----+----> sf_buffer --Cout--> RFOUT
                           |  Ls                  |
                           @                      +--Cc--> power_detector --> det
 bias_gen --ibias_core--> lna_core                                           |
          --ibias_buf---> sf_buffer                     test_switch <--------+
          --ibias_det---> power_detector                  |    ^---- irep (bias_gen)
                                                        TEST <---- TEST_EN
 @ = inductor terminal, outside the drawn cells; every inductor has Q = 12
```

## Results

Worst case over the corners tt, slow_cold (ss, wcs, 1.08 V, -40 C), slow_hot
(ss, wcs, 1.08 V, 85 C) and fast_cold (ff, bcs, 1.32 V, -40 C), from
`signoff run signoff/dualband_lna.toml` run by `.ci/run` in a clean clone at
commit 16c7df6 on 2026-12-22 (12.4 minutes on 8 cores). Figures are from extracted leaves, estimated
wiring between blocks: all five leaf cells are drawn, pass DRC and LVS in
their own configurations, and are simulated from their extracted netlists,
while the nets between blocks still carry 10 to 15 fF estimates until the top
level is drawn. IIP3 in the table is from the transistors (`make linearity`,
outside CI, at commit af5a754, whose netlists are the same); the
specification's IIP3 rows come from the model, which is not built yet.

| Figure | Limit | tt | Worst (corner) |
|---|---|---|---|
| S21 at 2.45 GHz | at least 8 dB | 13.5 dB | 10.7 dB (slow_cold) |
| S21 at 5.25 GHz | at least 8 dB | 12.3 dB | 10.1 dB (slow_cold) |
| Noise figure at 2.45 GHz | at most 5.0 dB | 2.17 dB | 2.69 dB (slow_hot) |
| Noise figure at 5.25 GHz | at most 5.5 dB | 3.17 dB | 3.69 dB (slow_hot) |
| Worst S11, 2.40 to 2.4835 GHz | at most -7 dB | -11.9 dB | -10.4 dB (fast_cold) |
| Worst S11, 5.15 to 5.35 GHz | at most -7 dB | -16.3 dB | -11.1 dB (fast_cold) |
| Notch frequency | 3.3 to 3.9 GHz | 3.62 GHz | 3.46 to 3.81 GHz |
| Notch depth below S21 at 2.45 GHz | at least 12 dB | 34.5 dB | 34.2 dB (slow_hot) |
| Least Rollett K, 0.1 to 15 GHz | above 1 | 39.1 | 38.0 (fast_cold) |
| Least Edwards-Sinsky mu, 0.1 to 15 GHz | above 1 | 1.067 | 1.053 (fast_cold) |
| Detector rise, -25 dBm at 2.45 GHz | at least 10 mV | 35.3 mV | 27.6 mV (slow_hot) |
| Detector rise, -25 dBm at 5.25 GHz | at least 10 mV | 29.1 mV | 25.4 mV (slow_hot) |
| S21 change from detector and switches, 2.45 GHz | under 0.3 dB | 0.05 dB | 0.10 dB (slow_cold) |
| S21 change from detector and switches, 5.25 GHz | under 0.3 dB | 0.01 dB | 0.19 dB (slow_cold) |
| Supply power, normal mode | at most 14 mW at tt | 12.6 mW | |
| Bias start-up, 1 us ramp | at most 2 us | 0.93 us | 1.00 us (slow_hot) |
| Bias settled after a 100 us ramp | at most 2 us | 0 us | 0 us |
| Bias start from its zero-current state | at most 2 us | 0.23 us | 0.30 us (slow_hot) |
| Least gain of two concurrent tones, -30 dBm each | at least 8 dB | 12.2 dB | 9.8 dB (slow_cold) |
| S21 over 10 mismatch samples at tt, 2.45 / 5.25 GHz | at least 8 dB | | 13.3 / 12.0 dB |
| Start-up over 10 mismatch samples at tt | at most 2 us | | 0.93 us |
| IIP3 of the transistors, 2.45 / 5.25 GHz (make linearity) | at least -12 dBm (model) | -7.4 / -6.6 dBm | -9.5 / -8.6 dBm (slow_cold) |
| IIP3 in each band (model) | at least -12 dBm | not built yet | |
| Model S21 against the transistors | within 1 dB | not built yet | |

The headroom bench (`signoff sim signoff/dualband_lna.toml headroom --corner
C`, same netlists) shows the stack at the low supply. At slow_cold M1 has
0.42 V across it, the cascode M2 0.55 V and the follower's sink 0.41 V, and
at slow_hot 0.42, 0.47 and 0.41 V.

In normal mode TEST carries 50.8 uA at tt. The reference follows the
constant-gm loop, so it is 30.9 uA at slow_cold, where M1 carries 2.77 mA
against 5.11 mA at tt. In test mode TEST idles between 0.10 V (slow_cold)
and 0.18 V (slow_hot).

The sort_tones bench applies two tones of -10 dBm at 3.3 and 3.9 GHz, one on
each side of the notch. Their rises at TEST are 17.4 and 7.1 mV at tt and move
strongly with band position (2.0 and 30.0 mV at slow_cold, 79.1 and 0.9 mV at
fast_cold, in the same run), which in-band tones cannot show. The tester's
limits on them come with the screening run of the model.

The verdict of that run is SIGNOFF OPEN: what is not met or not built yet is
listed in `signoff/pending`, which `make test` prints. The five leaf
configurations (`signoff/lna_core.toml` and the others) each end in SIGNOFF
PASS.

![lna_core layout](doc/lna_core_layout.png)

The drawn lna_core, inductors off-cell at their TopMetal2 pins. The picture is
generated by `layout/plot_layout.py` from `build/gds/lna_core.gds` after
`make layout`.

## Run time

CPU seconds of one nominal run of each bench (user and system time of
`signoff sim signoff/dualband_lna.toml BENCH --corner C --samples 0`, one
thread, extracted leaves, estimated wiring between blocks), measured once at
commit af5a754 with the detector bench at its 10 ps step. The sign-off run
adds ten mismatch samples of sparam and startup at tt and the two planted
faults, and took 12.4 minutes on 8 cores with `.ci/run` at commit 16c7df6.

| Bench | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| sparam | 7 s | 8 s | 7 s | 6 s |
| noise | 8 s | 9 s | 7 s | 8 s |
| loading | 6 s | 7 s | 5 s | 6 s |
| startup | 15 s | 15 s | 15 s | 14 s |
| slow_ramp | 30 s | 29 s | 26 s | 32 s |
| zero_state | 11 s | 11 s | 11 s | 13 s |
| function | 63 s | 66 s | 65 s | 70 s |
| detector | 181 s | 183 s | 180 s | 172 s |
| sort_tones | 282 s | 274 s | 278 s | 328 s |
| supply | 6 s | 7 s | 6 s | 8 s |

The sort tones stay at a 5 ps step, because their rises moved by 10 to 14%
at 10 ps, and they are the longest bench.

## Using it

| Command | What it does |
|---|---|
| `make sim` | draws the leaf cells, then runs the sparam, noise and function benches at tt and prints their figures |
| `make test` | draws the leaf cells, runs the measurement tests, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |
| `make linearity` | two-tone intercept of the transistors in both bands at the four corners, outside CI |
| `make crossings` | each block's shortest bench and the two-tone at the crossings of the specification's ranges, outside CI |

The project needs ngspice (45), Magic (8.3) and the IHP SG13G2 PDK under
`$PDK_ROOT`, Python 3 with numpy, scipy, scikit-rf, matplotlib, pytest and
klayout, and `signoff`, the sign-off command, which draws nothing itself: it
checks each drawn leaf with KLayout's DRC and netgen's LVS, extracts it with
Magic, runs the benches on the extracted netlists at every corner and over
mismatch, and holds each figure to the specification. Its last line is the
verdict, and only SIGNOFF PASS is signed off. `.ci/run` installs the Python
packages and runs `make test`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| RFIN | in | 50 ohm RF input, DC blocked inside |
| RFOUT | out | 50 ohm RF output, DC blocked inside |
| TEST | analog out | test mode: detector voltage, idle near 0.2 V; normal mode: copy of the bias reference current (about 50 uA at tt) sourced into a tester that forces 0.2 V |
| TEST_EN | in | high selects test mode; pulled low inside, so an open pin is normal mode |
| VDD | supply | 1.2 V, 1.08 to 1.32 V |
| VSS | ground | RF and DC ground |

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a file: the five leaf cells (lna_core, sf_buffer, bias_gen, power_detector, test_switch), the inductor model ind_q12, and the levels above, lna_rf and dualband_lna |
| `layout/` | one Magic script a leaf cell, the script that marks rppd bodies for extraction, and the script that plots a layout |
| `benches/` | ngspice decks: sparam, noise, loading, startup, slow_ramp, zero_state, function, detector and sort_tones, which the sign-off rows judge, supply and linearity, which have no row, one bench a leaf for its own configuration, and the crossings' corners |
| `measure/` | the noise breakdown printed after the noise bench |
| `signoff/` | the main configuration, one configuration a drawn leaf, the locked limits and the pending list |
| `tests/` | tests of the measurement code on ideal devices, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the design review table, the notes on design failures, and the records of the detector, linearity and crossings runs |

The benches feed the IP as the chip does: RF from 50 ohm with 80 fF of pad
estimate at RFIN and RFOUT, VDD through 0.5 ohm and 0.5 nH, TEST_EN through
1 kohm. In normal mode TEST is held at 0.2 V through 1 kohm, and in test mode
it is loaded by 1 Mohm and 10 pF. Until the top level is drawn, `out` carries
10 fF towards the buffer and 15 fF towards the detector, and the other nets
between blocks 10 fF. The inductor terminals are pins of lna_core, whose
extraction holds their wiring up to the pin.
