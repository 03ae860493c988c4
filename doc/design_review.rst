.. ============================================================================
.. design_review.rst   Review findings and the runs that cover them
.. ============================================================================

=========================
Tatgain design review
=========================

1. Plan review
==============

The plan was read by reviewers who had only the requirements and the plan.
They worked concrete cases by hand and reported the faults below, which were
fixed in the plan before design work. Each row names the test or run that
covers the fault and its result in the sign-off run named in section 4.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 18 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R1
     - A 150 mV input offset sets the AGC start near -11 dBm on rf_out, so
       back-off at ss_hot is 6.2 to 7.6 dB and settling takes 0.47 us.
     - blocking
     - The start is a subtracted current in the driver, budgeted at -22 dBm
       on rf_out, with rf_out held at -14 dBm or less at -20 dBm.
     - closedloop.backoff_db at every corner; model.settle_us
     - Back-off is at least 19.1 dB (ss_hot) and 19.6 dB at tt. rf_out at
       -20 dBm is -13.1 to -13.6 dBm, just above the -14 dBm budget, because
       the driver's start moved to about -20 dBm on rf_out (see Tatgain
       design failures, section 1). Settling on transistors is 0.27 to
       0.34 us. The model's settling waits for the model.
   * - R2
     - Stage 2 at 4 mA gives 1 to 3 dB, so high gain at tt is 15 to 17 dB.
     - serious
     - Stage 1 gives 18 dB into stage 2's input of about 180 ohm. Stage 2
       runs at 5 mA.
     - sparam.s21_db with each stage's gain printed
     - S21 is 26.4 dB at tt and 26.0 dB at ss_hot. Stage 1 gives 22.5 and
       22.9 dB of voltage gain into stage 2, and stage 2 gives 4.5 and
       3.5 dB.
   * - R3
     - A gate resistor from a near-zero current leaves Msh 0.44 V below
       threshold, so the added bias raises gain before the shunt acts.
     - serious
     - The gate resistor returns to a low-current replica of Msh, so the gate
       rests about 0.1 V below threshold. The bias copy starts later.
     - sparam.vg_shunt_minus_vth; the model's least slope of gain against
       vctl
     - vg_shunt less Msh's threshold is -0.15 to -0.20 V at the four
       corners. The slope waits for the model.
   * - R4
     - The trim range runs out at iref 0.8 once the DC drop in Ls is counted.
     - serious
     - Reference of 47 units, base of 36 and binary groups of 1 to 16, so k
       runs from 0.766 to 1.426. M1:MB is 10:1.
     - trim.iq_error_pct at every corner and over 20 samples, code printed
     - Worst error is 2.45% (ss_cold). At iref 0.8 the codes found run from
       22 to 28 over the corners and the 20 samples, so the range holds.
       Over the samples the worst error is 1.16%.
   * - R5
     - A stacked diode replica for vcas starves the pfet turnaround at 1.71 V
       and -40 C.
     - serious
     - A low-voltage cascode mirror, with vcas from its own branch at VGS +
       0.3 V.
     - trim.iq_error_pct at ss_cold; closedloop.vdd_minus_vcas_strong
     - vdd - vcas in the -20 dBm state is at least 0.43 V (ss_cold), and
       the trim error at ss_cold is at most 2.45%.
   * - R6
     - The CPU estimate left out the faults and the layout checks.
     - serious
     - The count includes them. Searches are bounded by step counts.
     - CI wall time, recorded in the README
     - CI took 469 s on 8 cores and 1311 s on 2 cores with the extracted
       core, after the finger merge described in the README (section 4).
   * - R7
     - Stage 2's loop gain can stay under 1, so a margin read at a crossing
       finds nothing.
     - minor
     - The bench prints 180 degrees with the largest loop gain where there is
       no crossing. The measurement is tested on both sides of 1.
     - stage2.pm_deg at every corner; tests/test_measure.py
     - 180 degrees at tt, ss_hot and ss_cold, where the loop gain stays under 1. At ff_cold the largest loop gain is 1.10 and the margin is 143 degrees.
   * - R8
     - 5 to 10 mA adds only 3 to 6 dB of IIP3, and stage 2 limits IIP3 in
       high gain.
     - minor
     - The model cascades stage 2's gm3 from a DC sweep of M3.
     - model.iip3_rise_db; ``make iip3`` (two tones on transistors)
     - The model first gave a rise of 13.2 to 14.9 dB (``signoff sim`` of
       the model bench at each corner, 2026-12-23), and gives 14.9 to
       17.6 dB since it carries the shunt (section 5's run). A two-tone
       run at tt with tones 20 MHz apart gave -19.4 and -3.4 dBm, a rise of
       16 dB, where the model gave -13.3 and 0.2 dBm. In high gain the
       shunt at rest, not stage 2, limits IIP3 (Tatgain design failures,
       section 1). Section 4 below takes it further (G2).
   * - R9
     - M1's gate pole sits near 5 MHz.
     - minor
     - The budget states it and the model carries it.
     - model.pm_deg
     - The model carries M1's gate pole in the bias path's chain, fitted
       at 3.5 MHz at tt. Its least margin over input power is 54 to 65
       degrees over the corners (``signoff sim`` of the model bench,
       2026-12-23).

2. Second review
================

A second reading of the plan and the specification found three more cases.
Each was worked on the design as it stands.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 18 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - S1
     - The model's loop poles come from no simulation, and the shunt gate's
       pole is missing, so the model can report 65 degrees on a loop with 28.
     - serious
     - The driver keeps the shunt gate's pole above 30 MHz and its own poles
       above 20 MHz. The model must take every pole of the loop from
       transistor runs at each corner and be compared with one transistor
       run of the -50 to -20 dBm step.
     - the model bench at every corner; the project row settle_agreement
     - Every pole comes from small-signal runs on transistors at the
       corner: the chains from the detector's hold node to vctl, the shunt
       gate and the first-stage current, at every control, and the
       detector's step response. The model and the transistors agree on
       the -20 dBm gain within 0.08 dB at every corner. Settling agreed at
       tt and ss_hot only until the model took in stage 2's input coupling
       and the detector's release after overload (Tatgain design failures,
       section 1). It
       then agrees within 15, 18, 13 and 0.3% at tt, ss_hot, ss_cold and
       ff_cold (``signoff sim`` of the model bench at each corner,
       2026-12-23).
   * - S2
     - A mismatch between the detector and its replica can close the shunt
       with no signal, and no row runs mismatch on it.
     - serious
     - Matched detector devices and a driver threshold above the offset.
       Project rows hold no-signal S21 and back-off over 20 mismatch samples.
     - s21_mismatch and backoff_mismatch in signoff/tatgain.toml
     - Over 20 samples the least S21 is 25.9 dB and the least back-off
       19.3 dB. The no-signal difference between vctl and vref spans -5.3
       to 3.5 mV against the driver's threshold of 7.9 mV. The 3-sigma
       offset from a 50-sample run of the two cells alone is 7.4 mV, so the
       margin is thin.
   * - S3
     - Stage 2, detector and driver take untrimmed copies of iref, and no row
       runs them at 0.8 or 1.2 of it.
     - serious
     - The copies are taken from the trimmed DAC current. Project rows hold
       S21, NF, S11, K and back-off at iref 0.8 and 1.2.
     - s21_iref, nf_iref, s11_iref, k_high_iref and backoff_iref
     - All met. The least figures are 26.0 dB of S21, 3.04 dB of NF,
       -10.7 dB of S11, K of 11.6 and 19.0 dB of back-off.

