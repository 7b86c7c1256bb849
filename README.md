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
voltmeter. A low level on EN (or an open EN pin) powers the amplifier down
for the access point's own transmit bursts: every block's bias is then off
(0.72 uA in all at tt), M1's gate is grounded against the transmitter's
leakage, and the amplifier is back within 0.32 us of EN rising at every
corner, well inside the SIFS. A high level on LG selects low gain for a
client next to the access point: M1's gate is grounded by the same switch, a
bypass of NMOS switches and cap_cmim carries RFIN to the follower's input,
and the gain falls by 17 to 20 dB, to -6.7 and -6.0 dB at tt, with its input
1 dB compression at +3.6 and +2.2 dBm there against -17.2 and -15.3 dBm in
high gain (figures from the extracted top cell, in the runs named under
Results and Modes).

```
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
 @ = inductor terminal, outside the drawn cells; every inductor has Q = 12
```

## Results

Worst case over the corners tt, slow_cold (ss, wcs, 1.08 V, -40 C), slow_hot
(ss, wcs, 1.08 V, 85 C) and fast_cold (ff, bcs, 1.32 V, -40 C), from
`signoff run signoff/dualband_lna.toml` run by `.ci/run` in a clean clone at
commit 37179b7. Figures marked extracted are from the extracted layout of the
whole drawn circuit (the top cell dualband_top, with every block and the wiring
between them) and the inductor models. The model's figures come from the model
bench, whose parameters are simulated on the same extraction at the same
corner. The datasheet (`doc/datasheet.rst`) gives every row at every corner.
The power-down and low-gain rows are the project's own, not the specification's.

