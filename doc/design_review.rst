Design review
=============

The plan of the dual-band LNA was reviewed before design work by reviewers
who had no part in it, working concrete cases through the requirements and
the plan. A second reading of the plan and the specification added findings
11 and 12. The table keeps each finding with its failing case, its severity,
the fix (or the reason for none) and the bench and specification row that
cover it. Figures in rows 1 to 12 are from the schematic, in the sign-off run
at commit 64b1cda, unless the row names a block run of one cell or a one-off
run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 50 uA weak-inversion detector near 55 um wide, behind Cc = 50 fF,
       passes 0.38 of the swing and rises 2 to 6 mV at slow_hot with
       -25 dBm in, against the 10 mV limit.
     - high
     - 3/0.13 um follower held by a 5 uA sink and Cc of 135 fF, with a
       gate share of 0.94 to 0.96 over the corners (block run). The rise
       is 51 to 91 mV over the corners.
     - detector bench at every corner, rows detector_2g45 and
       detector_5g25.
   * - 2
     - Noise at 5.25 GHz was not budgeted. The first plan's sizing gave
       5.8 to 6.0 dB at slow_hot against 5.5 dB.
     - high
     - M1 biased near 5 mA at typical. The noise bench prints the share of
       every element at both frequencies, and rppd and the inductor model's
       resistors appear in it (at tt and 2.45 GHz, Rd 7.0% and Lg 14% of
       the output noise).
     - noise bench at every corner, rows nf_2g45 and nf_5g25, with the
       breakdown in its log.
   * - 3
     - With rfmode=1 each instance carries 40 ohm of gate resistance
       divided only by m. One multi-finger M1 has about 41 ohm and gives
       5.8 to 6.2 dB at 5.25 GHz.
     - high
     - M1 is eight repeated instances (5 ohm). Extracted finger by finger
       it gives 2.17 and 3.19 dB at tt, against 2.17 and 3.17 dB on the
       leaves before the top cell (README's sign-off run).
     - noise bench on the eight-instance M1, rows nf_2g45 and nf_5g25.
   * - 4
     - A Q = 12 load has a bandwidth of 2%. The cap corners lose 3.5 to
       4.6 dB at the band centres, and the matched input makes S21 at
       2.45 GHz about 6.6 dB above 5.25 GHz.
     - high
     - Rd (rppd) in series with Ld damps the low band harder. S21 is 15.1
       and 13.8 dB at tt.
     - sparam bench at every corner, rows s21_2g45 and s21_5g25, and
       make crossings (crossings record).
   * - 5
     - "Within 10% of final" passes a loop stuck at zero current, and M1's
       gate charging through 100 kohm onto 4.4 pF would take 2.2 us
       unseen.
     - high
     - startup_us compares M1's current (through Ls) with its
       operating-point value and reads 100 when the bias is dead or never
       settles. A 100 us ramp is run too. Rb*(Cin + C) is near 60 ns.
     - startup bench, rows startup, startup_mismatch and slow_ramp.
   * - 6
     - At slow_cold the TG thresholds add up to about 1.15 V, so a level
       between 0.50 and 0.57 V passes neither device.
     - medium
     - det idles at 0.2 V and the tester forces 0.2 V for irep. Each TG
       has 0.36 to 0.62 kohm at 0.2 to 0.3 V at slow_cold (block run).
     - idle_v (detector bench) and irep_ua (startup bench) at every
       corner.
   * - 7
     - Normal-mode benches loaded TEST with 1 Mohm, so irep's path through
       TG2 was never exercised at the tester's level.
     - low
     - Every normal-mode bench holds TEST at 0.2 V through 1 kohm.
     - startup bench, irep_ua.
   * - 8
     - The cap corners scale the notch by 1.054 and 0.954, so a notch at
       3.70 GHz at tt reaches 3.90 GHz at fast_cold.
     - medium
     - Notch at 3.58 GHz at tt, found by a parabola through the lowest
       5 MHz step. A minimum on the edge of 3.2 to 4.0 GHz prints no notch.
     - sparam bench, row notch_frequency at every corner.
   * - 9
     - The input tank's pole keeps the S21 minimum at 3.54 to 3.63 GHz
       whatever C2 is, so a C2 fault named after notch_frequency would not
       be caught.
     - medium
     - Each planted fault names the row that a run shows it breaking.
       C2 at twice its area drops S21 at 2.45 GHz by about 14 dB on the
       extracted core at tt (one-off run).
     - fault_c2, which patches the schematic and the layout script and
       fails s21_2g45.
   * - 10
     - The detector's worst case is slow and hot with bcs capacitors,
       which no CI corner runs.
     - medium
     - A divider that hardly depends on Cc (finding 1), and that crossing
       in the run outside CI.
     - make crossings, recorded in the crossings record (slow_hot_bcs).
   * - 11
     - The whole circuit is never drawn, checked or extracted. With the
       five leaves clean, every extracted row could pass with the nets
       between blocks still at 10 to 20 fF estimates, and a swapped or
       open connection between cells would meet no check.
     - high
     - A drawn top cell, dualband_top, holds the five leaves and the wiring
       between them, with the inductor terminals as TopMetal2 pins. It
       replaces the leaves in the main configuration, so every extracted row
       is judged on its flat extraction, and its own configuration checks
       DRC and LVS of it and its twin.
     - signoff/dualband_top.toml (DRC, LVS, row top_s21) and every
       extracted row of the main configuration.
   * - 12
     - Raising every L and C by 10% moves the notch to 3.27 GHz while S21
       stays 13.9 and 14.3 dB at 2.45 and 5.25 GHz (tt, schematic,
       scratch S-parameter run), so in-band tones pass a band-shifted die.
     - high
     - Sort tones at 3.3 and 3.9 GHz, -10 dBm, on each side of the notch.
       A shift moves the notch towards one of them, so the ratio of their
       rises moves.
     - sort_tones bench, figures rise_3g3_mv, rise_3g9_mv and
       sort_ratio_db, printed at every corner with the row sort_tones_idle.
       Their tester limits come from make screening (screening page), which
       catches 83% of the band-shifted dies.

The first cut was then reviewed as netlists, benches and waveforms, and the
plan for drawing the leaves and the model was reviewed by hand calculation.
Findings 13 to 27 come from those reviews. Figures marked extracted are from
the sign-off run at commit 16c7df6, on the five drawn leaves with estimated
wiring between blocks. The README's sign-off run, on the drawn top cell, gives
the current figures.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The startup bench passed with the start-up device removed, because
       the supply ramp itself kicks the loop.
     - high
     - A bench fixture clamps gate_p to VDD and gate_n to ground until
       0.5 us with the supply up, then releases the loop. zero_state_us is
       0.17 to 0.30 us extracted, and 100 with the start-up device removed.
     - zero_state bench, project row zero_state, fault fault_startup
       (schematic and layout script).
   * - 14
     - K above 1 proves stability only with the determinant's magnitude
       below 1.
     - medium
     - The sparam bench prints the least Edwards-Sinsky factor mu from 0.1
       to 15 GHz: 1.05 to 1.11 extracted.
     - project row mu_min.
   * - 15
     - Detector tones ran back to back, so a low reading after a high one
       was slewed by the sink and read high.
     - medium
     - Every tone is its own transient from the operating point. The
       single-tone comparison is therefore the bench itself.
     - detector and sort_tones benches, described in the detector record.
   * - 16
     - The detector bench cost about 600 s of CPU a corner on the schematic,
       and extraction splits the RF transistors finger by finger.
     - high
     - The follower runs at 50 uA, ten times the first cut, and each tone
       is 120 ns. Fewer, wider fingers in the drawn leaves cut the extracted
       netlists from 233 to 43 MOS in lna_core.
     - CPU a bench and corner in the README's run-time table, on the
       extracted top cell. The sort tones stay above the 200 s aimed at,
       which signoff/pending lists.
   * - 17
     - The bias follows the corner: at slow_cold M1 gets about 55% of its tt
       current.
     - medium
     - Three changes of the loop failed (failure notes, "Bias current that
       follows the corner"). The constant-gm loop stays, and the follower's
       and the match's changes keep S21 at 10.1 dB or more extracted.
     - sparam and startup benches at every corner, and make crossings.
       The spread itself remains.
   * - 18
     - M2 carries 15.6% of the output noise at 5.25 GHz at tt.
     - low
     - M2 at 128 um lost 1.7 dB of S21 at 5.25 GHz on the extracted core,
       so it stays at 192 um. The generators cannot merge M1's drain with
       M2's source under different gates, so M2's row sits 4 um above M1's
       with one mid plate.
     - noise bench breakdown.
   * - 19
     - The high-band S11 minimum sat low at the slow corners, and
       extraction moves it.
     - medium
     - The match was re-centred on the extracted core (Lg 4.8 nH, Ls
       0.55 nH). Worst S11 is -10.4 and -11.1 dB extracted.
     - rows s11_low_band, s11_high_band and their stretch rows.
   * - 20
     - The review table named rows that do not exist.
     - low
     - Row 12 now names the printed figures and says their limits wait.
     - this table.
   * - 21
     - IIP3 had no margin: -10.8 to -11.8 dBm at 2.45 GHz, set by the
       output follower.
     - high
     - The follower's gate is AC-coupled and biased at VDD, which gives its
       sink headroom, and it runs at about 4.9 mA from 160 um.
     - make linearity, recorded in the linearity record, and the model's
       rows iip3_2g45 and iip3_5g25 at every corner, at least -9.4 dBm.
   * - 22
     - Extracted transients may not fit CI.
     - high
     - As finding 16. With the first layouts, at 2 um fingers, the function
       bench took 10 times the schematic's CPU and sparam 17 times; with 8
       to 12 um fingers, about 3 times.
     - CPU a bench and corner in the README's run-time table.
   * - 23
     - A faster detector in strong inversion loses its rise.
     - high
     - The follower is 6 um at 50 uA. The least rise is 25.4 mV extracted,
       at slow_hot.
     - rows detector_2g45 and detector_5g25.
   * - 24
     - A circuit fault patched into the schematic alone is not simulated
       once the leaf is drawn.
     - high
     - fault_c2, fault_startup and fault_bias_ratio patch the schematic and
       the layout script and rebuild every cell, top cell included.
       fault_layout_contact is declared in lna_core's own configuration,
       where LVS runs.
     - faults check of both configurations.
   * - 25
     - The loading rows lose their reference once the top cell replaces the
       leaves.
     - high
     - The top cell's script also draws lna_rf_top, without the detector
       and test switch, with the same placement and wiring of out. Both are
       listed with their layouts, and the loading bench compares the two
       extractions.
     - loading bench, rows test_loading_2g45 and test_loading_5g25, and
       LVS of lna_rf_top in the top cell's configuration.
   * - 26
     - The screening can report a meaningless catch rate.
     - high
     - The die's capacitor factor replaces the corner's scale, the inductor
       factor is drawn apart from it, and a die is judged at the
       specification's corners of its process and read at the sort
       condition. Limits are set on seed 1 and scored on seed 2 with 95%
       intervals, one set for every process. The irep window comes from the
       startup bench at the sort corners and over mismatch.
     - make screening, recorded in the screening page, and the tester
       procedure.
   * - 27
     - A crossing added as a corner of the main configuration would rerun
       every locked row and every fault.
     - medium
     - The crossings have a configuration of their own outside CI, run by
       make crossings.
     - crossings record.
   * - 28
     - In power-down M1's gate, held only through Rb, rings with the input
       network, and 0 dBm of transmitter leakage at RFIN swings it about
       1 V, turns M1 on at the peaks and puts near 2 V across it.
     - high
     - A 40 um NMOS grounds M1's gate in power-down, its gate driven from
       en_n through 100 kohm and a sink so its own oxide holds at
       fast_cold; its off-state capacitance is in the match and the model.
     - overstress bench in power-down at every corner, row overstress_pd;
       the noise and sparam rows in high gain.
   * - 30
     - Wake-up and mode edges timed with a tone cost too much CPU for CI.
     - high
     - The power_down bench times EN's edges on bias currents and DC levels
       without RF; a -30 dBm tone through each edge runs from make edges,
       outside CI.
     - rows pd_entry and wake_up at every corner; for LG, the gain_switch
       bench, which times both LG edges on the bias currents, M1's gate, out
       and the bypass's gate and middle nodes against the offsets that move
       each gain's S21 by 1 dB, row lg_switch at every corner; a -30 dBm
       tone through each EN and LG edge from make edges, outside CI.
   * - 31
     - Outside test mode the detector peak-detects out and pumps det above
       VDD.
     - medium
     - det and ibias_det held at VSS outside test mode, and the follower's
       drain cut from VDD by a PMOS on only in test mode; test_n itself is
       low-passed so the holds do not see VDD's ripple.
     - overstress bench in high gain at -10 dBm (row overstress_hg) and at
       0 dBm (make strong, no row); loading rows.
   * - 32
     - A 1.32 V limit across any device cannot be met by the pad junctions
       and is not what the junctions are rated to.
     - medium
     - The overstress bench takes Vgs, Vgd, Vds and gate to bulk of each
       MOS on a named list of nets against 1.32 V, and the junctions on
       the pins against half the 10 V breakdown of the kit's lv MOS model
       cards.
     - rows overstress_pd, overstress_hg and junction_reverse at every
       corner. For LG, every bypass switch on the RFIN side is NMOS, and
       the bench adds the bypass's three switches with their gate nodes to
       its list and runs 0 dBm in low gain (row overstress_lg) and in
       power-down with LG high as well as open (row overstress_pd).
   * - 33
     - CI's time was stated from a faster machine, and the sort_tones
       time-out was 1.5 times its CPU.
     - high
     - sort_tones shortened with an extrapolated hold; every bench's
       time-out set to at least three times its worst run time measured on
       the 8-core machine (README, Run time); the 0 dBm high-gain
       overstress runs moved to make strong; every bench gives its save
       list again after each reset, so its later runs keep only the nets
       they read; .ci/run prints its wall time.
     - CI's own wall time on the last line of .ci/run; the pending row
       sort_tones_cpu.
   * - 35
     - The datasheet gave no output match, reverse isolation, or input
       match and isolation in power-down.
     - medium
     - The sparam bench prints S22 and S12 in each gain and S11 and S21 in
       power-down at every corner, with no limit; the datasheet gives them
       with the cost of raising S22.
     - sparam bench at every corner (CI run named in the README);
       datasheet, Output and reverse figures.
   * - 36
     - Outside test mode bias_gen sourced the detector's 100 uA into the
       hold to VSS.
     - low
     - A PMOS in series with the detector's output of bias_gen, its gate on
       test_n, cuts the current at its source; det and ibias_det stay held
       at VSS.
     - bias_gen's own configuration, row det_bias_cut; the power row at tt
       (startup bench) and the detector and loading rows.
   * - 37
     - Low gain grounds M1's gate through the power-down switch, whose sink
       ran on en_n alone, so the switch's gate would sit at VDD with 0 dBm
       at RFIN.
     - high
     - The switch's 100 kohm drive and its sink share m1_off, on in
       power-down or low gain.
     - row overstress_lg at every corner.
   * - 38
     - An on bypass switch with its channel at VSS and its gate at VDD sees
       VDD plus the signal.
     - high
     - Every bypass gate is fed through 50 kohm, so it rides its channel,
       and in low gain an rppd divider on bypass_on (78 and 20 kohm) holds
       the channel near a fifth of VDD through 40 kohm feeds.
     - row overstress_lg; row lg_switch, which watches the gate nodes.
   * - 39
     - The off bypass conducts in power-down on the negative half of 0 dBm
       at RFIN and rectifies toward out.
     - medium
     - While the bypass is off the divider is at VSS, and the middle is
       held at VSS through 0.3 pF at RF and its 40 kohm feed at DC, so the
       RFIN side's switch can conduct a little only into the held middle,
       never on toward out. A shunt MOS and a diode-held channel were both
       tried and dropped (failure notes).
     - row overstress_pd with LG open and high, the LG-high run at
       2.45 GHz lasting 40 ns; the bench prints RFOUT's peak in
       power-down.
   * - 40
     - The gain step read at one tone level is lost in the detector's
       error.
     - medium
     - The tester reads each gain at its own level, 16 dB apart (-31 and
       -15 dBm), both rises in the square-law range, and limits the step
       corrected for the level difference.
     - gain_step bench from make screening and over mismatch; Wafer-sort
       procedure page.
   * - 41
     - Steering M1's current overstresses M2 if the cascode gate goes to
       VSS.
     - medium
     - Not applicable: the hand calculation chose grounding M1's gate (Low-
       gain mode page), so nothing is steered and the cascode gate stays at
       VDD.
     - row overstress_lg, which keeps M1 and M2 on its list.
