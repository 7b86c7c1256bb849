Model
=====

The model is the LNA's small-signal circuit written as nodal equations, with every element
named as in the netlists and every value taken from the corner it describes. It gives S21 and
S11, the noise figure, IIP3 in each band and the detector's rise in high gain, and S21, S11
and IIP3 in low gain. It evaluates thousands of dies with their own capacitor and inductor
values in seconds. The package is ``model/`` and needs numpy, scipy and scikit-rf.

Equations
---------

The equations are Kirchhoff's current law at the nets below, solved at each frequency for
1 V of source EMF behind the 50 ohm input port. The second port is 50 ohm at RFOUT.

``rfin``, ``lg_in``, ``tank_in``, ``gate``, ``src``, ``xcore_mid``, ``xcore_cas``, ``out``,
``ld_in``, ``l2_in``, ``vdd``, ``xcore_damp``, ``xbuffer_gate``, ``xbuffer_src``, ``rfout``,
``xdetector_gate``, ``ibias_buf``, ``det``, ``xbypass_inner_in``, ``xbypass_middle``,
``xbypass_inner_out``, ``xbypass_gate_in``, ``xbypass_gate_out``, ``xbypass_channel_bias``
and ``xcore_switch_gate``

Nets inside an instance carry its name (``xcore_mid`` is ``mid`` in ``xcore``), the names
that signoff gives a flat extraction of dualband_top. Every other net is AC ground, which
holds for ``ibias_core`` and ``ibias_det`` because each sits behind a large capacitor or a
diode.

=====================  =========================================================================
Elements               Admittance
=====================  =========================================================================
inductors (ind_q12)    1/(jwL + Rs) + 1/Rp, with Rs and Rp per henry from the ind_q12 file
capacitors (cap_cmim)  jwC, C = 1.5 fF/um2 x W x L x cap scale + 40 aF/um x 2(W + L)
resistors (rppd)       measured Y-parameters of the whole chain between its two nets, which
                       carry its substrate capacitance
transistor groups      measured Y-parameters of the group at its operating point
wiring                 jwC between two model nets, or to ground from one
pads, supply wire      80 fF at RFIN and RFOUT, 0.5 ohm and 0.5 nH from VDD, from the benches'
                       fixture files
=====================  =========================================================================

The inductors are Lg, L1, Ls, Ld and L2. The capacitors are Cin, C1, Cgs, Ccas, C2, Cdec,
Cdamp, the two coupling capacitors Cc, Cout, Cm4, Cf, and in the bypass the two 5.4 pF DC
blocks and the 0.3 pF capacitor from the middle node to ground. The resistors are Rb, Rcas,
Rd, Rq, Rdamp, the gate resistors of the buffer and the detector, the 100 kohm feed of M1's
gate switch, and in the bypass the two 50 kohm gate feeds, the divider that sets
channel_bias (78 kohm from bypass_on and 20 kohm to ground) and the three 40 kohm resistors
from channel_bias to the channel nodes. The transistor groups are M1, M2, M3, M4, M4's
diode, the detector follower XMf, M1's gate switch (the 40 um NMOS from M1's gate to ground,
on in power-down and in low gain) and the bypass's two 60 um series switches xs1 and xs2.
Measured Y-parameters run from 10 MHz to 11 GHz and are interpolated over frequency.

channel_bias is held at RF only by the divider and the channel resistors, and the middle node
only by its 0.3 pF, so both are nets of the equations.

In high gain the gate switch is off, and its group adds its off-state capacitance and leakage
at M1's gate. The switch's own gate (``xcore_switch_gate``) is a net of the equations. It
reaches m1_off through the 100 kohm feed and is held at RF only by the switch's gate
capacitance and the feed's own, so part of M1's gate swing appears on it. With the net taken
as AC ground instead, the model's high-gain S21 at 2.45 GHz was 0.022 dB below the
transistors', against 0.014 dB with the net (model bench at tt, schematic run on the leaf
cells).

