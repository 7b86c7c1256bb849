Design failures
===============

Each entry gives what went wrong while the first cut was built, its cause and
the fix. Every figure is from the schematic, in the scratch or bench run that
the entry names.

Starved M1 replica
------------------
The first operating point of the core put M1's gate at 32 mV and drew no core
current. The replica and Rb were wired to an internal net ``bias`` while the
port was named ``ibias``, so ``ibias_core`` went nowhere. The replica, its
decoupling capacitor and Rb now sit on the port net.

High-band match and gain peak above the band
--------------------------------------------
With Lg = 3.5 nH, L2 = 6.5 nH and C2 = 0.29 pF the high-band S11 minimum sat
at 5.38 GHz and the load's upper pole at 5.66 GHz, leaving S21 at 12.7 dB at
5.25 GHz against 15.8 dB at 2.45 GHz (3.1 dB apart). Lg was raised to 3.7 nH,
L2 to 9 nH with C2 cut to 0.21 pF to keep the load zero near 3.6 GHz, and Rd
was set to 36.6 ohm. The sparam bench at tt then gave 15.0 and 14.0 dB.

Supply resonance near the low band
----------------------------------
The 15 pF supply decoupling capacitor and the 0.5 nH bond wire resonated at
1.8 GHz with a 29 ohm peak (Q near 5) in a one-off AC run of the supply node
at tt. A second 15 pF in series with about 7 ohm of rppd damps it. The supply
bench, run with ``signoff sim signoff/dualband_lna.toml supply --corner tt``,
now prints a peak of 9.1 ohm at 1.45 GHz, and the least Rollett factor at tt
rose from 9.6 to 14.2 in the sparam bench.

Too much bias current
---------------------
A square-law estimate put the beta multiplier's resistor near 3 kohm, which
gave about four times the intended current (0.92 mA into the core replica at
tt, in a block run of bias_gen alone). The kit's long NMOS is stronger than the hand estimate of its
transconductance parameter. The rppd length was swept with ``.op`` and checked
in a transient. 23.4 um (6.1 kohm) gives 220 uA.

Beta-multiplier NMOS near the triode edge
-----------------------------------------
With NMOS units of W/L = 1 (4/4 um) the degenerated device kept only 42 mV
above Vdsat at slow_hot in a block run of bias_gen, because the resistor drop and the PMOS source-gate
voltage took the headroom. Units of W/L = 2 (8/4 um) halve the resistor drop
to 0.12 V and leave 122 mV.

Start-up runs that could not fail
---------------------------------
In block runs of bias_gen, ramps from every node at 0 V and at VDD started
the beta multiplier even with the start-up device removed, because the ramp itself kicks the loop. A run
that clamps the loop off from a consistent operating point until 0.5 us shows
the difference. Without the start-up device the loop stays dead, and with it
the loop runs within 0.08 us.

Detector sink below 5 uA
------------------------
In a block run of power_detector, a 3/0.13 um sink mirrored from a 3/0.13 um
diode carried 3.9 uA, because it
runs at 0.22 V of drain voltage against 0.45 V on the diode, and the settling
time constant was 99 ns. The sink is 4 um wide, which gives 5.2 to 5.5 uA and
73 to 85 ns.

Detector filter too slow
------------------------
A 3.75 pF filter capacitor at the follower's source gave a 123 ns settling
time constant into the tester's 10 pF in a block run of power_detector. The 10 pF at TEST already filters the
ripple, so the capacitor is 1 pF, still an RF ground for the source.

Detector rise at 50 mV of drive
-------------------------------
In a block run of power_detector, with 50 mV at ``out`` and slow_hot, the 3/0.13 um follower
rises by 7.1 mV, against the 13 mV aimed at for the weaker band. At 5 uA the
device is in moderate inversion (slope factor about 1.22), and a wider
follower would load ``out`` beyond 10 fF. The follower was kept, because the
core delivers several times 50 mV at ``out`` at -25 dBm. The detector bench
measures the rise through the whole circuit, 51 to 91 mV over the corners
in the sign-off run named in the README.

