.. ============================================================================
.. datasheet.rst   Tatgain variable-gain LNA datasheet
.. ============================================================================
.. The blocks between the results, untrimmed and agc start markers are written
.. by tools/results.py and the plots by tools/curves.py (make datasheet). Edit
.. the generators, not those blocks.

==================
Tatgain datasheet
==================

1. Description
==============

Tatgain is a 2.44 GHz variable-gain low-noise amplifier macro for SKY130 at
1.8 V. For weak signals it is a two-stage LNA. An inductively degenerated
cascode input stage (M1 and M2, matched to 50 ohm by Lg, Ls and Cex) drives a
resistive shunt-feedback second stage (M3 with Rf and Cf) into 50 ohm. The
input stage has its own supply pin, vddlna, and its bias comes from a mirror
with a 5-bit binary-weighted trim.

The gain is reduced by adaptive biasing, with no signal from baseband. A
Dickson detector of diode-connected LVT devices on rf_out, filtered by an RC
low-pass, is compared with a replica that sees no RF. Once rf_out passes the
driver's threshold, the driver first closes the triode shunt Msh, which sits
in series with Lsh and Cblk on the first stage's load (d1), and then adds
current to MB, which raises the input stage's bias and its linearity. The
threshold is set by a current subtracted in the driver, so the driver's
output is zero with no signal at every corner.

The channel is built from six leaf cells joined by two SPICE levels, as shown
below. The core, lna_core, holds the input stage, the gain shunt and the trim
mirror and is the drawn part of the macro.

.. code-block:: text

                 Lg              lna_core                        stage2
   rf_in ───────LLL─── g ──┤ Cdc, M1, M2 ├── d1 ─────────── in ──┤ M3, Rf+Cf ├── out ── rf_out
                           src│    vb│       │     │                                 │
                              Ls     │       Ld    Lsh                               │
                              │      │       │     │                                 │
                             vss     │    vddlna  lsh ── Cblk ── Msh ── vss          │
                                     │                            ▲ vg_shunt         │
   iref ── trim_mirror ── MB ◄───────┴── i_adapt ──── agc_driver ─┘◄─ vctl, vref ── detector ◄┘
             ▲ trim[4:0]

The coils Lg, Ls, Ld and Lsh are simulated as lumped inductors with a series
resistance that gives a Q of 10 at 2.44 GHz. They are not part of the drawn
core, and section 9 estimates their area as on-chip spirals.

2. Pins
=======

The macro's pins are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 14 50

   * - Pin
     - Type
     - Description
   * - rf_in
     - RF input
     - 50 ohm, DC blocked inside
   * - rf_out
     - RF output
     - drives 50 ohm, DC blocked inside
   * - vddlna
     - supply
     - input stage only
   * - vdd
     - supply
     - stage 2, detector, driver and bias mirror
   * - vss
     - ground
     - one substrate ground
   * - iref
     - bias input
     - reference current, sourced into the pin
   * - trim4 to trim0
     - digital input
     - trim code, 1.8 V CMOS, trim4 the most significant bit, driven by the
       trim register (section 8)

3. Operating conditions
=======================

The channel is specified over the conditions below. The supply and
temperature ranges are the specification's. The reference current stands for
the chip's untrimmed reference, at 0.8 to 1.2 of its 50 uA nominal, and the
trim code is found by the production trim (section 5).

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply, vdd and vddlna
     - 1.71
     - 1.8
     - 1.89
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Reference current, iref
     - 40
     - 50
     - 60
     - uA
   * - Trim code
     - 0
     - 11
     - 31
     -
   * - Source and load impedance
     -
     - 50
     -
     - ohm

Every figure in section 4 is taken at the four corners below, with vdd and
vddlna equal and the reference at nominal unless a row names another value.