The bypass's gates are nets of the equations for the same reason, since their 50 kohm feeds
let each gate ride its channel at RF. The other ends of the feeds and of the divider,
bypass_on and m1_off, are driven by logic gates and are AC ground.

Gain states
~~~~~~~~~~~

The equations have two states with the same nets and elements. In high gain every transistor
group and resistor takes the Y-parameters of its operating point with LG low. The bypass is
then off, with bypass_on, channel_bias and the channel nodes at VSS. Its series switches add
their off-state capacitance at RFIN and out, and the 0.3 pF holds the middle node between
them, so the bypass stays in the equations. With both DC blocks taken out of the high-gain
equations, the model's S21 at 5.25 GHz was 0.40 to 0.52 dB below the transistors' over the
four corners (0.45 dB at tt), evaluated on the parameters of the schematic runs below.

In low gain every group and resistor takes the Y-parameters of its operating point with LG
high. M1's gate is grounded through the gate switch, M1 and M2 are off, and the two
series switches join RFIN to out. You select the state with ``Model(parameters,
low_gain=True)``. The noise and the test mode are measured in high gain only, and the model
raises an error if you ask for them in low gain.

The cap scale is 1.1 at cap wcs and 0.9 at bcs. The side-wall term of cap_cmim is the kit's
and is not scaled. The classic quantities of the design come out of the same solution and
are written to the log at each band centre:

- input impedance, Zin = 50 (1 + S11)/(1 - S11), pads included
- voltage gain from the source EMF to M1's gate-source, H = (V(gate) - V(src))/E
- M1's effective transconductance, degenerated by Ls, Gm = Id(M1)/V(gate)
- load impedance at out with the input at rest, the follower and detector included
- follower gain, V(rfout)/V(xbuffer_gate)

In low gain the log gives the input impedance, the follower gain and the intercept of each
nonlinear part alone.

Noise
-----

Each resistor, the two resistors of every ind_q12 and the supply wire's resistance is a
thermal current 4kT/R across its element at the corner's temperature. Each transistor group
has a drain noise current, measured by ngspice's .noise on the group's own copy with every
terminal held. M1 also has its induced gate noise as a gate current and its gate resistance
noise as a voltage in series with its gate. ngspice's .noise treats the kit's noise sources
as uncorrelated, so the model does too. The noise figure is
``F = 1 + N / (4 k T0 50 |G|^2)``, where N is the sum of every source's noise at RFOUT, G is
the gain from the source EMF to RFOUT and T0 is 290 K.

Linearity
---------

IIP3 comes from the power series of each transistor group in its control voltages, up to the
third order:

======  ======================================  ==========================================
Group   Controls                                Current drawn from / returned into
======  ======================================  ==========================================
M1      gate - src, xcore_mid - src             xcore_mid / src
M2      xcore_mid, out                          out / xcore_mid
M3      xbuffer_gate - xbuffer_src,             vdd / xbuffer_src
        xbuffer_src
M4      ibias_buf, xbuffer_src                  xbuffer_src / ground
xs1     xbypass_gate_in - xbypass_middle,       xbypass_inner_in / xbypass_middle
        xbypass_inner_in - xbypass_middle,
        xbypass_middle
xs2     xbypass_gate_out - xbypass_inner_out,   xbypass_middle / xbypass_inner_out
        xbypass_middle - xbypass_inner_out,
        xbypass_inner_out
======  ======================================  ==========================================

The drain current of M1 to M4 is swept over both controls at DC on a copy of the group's own
devices, and a polynomial of total degree 5 gives its coefficients. The terminal charges come
from the small-signal capacitances of the same copy over a 4 by 4 grid of bias. The linear
part stays in the measured Y-parameters, and only the second and third order enter as
nonlinear currents.