| Figure | Limit | Source | tt | Worst (corner) |
|---|---|---|---|---|
| S21 at 2.45 GHz | at least 8 dB | extracted | 13.10 dB | 10.31 dB (slow_cold) |
| S21 at 5.25 GHz | at least 8 dB | extracted | 11.70 dB | 9.46 dB (slow_cold) |
| Noise figure at 2.45 GHz | at most 5.0 dB | extracted | 2.22 dB | 2.75 dB (slow_hot) |
| Noise figure at 5.25 GHz | at most 5.5 dB | extracted | 3.28 dB | 3.78 dB (slow_hot) |
| Worst S11, 2.40 to 2.4835 GHz | at most -7 dB | extracted | -12.5 dB | -10.9 dB (fast_cold) |
| Worst S11, 5.15 to 5.35 GHz | at most -7 dB | extracted | -18.0 dB | -11.3 dB (slow_cold) |
| Notch frequency | 3.3 to 3.9 GHz | extracted | 3.58 GHz | 3.42 to 3.76 GHz |
| Notch depth below S21 at 2.45 GHz | at least 12 dB | extracted | 32.5 dB | 32.3 dB (slow_hot) |
| Least Rollett K, 0.1 to 15 GHz | above 1 | extracted | | 17.0 (fast_cold) |
| Least Edwards-Sinsky mu, 0.1 to 15 GHz | above 1 | extracted | | 1.054 (fast_cold) |
| IIP3 at 2.45 GHz | at least -12 dBm | model | -6.9 dBm | -9.3 dBm (slow_cold) |
| IIP3 at 5.25 GHz | at least -12 dBm | model | -6.1 dBm | -8.4 dBm (slow_cold) |
| Model S21 against the transistors, 2.45 / 5.25 GHz | within 1 dB | model | | 0.013 / 0.057 dB |
| Detector rise, -25 dBm at 2.45 GHz | at least 10 mV | extracted | 30.2 mV | 22.1 mV (slow_hot) |
| Detector rise, -25 dBm at 5.25 GHz | at least 10 mV | extracted | 23.5 mV | 19.9 mV (slow_hot) |
| S21 change from detector and switches, 2.45 GHz | under 0.3 dB | extracted | 0.05 dB | 0.06 dB (slow_cold) |
| S21 change from detector and switches, 5.25 GHz | under 0.3 dB | extracted | 0.19 dB | 0.25 dB (slow_cold) |
| Supply power, high gain | at most 14 mW at tt | extracted | 12.58 mW | |
| Bias start-up, 1 us ramp | at most 2 us | extracted | 0.93 us | 1.00 us (slow_hot) |
| Bias settled after a 100 us ramp | at most 2 us | extracted | 0 us | 0 us |
| Bias start from its zero-current state | at most 2 us | extracted | 0.24 us | 0.31 us (slow_hot) |
| Least gain of two concurrent tones, -30 dBm each | at least 8 dB | extracted | 11.5 dB | 9.2 dB (slow_cold) |
| S21 over 10 mismatch samples at tt, 2.45 / 5.25 GHz | at least 8 dB | extracted | | 12.9 / 11.5 dB |
| Start-up over 10 mismatch samples at tt | at most 2 us | extracted | | 0.93 us |
| Supply current in power-down, 3.5 us after EN falls | at most 1 uA at tt, 10 uA at every corner | extracted | 0.72 uA | 1.24 uA (fast_cold) |
| Current at TEST in power-down, 0.2 V forced | within 0.1 uA | extracted | -0.1 nA | 0.16 nA (slow_hot) |
| Bias loop hold in power-down | at most 50 mV | extracted | 0.017 mV | 0.081 mV (slow_hot) |
| Power-down entry, EN falling to under 10 uA | at most 1 us | extracted | 0.030 us | 0.034 us (slow_hot) |
| Wake-up, EN rising to the bias and M1's gate settled | at most 2 us (aim 1 us) | extracted | 0.24 us | 0.31 us (slow_hot) |
| Peak device voltage, 0 dBm at RFIN in power-down, LG open or high | at most 1.32 V | extracted | 1.20 V | 1.32 V (fast_cold) |
| Peak device voltage, -10 dBm at RFIN in high gain | at most 1.32 V | extracted | 1.199 V | 1.318 V (fast_cold) |
| Largest reverse junction voltage on a pin | at most 5 V | extracted | 1.62 V | 1.75 V (fast_cold) |
| Low gain: S21 at 2.45 GHz | -10 to 0 dB | extracted | -6.73 dB | -8.51 dB (slow_cold) |
| Low gain: S21 at 5.25 GHz | -10 to 0 dB | extracted | -6.03 dB | -7.63 dB (slow_cold) |
| Gain step, high less low gain, 2.45 GHz | at least 12 dB | extracted | 19.83 dB | 18.82 dB (slow_cold) |
| Gain step, high less low gain, 5.25 GHz | at least 12 dB | extracted | 17.73 dB | 17.09 dB (slow_cold) |
| Low gain: worst S11, 2.40 to 2.4835 GHz | at most -7 dB | extracted | -9.55 dB | -9.01 dB (slow_cold) |
| Low gain: worst S11, 5.15 to 5.35 GHz | at most -7 dB | extracted | -9.35 dB | -8.94 dB (slow_cold) |
| Low gain: least mu, 0.1 to 15 GHz | above 1 | extracted | 1.068 | 1.054 (fast_cold) |
| Low gain: input 1 dB compression, 2.45 GHz | at least -5 dBm | extracted | +3.6 dBm | -0.7 dBm (slow_cold) |
| Low gain: input 1 dB compression, 5.25 GHz | at least -5 dBm | extracted | +2.2 dBm | -1.7 dBm (slow_cold) |
| Low gain: IIP3 at 2.45 GHz | at least +5 dBm | model | +14.9 dBm | +11.0 dBm (slow_cold) |
| Low gain: IIP3 at 5.25 GHz | at least +5 dBm | model | +13.1 dBm | +9.2 dBm (slow_cold) |
| Low gain: model S21 against the transistors, 2.45 / 5.25 GHz | within 1 dB | model | | 0.013 / 0.016 dB |
| LG edges, both ways, to the new gain's bias and DC levels | at most 0.5 us | extracted | 0.24 us | 0.33 us (slow_cold) |
| Peak device voltage, 0 dBm at RFIN in low gain | at most 1.32 V | extracted | 1.199 V | 1.319 V (fast_cold) |
| Low gain: noise figure, 2.45 / 5.25 GHz | aim: at most 10 dB (not met) | extracted | 10.16 / 9.37 dB | 12.19 / 11.32 dB (slow_hot) |