.. list-table::
   :header-rows: 1
   :widths: 14 12 20 14 16

   * - Corner
     - Devices
     - Resistors and capacitors
     - Supply (V)
     - Temperature (C)
   * - tt
     - typical
     - typical
     - 1.8
     - 27
   * - ss_hot
     - slow
     - high
     - 1.71
     - 85
   * - ss_cold
     - slow
     - high
     - 1.71
     - -40
   * - ff_cold
     - fast
     - low
     - 1.89
     - -40

ss_hot is the corner of lowest gain and highest noise, ss_cold of least
headroom and the detector's highest threshold, and ff_cold of highest gain.

4. Electrical characteristics
=============================

Every row is simulated on the whole channel after the production trim
(section 5), with the code held at the corner. Rows named iref are taken with
the reference at 0.8 and 1.2 of nominal, and rows named mismatch over 20
fixed-seed mismatch samples at tt. Rows marked project are the project's own,
and the other limits are the specification's. A stretch row is reported and
gates nothing.

The Source column names what each figure was simulated on. The extracted core
is the channel with lna_core taken from its extracted layout (capacitance
only) and the other leaf cells as schematics. A schematic figure comes from a
block testbench on schematics alone. A model figure comes from the channel's
Python model, whose parameters come from block simulations on transistors at
the same corner, and a row of the model against the extracted core compares
the two.

.. results: begin
.. written by tools/results.py from the run named below

The figures below come from ``signoff run signoff/tatgain.toml in .ci/run at d751740, fresh clone, 2026-12-24``. Each is the worst over the samples and reference values of its row at that corner.