A bypass switch needs a third control, because its gate rides the channel while the channel
swings against the body. It sits at zero Vds, where its second-order terms nearly cancel, so
its third-order terms are hard to resolve. The bypass alone between two 50 ohm ports gave
+22.7 dBm at 2.45 GHz in a transient of its transistors with two -4 dBm tones 20 MHz apart.
In the equations with only the bypass left, a degree 5 fit of its currents swept over 0.1 V
on each terminal gave +29.8 dBm, and the small-signal conductances over a 3 by 3 by 3 grid of
bias, 10 mV apart on each terminal, gave +24.1 dBm. The switches' current series therefore
comes from that grid, and their charges from its capacitances. Their third-order terms still
depend on the grid. In the whole circuit a 5 mV grid moved the bypass part from +30.8 to
+26.6 dBm at 2.45 GHz, but the low-gain intercept by only 0.3 dB, because the follower sets
it. These figures are from schematic runs at tt on the leaf cells, the model's parameters
coming from ``python3 -m model.bench`` as under Schematic runs below. At the other corners
the grid gave the bypass alone +17.5, +17.5 and +30.5 dBm at slow_cold, slow_hot and
fast_cold, against +17.2, +17.5 and +27.4 dBm from the transient.

Each group is measured once, in the state in which it is nonlinear. In high gain the parts are
the core (M1, M2) and the follower (M3, M4). In low gain they are the bypass (xs1, xs2, at
the low-gain operating point) and the follower. M1 and M2 carry no signal current in low gain
and are left linear, since their part alone, measured at the low-gain operating point, gave
+40.8 and +38.6 dBm at tt. The follower keeps its high-gain series, because its bias moves
only by the supply wire's drop (2.5 mV at tt). Its series measured again at the low-gain
operating point raised the low-gain intercept by 0.04 dB in both bands. These figures are
from schematic runs at tt as well.

Two tones 20 MHz apart are carried through the nodal equations to the third order. The
second-order currents at the difference and at twice the lower tone return through the
network to every control and mix with the tones again. This matters twice in this design.
At twice 2.45 GHz the input network of the high band is resonant. M1's difference current
flows into the load, so out carries about 1 mV at 20 MHz with two -35 dBm tones, and the
follower mixes it with the tones. The intercept is the input power of each tone at which the
product at 2f1 - f2 at RFOUT equals the tone there.

Note that M1 and M2 are swept as separate copies, not through the whole circuit with out
held. At RF the cascode node carries tens of femtofarads, and M2's nonlinear source voltage
then takes part of M1's current away from out. A DC sweep of the whole core passes the current
unchanged, and it gave intercepts 0.6 to 1.7 dB too high.

Detector
--------

In test mode the follower XMf and its sink hold det where the mean follower current over one
RF period equals the sink current:

    ``mean over theta of Id(Vg0 + a cos(theta), Vdet) = Isink(Vdet)``

Id is the copy of XMf swept over gate and source voltage, and Isink is the copy of XMs and XSs
swept over det, both at the test-mode operating point. The amplitude a between the follower's
gate and det comes from the nodal equations in test mode, where the follower's Y is taken at
its test-mode bias. The rise is the solution for a tone less the solution with none, found by bisection.

Parameters
----------

The bench runs every simulation itself, on the netlist that signoff hands over, at the corner
that signoff sets. If that netlist defines dualband_top (a flat extraction), the decks
instantiate it. Otherwise they add ``circuits/dualband_top.spice`` over the extracted leaf
cells. The inductors, the rest of dualband_lna and the fixture always come from the project's
files.

============================  ==============================================================
Deck                          Gives
============================  ==============================================================
circuit                       operating points in normal mode in high and low gain, and
                              S-parameters from 2 to 6 GHz in 50 MHz steps in each, as
                              ``circuit.s2p`` and ``circuit_lg.s2p``
test_mode                     operating point in test mode
noise                         the transistors' noise figure at 2.45 and 5.25 GHz (sparse
                              solver)
devices, devices_lg           every group's and resistor chain's Y-parameters from 10 MHz to
                              11 GHz and its current, on copies of the netlist's own fingers
                              held at their operating voltages in high and in low gain, and
                              the drain noise in high gain
