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