.. list-table::
   :header-rows: 1
   :widths: 16 24 7 5 7 7 7 7 14

   * - Row
     - Figure
     - Limit
     - Unit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Source
   * - s21
     - sparam.s21_db
     - ≥ 11
     - dB
     - 26.3
     - 26
     - 27.3
     - 26.4
     - extracted core
   * - nf
     - sparam.nf_db
     - ≤ 5
     - dB
     - 2.35
     - 3.05
     - 1.98
     - 1.75
     - extracted core
   * - s11
     - sparam.s11_db
     - ≤ -8
     - dB
     - -13
     - -10.5
     - -11.7
     - -16.7
     - extracted core
   * - s11_tight (stretch)
     - sparam.s11_db
     - ≤ -10
     - dB
     - -13
     - -10.5
     - -11.7
     - -16.7
     - extracted core
   * - k_high
     - sparam.k_min
     - ≥ 1
     -
     - 13.5
     - 18
     - 15.5
     - 11.6
     - extracted core
   * - delta_high
     - sparam.delta_max
     - ≤ 1
     -
     - 0.65
     - 0.705
     - 0.705
     - 0.687
     - extracted core
   * - k_low
     - closedloop.k_min_low
     - ≥ 1
     -
     - 16.6
     - 32
     - 15.1
     - 9.1
     - extracted core
   * - delta_low
     - closedloop.delta_max_low
     - ≤ 1
     -
     - 0.65
     - 0.625
     - 0.661
     - 0.688
     - extracted core
   * - backoff_typical
     - closedloop.backoff_db
     - ≥ 8
     - dB
     - 19.6
     -
     -
     -
     - extracted core
   * - backoff
     - closedloop.backoff_db
     - ≥ 8
     - dB
     - 19.6
     - 19
     - 20.7
     - 19.7
     - extracted core
   * - iq_trim
     - trim.iq_error_pct
     - ≤ 5
     - %
     - 0.941
     - 1.03
     - 2.45
     - 0.358
     - extracted core
   * - iq_trim_mismatch
     - trim.iq_error_pct
     - ≤ 5
     - %
     - 1.16
     -
     -
     -
     - extracted core
   * - iq_untrimmed (stretch)
     - trim.iq_untrimmed_pct
     - ≤ 30
     - %
     - 23.2
     - 23.7
     - 24.7
     - 21.1
     - extracted core
   * - power
     - power.p_mw
     - ≤ 26
     - mW
     - 20.1
     -
     -
     -
     - extracted core
   * - startup
     - startup.settle_us
     - ≤ 5
     - us
     - 1.2
     - 1.29
     - 1.32
     - 1.12
     - extracted core
   * - stage2_pm
     - stage2.pm_deg
     - ≥ 45
     - deg
     - 180
     - 180
     - 180
     - 143
     - schematic
   * - agc_pm
     - model.pm_deg
     - ≥ 45
     - deg
     - 60.1
     - 65.3
     - 55
     - 63.3
     - model
   * - agc_settle
     - model.settle_us
     - ≤ 0.4
     - us
     - 0.37
     - 0.396
     - 0.235
     - 0.311
     - model
   * - model_agreement
     - model.gain_error_db
     - ≤ 1
     - dB
     - 0.0723
     - 0.0732
     - 0.0774
     - 0.0817
     - model against extracted core
   * - iip3_rise (stretch)
     - model.iip3_rise_db
     - ≥ 8
     - dB
     - 15.9
     - 16
     - 17.6
     - 14.9
     - model
   * - logic_bench
     - logic.failures
     - ≤ 0
     -
     - 0
     -
     -
     -
     - RTL in Icarus
   * - logic_reset
     - logic.unknown_outputs
     - ≤ 0
     -
     - 0
     -
     -
     -
     - RTL in Icarus
   * - flow_setup
     - flow.setup_slack_ns
     - ≥ 0
     - ns
     - 41.6
     -
     -
     -
     - RTL through ORFS
   * - flow_hold
     - flow.hold_slack_ns
     - ≥ 0
     - ns
     - 0.114
     -
     -
     -
     - RTL through ORFS
   * - flow_violations
     - flow.violations
     - ≤ 0
     -
     - 0
     -
     -
     -
     - RTL through ORFS
   * - iip3_high (stretch) (project)
     - twotone.iip3_high_dbm
     - ≥ -15
     - dBm
     - -18.8
     - -19.3
     - -20
     - -18.4
     - extracted core
   * - iip3_low (stretch) (project)
     - twotone.iip3_low_dbm
     - ≥ 0
     - dBm
     - -1.91
     - -2.31
     - -1.36
     - -2.71
     - extracted core
   * - settle_transistors (project)
     - closedloop.settle_us
     - ≤ 0.4
     - us
     - 0.312
     - 0.329
     - 0.261
     - 0.304
     - extracted core
   * - s21_iref (project)
     - sparam.s21_db
     - ≥ 11
     - dB
     - 26.2
     - 25.9
     - 27.2
     - 26.4
     - extracted core
   * - nf_iref (project)
     - sparam.nf_db
     - ≤ 5
     - dB
     - 2.37
     - 3.06
     - 1.99
     - 1.75
     - extracted core
   * - s11_iref (project)
     - sparam.s11_db
     - ≤ -8
     - dB
     - -12.9
     - -10.5
     - -11.6
     - -16.7
     - extracted core
   * - k_high_iref (project)
     - sparam.k_min
     - ≥ 1
     -
     - 13.6
     - 18.1
     - 15.5
     - 11.6
     - extracted core
   * - backoff_iref (project)
     - closedloop.backoff_db
     - ≥ 8
     - dB
     - 19.5
     - 19
     - 20.7
     - 19.7
     - extracted core
   * - s21_mismatch (project)
     - sparam.s21_db
     - ≥ 11
     - dB
     - 26
     -
     -
     -
     - extracted core
   * - backoff_mismatch (project)
     - closedloop.backoff_db
     - ≥ 8
     - dB
     - 19
     -
     -
     -
     - extracted core
   * - shunt_gate_pole (project)
     - driver.gate_pole_mhz
     - ≥ 30
     - MHz
     - 38.7
     - 33
     - 38.5
     - 46.7
     - schematic
   * - shunt_gate_pole_ff_hot (project)
     - driver.gate_pole_mhz
     - ≥ 30
     - MHz
     -
     -
     -
     - 40.1
     - schematic
   * - settle_agreement (project)
     - model.settle_disagreement_pct
     - ≤ 30
     - %
     - 18.4
     - 20.4
     - 9.86
     - 2.2
     - model against extracted core
   * - gain_slope (project)
     - model.gain_slope_worst_db_per_mv
     - ≤ 0
     - dB/mV
     - -0.0766
     - -0.0573
     - -0.0488
     - -0.065
     - extracted core
   * - iip3_agreement (project)
     - model.iip3_error_db
     - ≤ 1.5
     - dB
     - 0.959
     - 0.985
     - 0.865
     - 0.735
     - model against extracted core
   * - agc_start_mismatch (stretch) (project)
     - agcstart.start_dbm
     - ≥ -50
     - dBm
     - -47.4
     -
     -
     -
     - extracted core
   * - agc_start_3sigma (stretch) (project)
     - agcstart.start_dbm
     - ≥ -50
     - dBm
     - -48.6
     -
     -
     -
     - extracted core