sweep_m1 to sweep_m4          DC sweeps of each group's current over its two controls
charge_m1 to charge_m4,       small-signal Y over a grid of bias, for the switches xs1 and
charge_ms1, charge_ms2        xs2 at the low-gain operating point
detector                      the detector follower and its sink in test mode
============================  ==============================================================

Every parameter of the corner is saved as ``model_CORNER.json`` in the bench's folder. You
can load it with ``model.parameters.load`` and evaluate it without ngspice.

Running the model
-----------------

The model is the bench ``model`` in ``signoff/dualband_lna.toml``:

    signoff sim signoff/dualband_lna.toml model --corner tt

It prints these figures. The first four are judged by the specification's rows.

======================================  ==================================================
Figure                                  Meaning
======================================  ==================================================
``iip3_2g45_dbm``, ``iip3_5g25_dbm``    model IIP3, core and follower together
``s21_error_2g45_db``, ``..._5g25_db``  absolute model S21 less the transistors' S21
``s21_*_db``, ``circuit_s21_*_db``      S21 of the model and of the transistors
``core_iip3_*``, ``follower_iip3_*``    IIP3 with only the core or only the follower
                                        nonlinear
``nf_*_db``, ``circuit_nf_*_db``        noise figure of the model and of the transistors
``rise_*_mv``                           model detector rise with -25 dBm in
``iip3_*_dbm_lg``                       model IIP3 in low gain, bypass and follower together
``s21_error_*_db_lg``                   absolute model S21 less the transistors' S21 in low
                                        gain
``s21_*_lg``, ``circuit_s21_*_lg``      S21 of the model and of the transistors in low gain
======================================  ==================================================

The bench exits with an error when a simulation fails, a file is missing or a figure has no
value.

For the screening run, ``model.screen.figures(parameters, capacitor_factor,
inductor_factor, local)`` takes one capacitor and one inductor factor a die and an optional
factor a die for every capacitor and inductor role. It returns S21 at both band centres, the
worst S11 over each band, the notch frequency and depth (searched from 2.9 to 4.4 GHz in
10 MHz steps), and the detector rises at 2.45 and 5.25 GHz with -25 dBm and at 3.3 and
3.9 GHz with -10 dBm. ``model.screen.random_dies(count, seed)`` draws uniform factors within
10% and a 1% Gaussian spread for each element. 2000 dies take about 11 s of CPU.

Comparison with the transistors
-------------------------------

High gain
~~~~~~~~~

The figures below are from the drawn top cell, dualband_top extracted flat, on the circuit of
commit 373cdb6. The model's come from ``signoff sim signoff/dualband_lna.toml model --corner
C``, which also prints the transistors' noise figure from its own .noise run with the noise
bench's fixture. The transistors' S21 comes from the sparam bench, their detector rise from
the detector bench and their IIP3 from the linearity bench, each run as ``signoff sim
signoff/dualband_lna.toml BENCH --corner C --samples 0``.

===========  =================  =================  =================  =================
Corner       S21 2.45 GHz       S21 5.25 GHz       IIP3 2.45 GHz      IIP3 5.25 GHz
             model / circuit    model / circuit    model / circuit    model / circuit
===========  =================  =================  =================  =================
tt           13.41 / 13.42 dB   12.37 / 12.36 dB   -7.21 / -7.43 dBm  -6.52 / -6.75 dBm
slow_cold    10.56 / 10.56 dB   10.02 / 10.01 dB   -9.37 / -9.53 dBm  -8.69 / -8.64 dBm
slow_hot     12.26 / 12.26 dB   11.72 / 11.70 dB   -6.78 / -7.27 dBm  -6.30 / -6.56 dBm
fast_cold    13.83 / 13.85 dB   12.16 / 12.15 dB   -7.46 / -7.72 dBm  -6.03 / -6.47 dBm
===========  =================  =================  =================  =================