The verdict of that run is SIGNOFF PASS for the main configuration and for
the configurations of the top cell and of the seven leaves. What the run does
not judge, the aims that are not met and the items outside CI, are listed in
`signoff/pending`, which `make test` prints.

## Modes

Supply figures and gain steps from the sign-off run named under Results
(extracted top cell); the compression step from `make compression` below.

| EN | LG | TEST_EN | Mode | Supply power at tt | What changes |
|---|---|---|---|---|---|
| 1 | 0 or open | 0 | high gain | 12.58 mW | the amplifier as specified |
| 1 | 1 | 0 | low gain | 6.50 mW | M1's gate grounded, the bypass on: S21 17 to 20 dB lower, input 1 dB compression 16 to 21 dB higher |
| 1 | either | 1 | test | | the detector drives TEST, in either gain |
| 0 or open | any | either | power-down | 0.72 uA of supply current | every bias off, M1's gate grounded, the bypass off; EN low wins over LG |

Input 1 dB compression, one tone, and the low-gain intercept of two tones,
transistors of the extracted top cell (`make compression` at commit 90556e9);
the receiver switches to low gain below the high-gain compression, less its
signal's peak-to-average ratio. In CI the low-gain intercept rows hold the
model's figure, 0.7 to 1.4 dB above the transistors':

| Input 1 dB compression, 2.45 / 5.25 GHz | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| High gain | -17.2 / -15.3 dBm | -19.0 / -18.0 dBm | -16.2 / -15.0 dBm | -17.9 / -15.1 dBm |
| Low gain | +3.6 / +2.2 dBm | -0.7 / -1.7 dBm | +3.4 / +2.1 dBm | +3.3 / +1.8 dBm |
| Low-gain IIP3, transistors (two tones at -15 dBm) | +13.9 / +12.2 dBm | +10.0 / +8.4 dBm | +13.2 / +12.0 dBm | +13.4 / +12.0 dBm |

S21 and S11 at the four corners in high gain (from 0.1 to 15 GHz and from 2 to
6 GHz) and in low gain (from 2 to 6 GHz), from `make curves` at commit 90556e9
on the extracted top cell; the datasheet has these and the S22, S12, power-down,
noise figure and detector curves:

![S21 in high gain](doc/datasheet_s21.png)
![S11 in high gain](doc/datasheet_s11.png)
![S21 in low gain](doc/datasheet_s21_zoom_lg.png)
![S11 in low gain](doc/datasheet_s11_zoom_lg.png)

The band-shift screening (`make screening`, `doc/screening.rst`, run at commit
90556e9) draws 4,000 dies a process group through the model with every capacitor
and inductor within 10%. About 2.7% of them leave the specification, almost all
through the notch position. The tester's limits on the four detector rises and
the sort-tone ratio catch 75.9% of those (70.9 to 80.2%, 95% interval; 48.4% of
the slow group) and reject 0.7% of the good dies. The wafer-sort sequence and
its limits, the gain step among them, are in `doc/tester_procedure.rst`.

![dualband_top layout](doc/dualband_top_layout.png)

The drawn top cell, 386 by 381 um, inductors off-cell at their TopMetal2 pins
on the left edge; the bypass is the block at the bottom left, beside RFIN. The
picture is generated by `layout/plot_layout.py` from `build/gds/dualband_top.gds`
after `make layout` at commit 37179b7.