Bench measures lost between analyses
------------------------------------
A figure computed with ``let`` after one ``sp`` analysis was gone once the
next analysis made a new plot, so the sparam bench printed nothing. Each
figure is now printed before the next analysis, and values carried across
analyses (M1's operating-point current in the startup bench) are held in
control variables.

Operating point at 0 V supply
-----------------------------
The startup bench's PWL supply gave 0 V at the operating point, so M1's
reference current read 0.1 nA and every run returned 100. The ramp now starts
at the parameter ``start``, which is ``vdd`` for the operating point and is
set to 0 before the transients.

ngspice crash on complex measures
---------------------------------
``meas sp ... when`` on an S-parameter vector ends ngspice with a segmentation
fault. The benches find minima and band edges with ``min``, ``find`` and
vector functions instead.

Mismatch draws that did not repeat
----------------------------------
``set rndseed`` in a run's start-up file did not repeat the kit's mismatch
draws, while ``.options seed=N`` in the deck does. Two runs sharing one work
folder also looked like non-repeats. Every run now has its own folder.

Inline comments read as parameters
----------------------------------
netgen 1.5.321 reads every word after an inline ``;`` or ``$`` on a device
line as a parameter, and an ``=`` inside such a comment as a property, while
ngspice ignores them. Size reasons are therefore on comment lines directly
above each device.

Output follower out of headroom
-------------------------------
Two-tone runs of the first cut (``signoff sim signoff/dualband_lna.toml
linearity --corner C``, schematic) gave IIP3 at 2.45 GHz of -11.0 dBm at tt and
-11.9 dBm at slow_cold. The follower's gate sat at ``out``, about 0.2 V below
VDD, so its source and the sink's drain were only 0.18 to 0.28 V above ground
at the slow corners, and the sink left saturation on the signal peaks. Holding
the bias 1.6 times higher at slow_cold made it worse (-12.0 dBm), because the
gain rose 1.9 dB while the sink's headroom fell. The gate is now AC-coupled
through 2 pF and biased at VDD through 20 kohm, the follower is 160 um at
about 4.9 mA, and the sink keeps 0.37 V or more. The same runs then gave
-8.8 dBm at tt and -9.9 dBm at slow_cold, where M1 itself sets the intercept.

Bias current that follows the corner
------------------------------------
The constant-gm loop holds the transconductance of its 4 um devices, so its
current falls at cold and with the wcs resistor (opcheck runs, schematic:
irep 30.9 uA at slow_cold against 50.8 uA at tt; cold alone x0.75, wcs x0.87,
1.08 V x0.95). Three changes of the loop were tried in scratch runs of the whole
circuit at the four corners, with M1's current as the figure:

- Loop devices as short as M1 (2/0.13 um): M1 from 0.58 to 1.30 of its tt
  value, a wider spread than the 0.54 to 1.01 of the long loop.
- A resistor across the diode-connected device, adding a Vgs/R part: the loop
  found different operating points for nearby resistor values (M1 2.8 to
  7.8 mA at tt), so it was dropped as unsafe.
- An NMOS in triode, gate at VDD, in series with the loop resistor, whose
  resistance falls at cold: the cold factor rose to 0.82, but the supply
  dependence of its gate drive took it back (M1 at slow_cold 0.58 of tt).

A low-supply reference with a Vth-based part does not fit under 1.08 V with
two gate-source drops stacked. The constant-gm loop is kept. The follower and
M1 were made to meet their figures at slow_cold with the lower current
instead, and the spread stays in the README's table.

Detector follower loading the output
------------------------------------
Scaling the detector's follower to 30 um for ten times the current (fast
settling into the tester's 10 pF) moved S21 at 5.25 GHz by 0.47 to 0.53 dB at
the slow corners in the loading bench (schematic), against the 0.3 dB limit.
The gate resistor, cut to 9.6 kohm at the same time, also loaded ``out``
through Cc in normal mode, when ``ibias_det`` sits at VDD. The follower is now
6 um at the same 50 uA, Cc 0.3 pF and the gate resistor 40 kohm. The rises
still have more than twice the 10 mV limit at every corner.

Sharper output node after extraction
------------------------------------
With lna_core and sf_buffer drawn and their estimated wire loads removed, the
high-band gain peak rose from about 5.2 to 5.7 GHz at tt and the node's Q grew,
so the detector's few tens of fF moved S21 at 5.25 GHz by 0.84 to 0.96 dB in
the loading bench. Changing Ld alone did not help. A 325 ohm rppd across the
load brings the loaded Q near 4, and 73 fF at ``out`` puts the peak back near
5.3 GHz. Both are in lna_core.

Fewer junctions after fewer fingers
-----------------------------------
Redrawing M1, M2, M3 and M4 with wider fingers, so that the extracted netlists
simulate in about three times the schematic's CPU instead of ten, also cut
their junction capacitance. Both input resonances moved up (S11 at tt -8.9 dB
in the low band and -8.0 dB in the high band on the extracted core, -5.5 dB at
fast_cold). Lg went from 3.7 to 4.8 nH and Ls from 0.4 to 0.55 nH, chosen from a
grid of S11 and IIP3 runs at the four corners.

Gear integration and the sort tones
-----------------------------------
With ``method=gear`` the sort-tone rises moved 10 to 20% between 20 ps and
2.5 ps steps, because gear damps the notch branch. The detector benches
integrate with the trapezoidal rule and a 5 ps step.

Clamp on a net that no longer exists
------------------------------------
Once the top cell was extracted flat, the zero-state bench's clamp switches still
named ``xdut.xtop.xbias.gate_p``, the schematic's path. ngspice made that a new,
unconnected node, so the clamp held nothing, the loop ran from the start, and the
bench printed a start time 0.5 us before the release, which the row read as met.
The flat extraction names the net ``xtop.xbias_gate_p``, and signoff maps only one
level of schematic path into it. The clamps now name the flat nets, and the bench
prints 100 whenever M1 carries more than 10% of its current while the clamp should
hold it, so a clamp off its net fails the row. A test case with the loop one level
deeper than the clamp covers it.

Gate switch oxide at fast_cold
------------------------------
The first cut of the power-down switch on M1's gate had its gate on en_n, which sits at VDD
in power-down. With 0 dBm at RFIN, M1's gate still swings about 0.1 V through the switch's
13 ohm, so the switch's gate-drain voltage reached 1.37 to 1.38 V at fast_cold (1.32 V
supply) in the overstress bench on the extracted top cell, against 1.32 V. The switch and the
replica hold now take their gate from en_n through 100 kohm of rppd, and a string of eight
0.3/10 um NMOS, on only in power-down, sinks 0.5 to 1.1 uA through it, so the gate sits 60 to
110 mV below VDD. The overstress bench on the schematic then read 1.239 V on the switch at
fast_cold (scratch run); the sink adds about 0.6 uA to the power-down current at tt.