The conditions of every row are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 64

   * - Row
     - Condition
   * - s21
     - high-gain S21 at 2.44 GHz, after trim, no signal (extracted core once drawn)
   * - nf
     - high-gain noise figure at 2.44 GHz from .noise, source at 290 K (extracted core once drawn)
   * - s11
     - high-gain S11, worst from 2.40 to 2.48 GHz (extracted core once drawn)
   * - s11_tight
     - high-gain S11, worst from 2.40 to 2.48 GHz (extracted core once drawn)
   * - k_high
     - Rollett K, least from 0.1 to 10 GHz, high-gain state
   * - delta_high
     - \|delta\|, largest from 0.1 to 10 GHz, high-gain state
   * - k_low
     - Rollett K, least from 0.1 to 10 GHz, control held at its settled value for -20 dBm
   * - delta_low
     - \|delta\|, largest from 0.1 to 10 GHz, control held at its settled value for -20 dBm
   * - backoff_typical
     - gain at -50 dBm less the greatest gain over 50 ns at -20 dBm, detector filter started settled
   * - backoff
     - gain at -50 dBm less the greatest gain over 50 ns at -20 dBm, detector filter started settled
   * - iq_trim
     - first-stage quiescent current from its own supply, code found at 27 C and 1.8 V and held
   * - iq_trim_mismatch
     - as iq_trim, over 20 fixed-seed mismatch samples
   * - iq_untrimmed
     - first-stage current error at the reset code, before trim (reported spread, within the trim range)
   * - power
     - all supplies, high gain, no signal, after trim, from a transient
   * - startup
     - supplies and iref ramped from zero with no RF: time until the first-stage current holds within 2% of its final value
   * - stage2_pm
     - phase margin of the second stage's shunt-feedback loop, least over its unity crossings (180 where its gain stays under 1)
   * - agc_pm
     - AGC loop phase margin, least over input power (model)
   * - agc_settle
     - time for gain to hold within 1 dB of final after a -50 to -20 dBm step (model)
   * - model_agreement
     - closed-loop gain at -20 dBm, model against transistors at the same corner
   * - iip3_rise
     - IIP3 in the -20 dBm gain state less IIP3 in the -50 dBm state (model)
   * - logic_bench
     - self-checking bench of the trim logic: mismatches against its model
   * - logic_reset
     - outputs still unknown after reset, in Icarus
   * - flow_setup
     - worst setup slack of the routed trim logic, slow and fast corners
   * - flow_hold
     - worst hold slack of the routed trim logic, slow and fast corners
   * - flow_violations
     - routing DRC and antenna violations of the routed trim logic
   * - iip3_high
     - high-gain IIP3 per tone, two tones 5 MHz apart at 2.435 and 2.44 GHz, loop at rest, whole channel on transistors, read at -45 dBm per tone
   * - iip3_low
     - low-gain IIP3 per tone, two tones 5 MHz apart at 2.435 and 2.44 GHz, loop held at its settled -20 dBm state, whole channel on transistors, read at -32 dBm per tone
   * - settle_transistors
     - time after a -50 to -20 dBm step until the gain stays within 1 dB of its settled value, whole channel on transistors
   * - s21_iref
     - high-gain S21 at 2.44 GHz after trim, reference at 0.8 and 1.2 of nominal
   * - nf_iref
     - high-gain noise figure at 2.44 GHz after trim, reference at 0.8 and 1.2 of nominal
   * - s11_iref
     - high-gain S11 from 2.40 to 2.48 GHz after trim, reference at 0.8 and 1.2 of nominal
   * - k_high_iref
     - Rollett K from 0.1 to 10 GHz in high gain, reference at 0.8 and 1.2 of nominal
   * - backoff_iref
     - gain back-off at -20 dBm after trim, reference at 0.8 and 1.2 of nominal
   * - s21_mismatch
     - high-gain S21 at 2.44 GHz with no signal, over 20 fixed-seed mismatch samples
   * - backoff_mismatch
     - gain back-off at -20 dBm, over 20 fixed-seed mismatch samples
   * - shunt_gate_pole
     - pole of the shunt gate node at the -14 dBm operating point
   * - shunt_gate_pole_ff_hot
     - pole of the shunt gate node at the -14 dBm operating point, fast devices at 85 C and 1.71 V
   * - settle_agreement
     - 1-dB settling after the -50 to -20 dBm step, model against transistors at the same corner
   * - gain_slope
     - largest slope of small-signal gain against vctl - vref over the driver's range
   * - iip3_agreement
     - IIP3 in both states, model against the transistors' two-tone at the same corner and tone level
   * - agc_start_mismatch
     - input for 1 dB of gain reduction by the settled loop, lowest of 20 fixed-seed mismatch samples, against the -50 dBm weak level
   * - agc_start_3sigma
     - mean less three sigma of the input for 1 dB of gain reduction over 20 fixed-seed mismatch samples, against the -50 dBm weak level