3. Review of the first channel
==============================

The whole channel on schematics was read again, with three runs made apart
from the project: a 1.5 us transient of the -50 to -20 dBm step at tt, a DC
sweep of the driver's output inside the channel, and ``make typical`` in a
fresh clone. The cases below were found and worked as follows.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 18 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - F1
     - The closed-loop bench's bisection of 20 ns steps settled the filter
       2.7 mV short of the equilibrium at tt, with the gain 1.7 dB high,
       because the first-stage gate bias and the adaptive current were still
       moving.
     - serious
     - The settled state is the end of one transient of the -50 to -20 dBm
       step, now 1.6 us long (Tatgain design failures, section 4). The filter's drift over the last 200 ns is printed, and
       more than 1 mV fails the run. The low state holds the filter and the
       replica at their settled values.
     - closedloop at every corner: filter_settled_strong_v, filter_drift_mv,
       settle_us and the project row settle_transistors
     - The settled filter is 0.291 to 0.348 V over the corners, its drift
       over the last 200 ns at most 0.20 mV, and settling 0.27 to 0.34 us.
       On the schematics at tt (``signoff sim`` of closedloop, before the
       core was drawn) the step settled the filter at 0.3281 V, 2.8 mV above
       the old bisection's 0.3253 V, with the gain at -20 dBm 1.75 dB below
       its 8.69 dB, as the review found. K in the held low state is at least
       9.0.
   * - F2
     - Every leaf schematic carried a net label on each pin and no wire, and
       two were written by a generator.
     - serious
     - Every leaf cell is drawn by hand with wires, pins and size notes,
       lna_input, gain_shunt and trim_mirror first and stage2, detector and
       agc_driver after them. The generator and its test are removed.
     - each new netlist compared with the one before, device by device; LVS
       of the drawn core against the three schematics
     - Each of the six netlists matches the one before it in every device,
       parameter, port and connection. LVS of lna_core matches 38 devices
       and 17 ports.
   * - F3
     - ``make typical`` failed on a machine whose Python lacks numpy, because
       only CI installed the packages.
     - minor
     - ``make venv`` builds build/venv from requirements.txt, and
       ``make typical``, ``make test`` and CI use it.
     - ``make typical`` in a fresh clone with an empty HOME
     - ``make typical`` in a fresh clone with an empty HOME built the venv,
       the netlists and the layout and ran sparam with all its rows met.
       The run was stopped during closedloop, before the finger merge, when
       each extracted closed-loop run took 8 minutes. CI runs the same
       targets from a fresh clone with an empty HOME.
   * - F4
     - The detector and replica offset over mismatch (3 sigma 7.4 mV) is close
       to the driver's threshold of 7.9 mV, so the AGC start moves by several
       dB over samples.
     - minor
     - The datasheet gives the AGC start with its spread over 20 samples.
     - the agcstart bench over 20 fixed-seed samples at tt, with the
       stretch rows agc_start_mismatch and agc_start_3sigma; datasheet
       section 7
     - Over the 20 samples the start has a mean of -44.9 dBm and a sigma
       of 1.25 dB, from -47.5 to -43.1 dBm (``signoff sim`` of the agcstart
       bench with 20 samples, 2026-12-23). The no-signal offset has a sigma
       of 2.1 mV and moves the start by about 0.56 dB/mV. The lowest
       start is 2.5 dB above the -50 dBm weak level. S21 and back-off over
       20 samples are held by s21_mismatch and backoff_mismatch.
   * - F5
     - A deck run without ``ngbehavior=hsa`` reads SKY130 wrongly and prints
       no warning, and the block benches relied on the folder they ran from.
     - serious
     - Block benches run only through ``make blocks`` and ``make crossings``,
       beside the project's .spiceinit, and each stops with an error outside
       hsa mode. The channel benches' ngspice session stops unless ngspice
       reports the hsa mode when it reads the deck.
     - ``make crossings``; one block deck run without the .spiceinit
     - The 30 crossing runs all ran in hsa mode. The deck run without the
       .spiceinit printed its error and exited with status 1.