Inverter noise through the gate switch
--------------------------------------
With the gate switch's gate wired straight to en_n, the channel noise of mode_control's
inverter NMOS (on in high gain, holding en_n at VSS) reached M1's gate through the switch's
gate-drain capacitance: 1.4% of the output noise at 2.45 GHz and 0.7% at 5.25 GHz in the noise
bench's breakdown at tt. The 100 kohm resistor of the entry above also isolates that noise.

High-band match after the gate switch
-------------------------------------
The gate switch's 30 fF of off-state capacitance at M1's gate lowered the input resonance,
and the high-band S11 at slow_cold moved towards the limit. The extra gate capacitance was
re-centred from 9 to 8 um of cap_cmim (0.12 to 0.1 pF) in the sparam bench at the four
corners.

A loop hold that the supply current does not show
-------------------------------------------------
With the hold that pulls gate_p to VDD in power-down left out, gate_p settles 0.21 to 0.30 V
below VDD, but gate_n's hold still keeps the loop at zero current, so the power_down bench on
the schematic read 0.96, 1.14, 1.34 and 0.71 uA at tt, slow_hot, fast_cold and slow_cold
against 0.71, 0.49, 1.22 and 0.61 uA as built (scratch runs of ``signoff sim
signoff/dualband_lna.toml power_down --schematic``). The pd_current rows pass it. The bench now
prints pd_hold_mv, the worse of gate_p's distance below VDD and gate_n's above VSS in
power-down (under 0.1 mV as built, 207 to 302 mV without the hold), and the row pd_loop_hold
holds it to 50 mV; the planted fault fault_pd_hold is aimed at that row.

ngspice list variables and small sweeps
---------------------------------------
Two ngspice behaviours broke the power-down bench's measures on the way, both seen in scratch
runs: ``sp lin 2`` over the two band centres gave one frequency point, not two, and ``meas``
would not take a negated branch current as its expression. The bench now runs ``sp lin 3``
from 2.45 to 5.25 GHz and reads the first and last points, and it measures the supply current
from a vector made first with ``let isup = -i(vsup)``.