===========  =================  =================  =================  =================
Corner       NF 2.45 GHz        NF 5.25 GHz        Rise 2.45 GHz      Rise 5.25 GHz
             model / circuit    model / circuit    model / circuit    model / circuit
===========  =================  =================  =================  =================
tt           2.11 / 2.17 dB     3.15 / 3.19 dB     36.7 / 34.6 mV     30.5 / 29.5 mV
slow_cold    2.11 / 2.16 dB     3.21 / 3.23 dB     32.0 / 29.7 mV     30.4 / 28.5 mV
slow_hot     2.64 / 2.69 dB     3.71 / 3.75 dB     28.0 / 26.7 mV     26.1 / 25.1 mV
fast_cold    1.64 / 1.69 dB     2.74 / 2.79 dB     43.2 / 40.7 mV     31.4 / 30.9 mV
===========  =================  =================  =================  =================

S21 agrees within 0.02 dB against the specification's 1 dB. The model's IIP3 is 0.05 dB
below to 0.50 dB above the transistors'. Note that the transistors' figure is taken with two
-35 dBm tones, while the model's is the third-order intercept of vanishing tones. The noise
figure is 0.02 to 0.06 dB below the transistors'. The model leaves out the noise of the bias
network and of the test blocks. The detector rise is 2 to 8% high. About 3% of that is the
quasi-static average itself, which a transient of the detector alone with the same amplitude
at its gate gave at slow_cold, and the rest is the amplitude at the follower gate, about 1%
above the transistors' at slow_cold. At tt the screening function's nominal die gives a notch
at 3.582 GHz, 32.8 dB deep, and a worst S11 of -12.4 and -15.7 dB, against 3.580 GHz, 32.7 dB,
-12.4 and -15.6 dB from the sparam bench.

On the five extracted leaf cells with estimated wiring between them (commit 8fe2c10) the
agreement was the same: S21 within 0.02 dB, IIP3 0.03 to 0.57 dB above the transistors' of
the Linearity page, the noise figure 0.01 to 0.06 dB below, and the rise 0 to 8% high.

Low gain on the extracted top cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below are from the drawn top cell with the bypass, extracted flat, at commit
90556e9: the model's S21 and IIP3 and the transistors' S21 from the model bench
(``make screening``, which runs ``signoff sim benches/screening.toml model`` at each corner),
and the transistors' IIP3 from the compression bench's two-tone transient (two -15 dBm tones
35 MHz either side of the band centre, ``make compression``).

===========  ===================  ===================  ===================  ===================
Low gain     S21 2.45 GHz         S21 5.25 GHz         IIP3 2.45 GHz        IIP3 5.25 GHz
             model / circuit      model / circuit      model / circuit      model / circuit
===========  ===================  ===================  ===================  ===================
tt           -6.733 / -6.727 dB   -6.022 / -6.033 dB   +14.9 / +13.9 dBm    +13.1 / +12.2 dBm
slow_cold    -8.512 / -8.511 dB   -7.616 / -7.632 dB   +11.0 / +10.0 dBm    +9.2 / +8.4 dBm
slow_hot     -8.155 / -8.155 dB   -7.179 / -7.195 dB   +14.2 / +13.2 dBm    +12.7 / +12.0 dBm
fast_cold    -6.082 / -6.069 dB   -6.084 / -6.091 dB   +14.7 / +13.4 dBm    +13.5 / +12.0 dBm
===========  ===================  ===================  ===================  ===================

The low-gain S21 agrees within 0.017 dB against the 1 dB that rows lg_model_s21_2g45 and
lg_model_s21_5g25 hold it to. The model's low-gain IIP3 is 0.7 to 1.4 dB above the
transistors', as in the schematic runs below, where most of it was traced to the follower.
In high gain the same runs give the model's S21 within 0.06 dB of the transistors' and its
IIP3 at -9.27 and -8.42 dBm at slow_cold, the worst corner.

