.. ============================================================================
.. failures.rst   Design failures met, with cause and fix
.. ============================================================================

==========================
Tatgain design failures
==========================

Each failure below was met in a simulation of the design or its benches. The
fix is in the sources named.

1. Circuits
===========

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Block
     - Failure and cause
     - Fix
   * - lna_input
     - With Lg of 6 nH and Ld of 4 nH the input match fell at 2.70 GHz and
       the gain peaked near 2.96 GHz. The gate and drain nodes carry more
       capacitance than the hand estimate (M2's drain, stage 2's input of
       about 0.44 pF and the shunt's off state).
     - Lg of 7.5 nH and Ld of 5.8 nH in ``netlist/tatgain.spice``.
   * - gain_shunt
     - A shunt of 8 fingers of 5 um took only 11.5 dB off the first stage
       with its gate at 1.2 V, short of the 15 dB that the back-off budget
       asks of it.
     - 20 fingers (W of 100 um), which takes 17.8 dB at the same gate
       voltage and costs no measurable high gain.
   * - trim_mirror
     - With the cascode MBc sized exactly one tenth of M2, M1's drain sat
       about 40 mV above MB's, because M2 carries about 1.5 V against MBc's
       0.56 V. Through DIBL at L of 0.15 um that read as a 3% error in the
       10:1 ratio.
     - MBc of 6 fingers (W of 30 um), so its lower current density makes up
       the difference at tt. At ff about 3% remains, which the trim takes
       out because it reads the real first-stage current.
   * - trim_mirror
     - A long-L diode for vcas drifted by about 0.6 mV/K against MB.
     - vcas is a diode at MB's current density plus a resistor, which holds
       vcas less VGS(MB) at 0.33 to 0.35 V over process and temperature.
   * - agc_driver
     - pfet_01v8 needs 1.1 to 1.4 V of gate-source voltage at these
       currents, so a source follower, the nfet pair and a pfet diode load do
       not fit in 1.71 V.
     - The pair's currents are folded into an nfet subtracting mirror
       through pfet current sources and cascodes whose gates sit on vss. The
       threshold current is subtracted on the reference side.
   * - detector
     - With about 100 fF of load allowed on rf_out the detector gives only
       5 mV at -22 dBm, against a mismatch sigma of 2.4 mV between the
       detector and its replica (50 samples at tt).
     - The driver's threshold is set at 7.9 mV, so the shunt starts near
       -20 dBm on rf_out. The total offset of 2.45 mV sigma leaves 3 sigma
       just under the threshold, which the mismatch rows watch.
   * - agc_driver
     - At ff, 85 C and 1.71 V (a crossing run) the shunt gate's pole fell to
       29.3 MHz, and to 27.6 MHz at ss_hot, against the 30 MHz that the
       loop's margin assumes. The 25 kohm gate resistor grows by 25% from
       -40 to 85 C while the node's 180 fF hardly moves.
     - R3 of 20 kohm and M19 of 13 fingers, which keeps the gate's current
       to voltage transfer. The pole is 35.1 MHz at that crossing and
       33.0 MHz at ss_hot. The project row shunt_gate_pole holds it at every
       corner, and shunt_gate_pole_ff_hot holds it with fast devices at
       85 C and 1.71 V.
   * - lna_input, gain_shunt
     - The kit's res_high_po generator draws only its fixed widths, so Rb
       and Rdc at W of 1 um could not be laid out.
     - W of 0.69 um with L of 19 and 39 um, which give 9.47 and 18.9 kohm,
       the values they had.
   * - lna_input
     - On the extracted core S11 at ss_hot rose to -8.7 dB. Cdc's bottom
       plate and M1's finger wiring add about 80 fF to the gate, 50 fF of it
       to vss, so the series resonance moved off the band.
     - Cex of 12.8 um on a side (0.34 pF) in place of 14 um. S11 on the
       extracted core is -13.4 dB at tt and -10.8 dB at ss_hot.
   * - lna_core layout
     - On the core's resistance extraction iq_reset read 21.5 to 30.7%
       against 15% at tt, ss_hot and ff_cold (design review, G1). MB and
       MBc reached the core's one vss pin at the mirror array's corner
       through a 0.4 um m1 line and a row rail, 63 ohm in all, so MB's source
       sat about 32 mV up and M1 took a quarter more current. Msh returned
       through 53 ohm. The capacitance-only extraction could not show it.
     - The vss pin sits at the RF ground beside M1, on an m5 plane that
       takes the vss bus, MB's source, Msh's source plate and the mirror
       array's rails on wide straps (``layout/lna_core.tcl``, Ground
       straps). MB's return is 9.3 ohm, most of it in its own diffusion
       contacts, and Msh's 2.0 ohm. Every tap ring is tied to m1 on all of
       its sides. The core's configuration extracts with resistance, and
       iq_reset reads 5.1% at tt, 5.9% at ss_hot and 2.1% at ff_cold
       (``signoff run signoff/lna_core.toml``, 2026-12-23).
   * - lna_core layout, S21 and back-off, attempt 1 (open)
     - On the core's resistance extraction the channel's S21 at tt is
       0.78 dB lower and NF 0.70 dB higher than on the capacitance-only
       core (25.56 against 26.34 dB and 3.04 against 2.34 dB, ``signoff
       sim`` of sparam on the full extraction, 2026-12-23). Magic gives
       M1's gate 30 ohm from Cdc's plate, 25.6 ohm of it in the poly of the
       5 um fingers, which it lumps at about 1 kohm a finger. Back-off is
       1.15 dB less (``make extraction`` at 65e841c), because the gain at
       -20 dBm rises 0.34 dB: Msh reaches Cblk through 2.8 ohm and the vss
       pin through 2.0 ohm, most of it in its diffusion contacts.
     - Open. Of each finger's 1025 ohm, 803 ohm is poly over the channel
       up to the middle of the finger, where Magic puts the gate terminal,
       and 222 ohm is the one poly contact, neck and pad. The generator
       contacts the fingers at one end only, alternately top and bottom.
   * - lna_core layout, S21 and back-off, attempt 2 (open)
     - Every finger of M1, M2, MB and MBc was contacted at both ends through
       a poly bar with a contact on each finger. M1's gate path from Cdc
       fell from 30.3 to 17.2 ohm. On the resistance extraction S21 is
       0.80 dB lower, NF 0.52 dB higher and back-off 1.09 dB less than on
       the capacitance-only core (``make extraction`` at 392af0d,
       2026-12-24), against 0.93, 0.75 and 1.15 dB before. The
       capacitance-only core lost 0.05 dB of S21, and its S11 rose from
       -13.3 to -13.0 dB. iq_reset reads 5.1% at tt, 5.9% at ss_hot and
       2.1% at ff_cold.
     - Kept. Sparam runs on the resistance extraction with the resistors
       of one net at a time set to 1 mohm put 0.29 dB of the S21
       difference in M1's gate and 0.16 dB in M1's source wiring, and
       leave 0.18 dB with g, src, the gate, mid and d1 all shorted. No
       change of the gate alone can bring S21 within 0.3 dB.
   * - lna_core layout, S21 and back-off, attempt 3 (not kept)
     - M1 and M2 as 80 fingers of 2.5 um, MB as 8 and MBc as 12, each
       contacted at both ends, with Cvcas moved clear of RA. DRC, LVS and
       the core's sign-off passed (iq_reset 6.2% at tt, 6.5% at ss_hot and
       5.9% at ff_cold), and M1's gate path from Cdc fell to 8.7 ohm. On the
       capacitance-only core, in the model bin of 2.5 um, S21 fell from
       26.35 to 25.59 dB, S11 rose from -13.3 to -11.4 dB, NF rose from
       2.33 to 2.46 dB and back-off fell from 19.62 to 19.23 dB (``signoff
       sim`` of sparam and closedloop at 75cc3d7, 2026-12-24).
     - Not kept, as the channel loses more than the extraction gains. Its
       resistance extraction was not simulated: sparam stopped because the
       network reduction had removed the vcas node that the bench probes,
       and tools/extraction.py now keeps each net's own node.
   * - stage2 loop deck
     - The loop deck first drove stage 2 from a 3 nH tank that resonates near
       3.6 GHz, away from the channel's d1 node.
     - The deck's tank coil is the channel's Ld of 5.8 nH.