.. results: end

5. Production trim
==================

The trim sets the first-stage supply current, the current drawn from vddlna,
to its target of 5.0 mA. It runs once on the tester, at 27 C with vdd and
vddlna at 1.8 V and no RF at rf_in. The code sets the trim mirror's gain
k = (36 + code) / 47, so the mirror runs from 0.766 of nominal at code 0 to
1.426 at code 31 in steps of 1/47 (2.1% of nominal). Code 11 gives k = 1.0
and is the trim register's reset code. These figures come from the trim
mirror schematic and the register's reset parameter.

The steps below are run in order.

.. list-table::
   :header-rows: 1
   :widths: 8 60

   * - Step
     - Action
   * - 1
     - Set the tester's conditions and apply iref with RF off.
   * - 2
     - Starting from code 0, set each bit in turn from trim4 down to trim0,
       read the vddlna current and keep the bit if the current is at or below
       the target. The current rises with the code.
   * - 3
     - Read the current at the code found plus one and take whichever of the
       two codes is nearer the target.
   * - 4
     - Write the code into the trim register (section 8) and keep it.

The search reads the current at most six times. The code, not the current, is
held over supply and temperature. The first-stage current then moves with
supply and temperature around its trimmed value, and row iq_trim of section 4
bounds that error at every corner. Every bias copy for stage 2, the detector
and the driver is taken after the trim mirror, so the code scales them too,
but only the first-stage current is measured. A code of 0 or 31 means that
the range ran out.

In simulation the procedure is tatgain/trim.py, which reads the vddlna current
as the mean over 100 ns after 200 ns of settling in a transient at each code.

6. Untrimmed spread
===================

At the reset code the first-stage current differs from its target by the
spread of the reference, the mirror and the DC drop in Ls. Row iq_untrimmed of
section 4 reports the worst of that error at each corner over the three
reference values. Its bar of 30% matches the trim range, because k from
0.766 to 1.426 corrects a current from 30% low (1/1.426) to 30% high (1/0.766)
of its target.