Schematic runs
~~~~~~~~~~~~~~

Before the top cell with the bypass was drawn, the figures below were taken from schematic
runs on the seven leaf cells (lna_core, sf_buffer, bias_gen, power_detector, test_switch,
mode_control and bypass). The model's come from ``python3 -m model.bench`` with
SIGNOFF_NETLIST naming one file of those cells, SIGNOFF_HEADER naming the header that signoff
writes for the corner, and the other SIGNOFF variables set to match. The transistors' S21
comes from the bench's own S-parameter runs (``circuit.s2p`` and ``circuit_lg.s2p``). Their
low-gain IIP3 comes from a two-tone transient of the whole circuit in the way of the
linearity bench (40 ns to settle, one 20 MHz period transformed, 4 ps steps) with low_gain
set to 1 and two -15 dBm tones 20 MHz apart.

===========  =================  =================  ===================  ===================
Low gain     S21 2.45 GHz       S21 5.25 GHz       IIP3 2.45 GHz        IIP3 5.25 GHz
             model / circuit    model / circuit    model / circuit      model / circuit
===========  =================  =================  ===================  ===================
tt           -6.29 / -6.28 dB   -5.41 / -5.41 dB   +15.5 / +14.4 dBm    +14.5 / +13.6 dBm
slow_cold    -7.92 / -7.91 dB   -6.61 / -6.60 dB   +11.7 / +10.6 dBm    +10.6 / +9.5 dBm
slow_hot     -7.59 / -7.58 dB   -6.27 / -6.27 dB   +15.1 / +13.7 dBm    +14.2 / +12.8 dBm
fast_cold    -5.72 / -5.70 dB   -5.83 / -5.83 dB   +15.2 / +14.2 dBm    +15.1 / +14.1 dBm
===========  =================  =================  ===================  ===================

===========  =================  =================
High gain    S21 2.45 GHz       S21 5.25 GHz
             model / circuit    model / circuit
===========  =================  =================
tt           13.26 / 13.28 dB   10.24 / 10.22 dB
slow_cold    10.62 / 10.63 dB   8.24 / 8.22 dB
slow_hot     12.34 / 12.34 dB   10.01 / 9.99 dB
fast_cold    13.56 / 13.58 dB   9.61 / 9.59 dB
===========  =================  =================

S21 agrees within 0.02 dB in low gain, where the model is 0.004 to 0.018 dB below. In high
gain it agrees within 0.02 dB at 2.45 GHz, where the model is 0.008 to 0.017 dB below, and
within 0.03 dB at 5.25 GHz, where it is 0.018 to 0.026 dB above.

The model's low-gain IIP3 is 0.9 to 1.4 dB above the transistors'. Most of that is the
follower's. With both series switches replaced by 15.77 ohm resistors (their on-resistance
at tt) in the transistors, the whole circuit gave +15.0 and +13.9 dBm at tt, against +15.8
and +14.5 dBm for the model's follower part alone with the bypass linear, 0.8 and 0.6 dB
above. In high gain at tt the model gave -6.5 and -2.1 dBm against -6.7 and -3.2 dBm from
the linearity bench's deck on the same schematics. The transistors' low-gain figures hold
with level and spacing. At tt they were +13.8 and +13.5 dBm with -20 dBm tones, and +14.2 and
+13.4 dBm with -15 dBm tones 70 MHz apart (two 70 MHz periods transformed, so that every
tone and product holds whole cycles).

Run time
~~~~~~~~

Before the low-gain state, the model bench took 15 to 19 s of CPU in ngspice and 20 to 25 s
for the whole command at each corner on the extracted top cell. The low-gain state adds an
operating point and an S-parameter sweep to the circuit deck, a second device deck without
noise runs, and the switches' bias grids. With it, the model took 7.6 to 9.6 s of CPU in
ngspice and 6.5 to 8.5 s of wall time for the whole command at each corner in the schematic
runs above. A run with ``--schematic`` works the same way.