## Run time

Measured on an AMD EPYC machine with 8 cores at 2.25 GHz, on the extracted top
cell. The table gives each bench's wall time inside the clean-clone `.ci/run`
at commit 4e6770c (one thread a run, eight runs at once, on a machine with no
other runs; the model bench's time is that of its whole command). That
`.ci/run` took 1290 s of wall time and 7262 s (121 minutes) of user time. Each
bench's time-out in signoff/dualband_lna.toml is at least three times the
slowest figure measured for it, most from slower runs that shared the machine
(the compression and gain_switch ones from the clean-clone `.ci/run` at commit
5e5b528, 893 and 124 s at slow_cold, with other runs sharing the machine).

| Bench | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| sparam | 15 s | 18 s | 14 s | 16 s |
| noise | 13 s | 14 s | 12 s | 11 s |
| loading | 4 s | 5 s | 3 s | 4 s |
| model | 25 s | 27 s | 31 s | 28 s |
| startup | 17 s | 20 s | 15 s | 23 s |
| zero_state | 12 s | 14 s | 9 s | 11 s |
| slow_ramp | 40 s | 38 s | 33 s | 46 s |
| power_down | 64 s | 71 s | 57 s | 67 s |
| gain_switch | 76 s | 69 s | 46 s | 54 s |
| function | 101 s | 108 s | 119 s | 120 s |
| compression | 178 s | 154 s | 158 s | 176 s |
| overstress | 267 s | 368 s | 279 s | 305 s |
| detector | 347 s | 321 s | 315 s | 314 s |
| sort_tones | 328 s | 373 s | 377 s | 356 s |

With the compression bench's two tones in CI as well, the clean-clone
`.ci/run` at commit e5e41f4 took 1865 s and 8791 s of user time, over the 30
minutes; the two tones and the high-gain compression therefore run from
`make compression` (failure notes). In that target the compression bench took
710 to 842 s of wall time a corner and 1606 s at slow_cold, with other runs
sharing the machine, at commit 90556e9. Runs of one bench alone
(`/usr/bin/time signoff sim signoff/dualband_lna.toml BENCH --corner C`, user
time) took 330 s for sort_tones at slow_hot at commit ea384ba, and 81 s for
test_entry at tt at commit 855fc56. The overstress bench in CI runs 0 dBm in
power-down with LG open and high, -10 dBm in high gain and 0 dBm in low gain;
the runs at 0 dBm in high gain, which carry no row, run from `make strong`. The
sort tones stay at a 5 ps step, because their rises moved by 10 to 14% at
10 ps. supply, test_entry, edge_tones, gain_step and the sweeps have no row and
run only from `signoff sim` or make. `make -j4 edges` at commit ea384ba took up
to 4379 s of wall time a corner for the EN edges (slow_cold), and the LG edges
about 75 minutes of CPU a corner at commit 90556e9; `make curves` took about
33 minutes of CPU for each detector sweep. `.ci/run` prints its own wall time on
its last line.

## Using it

| Command | What it does |
|---|---|
| `make sim` | draws the cells, then runs the sparam, noise and function benches at tt and prints their figures |
| `make test` | draws the cells, runs the measurement tests, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |
| `make screening` | the model at the specification's and the sort corners, the detector and gain-step benches there, then the band-shift screening of dies through the model |
| `make curves` | the datasheet's sweeps at the four corners and their plots |
| `make linearity` | two-tone intercept of the transistors in both bands at the four corners, outside CI |
| `make crossings` | each block's shortest bench and the two-tone at the crossings of the specification's ranges, outside CI |
| `make edges` | a -30 dBm tone through each EN edge and each LG edge at the four corners, outside CI |
| `make compression` | the compression bench with the transistors' low-gain two-tone intercept and the high-gain compression added, at the four corners, outside CI |
| `make strong` | the overstress bench with 0 dBm in high gain added, at the four corners, outside CI |

The project needs ngspice (45), Magic (8.3) and the IHP SG13G2 PDK under
`$PDK_ROOT`, Python 3 with numpy, scipy, scikit-rf, matplotlib, pytest and
klayout, and `signoff`, the sign-off command, which draws nothing itself: it
checks each drawn cell with KLayout's DRC and netgen's LVS, extracts it with
Magic, runs the benches on the extracted netlists at every corner and over
mismatch, and holds each figure to the specification. Its last line is the
verdict, and only SIGNOFF PASS is signed off. `.ci/run` installs the Python
packages and runs `make test`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| RFIN | in | 50 ohm RF input, DC blocked inside |
| RFOUT | out | 50 ohm RF output, DC blocked inside |
| TEST | analog out | test mode: detector voltage, idle near 0.16 V at tt; normal mode: copy of the bias reference current (about 50 uA at tt) sourced into a tester that forces 0.2 V |
| TEST_EN | in | high selects test mode; pulled low inside, so an open pin is normal mode |
| EN | in | high turns the amplifier on; low is power-down; pulled low inside, so an open pin is power-down |
| LG | in | high selects low gain while EN is high; pulled low inside, so an open pin is high gain; EN low wins |
| VDD | supply | 1.2 V, 1.08 to 1.32 V |
| VSS | ground | RF and DC ground |
| lg_in, tank_in, gate, src, out, ld_in, l2_in | inductor | terminals of the five off-cell inductors (Lg, L1, Ls, Ld, L2), on TopMetal2 |

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a file: the seven leaf cells (lna_core, sf_buffer, bias_gen, power_detector, test_switch, mode_control, bypass), the drawn top cell dualband_top and its twin lna_rf_top, the inductor model ind_q12 and the inductor set, and dualband_lna and lna_rf, each a top cell with its inductors |
| `layout/` | one Magic script a leaf cell, the script that places and wires the leaves into the top cell and its twin, the script that marks rppd bodies for extraction, and the script that plots a layout |
| `benches/` | ngspice decks: sparam, noise, loading, startup, slow_ramp, zero_state, function, detector, sort_tones, power_down, overstress, compression and gain_switch, which the sign-off rows judge, supply, headroom, test_entry, edge_tones, linearity and gain_step, which have no row, the datasheet's sweeps, one bench a drawn cell for its own configuration, and the crossings' and the screening's corners |
| `model/` | the equation model, its sign-off bench and the band-shift screening |
| `measure/` | the noise breakdown printed after the noise bench |
| `signoff/` | the main configuration, one configuration a drawn cell, the locked limits and the pending list |
| `tests/` | tests of the measurement code on ideal devices and known files, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet and its plot scripts, the wafer-sort procedure, the power-down and low-gain pages, the model and screening pages, the design review table, the notes on design failures, and the records of the detector, linearity and crossings runs |

The benches feed the IP as the chip does: RF from 50 ohm with 80 fF of pad
estimate at RFIN and RFOUT, VDD through 0.5 ohm and 0.5 nH, VSS tied to the
ground of the RF ports with no inductance between them, TEST_EN, EN and
LG through 1 kohm with 1 ns edges, EN high except where the power_down,
overstress and edge_tones benches lower it, and LG low except in the
low-gain runs. In normal mode TEST is held at 0.2 V through 1 kohm, and in test mode
it is loaded by 1 Mohm and 10 pF. Every net between the blocks carries the
capacitance that the extraction of the top cell gives it.
Inductance in series with VSS adds to Ls and is shared by the input and the
output, so it moves the match and lowers the stability margin; keep VSS on a
low-inductance ground such as a downbonded paddle.

Benches probe inner nets by their names in the flat extraction of the top cell
(`xdut.xtop.xcore_mid`), because signoff maps only one level of a schematic
path into a flat extraction. The noise bench's breakdown therefore names the
inductors but not the blocks of the extracted cell.