2. Benches
==========

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Bench
     - Failure and cause
     - Fix
   * - closedloop
     - The weak-signal search settled the filter 0.11 V above its rest. The
       rest had been read from a short transient, in which the deck's .ic
       holds the filter at the search's start value, so the bracket was
       wrong.
     - The rest is read from an operating point, where .ic has no effect.
   * - closedloop
     - A bisection of 20 ns steps on the filter voltage stopped 2.7 mV short
       of the loop's equilibrium at tt, with the gain 1.7 dB high and the
       first-stage current at 7.7 mA against 9.1 mA. Each step was shorter
       than the first-stage gate bias (about 45 ns) and the adaptive current,
       which were still moving when the filter's drift was read.
     - The settled state comes from one transient of the -50 to -20 dBm step,
       1.2 us long. The filter's drift over its last 200 ns is printed and a
       run whose drift passes 1 mV fails. The 50 ns window is the end of that
       run.
   * - closedloop, low state
     - With only the filter held at its settled voltage, Msh's gate sat
       0.14 V below its value in the -20 dBm transient at tt. The tone pulls
       the replica's output down by about 6.5 mV, so vctl - vref was 30.5 mV
       in the held state against 37.0 mV in the transient.
     - The low state holds the replica's output at its settled value too.
       The shunt gate then lies within 13 mV of the transient's.
   * - closedloop, weak state
     - The -50 dBm gain was read 100 to 150 ns after the tone started, while
       the filter still rose with its time constant of about 250 ns. At tt
       vctl - vref was 1.5 mV at 150 ns against 3.5 mV at 1.5 us (one
       transient of the -50 dBm tone, run apart from the benches on
       2026-12-23), so a mismatch sample near the AGC start would read high
       gain and overstate back-off.
     - The weak state runs 800 ns and its gain is read over the last 50 ns.
       The filter's drift over its last 200 ns is printed and bounded by
       1 mV, as after the step. At tt the drift is 0.23 mV and the weak gain
       26.27 dB (``signoff sim`` of closedloop at tt, 2026-12-23).
   * - twotone, time step
     - At a step limit of 40 points a period of the 2.44 GHz tone, the
       truncation-error control shortened some of the high-gain steps.
       Shortened steps follow the 5 MHz envelope of the two tones and put
       their error on the IM3 lines, so the high-gain IM3 at -57 dBm read
       6 dB high and at -45 dBm it moved 0.9 dB from reltol 1e-4 to 1e-5.
       A single tone left its neighbouring lines more than 109 dB down, and
       a second and third window of the spacing read within 0.08 dB of the
       first, so neither the DFT nor the settling was the cause.
     - A step limit of 80 points a period, where almost every step sits at
       the limit. IM3 at the bench's powers then moved 0.23 dB at most from
       reltol 1e-4 to 1e-5 at tt, and the bench prints the share of
       shortened steps in each run.
   * - agc_driver block bench
     - The shunt gate's load in the bench was a copy of Msh of 40 um, where
       the cell has 100 um, so the gate pole read 2.5 times too little gate
       capacitance.
     - The bench loads the driver with the gain_shunt cell itself.
   * - detector block bench
     - At ngspice's default reltol of 1e-3 the rectified output at -22 dBm
       came out as 0.6 mV instead of 5 mV.
     - The block benches run at reltol 1e-5 with a 20 ps step. The
       closed-loop bench, which works at larger levels, runs at 1e-4.
   * - CI, jobs
     - Under the planted detector fault signoff ran the model bench's four
       corners two at a time, 16 of CI's 37 minutes on eight cores
       (``.ci/run`` at a802bde). With twice as many jobs as cores
       (``.ci/run`` at 6a05ea6) the channel's rows shared each core between
       two runs, the model bench passed its 20-minute limit at every corner
       and the sign-off failed.
     - One job a core again. The detector fault is now caught by the
       filter bench, one AC run (Tatgain design review, finding J3).
   * - CI, planted faults after the -20 dBm state's circuit
     - ``.ci/run`` at 23414ea took 2141 s on eight cores, 706 s of it in
       the shunt width fault, whose row shunt_overdrive reruns the twotone
       bench at four corners, one after another on its one job. The shunt
       rest fault, aimed at iip3_high, took 272 s the same way.
     - Both are aimed at rows of the sparam bench that see them: s21_peak
       (Msh's drain capacitance pulls the peak to 2.386 GHz at tt) and
       shunt_rest_depth (0.10 to 0.14 V over the four corners), from
       ``signoff sim`` of the patched copies, 2026-12-24.
   * - CI, model bench over its time limit
     - ``.ci/run`` at 01946cb failed after 2090 s on eight cores: the model
       bench passed its 20-minute limit at tt, ss_cold and ff_cold and
       finished at ss_hot in 1172 s. The detector's attack fit of
       settle_agreement's third attempt added ten runs of 850 ns a corner.
       A profile of the bench alone at tt (cProfile, 2026-12-25) gave
       1026 s of CPU: 275 s in the detector's runs, 183 s in the device
       tables, 163 s in 455 reparses of the channel and 142 s in the step.
       The whole run used 15460 s of CPU, 5340 s of it in 36 closed-loop
       runs, four of which repeated the corners' own runs at the nominal
       reference for the stage-2 headroom rows.
     - The step's longest time step is a 25th of the carrier's period, not
       a 40th: back-off moved by 0.004 dB and the settling time not at all
       at tt (``tools/step_resolution.py``), and the model bench fits the
       detector at the same step. The model bench holds a
       setting that only undoes the last one until the next reparse. The
       headroom rows take the reference's two ends apart from the corners'
       runs, the closed-loop bench leaves the held state's 0.1 to 10 GHz
       sweep out at the reference's ends and the mismatch samples, which
       no K or delta row reads, and the unit tests run beside the
       sign-offs. ``.ci/run`` at b094ba8 then took 1445 s and 10764 s of
       user CPU, with the model bench at 837 to 888 s a corner.
   * - measure.settle_time
     - The first version could not report a signal that never settles,
       because the last point always equals the final value.
     - The final value counts only where the signal holds it over the last
       tenth of the run; otherwise the measurement fails.
   * - AGC model, settling, first attempt
     - The driver's and the bias path's poles were fitted once, at the
       -20 dBm state. After the step the model's gain fell within 40 ns and
       settled in 0.035 us at tt, against 0.32 us on transistors, because
       the driver's mirror starts from zero current, where its poles are
       far lower than at -20 dBm.
     - Each path's poles are fitted at every control where the path acts,
       and the step moves them with the control that the path's present
       output stands for. At tt the model then settles in 0.30 us against
       0.32 us, and at ss_hot within 2%.
   * - AGC model, settling, second attempt (not met at ss_cold)
     - At ss_cold the model settles in 0.04 us against 0.27 us on
       transistors. While the driver is saturated after the step, the
       transistors' gain falls 1.1 dB (tt) to 1.6 dB (ss_cold) under the
       least gain of the small-signal sweep against vctl, so their
       undershoot leaves the 1 dB band and the model's does not. The
       model's control follows the transistors' to within 5 mV.
     - Held-tone runs at ss_cold put the gain at saturated control only
       0.4 dB under the model's, so the dip comes from the step's dynamics
       and not from the gain table. See the third and fourth attempts.
   * - AGC model, settling, third attempt (not met at ss_cold)
     - A trace of the transistor step at ss_cold showed stage 2's gate
       bias 27 mV low 0.1 us after the step. The first stage's current
       rises from 5 to 9 mA, d1 falls 37 mV across Ld's resistance, and
       Cc2 carries that onto M3's gate until its bias resistor restores it
       (a high-pass with a corner near 0.75 MHz), so stage 2 loses about
       0.9 dB for a few hundred ns. The model left that pole out.
     - The model bench measures d1 against the first-stage current, the
       coupling from d1 to M3's gate (fitted as a first-order high-pass)
       and stage 2's gain against its gate bias at each control, and the
       step and the return ratio carry that path. ss_cold went from 85%
       to 53% apart (``signoff sim``, 2026-12-23), tt stayed at 6%.
   * - AGC model, settling, fourth attempt
     - In the same trace vctl rose on to 63 mV, 0.1 us after the step,
       against 45 mV in the model. After the first 40 ns of overload the
       detector's hold node stays high and charges the filter for a
       further 60 ns, because the diodes let go of a large fall far more
       slowly than of a 5% step. A 5% fall and a large rise from a low
       level were both fitted first and gave the same time constants as a
       5% rise, so neither changed the model.
     - The bench fits the detector's release from each level up to 0.4 V
       to the base level of 15 mV, with vctl held at the base level's,
       because after the overload it lies below the hold node. A fall
       takes these constants in the model's step. With vctl held at the
       starting level instead, the model settled in 0.425 us at tt against
       0.32 us on transistors. The final version agrees within 15% (tt),
       18% (ss_hot), 13% (ss_cold) and 0.3% (ff_cold), ``signoff sim``
       of each corner, 2026-12-23.
   * - AGC model fits
     - Tests of the fitting code found four faults: a NaN drain current
       passed the Taylor fit, a ramp passed as a step response, the pole
       fit took the first point of a sweep from 10 kHz as the DC gain
       (8% error on an 8 MHz pole), and a high-pass response gave poles
       with no error.
     - Each is refused or fitted now, and the tests stay.
   * - AGC model, path fits under a planted fault
     - With the detector's filter capacitor planted ten times too large,
       the model bench stopped at ff_cold (``signoff run``, 2026-12-23):
       the bias path's chain divided by the filter's rose again above
       60 MHz, where both are feedthrough, and the fit of three real poles
       missed by 1.68 rms. The fault then counted as not caught.
     - A response of real poles only falls, so the fit ends at the first
       rise of 10% over the lowest point so far. The model evaluated
       again from that run's parameters fits within 0.26 rms and settles
       in 0.53 us, so the settling row catches the fault. Since the design
       review's J3 the fault is aimed at the filter bench instead.
   * - AGC model, loop margin
     - The first margin took the phase of T within +-180 degrees, so a
       return ratio whose phase had run past -180 at its crossing read as
       a margin near 174 degrees. The onset state at ss_cold showed it.
     - The margin comes from the phase unwrapped from DC, and each path's
       chain is taken from a control where the path acts.
   * - AGC model, intercept
     - The model's IIP3 came from power series of M1 and M3 alone and read
       -13.3 dBm in high gain at tt, against -18.6 dBm from the channel's
       two-tone at -45 dBm per tone. A quasi-static two-tone through DC
       tables of M1, M2, Msh, M3 and the detector's diodes, with the
       channel's linear network around them, still read -17.0 dBm (1.63 dB
       off, ``signoff sim`` at tt, 2026-12-23). The tables held current
       only, and Msh's intrinsic drain charge bends sharply at zero
       drain-source voltage (Cdd about 45 fF there and 25 fF at 30 mV
       either side, at its gate's rest point). At 2.44 GHz that charge
       gives about seven times the third-order current of Msh's conduction.
     - The tables carry BSIM4's drain, gate and source charges from the
       same sweeps, each terminal's remainder injected at its node, and
       Msh's table steps 2 mV through zero drain voltage. The model reads
       -17.9 dBm in high gain and -1.9 dBm in low gain at tt, 0.68 dB
       from the transistors at worst.
   * - AGC model, intercept tables at ff_cold
     - Tables reaching 0.3 V in gate and bulk about the bias stopped the
       bench at ff_cold: at -39 dBm in high gain the detector's diodes
       clamp the pump node, whose mean moves by about its peak swing, and
       M7's gate-source voltage reached 0.24 V against a table from 0.27 V.
     - The tables reach 0.45 V in gate and 0.4 V in bulk. The IIP3 error is
       0.68 dB at tt, 0.80 dB at ss_hot, 0.59 dB at ss_cold and 0.59 dB at
       ff_cold (``signoff sim`` of each corner at 685866a, 2026-12-23).
   * - AGC model, forced bias with fast devices at 85 C
     - With fast devices at 85 C and both supplies at 1.89 V the control
       sweep took the first stage to 18.60 mA, while the forced-bias sweep,
       fixed at 1.4 mA of adaptive current, reached 16.77 mA. The bench
       stopped before the model was built, so agc_pm, agc_settle and
       model_agreement had no figure at a case inside the specified ranges
       (``signoff sim`` of the model bench at 99f4c18). No sign-off corner
       puts fast devices at 85 C, and the crossing runs put them there at
       1.71 V only, on the block benches.
     - The forced current rises in steps of 50 uA until it has passed the
       control sweep's largest current by one step, and the bench fails
       after 80 steps. The case is kept as the rows agc_pm_ff_hot,
       agc_settle_ff_hot and model_agreement_ff_hot, which read 55.8 deg,
       0.241 us and 0.047 dB (``signoff sim`` of the model bench there at
       6377796).
   * - Shunt at rest, high-gain linearity
     - The two-tone run (`make iip3`) found the high-gain IM3 slope at 2.5
       instead of 3 and the IIP3 at -19.4 dBm against the model's -13.3
       dBm. With the shunt gate forced to 0 V the slope is 2.92 and the
       IIP3 about -17.2 dBm, so Msh at rest, 0.15 to 0.2 V under
       threshold at zero drain-source voltage, sets it. The model left Msh
       out.
     - The model now carries Msh (AGC model, intercept, above), and the
       twotone bench measures both states at every corner (Tatgain two-tone
       IIP3). The slope stays open for the gain plan, since a lower rest
       point of Msh's gate trades against the R3 rest point of the design
       review.

3. Gain plan
============

The whole channel was run at tt, trimmed, with the core's merged extraction.
Each row names its run. A record is the output of ``tools/variant.py`` kept
under doc/attempts, whose header holds the tool's command, with the circuit
change as its substitutions, and the commit it ran at.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Block
     - Failure and cause
     - Fix
   * - agc_driver, shunt gate at rest
     - A divider from M21 to ground held Msh's gate 0.3 to 0.5 V under its
       threshold with no signal, the plan's bar, and still the high-gain
       IM3 rose only 2.4 to 2.7 dB per dB and IIP3 fell 1.1 to 2.1 dB
       against a gate at 0 V. d1 swings about 65 mV per tone at -39 dBm in
       high gain, and Msh's drain follows it through Lsh and Cblk. In the
       negative half the drain is Msh's source, and with the gate following
       about half of the swing through Cgd the device sees its gate a
       further 30 to 60 mV up, where a few tens of nA of weak-inversion
       current already reach the IM3 lines at -80 dBm on rf_out.
     - The pre-bias source M22 is gone, and R5 (150 kohm) pulls the gate to
       ground with no driver output, 0.63 to 0.71 V under threshold. About
       2 uA of driver output lifts the gate onto M21 and R3, which shape
       the control as before. The adaptive copy's threshold M23 rose from
       4 to 6 uA to stay behind the lift.
   * - stage2, degeneration
     - A first cut took the 6 dB of surplus gain out of stage 2 alone
       (20 ohm of degeneration, Rf 540 ohm). Stage 2's input impedance
       rose and stage 1's voltage gain into d1 went up from 22.5 to
       25.5 dB, so d1 swung more and the shunt at rest added more IM3.
     - Rf of 390 ohm loads d1 again. Stage 1 gives 24.3 dB and stage 2
       -3.6 dB of voltage gain at tt, S21 19.3 dB.
   * - agc_driver, loop margin
     - With the gate held at ground and the shunt working on the higher
       impedance of d1, the model's loop margin fell to 34.6 degrees at
       -25 dBm at tt and 45.0 degrees at ff_cold, and its settling to
       0.406 us at tt and 0.419 us at ss_hot (``signoff sim`` of the model
       bench at db376c9). The shunt's gain now falls over a higher span of
       control, where the detector gives more millivolts per dB, and the
       adaptive copy began while the shunt's slope was steepest. Moving
       the copy's threshold alone (M23 of 4.2 um) left 36.3 degrees.
     - M19 gives three times the output diode's current (18 um) in place
       of 4.3 times, and M23 takes 8.5 uA (3.2 um). The model gives 57.4
       degrees and 0.340 us at tt and 55.6 degrees and 0.273 us at
       ff_cold (``signoff sim`` of the model bench on db376c9 with those
       two devices changed, committed as 7e2dbda).
   * - iip3_low, attempt 1 (not met)
     - The drawn channel gives -5.86 dBm at tt in the -20 dBm state, with
       an IM3 slope of 2.07 (twotone bench, ``.ci/run`` at 383efb0). Msh's
       gate settles at 0.88 V, only about 0.2 V over threshold, because
       d1 is a higher impedance than before the plan and a smaller
       conductance takes the gain down. Rf of 250 ohm in place of 390 ohm
       lowers d1's impedance so that Msh works at more overdrive, but gave
       -6.57 dBm with a slope of 1.8 (record doc/attempts/iip3_low_1.txt).
     - Not adopted.
   * - iip3_low, attempt 2 (not met)
     - The first stage's adaptive output 1.5 times larger (M27 of 270 um)
       took the first stage from 7.06 to 8.10 mA in the -20 dBm state and
       gave -5.41 dBm (record doc/attempts/iip3_low_2.txt).
     - Not adopted: 0.45 dB for 1.04 mA.
   * - iip3_low, attempt 3 (not met)
     - A second adaptive output, M28 of 24 um beside M27, into stage 2's
       bias raised stage 2's current in the -20 dBm state. With attempt 2
       beside it the channel gave -4.39 dBm, the best of the three (record
       doc/attempts/iip3_low_3.txt), and -4.75 dBm without it (the same
       tool and commit, no record kept). A run of M28 at twice the width,
       on the driver before its loop-margin fix, gave -6.6 dBm and settled
       in 0.45 us.
     - Not adopted, and the row stays pending. Cause: with Msh on, stage 2
       at 4.0 mA works from a low source impedance and loses most of its
       shunt feedback, so its OIP3 falls from about +6 dBm in high gain to
       about 0 dBm, against a held gain near 5 dB. Reaching 0 dBm needs
       about 4 to 6 dB more OIP3 in the -20 dBm state, which the power row
       leaves only to a stage 2 that raises its current with the loop, and
       that change of the driver's ports gave 1.5 dB here.

4. The -20 dBm state's intercept
================================

Each try below was run with ``tools/variant.py --low`` on the whole channel,
trimmed, with the core's merged extraction and the named substitutions, on
2026-12-24. The figures are the held -20 dBm state's IIP3 at -32 and at
-26 dBm per tone, on the worse IM3 side. The breakdown of Tatgain two-tone
IIP3, section 3, names the sources that the last rows work against.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Block
     - Failure and cause
     - Fix
   * - gain_shunt, Msh of 25 um
     - Msh of 5 fingers (25 um) with R3 of 40 kohm worked at 0.57 V of
       overdrive and raised the state to -0.70 and -0.11 dBm at tt, from
       -5.86 and -3.16 dBm. High-gain S21 fell from 19.30 to 18.99 dB,
       under the plan's 19 dB, because d1 lost most of Msh's drain
       capacitance and its tank moved up to 2.51 GHz.
     - Ld of 6.1 nH in place of 5.8 nH puts the S21 peak back at 2.47 GHz
       and S21 at 19.32 dB.
   * - agc_driver, i_adapt2 first cut
     - The sink M28 was sized from a guess of the adaptive diode's current.
       At 16 and 32 um it pulled M5's gate to 44 mV, so M6 and M7 ran
       without limit, stage 2 took 9.2 mA and the state's IM3 rose only
       0.2 dB per dB. An operating point of the held state put the diode
       M24 at 22 uA.
     - M28 sized against M24's measured current (M28 of 8 and then 16 um,
       about 45 and 90 uA).
   * - stage2, current alone
     - A larger stage-2 current, from i_adapt2 or from a narrower M4 in
       both states, made the -32 dBm figure worse (-0.89 to -2.82 dBm at
       tt) while the -26 dBm figure rose to +3.6 dBm. With Msh replaced by
       a linear resistor of its held conductance (42 ohm), stage 2 alone
       gave -5.0 dBm, and IM3 at d1 fell from 54 to 61 dB under the
       fundamental. Msh's IM3 and stage 2's were cancelling each other at
       the lower level, so a more linear stage 2 uncovered Msh's.
     - Both parts must be linear on their own. See the next two rows.
   * - gain_shunt, Msh at L of 0.3 um
     - Msh of 50 um at L of 0.3 um (the same W/L, R3 back at 20 kohm for
       the gate pole) gave +0.41 dBm at tt but -4.12 dBm at ff_cold with a
       slope of 1.25. IM3 at d1 at ff_cold stayed 54 dB under the
       fundamental, so the longer channel did not make Msh linear.
     - Not kept.
   * - gain_shunt, Msh in series with a resistor
     - With Msh of 50 um and 15 ohm in series with its drain the state gave
       +4.71 and +3.69 dBm at ff_cold, but -1.22 dBm at -26 dBm at tt and
       -2.19 dBm at ss_hot. At tt IM3 at M1's gate rose 3 dB per dB to
       52 dB under the fundamental at -26 dBm, so the first stage now set
       the upper level.
     - Kept, with the first stage's adaptive output raised by half (M27 of
       270 um, about 12 mA in M1 at -20 dBm) and M28 of 16 um. The tool
       then gave +0.94 dBm at tt at the worse level.
   * - agc_driver, first stage's current at ss_hot
     - ``tools/variant.py`` runs the corners with typical resistors and
       capacitors. ``signoff sim`` of twotone_low at ss_hot, with the high
       ones, gave -0.76 dBm at -26 dBm per tone, where M1 drew 10.5 mA.
     - M27 of 360 um (twelve times the output diode) and M28 of 24 um. With
       a 1.6 us step (next row) ``signoff sim`` of twotone_low gave +0.38,
       +2.21, +2.02 and +2.06 dBm at tt, ss_hot, ss_cold and ff_cold, with
       13.5 mA in M1 and 8.8 mA in M3 at tt.
   * - closedloop and twotone_low, settled state at ss_cold
     - With the first stage's adaptive output raised the -20 dBm state
       settles with a slow mode of about 0.4 us at ss_cold. At the end of
       the 1.2 us step the filter still moved 1.02 mV over the last 200 ns
       against the 1 mV bound, so both benches stopped. A 1.8 us step gave
       0.25 mV (``signoff sim`` of closedloop at ss_cold, 2026-12-24).
     - The step runs 1.6 us after the tone rises. The 1-dB settling is
       unchanged (0.19 to 0.24 us).
   * - agc_driver and gain_shunt, gain against control at the shunt's onset
     - The model bench at 9ddfb4e read a gain slope of +0.0098 dB/mV at tt
       and +0.0123 dB/mV at ss_hot against the bar of 0 (``signoff sim``
       of the model bench at each corner, 2026-12-24): between 7.5 and
       10 mV of control the gain rises 0.024 dB (tt) and 0.030 dB
       (ss_hot) before Msh conducts. A probe of the bench's own deck at
       tt, with Msh's gate forced by a 1 milliohm source, gave the same
       rise of 0.05 dB at 2.44 GHz for 0 to 0.44 V on the gate at a fixed
       control, so it comes from Msh alone and not from the driver's other
       outputs (M3's current stays at 3.880 mA). Rlin shorted, or the gate
       bypassed by 20 pF, leaves the rise in place. An operating point of
       Msh at zero drain-source voltage puts its drain capacitance at
       1.7 fF at 0 V and 17.9 fF at 0.44 V on the gate, with its
       conductance still 6.4 uS: the channel's charge forms before it
       conducts.
     - Ld of 6.3 and 6.5 nH (same probe) cut the rise to 0.023 and
       0.011 dB, but did not remove it and moved the gain's peak under
       the band at 6.5 nH. Not kept. A rest point of Msh's gate nearer its
       threshold, within shunt_rest_depth, would let the charge form while
       the conductance rises; the next row tries it.
   * - agc_driver, gain_slope second attempt: the shunt gate's rest lifted
     - A fixed 2 uA into R5 (an ideal source added by ``tools/variant.py
       --sweep`` at 9b9d618, record doc/attempts/gain_slope_2.txt) holds
       Msh's gate at 0.30 V at rest, 0.41 V under its threshold at tt. The
       gain's rise at the shunt's onset fell from 0.023 dB (8 to 10 mV of
       control, +0.0113 dB/mV on the tool's 2 mV steps) to 0.008 dB
       (+0.0039 dB/mV) at tt, but only from +0.0132 to +0.0116 dB/mV at
       ss_cold (the same sweep at ss_cold, not recorded). The gain's
       maximum lies where the gate is 0.2 to 0.3 V under the threshold at
       both corners (0.42 to 0.50 V at tt, 0.51 to 0.55 V at ss_cold), so the drain
       charge forms inside the 0.3 V that shunt_rest_depth keeps clear at
       rest. With 2.4 uA (0.36 V) the rise at tt was still 0.004 dB.
     - Not kept: no rest point that keeps shunt_rest_depth met passes the
       gain's maximum at every corner, and the lift costs half of the
       rest's margin to threshold at ss_hot.
   * - gain_shunt and the coils, gain_slope third attempt: d1's tank under
       the band
     - With the same lift, Ld of 6.7 nH and Lg of 6.5 nH (record
       doc/attempts/gain_slope_3.txt) put d1's tank under 2.44 GHz, so more
       drain capacitance lowers the gain there: at tt the gain falls from
       the shunt's first step on (-0.0004 dB/mV). At ss_cold and ff_cold it
       still rose, +0.0003 and +0.0015 dB/mV (the same sweeps, not
       recorded), and the S21 peak moved to 2.360 GHz at tt, under the
       s21_peak row's 2.40 GHz (2.362 and 2.376 GHz at ss_cold and ff_cold).
       Ld of 6.5 nH with Lg of 6.3 or 6.5 nH, and 6.2 or 6.3 nH with Lg
       unchanged, left a rise at tt and moved the peak to 2.386 to
       2.413 GHz.
     - Not kept. With the shunt's drain charge forming under threshold, the
       gain at 2.44 GHz falls with it only while d1's tank sits under the
       band, which s21_peak forbids. The row stays on the pending list
       with the circuit's figures.
   * - AGC model, settling after the intercept's circuit
     - After the circuit of this section the model bench at 9ddfb4e put
       the model's settling 36.5% (tt) and 239.5% (ss_hot) from the
       transistors' (``signoff sim`` of each corner, 2026-12-24). At
       ss_hot the transistors' gain dips to 7.15 dB after the step, 0.98
       dB under its final 8.13 dB, so it counts as settled at 0.097 us;
       the model dips to 5.62 dB and settles in 0.33 us. The model had no
       path for stage 2's current, which i_adapt2 now raises with the
       control, and the first stage's bias path now carries three times
       the current.
     - Stage 2's path in the model: the bench measures stage 2's gain
       with M5 to M7 stilled and with M3's gate held back towards its
       rest, and the path's chain from the filter, and the step carries
       that path's lag. The same bench with this change read 20.5% (tt) and 213.9%
       (ss_hot). The model's dip at ss_hot stays 1.5 dB deeper than the
              transistors'; the next two rows try its cause.
   * - AGC model, settle_agreement second attempt: each path's slowest
       pole as a nonlinear node
     - Probes of the transistors' step at ss_hot (the closed-loop bench's
       waveforms from the model bench at 23414ea) show that their control
       never overshoots (peak 42.9 mV, final 43.8 mV), while the model's
       overshot to 47 to 50 mV, and that Msh's gate stays at 0 V until
       about 21 mV of control, then moves fast. The model's lag on each
       path was linear at the pole of its final point, and it counted a
       path as acting from 0.3 of its onset's gain. The slowest pole of
       each path is now a first-order node, C dv/dt = i(target) - i(v),
       whose rate follows the pole at the node's own voltage, and a path
       acts from 0.1 of its onset's gain, where the shunt's gain has
       fallen to a fifth once M21 takes its gate. The model bench on this
       tree (``signoff sim`` at tt and ss_hot, 2026-12-24, committed as
       7a3d8c1 with the next row) read 9.34% at tt and 170.2% at ss_hot.
     - Kept with the next row; the row stays missed at ss_hot.
   * - AGC model, settle_agreement third attempt: the detector's attack
     - The transistors' hold node in the loop rises more slowly for the
       large step than the detector's release fit says: a fit of the
       closed-loop waveform at ss_hot gave a share of 0.54 at 5.6 ns and a
       slow part of 140 ns, against 0.3 at 4.2 ns and 28.7 ns for small
       steps, and a hand probe of the model with that fit read 19 to 31%.
       The model bench now fits the detector's attack on its own
       transistors, from the base level up to each peak, and the model
       uses it for a rise that starts under the base level. The bench's
       fit gives a slow part of at most 46 ns at ss_hot (share 0.51 fast at
       1.5 ns at the top peak): the detector alone rises faster than
       inside the loop. The model bench at 7a3d8c1 (``signoff sim`` at tt
       and ss_hot, 2026-12-24) read 7.69% at tt and 167.1% at ss_hot,
       with agc_settle 0.26 us at both.
     - Kept, as the best of the three. The hold node's slow rise shows in the
       loop and not in the detector alone; the driver's dead time at the
       shunt's onset, seen on the transistors' waveform, is not in the
       model's blocks, and which of the two sets the gap was not run. At ss_hot the transistors dip 0.98 dB under their final
       gain, inside the 1 dB band by 0.02 dB: on the same waveform a band
       of 0.95 dB counts them settled at 0.214 us, not 0.097 us, so the
       row is ill-conditioned there. The row stays on the pending
       list after three recorded attempts.