A hold device that sees VDD's ripple
------------------------------------
With -10 dBm at RFIN in high gain, the overstress bench on the extracted top cell read 1.342 V
at fast_cold (1.32 V supply) on the detector's det hold, whose gate test_n came straight from
test_switch's inverter and so followed VDD's RF ripple, about 30 mV over the on-chip mean.
test_switch now drives test_n through 19.4 kohm of rppd into 0.1 pF of cap_cmim, drawn below
the pull-down pair and reached on Metal5. Scratch runs on the extracted netlist with the filter
added by hand read 1.317 V (20 kohm and 0.1 pF), 1.317 V (0.3 pF), 1.318 V (0.05 pF), 1.321 V
(20 kohm alone) and 1.319 V (100 kohm alone); the drawn cell then read 1.317 V at fast_cold
(``signoff sim signoff/dualband_lna.toml overstress --corner fast_cold``, extracted top cell).

The fault on the bias ratio and the model bench
-----------------------------------------------
With the power-down holds in bias_gen, the planted fault fault_bias_ratio (the core mirror
drawn as detector units) stopped the model bench at slow_cold on ngspice's singular-matrix
warning in the test-mode operating point (see the next note), so the fault could not show its
model row failing. It is now aimed at the S21 row of the sparam bench, which it breaks by
starving M1.

Run time of the overstress bench
--------------------------------
The overstress bench took 766 s of CPU at fast_cold (AMD EPYC, 8 cores at 2.25 GHz, one run
of ``signoff sim``), most of it in six 8 ns transients of the extracted top cell. The two
high-gain runs at 0 dBm, which carry no row, now run only from ``make strong``; CI runs the four
with rows.

The model bench and a singular first attempt
--------------------------------------------
In a clean-clone CI run at the commit that added the test_n filter, the model bench stopped at
slow_cold: its test-mode operating point of the extracted top cell logged ``Warning: singular
matrix`` on a node inside the 100 kohm rppd chain of M1's gate switch, and the model took every
such line as a failed run. The log shows what ngspice did: the first Newton attempt met the
singular matrix, dynamic gmin stepping followed and completed, and the operating point was
written. The same deck with ``option noopiter`` (gmin stepping from the start, no warning) gave
every node voltage within 9 nV of it. The model now takes a singular-matrix line as a failure
only when no gmin or source stepping that completes follows it; a stepping that fails, or any
other failure line, still stops the bench. Three cases in the model's tests hold the rule. The
model bench then passed at slow_cold (``signoff sim signoff/dualband_lna.toml model --corner
slow_cold``, extracted top cell).

Benches that saved every node after a reset
-------------------------------------------
Four of the edge_tones runs (``make edges``) and two detector_sweep runs (``make curves``),
running at once on the extracted top cell, filled the machine's 24 GiB and ngspice was
killed: each edge_tones run grew by about 200 MB a minute. ngspice's ``reset``, which the
benches use after ``alterparam``, drops the save list, so every run after the first kept
every node of the extraction. A three-element deck showed it: after ``reset`` the second
transient held every node, and a ``save`` given after the reset held only the node named.
The detector, detector_sweep, sort_tones, overstress and edge_tones benches now give their
save list again after each reset. The figures do not move: the detector bench at tt read
33.3333 and 27.9356 mV with and without the fix, and the overstress bench at tt read the same
1.2, 1.197 and 1.6778 V (``signoff sim signoff/dualband_lna.toml detector sort_tones
overstress --corner tt``, extracted top cell). The largest of those three runs now peaks at
137 MB. The sort_tones bench at slow_hot took 330 s of CPU alone, against 404 s before.

The off bypass detuned the load
-------------------------------
The first drawn bypass took S21 at 5.25 GHz in high gain from 12.42 to 10.35 dB at tt and
from 10.10 to 7.62 dB at slow_cold, under the specification's 8 dB (``signoff sim
signoff/dualband_lna.toml sparam`` at the four corners, extracted top cell). The schematic
had shown 0.1 dB. Every capacitance at the bypass's inner nodes appears at out and at RFIN,
because the 5.4 pF DC blocks are short circuits at RF: the extraction put about 85 fF on the
out side (the off switch's junctions, its wiring to the shunted middle and the block's
bottom plate) and about 110 fF on the RFIN side. Cq, the 73 fF that had moved the high-band
peak down to 5.3 GHz, was taken out of lna_core, which brought S21 back to 13.13 / 11.52 dB at
tt and 10.30 / 9.26 dB at slow_cold. Shortening Ld by 0.1 to 0.3 nH, tried first in one-off
runs on the same extraction, lowered both bands and was dropped.