.. untrimmed: begin
.. written by tools/results.py from the run named below

The currents below come from the trim bench of ``signoff run signoff/tatgain.toml in .ci/run at d751740, fresh clone, 2026-12-24``.

.. list-table::
   :header-rows: 1
   :widths: 12 12 14 10 10 12

   * - Corner
     - iref (of nominal)
     - At the reset code (mA)
     - Error (%)
     - Code found
     - After trim (mA)
   * - tt
     - 0.8
     - 3.84
     - 23.2
     - 26
     - 5.01
   * - tt
     - 1
     - 4.76
     - 4.9
     - 14
     - 5.05
   * - tt
     - 1.2
     - 5.66
     - 13.3
     - 5
     - 4.97
   * - ss_hot
     - 0.8
     - 3.82
     - 23.7
     - 26
     - 4.99
   * - ss_hot
     - 1
     - 4.73
     - 5.3
     - 14
     - 5.03
   * - ss_hot
     - 1.2
     - 5.65
     - 12.9
     - 5
     - 4.95
   * - ss_cold
     - 0.8
     - 3.76
     - 24.7
     - 26
     - 4.91
   * - ss_cold
     - 1
     - 4.67
     - 6.7
     - 14
     - 4.95
   * - ss_cold
     - 1.2
     - 5.56
     - 11.2
     - 5
     - 4.88
   * - ff_cold
     - 0.8
     - 3.95
     - 21.1
     - 24
     - 4.99
   * - ff_cold
     - 1
     - 4.89
     - 2.3
     - 12
     - 4.98
   * - ff_cold
     - 1.2
     - 5.82
     - 16.4
     - 4
     - 4.98

.. untrimmed: end

7. AGC
======

The AGC start is the input power at which the settled gain has fallen by 1 dB
from its value at -60 dBm. The model bench gives it at each corner
(agc_start_dbm) from the model's settled gain against input power. The start
depends on the offset between the detector and its replica, whose 3-sigma
value over mismatch is close to the driver's threshold (Tatgain design review,
section 3, case F4), so the agcstart bench also measures it on transistors
over 20 fixed-seed mismatch samples at tt. That bench finds the settled loop
statically, from the gain against the held control and the detector's output
with a tone at rf_out, both in the same channel, so that every sample keeps
its own offset. Rows agc_start_mismatch and agc_start_3sigma of section 4
print the least start and the mean less three sigma against -50 dBm, the weak
level at which the channel must still be in high gain.

.. agc start: begin
.. written by tools/results.py from the run named below

The AGC start below comes from ``signoff run signoff/tatgain.toml in .ci/run at d751740, fresh clone, 2026-12-24``, from the model at each corner and from the agcstart bench over the run's mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 12 12 10 12 12 12 10

   * - Corner
     - Model (dBm)
     - Samples
     - Mean (dBm)
     - Least (dBm)
     - Greatest (dBm)
     - Sigma (dB)
   * - tt
     - -45.1
     - 20
     - -44.8
     - -47.4
     - -43.1
     - 1.25
   * - ss_hot
     - -44.1
     -
     -
     -
     -
     -
   * - ss_cold
     - -46.9
     -
     -
     -
     -
     -
   * - ff_cold
     - -45.7
     -
     -
     -
     -
     -

.. agc start: end

The loop raises the intercept as it lowers the gain. The twotone bench
measures IIP3 on transistors at every corner in high gain with the loop at
rest and in the -20 dBm state with the filter and replica held at their
settled values, so that the tones do not move the loop. The model bench runs
the same two-tone and its own at the same levels, and row iip3_agreement of
section 4 holds the two within 1.5 dB.

.. intercept: begin
.. written by tools/results.py from the run named below

