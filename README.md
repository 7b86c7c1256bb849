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
`signoff run signoff/dualband_lna.toml` on 2026-12-21 at commit 64b1cda, run
by `.ci/run` in a clean clone. Every figure is from the schematic, with
junction areas and estimated wire loads. No block is drawn yet, so no figure
is from an extracted layout, and the rows that the specification requires
after extraction are met on the schematic only.

| Figure | Limit | tt | Worst (corner) |
|---|---|---|---|
| S21 at 2.45 GHz | at least 8 dB | 15.1 dB | 11.3 dB (slow_cold) |
| S21 at 5.25 GHz | at least 8 dB | 13.8 dB | 11.1 dB (slow_cold) |
| Noise figure at 2.45 GHz | at most 5.0 dB | 2.32 dB | 2.92 dB (slow_hot) |
| Noise figure at 5.25 GHz | at most 5.5 dB | 3.78 dB | 4.40 dB (slow_hot) |
| Worst S11, 2.40 to 2.4835 GHz | at most -7 dB | -16.9 dB | -13.9 dB (fast_cold) |
| Worst S11, 5.15 to 5.35 GHz | at most -7 dB | -14.0 dB | -10.4 dB (slow_cold) |
| Notch frequency | 3.3 to 3.9 GHz | 3.58 GHz | 3.42 to 3.77 GHz |
| Notch depth below S21 at 2.45 GHz | at least 12 dB | 35.1 dB | 34.2 dB (slow_hot) |
| Least Rollett K, 0.1 to 15 GHz | above 1 | 14.2 | 12.2 (fast_cold) |
| Detector rise, -25 dBm at 2.45 GHz | at least 10 mV | 74.4 mV | 51.6 mV (slow_cold) |
| Detector rise, -25 dBm at 5.25 GHz | at least 10 mV | 63.5 mV | 50.7 mV (slow_hot) |
| S21 change from detector and switches, 2.45 GHz | under 0.3 dB | 0.06 dB | 0.11 dB (slow_cold) |
| S21 change from detector and switches, 5.25 GHz | under 0.3 dB | 0.02 dB | 0.15 dB (slow_hot) |
| Supply power, normal mode | at most 14 mW at tt | 10.9 mW | |
| Bias start-up, 1 us ramp | at most 2 us | 0.92 us | 0.98 us (slow_hot) |
| Bias settled after a 100 us ramp | at most 2 us | 0 us | 0 us |
| Least gain of two concurrent tones, -30 dBm each | at least 8 dB | 13.5 dB | 10.7 dB (slow_cold) |
| S21 over 10 mismatch samples at tt, 2.45 / 5.25 GHz | at least 8 dB | | 14.9 / 13.6 dB |
| Start-up over 10 mismatch samples at tt | at most 2 us | | 0.92 us |
| IIP3 in each band (model) | at least -12 dBm | not built yet | |
| Model S21 against the transistors | within 1 dB | not built yet | |

In normal mode TEST carries 50.8 uA at tt (30.9 uA at slow_cold, because the
reference current follows the constant-gm bias). In test mode TEST idles
between 0.14 V (slow_cold) and 0.23 V (slow_hot).

The detector bench also applies two sort tones of -10 dBm at 3.3 and 3.9 GHz,
one on each side of the notch. Their rises at TEST are 13.4 and 24.3 mV at tt
and move strongly with band position (2.2 and 62.3 mV at slow_hot, 69.0 and
5.0 mV at fast_cold, in the same run), which in-band tones cannot show. The tester's
limits on them come with the screening run of the model.

The verdict of that run is SIGNOFF OPEN: what is not met or not built yet is
listed in `signoff/pending`, which `make test` prints.

## Using it

| Command | What it does |
|---|---|
| `make sim` | runs the sparam, noise and function benches at tt and prints their figures |
| `make test` | runs the measurement tests, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |

The project needs ngspice (45), the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3
with numpy, scipy, scikit-rf, matplotlib and pytest, and `signoff`, the
sign-off command, which runs the benches at every corner and over mismatch and
holds each figure to the specification. Its last line is the verdict, and only
SIGNOFF PASS is signed off. `.ci/run` installs the Python packages and runs
`make test`.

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
| `benches/` | ngspice decks: sparam, noise, loading, startup, function and detector, which the specification's rows judge, and supply, which prints the supply impedance peak and has no row |
| `measure/` | the noise breakdown printed after the noise bench |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code on ideal devices, with their inputs in `tests/cases/` |
| `doc/` | the design review table and the notes on design failures |

The benches feed the IP as the chip does: RF from 50 ohm with 80 fF of pad
estimate at RFIN and RFOUT, VDD through 0.5 ohm and 0.5 nH, TEST_EN through
1 kohm. In normal mode TEST is held at 0.2 V through 1 kohm, and in test mode
it is loaded by 1 Mohm and 10 pF. Until the top level is drawn, each inductor
terminal carries 20 fF of wiring, `out` carries 15 fF towards the detector and
the other nets between blocks 10 fF.