The bypass shunt past 1.32 V
----------------------------
With the bypass's middle shunted to VSS by an NMOS whose gate sits at VDD, the overstress
bench read 1.404 V on the shunt in high gain and 1.34 V in power-down at fast_cold (extracted
top cell). The middle carries a few tens of millivolts of the RFIN and out swings through the
switches' extracted coupling (26 and 24 fF), and the shunt's gate, fed through 50 kohm, rides
it, so the gate-source voltage exceeded the supply. Any level below VDD on that gate had to
hold in power-down, where the supply current is held under 1 uA. A second cut held the
channel at a quarter of VDD with a stack of four long NMOS diodes (1 to 130 nA) and 1.8 pF,
and returned the shunt there; the overstress figure fell, but with that high-impedance node
the gain_switch and power_down transients of the extracted top cell crawled at picosecond
steps or stopped (one-off runs with the stack, the hold capacitors or the RFIN coupling taken
out of the extraction each let it run). The shunt was then removed. The middle's 0.3 pF to
VSS holds it at RF, and its 40 kohm channel feed with the divider at VSS holds it at DC; in the
schematic, high-gain S12 stayed at -65 / -53 dB and mu at 1.067 without the shunt at tt.

A window one sample too long
----------------------------
The compression bench's first two-tone window included both its end points. At 2.45 GHz,
where the step is 10.2 ps, the extra sample leaked the tones into the third-order bins and
the intercept of an ideal cubic read 10.8 dBm against 15.5 dBm (bench test on
``ideal_cubic.spice``); at 5.25 GHz, with twice as many samples, it read right. The window
now leaves its last sample out. A test of the gain_step bench against the detector bench's
own source formula then found every level of both benches 3 dB under its label: they took
the source amplitude as 2 sqrt(50 P) instead of sqrt(8 x 50 P). The compression tests had
used the same wrong formula, so they passed; they now take the amplitude from the formula
the other bench tests share. The first extracted run's compression points and intercepts
were therefore 3 dB too high, and its intercepts at 2.45 GHz also carried the window's
leakage.

A transient that stopped at its first step
------------------------------------------
In low gain at slow_hot, the compression bench's two-tone run and the overstress bench's 0 dBm
run at 2.45 GHz stopped at 0.1 ps with ``Timestep too small ... trouble with node rfin``
(extracted top cell). The operating point had gone through the singular-matrix warning on the
gate switch's rppd chain and gmin stepping (The model bench and a singular first attempt). In
a one-off copy of the run, other methods, tolerances and step limits left it stopping, while
``option noopiter`` or ``rshunt=1e12`` let it run through. ``rshunt=1e12`` in chip.inc, tried
first, made the gain_switch and power_down benches stop at their first 20 ps step instead, at
every corner, and was taken out again. The compression and overstress benches now start from
gmin stepping (``option noopiter``), repeat a run that stops short once with another step,
and print no figure if it stops again.

A fault patch that no longer applied
------------------------------------
fault_pd_cut patched layout/bias_gen.tcl, and after the detector's bias cut was drawn its
context no longer matched (``git apply --check`` failed on the layout hunk). It was regenerated
so that it makes the same change to the schematic and the layout script as before.

The tone through the LG edges read every entry at 0.5 us
--------------------------------------------------------
The first ``make edges`` run with the LG edges printed the entry into low gain at 0.504 us in
the first band at tt (extracted top cell, killed before its other results). The edge_tones
bench took the entry as the last 8 ns window outside 1 dB of the low gain among the windows
centred up to the second edge, and the window centred on that edge holds the start of the
return to high gain: the bypass's gates fall within a few nanoseconds while M1's gate takes
about 0.2 us, so the gain drops there by far more than 1 dB. The EN edges never met it,
because their entry criterion is 20 dB under the gain before the edge. The windows of the
first edge now end by the second edge, and a bench test on the ideal device with a 10 ns
low-gain time constant reads 0.504 us with the old windows and the expected entry with the
new ones.

CI past 30 minutes with the low-gain two tones
----------------------------------------------
With the compression bench's five one-tone levels and its two-tone run in CI at every corner,
the clean-clone ``.ci/run`` at commit e5e41f4 took 1865 s on 8 cores and 8791 s of user time,
over the 30 minutes allowed and near the 150 minutes of CPU. The bench was the largest in the
run (about 2,100 s of CPU over the four corners) and its slow_cold run, 847 s, started ten
minutes in and ended last. The bench now stops at the first one-tone level past 1 dB, which
leaves the interpolated compression as it was, and runs the two tones and the high-gain
compression only from ``make compression``; the intercept rows hold the model's figure. The
four corners then took 638 s of user time (``signoff sim ... compression --corner
tt,slow_cold,slow_hot,fast_cold``), with the same compression figures.