The intercepts below come from ``signoff run signoff/tatgain.toml in .ci/run at d751740, fresh clone, 2026-12-24``. Two equal tones 5 MHz apart at 2.435 and 2.44 GHz drive the whole channel on transistors after trim, at two levels 6 dB apart in each state. IIP3 is read at the lower level, on the worse of the two IM3 products, and the slope is the rise of that product per dB of input between the two levels. The model's figure is read at the same level.

.. list-table::
   :header-rows: 1
   :widths: 10 24 10 10 10 10

   * - Corner
     - State
     - Tone level (dBm)
     - IIP3 (dBm)
     - IM3 slope (dB/dB)
     - Model IIP3 (dBm)
   * - tt
     - High gain, loop at rest
     - -45
     - -18.8
     - 2.67
     - -17.9
   * - tt
     - -20 dBm state, loop held
     - -32
     - -1.9
     - 3.42
     - -1.9
   * - ss_hot
     - High gain, loop at rest
     - -45
     - -19.3
     - 2.63
     - -18.3
   * - ss_hot
     - -20 dBm state, loop held
     - -32
     - -2.3
     - 3.36
     - -2.4
   * - ss_cold
     - High gain, loop at rest
     - -45
     - -20.0
     - 2.74
     - -19.2
   * - ss_cold
     - -20 dBm state, loop held
     - -32
     - -1.4
     - 3.47
     - -1.5
   * - ff_cold
     - High gain, loop at rest
     - -45
     - -18.4
     - 2.77
     - -17.7
   * - ff_cold
     - -20 dBm state, loop held
     - -32
     - -2.7
     - 3.38
     - -2.8

The IM3 slope lies outside 3 ± 0.3 in high gain at tt, the -20 dBm state at tt, high gain at ss_hot, the -20 dBm state at ss_hot, the -20 dBm state at ss_cold, the -20 dBm state at ff_cold. There the intercept holds only at the tone level given and is not a small-signal figure.

.. intercept: end

8. Trim register
================

The trim register, trim_reg, holds the five trim bits. A code is shifted in
on sdi at the rising edge of clk while load is low, trim4 first, and is copied
to trim[4:0] at a rising edge with load high, so the mirror never sees a code
that is still being shifted. The register's ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 12 56

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - shift and load clock, 10 MHz from the tester
   * - rst_n
     - input
     - reset to code 11, active low, asserted asynchronously
   * - sdi
     - input
     - serial data, trim4 first
   * - load
     - input
     - shift at each rising edge while low, copy the chain to trim while high
   * - sdo
     - output
     - the chain's bit 4, the next bit to be shifted out
   * - trim[4:0]
     - output
     - the code to the trim mirror's switches

The tester changes its inputs at the falling edge of clk and writes a code in
the sequence below.

.. list-table::
   :header-rows: 1
   :widths: 12 20 10 24 30

   * - Step
     - Rising edges
     - load
     - sdi
     - sdo, read before each edge
   * - Release
     - 2 after rst_n rises
     - any
     - any
     - bit 4 of the reset code
   * - Shift
     - 5
     - low
     - the new code, trim4 first
     - the previous code, bit 4 first
   * - Load
     - 1
     - high
     - any
     - bit 4 of the new code
   * - Hold
     - any
     - high
     - any
     - bit 4 of the new code

The release of rst_n is taken through two flops, so the register ignores the
first two rising edges after it. load must stay high (or clk stopped) between
codes, because the chain shifts at every edge while load is low. The register
is timed with a 100 ns clock, a 5% derate, inputs that change within 5 ns of
the falling edge and outputs due by the next falling edge, the constraints of
its flow (README, section 5). Its slack in the routed layout is given by rows
flow_setup and flow_hold of section 4.

9. Area
=======

The drawn core measures 225.0 by 161.3 um, an area of 36,284 um2, as given by
the core's own sign-off (README, section 4). The rest of the channel is not
drawn, so its area is estimated.