4. Review of the signed-off channel
===================================

The channel signed off with the core drawn was read again as a whole: the
cells, the benches, the layout script, the model and the documents. Runs were
made apart from the project on the extracted core, among them a two-tone of
the whole channel from an independent deck and the core's configuration with
wiring resistance. The cases below were found and worked as follows. G3 and
G4 needed the gain plan (Tatgain architecture, section 10), which section 5
closes.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 18 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - G1
     - MB and MBc reached the core's one vss pin through a 0.4 um metal-1
       line and a row rail, 63 ohm in all, and Msh through 53 ohm. On the
       resistance extraction iq_reset read 21.5 to 30.7% against 15%, and
       even code 0 left Iq high at 1.2 times the reference. The
       capacitance-only extraction hid it.
     - serious
     - A metal-5 plane along the vss bus takes MB's source, Msh's source
       and the mirror array's rails on wide straps, and the vss pin sits on
       it at the RF ground beside M1. MB's return is 9.3 ohm and Msh's
       2.0 ohm.
     - iq_reset on the core's resistance extraction at tt, ss_hot and
       ff_cold; the planted fault layout_vss_strap; ``make extraction``
     - iq_reset reads 5.1% at tt, 5.9% at ss_hot and 2.1% at ff_cold
       (``signoff run`` of the core, 2026-12-23). The planted fault takes
       the straps out and moves the pin back to the array's corner, and
       reads 18.8 to 27.5%. The straps narrowed to 0.4 um alone left MB
       36 to 38 ohm and iq_reset at most 14.0% (ff_cold), within the limit,
       so narrowing alone is no fault that the row can catch. On the
       resistance extraction at tt Iq at code 11 moves 0.05%, but S21 is
       0.80 dB and back-off 1.09 dB lower, outside the 0.3 dB bound after
       three attempts on M1's gate (Tatgain core extractions compared,
       sections 3 to 5). Both stay on the pending list.
   * - G2
     - The model printed a high-gain IIP3 of -13.3 dBm at tt against
       -19.4 dBm from two tones on transistors, because it left out Msh,
       M2, the drain terms of M1 and M3 and the detector's loading, and the
       datasheet plotted it.
     - serious
     - The model bench tabulates M1, M2, Msh, M3 and the detector's diodes
       from two-dimensional DC sweeps, with BSIM4's charges, and runs a
       quasi-static two-tone of the channel through them and the linear
       network from AC runs, which carry the detector's loading. It runs
       the transistor two-tone in the same session at the same levels.
     - the project row iip3_agreement at every corner; the datasheet's
       intercept table and AGC curve
     - At tt the model reads -17.9 dBm in high gain and -1.9 dBm in the
       -20 dBm state, against -18.8 and -1.9 dBm on transistors, 0.96 dB
       apart. Over the corners the two lie 0.73 to 0.99 dB apart, always
       in high gain. The transistors' slope is 2.63 to 2.77 there, so the
       two are compared at -45 dBm per tone. The AGC curve's IIP3 line
       is still the power series, which reads about 4.7 dB high in high
       gain, and the datasheet marks both held states beside it.
   * - G3
     - High-gain IM3 rises about 2.5 dB per dB because Msh at rest
       conducts, and the channel spends on gain what its technique exists
       to buy.
     - serious
     - Open for the gain plan. The twotone bench now measures both states
       on transistors at every corner, with stretch rows iip3_high and
       iip3_low at the gain plan's figures.
     - twotone at every corner, stretch rows iip3_high and iip3_low
     - High-gain IIP3 is -18.4 to -20.0 dBm at -45 dBm per tone with
       slopes of 2.63 to 2.77, and the -20 dBm state -1.4 to -2.7 dBm at
       -32 dBm with slopes of 3.36 to 3.47. Both stretch rows are missed
       at every corner.
   * - G4
     - S21 peaks at 2.20 to 2.26 GHz, so it falls 0.45 dB across the band,
       and S11 at ss_hot is 0.8 dB from the stretch row.
     - minor
     - Open for the gain plan, which retunes the load and the match.
     - sparam curve; s11_tight at ss_hot
     - Unchanged in this issue.
   * - G5
     - The stage-gain printout left port 2 driven, so stage 2's gain held
       port 2's wave on rf_out.
     - minor
     - Both ports are set to zero after the S-parameter loop.
     - tests/test_bench.py, which fails on the old code
     - At tt stage 1 gives 22.26 dB and stage 2 4.78 dB (``signoff sim`` of
       sparam at tt, 2026-12-23), against 22.5 and 4.5 dB with port 2
       driven.
   * - G6
     - The -50 dBm gain was read at 100 to 150 ns, while the filter still
       rose with its 250 ns time constant.
     - minor
     - The weak state runs 800 ns, and its gain is read over its last 50 ns
       with the filter's drift over its last 200 ns bounded by 1 mV.
     - closedloop, model and twotone at every corner
       (filter_drift_weak_mv); tests/test_step.py
     - The filter drifts 0.20 to 0.39 mV over the weak state's last
       200 ns. The weak gain is 25.85 to 27.16 dB and back-off 19.0 to
       20.7 dB, within 0.05 dB of the signed-off figures.
   * - G7
     - Three notes disagreed with the circuit: MBc:M2, Msh's rest below
       threshold, and the replica's pull by a -20 dBm tone.
     - minor
     - The notes follow the circuit. MBc is 1:6.7 of M2 and puts MB's
       drain-source voltage 7 mV under M1's at tt. Msh rests 150 to 200 mV
       under threshold. A -20 dBm tone moves vref by about 0.3 mV.
     - reading of lna_input, agc_driver and the closed-loop bench against
       an operating point at tt
     - Done.
   * - G8
     - The ring around M1, M2, MB and MBc reached metal along its bottom
       only, and so did the rings of Msh and MV.
     - minor
     - Every tap ring around the RF devices, Msh, MV and the switches is
       tied to metal on all of its sides, in pieces where another net's
       metal crosses a side.
     - DRC and LVS of the core, and iq_reset on its resistance extraction
     - DRC and LVS of the core are clean in its sign-off. The n-well ring
       between the pfet array and the RF devices is not drawn, and the
       mirror array's tap lines are tied at their left ends only. Both
       stay on the pending list.