Each coil is estimated as a square spiral on metal 5 by the modified Wheeler
formula, L = 2.34 u0 n^2 d_avg / (1 + 2.75 f), where d_avg is the mean of the
outer and inner diameters and f, the fill, is their difference over their sum.
Every coil is assumed to use a width of 8 um and a spacing of 2 um. The turns
were chosen for a fill near 0.4 where the inductance allows, the outer
diameter was solved for the inductance in the channel netlist, and a keep-out
of 25 um is added on each side. The coils are listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 12 8 14 14 8 16

   * - Coil
     - Inductance (nH)
     - Turns
     - Outer (um)
     - Inner (um)
     - Fill
     - With keep-out (um2)
   * - Lg
     - 7.5
     - 6
     - 205
     - 89
     - 0.39
     - 65,300
   * - Ls
     - 0.6
     - 2
     - 100
     - 64
     - 0.22
     - 22,500
   * - Ld
     - 5.8
     - 6
     - 183
     - 67
     - 0.46
     - 54,200
   * - Lsh
     - 2.0
     - 4
     - 129
     - 53
     - 0.42
     - 32,100

The other blocks are estimated from their device areas, the sum over their
schematics of W times L for each MIM capacitor and resistor body and W times
(L + 0.58 um) for each transistor, which adds the 0.29 um source and drain
strips of the netlists' junction areas. The same sum over the three leaf cells
of the core gives 9,967 um2, against its drawn 36,284 um2, so the layout
factor is taken as 3.6. Note that stage 2 is mostly MIM capacitance, which
lays out more densely than the core's mirrors, so its estimate is likely high.
The trim register's area is the die of its ORFS flow run, 70 by 70 um (README,
section 5). The channel's estimate is given below.

.. list-table::
   :header-rows: 1
   :widths: 24 20 12 20

   * - Block
     - Device area (um2)
     - Factor
     - Area (um2)
   * - lna_core, drawn
     -
     -
     - 36,284
   * - stage2
     - 13,023
     - 3.6
     - 46,900
   * - detector
     - 5,703
     - 3.6
     - 20,500
   * - agc_driver
     - 2,254
     - 3.6
     - 8,100
   * - trim_reg, flow die
     -
     -
     - 4,900
   * - Coils Lg, Ls, Ld and Lsh
     -
     -
     - 174,100
   * - Channel
     -
     -
     - 290,800

The channel comes to about 0.29 mm2, of which the coils take 60%. Routing
between the blocks is not counted.

10. Curves
==========

The plots below are drawn by tools/curves.py (make curves) from the run
folders of the run named in section 4, which each plot also names in its
footer. Each plot holds the corners named in its legend.

.. figure:: curve_sparam.png
   :width: 600px

   S21 and noise figure from 2.0 to 2.9 GHz in high gain with no signal, from
   the sparam bench (sparam_curves.csv). The band from 2.40 to 2.48 GHz is
   shaded. Note that the gain peaks between 2.20 and 2.26 GHz, so S21 falls
   by 0.3 to 0.45 dB across the band.

.. figure:: curve_agc.png
   :width: 600px

   Settled gain and IIP3 against input power with the AGC closed, from the
   model bench (model_curves.csv). The dotted IIP3 line is the model's power
   series of the input stage and stage 2 at each settled state. It leaves
   out Msh's charge and conduction and, at tt, reads 5.6 dB above the
   transistors in high gain and 2.2 dB above them in the -20 dBm state, so
   it does not agree with them. The
   markers are the two-tone of the two held states at the levels of
   section 7, on transistors (circles) and in the model's quasi-static
   two-tone (crosses), drawn at -50 and -20 dBm. Those two agree within
   the 1.5 dB of row iip3_agreement.

.. figure:: curve_step.png
   :width: 600px

   Gain after a step of the input from -50 to -20 dBm, from the model bench.
   Solid lines are the whole channel on transistors (transistor_step.csv) and
   dashed lines the model at the same corner (model_step.csv).