5. Review of the gain plan
==========================

The plan's section 10 (Tatgain architecture) was built and read against the
plan review's findings H1 and H2 and against G3 and G4 above, which it closes.
The whole channel was run at tt with netlist variants by ``tools/variant.py``
while it was designed, and every result below comes from the run named in
section 6. The cases and their results follow.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 18 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - H1
     - Power, gain and intercept did not add up: at 20 dB of S21 a stage 2
       left with about 2.2 mA lands near -17 dBm of IIP3.
     - serious
     - Stage 2 runs at 4.0 mA from a 75 to 1 mirror and is degenerated by
       20 ohm, which trades its gain for linearity; Rf of 390 ohm loads d1.
       Lg of 6.7 nH recentres the match. The first stage and the bias are
       as before.
     - project rows power_target, s21_floor, s21_plan, nf_margin and
       iip3_high at every corner (power and the plan's S21 at tt)
     - Power is 17.58 mW at tt. S21 is 19.30 dB at tt and 18.81 to 20.02 dB
       over the corners, NF 2.27 dB at tt and 2.91 dB at worst (ss_hot).
       High-gain IIP3 is -13.54, -14.02, -13.74 and -14.45 dBm (tt, ss_hot,
       ss_cold, ff_cold) with IM3 slopes of 3.03, 2.87, 3.12 and 3.08.
   * - H2
     - A threshold that followed the lower gain would sink into the
       detector-replica offset.
     - serious
     - The threshold stays above four times the offset's sigma and the AGC
       start moves up. The shunt's rest pull-down adds about 3 uA of driver
       output before the gate lifts, which the threshold counts.
     - project rows driver_threshold (at least 9.6 mV at every corner),
       detector_offset_sigma (at most 2.4 mV over 20 samples), agc_start
       and agc_start_mismatch, backoff_hot and s21_mismatch
     - The threshold, the control at which S21 has fallen 0.1 dB, is 12.26,
       12.48, 13.26 and 12.42 mV, and the offset's sigma is 2.35 mV over
       the 20 samples. The AGC start is -35.5, -34.5, -36.9 and -36.0 dBm,
       and -37.3 dBm at the lowest sample. Back-off is 12.7 dB at ss_hot
       and at least 12.6 dB over the samples; S21 is at least 18.79 dB over
       the samples.
   * - G3
     - High-gain IM3 rose about 2.5 dB per dB because Msh at rest
       conducted. A gate held 0.3 to 0.5 V under threshold, the plan's bar,
       still gave slopes of 2.4 to 2.7, because d1's swing turns Msh on in
       its negative half (Tatgain design failures, section 3).
     - serious
     - R5 pulls the gate to ground with no driver output, and M22's rest
       current is gone. The driver's output mirror gives three times its
       diode's current and the adaptive copy starts at 8.5 uA, which holds
       the loop's margin.
     - project rows shunt_rest_depth and shunt_rest_conductance at every
       corner; iip3_high and iip3_low; the planted fault circuit_shunt_rest,
       which returns R5 to the driver's bias diode and leaves Msh half on,
       caught by iip3_high until c9375f2 and by shunt_rest_depth since
       (see J3)
     - Msh rests 0.67 to 0.78 V under its threshold with at most 0.004 uS
       of conductance. The high-gain slope lies within 3 ± 0.3 at every
       corner. Under the fault the row reads -17.7 to -20.4 dBm. The
       -20 dBm state gives -1.7 to -7.5 dBm, under the 0 dBm of iip3_low
       after three recorded attempts, and stays on the pending list. The
       model's margin is 54.4 to 60.4 degrees and its settling 0.27 to
       0.38 us, with 0.26 to 0.31 us on transistors.
   * - G4
     - S21 peaked at 2.20 to 2.26 GHz, below the band, and S11 at ss_hot
       was 0.5 dB from the stretch row.
     - minor
     - Lg of 6.7 nH in place of 7.5 nH. Ld stays 5.8 nH, since stage 2's
       degenerated input loads d1 with less capacitance.
     - project rows s21_peak and s11_minimum at tt, s11_hot at ss_hot
     - S21 peaks at 2.457 GHz and S11 is least at 2.425 GHz at tt. S11 is
       -13.4 dB at worst in the band at ss_hot.

6. Review of the gain plan's channel
====================================

The channel signed off under the gain plan was read against its -20 dBm
state (findings J1 to J6) and the plan for that state and the override
(finding K1). The fix of J1 and K1 is the design of Tatgain architecture,
section 14. The results come from the run named in section 7.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 18 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - J1
     - Msh of 100 um reached the state's conductance 0.1 to 0.2 V over its
       threshold, so its channel resistance followed d1's swing, and the
       -20 dBm state gave -5.86 dBm of IIP3 at tt and -7.48 dBm at ss_hot.
     - serious
     - Msh is 50 um in series with Rlin (15 ohm of poly), so the device
       works at 0.36 to 0.42 V of overdrive and carries only part of d1's
       swing. The first stage's adaptive output is twelve times the output
       diode's current. The breakdown of Tatgain two-tone IIP3, section 3,
       shows which part sets the state's IM3.
     - project rows shunt_overdrive and iip3_low at every corner, at both
       tone levels; the planted fault layout_shunt_width, caught by
       s21_peak
     - Msh works 0.362 to 0.399 V over its threshold in the held state.
       The state's IIP3 at the worse of the two levels is +0.50, +2.13,
       +1.87 and +2.16 dBm (tt, ss_hot, ss_cold, ff_cold). The breakdown at
       tt puts the rest of the channel, with Msh linear, at +0.76 dBm, so
       the first stage and stage 2 now set the state, and the gate's swing
       still cancels part of the IM3. Under the planted fault the row read
       0.284 V at ss_hot, three corners of four under 0.3 V (``.ci/run`` at
       23414ea). The fault is now aimed at s21_peak, since Msh's larger
       drain capacitance pulls the gain's peak under the band, which the
       sparam bench sees at tt in seconds (see J3).
   * - J2
     - The stretch row iip3_rise read 6.55 dB at ss_hot.
     - serious
     - The fix of J1.
     - model.iip3_rise_db at every corner, with the transistors' rise
       printed beside it
     - The model's rise is 14.68, 17.02, 16.24 and 18.10 dB (tt, ss_hot,
       ss_cold, ff_cold), and the transistors' rise, from the model bench's
       two-tone at -32 dBm per tone in the held state, 14.05, 18.02, 15.73
       and 17.24 dB. The model reads the transistors' intercepts within
       0.94 dB in both states (iip3_agreement).
   * - J3
     - CI took 2108 s on eight cores, 978 s of it in the planted faults,
       most of that the detector filter fault rerunning the model bench.
     - serious
     - The filter fault is caught by a new bench, filter, one AC run of the
       detector and driver that reads the filter's time constant (row
       filter_time_constant, at most 400 ns).
     - CI's wall time
     - The first ``.ci/run`` after the circuit of section 14, at 23414ea,
       took 2141 s: 1363 s for the channel's rows and 710 s for the planted
       faults, of which 706 s was layout_shunt_width rerunning the twotone
       bench at four corners on one core. That fault and circuit_shunt_rest
       are now aimed at rows of the sparam bench that see them (s21_peak and
       shunt_rest_depth), and ``.ci/run`` at c9375f2 took 1523 s, 19 s of it
       in the planted faults. The detector's attack fit then put the model
       bench over its 20-minute limit at three corners (``.ci/run`` at
       01946cb, 2090 s, Tatgain design failures, section 2). With the step
       at 25 points a carrier period and the closed-loop runs that no row
       read left out, ``.ci/run`` at b094ba8 took 1445 s, 26 s of it in the
       planted faults, with the model bench at 837 to 888 s a corner, and
       ``.ci/run`` at 149424f, with the gain sequencer's benches added, took
       1240 s.
   * - J4
     - The extraction comparison predated the gain plan.
     - minor
     - ``make extraction`` rerun on the redrawn core.
     - pending rows extraction_s21 and extraction_backoff
     - S21 is 0.65 dB and back-off 0.73 dB lower on the resistance
       extraction at tt, outside the comparison's 0.3 dB (``make
       extraction`` at c139b06). M1's gate and source wiring hold most of
       it. Rlin carries about 14 ohm more at each end than its model. All
       three stay on the pending list.
   * - J5
     - Holding a gain state was written three times, and the band figures
       twice.
     - minor
     - ``twotone.hold_state`` holds either state for the twotone bench, the
       model bench and the variant tool; ``bench.band_figures`` serves the
       sparam bench and the variant tool.
     - tests/test_twotone.py and tests/test_bench.py
     - Both pass, and the sparam figures came out unchanged at tt.
   * - J6
     - The drawn core keeps estimated wire loads at its pins.
     - minor
     - Left for the rest drawn (Tatgain architecture, section 11).
     - pending row J6_core_wire_loads
     - Open.
   * - K1
     - Stage 2's added current through RL would leave M3 no headroom at
       ss_hot and 1.71 V.
     - serious
     - i_adapt2 from the driver enters stage 2's M5. M6 adds it to M4, and
       M7 supplies the 75 times larger increase of M3's current into the
       drain, so RL carries what it carries at rest.
     - project rows stage2_headroom and stage2_headroom_low at every
       corner, stage2_headroom_iref and stage2_headroom_low_iref at the
       reference's two ends; stage2_pm_adapt
     - M3 runs at 3.9 mA at rest and 7.1 to 9.8 mA in the held state
       with 0.45 to 0.94 V over its saturation voltage in the held state at
       the nominal reference (0.72 V at rest at tt). Stage 2's return ratio
       stays under 1 with 200 uA of i_adapt2, so its margin reads 180
       degrees.
   * - L1
     - The model bench stopped with fast devices at 85 C and 1.89 V.
     - minor
     - The forced-bias sweep is sized from the control sweep.
     - agc_pm_ff_hot, agc_settle_ff_hot, model_agreement_ff_hot
     - 55.8 deg, 0.241 us and 0.047 dB (``.ci/run`` at 8a0bfe2).

7. Run
======

The results of sections 1 to 3 come from ``signoff run
signoff/tatgain.toml`` in ``.ci/run`` on 2026-12-23, in a fresh clone with an
empty HOME, with the core simulated from its extraction. Those of section 4
come from the same command in ``.ci/run`` at d751740 on 2026-12-24, with
``signoff run signoff/lna_core.toml`` for the core's rows, where a row does
not name another run. Those of section 5 come from the same command in
``.ci/run`` at a6ddd1f on 2026-12-24. Those of section 6 come from the same
command in ``.ci/run`` at b094ba8 on 2026-12-25, in a fresh clone with an
empty HOME, where a row does not name another run. The README and the
datasheet name ``.ci/run`` at 8a0bfe2, whose other channel rows equal those
of the run at b094ba8. The crossing results come from ``make crossings`` on
2026-12-23 (Tatgain crossing runs, section 2), before the gain plan changed
stage 2 and the driver.
The two-core time comes from the same ``.ci/run`` under ``taskset -c 0,1``,
which took 1311 s, against 469 s for ``.ci/run`` on eight cores.
