# Tatgain

Tatgain is a 2.44 GHz variable-gain low-noise amplifier macro for SKY130 at
1.8 V. For weak signals it is a two-stage LNA with about 19 dB of gain and a
noise figure of 2.3 dB at typical, with the core simulated from its extracted
layout. The gain plan spends the gain that the receiver does not need on
intercept and power: about -13.5 dBm of high-gain IIP3 at 17.6 mW. When a nearby transmitter drives the output
past about -20 dBm, an RF detector on the output closes a triode shunt on the first
stage's load and then raises the bias of both stages, so the gain falls by more
than 8 dB without any signal from baseband while the intercept rises by about
15 dB. This adaptive bias is the part of the design that sets it apart.

## 1. Block diagram

The channel is built from six leaf cells (xschem schematics in `xschem/`)
joined by two hand-written SPICE levels (`netlist/lna_core.spice` and
`netlist/tatgain.spice`). The core, lna_core, is also drawn (section 4).

```
              Lg              lna_core                        stage2
rf_in ───────LLL─── g ──┤ Cdc, M1, M2 ├── d1 ─────────── in ──┤ M3, Rf+Cf ├── out ── rf_out
                        src│    vb│       │     │                                                  │
                           Ls     │       Ld    Lsh                                                │
                           │      │       │     │                                                  │
                          vss     │    vddlna  lsh ── Cblk ── Rlin ── Msh ── vss                   │
                                  │                                    ▲ vg_shunt                  │
iref ── trim_mirror ── MB ◄───────┴── i_adapt ──── agc_driver ─────────┘◄─ vctl, vref ── detector ◄┘
          ▲ trim[4:0]
```

The driver also sinks i_adapt2 from stage 2, which adds that current, 75 times
larger, to M3's bias and to its drain.

The coils Lg, Ls, Ld and Lsh are lumped models with a Q of 10 at 2.44 GHz
(`netlist/ind_q10.spice`) and sit outside the IP.

## 2. Results

<!-- results: begin -->
<!-- written by tools/results.py from the run named below -->
Figures of `signoff run signoff/tatgain.toml in .ci/run at 8a0bfe2, fresh clone, 2026-12-25`, worst over samples and `at` values at each corner.

| Row | Figure | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | From |
|---|---|---|---|---|---|---|---|---|
| s21 | sparam.s21_db | ≥ 11 | dB | 19.4 | 18.9 | 20.1 | 19.5 | extracted core |
| nf | sparam.nf_db | ≤ 5 | dB | 2.27 | 2.9 | 1.86 | 1.72 | extracted core |
| s11 | sparam.s11_db | ≤ -8 | dB | -15.9 | -13.3 | -15.3 | -14.5 | extracted core |
| s11_tight (stretch) | sparam.s11_db | ≤ -10 | dB | -15.9 | -13.3 | -15.3 | -14.5 | extracted core |
| k_high | sparam.k_min | ≥ 1 |  | 21.2 | 28.3 | 24.2 | 18.2 | extracted core |
| delta_high | sparam.delta_max | ≤ 1 |  | 0.681 | 0.68 | 0.672 | 0.69 | extracted core |
| k_low | closedloop.k_min_low | ≥ 1 |  | 33.7 | 71.7 | 46.4 | 19.1 | extracted core |
| delta_low | closedloop.delta_max_low | ≤ 1 |  | 0.663 | 0.66 | 0.656 | 0.679 | extracted core |
| backoff_typical | closedloop.backoff_db | ≥ 8 | dB | 11.5 |  |  |  | extracted core |
| backoff | closedloop.backoff_db | ≥ 8 | dB | 11.5 | 10.8 | 12 | 11.1 | extracted core |
| iq_trim | trim.iq_error_pct | ≤ 5 | % | 0.935 | 1.03 | 2.45 | 0.369 | extracted core |
| iq_trim_mismatch | trim.iq_error_pct | ≤ 5 | % | 1.04 |  |  |  | extracted core |
| iq_untrimmed (stretch) | trim.iq_untrimmed_pct | ≤ 30 | % | 23.2 | 23.7 | 24.7 | 21.1 | extracted core |
| power | power.p_mw | ≤ 26 | mW | 17.6 |  |  |  | extracted core |
| startup | startup.settle_us | ≤ 5 | us | 1.2 | 1.29 | 1.32 | 1.12 | extracted core |
| stage2_pm | stage2.pm_deg | ≥ 45 | deg | 180 | 180 | 180 | 180 | schematic |
| agc_pm | model.pm_deg | ≥ 45 | deg | 75.8 | 84.1 | 93.3 | 91.4 | model |
| agc_settle | model.settle_us | ≤ 0.4 | us | 0.263 | 0.261 | 0.222 | 0.226 | model |
| model_agreement | model.gain_error_db | ≤ 1 | dB | 0.0633 | 0.0613 | 0.0437 | 0.156 | model against extracted core |
| iip3_rise (stretch) | model.iip3_rise_db | ≥ 8 | dB | 14.7 | 17 | 16.2 | 18.1 | model |
| logic_bench | logic.failures | ≤ 0 |  | 0 |  |  |  | RTL in Icarus |
| logic_reset | logic.unknown_outputs | ≤ 0 |  | 0 |  |  |  | RTL in Icarus |
| flow_setup | flow.setup_slack_ns | ≥ 0 | ns | 41.6 |  |  |  | RTL through ORFS |
| flow_hold | flow.hold_slack_ns | ≥ 0 | ns | 0.114 |  |  |  | RTL through ORFS |
| flow_violations | flow.violations | ≤ 0 |  | 0 |  |  |  | RTL through ORFS |
| agc_pm_ff_hot | model.pm_deg | ≥ 45 | deg |  |  |  | 55.8 | model |
| agc_settle_ff_hot | model.settle_us | ≤ 0.4 | us |  |  |  | 0.241 | model |
| model_agreement_ff_hot | model.gain_error_db | ≤ 1 | dB |  |  |  | 0.0474 | model against extracted core |
| s21_floor | sparam.s21_db | ≥ 16 | dB | 19.4 | 18.9 | 20.1 | 19.5 | extracted core |
| s21_plan | sparam.s21_db | ≥ 19 and ≤ 21 | dB | 19.4 |  |  |  | extracted core |
| nf_margin | sparam.nf_db | ≤ 3.5 | dB | 2.27 | 2.9 | 1.86 | 1.72 | extracted core |
| iip3_high | twotone_high.iip3_high_dbm | ≥ -15 | dBm | -13.6 | -13.7 | -13.9 | -14.5 | extracted core |
| iip3_low | twotone_low.iip3_low_dbm | ≥ 0 | dBm | 0.498 | 2.13 | 1.87 | 2.16 | extracted core |
| power_target | power.p_mw | ≤ 18 | mW | 17.6 |  |  |  | extracted core |
| shunt_rest_depth | sparam.shunt_depth_v | ≥ 0.3 | V | 0.708 | 0.675 | 0.78 | 0.743 | extracted core |
| shunt_rest_conductance | sparam.shunt_gds_us | ≤ 10 | uS | 9.9e-05 | 0.00198 | 0 | 1e-06 | extracted core |
| shunt_overdrive | twotone_low.shunt_overdrive_v | ≥ 0.3 | V | 0.387 | 0.393 | 0.399 | 0.362 | extracted core |
| stage2_headroom | sparam.stage2_headroom_v | ≥ 0.15 | V | 0.722 | 0.461 | 0.595 | 1.08 | extracted core |
| stage2_headroom_iref | sparam.stage2_headroom_v | ≥ 0.15 | V | 0.728 | 0.467 | 0.602 | 1.08 | extracted core |
| stage2_headroom_low | closedloop.stage2_headroom_v_low | ≥ 0.15 | V | 0.647 | 0.45 | 0.56 | 0.936 | extracted core |
| stage2_headroom_low_iref | closedloop.stage2_headroom_v_low | ≥ 0.15 | V | 0.652 | 0.455 | 0.566 | 0.936 | extracted core |
| stage2_pm_adapt | stage2.pm_deg | ≥ 45 | deg | 180 | 180 | 180 | 180 | schematic |
| s21_peak | sparam.s21_peak_ghz | ≥ 2.4 and ≤ 2.48 | GHz | 2.43 |  |  |  | extracted core |
| s11_minimum | sparam.s11_min_ghz | ≥ 2.4 and ≤ 2.48 | GHz | 2.42 |  |  |  | extracted core |
| s11_hot | sparam.s11_db | ≤ -11 | dB |  | -13.3 |  |  | extracted core |
| backoff_hot | closedloop.backoff_db | ≥ 9 | dB |  | 10.8 |  |  | extracted core |
| settle_transistors | closedloop.settle_us | ≤ 0.4 | us | 0.243 | 0.0973 | 0.21 | 0.249 | extracted core |
| s21_iref | sparam.s21_db | ≥ 11 | dB | 19.3 | 18.9 | 20.1 | 19.5 | extracted core |
| nf_iref | sparam.nf_db | ≤ 5 | dB | 2.28 | 2.92 | 1.87 | 1.72 | extracted core |
| s11_iref | sparam.s11_db | ≤ -8 | dB | -15.8 | -13.2 | -15.2 | -14.5 | extracted core |
| k_high_iref | sparam.k_min | ≥ 1 |  | 21.3 | 28.4 | 24.3 | 18.2 | extracted core |
| backoff_iref | closedloop.backoff_db | ≥ 8 | dB | 11.5 | 10.7 | 12 | 11.1 | extracted core |
| s21_mismatch | sparam.s21_db | ≥ 11 | dB | 19.1 |  |  |  | extracted core |
| backoff_mismatch | closedloop.backoff_db | ≥ 8 | dB | 10.6 |  |  |  | extracted core |
| shunt_gate_pole | driver.gate_pole_mhz | ≥ 30 | MHz | 70 | 57.2 | 69.2 | 87 | schematic |
| shunt_gate_pole_ff_hot | driver.gate_pole_mhz | ≥ 30 | MHz |  |  |  | 70.5 | schematic |
| gain_seq_bench | seq_logic.failures | ≤ 0 |  | 0 |  |  |  | RTL in Icarus |
| gain_seq_reset | seq_logic.unknown_outputs | ≤ 0 |  | 0 |  |  |  | RTL in Icarus |
| gain_seq_setup | seq_flow.setup_slack_ns | ≥ 0 | ns | 31.4 |  |  |  | RTL through ORFS |
| gain_seq_hold | seq_flow.hold_slack_ns | ≥ 0 | ns | 0.1 |  |  |  | RTL through ORFS |
| gain_seq_violations | seq_flow.violations | ≤ 0 |  | 0 |  |  |  | RTL through ORFS |
| settle_agreement | model.settle_disagreement_pct | ≤ 30 | % | 8.1 | 168 | 5.46 | 9.23 | model against extracted core |
| gain_slope | model.gain_slope_worst_db_per_mv | ≤ 0 | dB/mV | 0.0098 | 0.0123 | 0.0164 | 0.0061 | extracted core |
| iip3_agreement | model.iip3_error_db | ≤ 1.5 | dB | 0.512 | 0.932 | 0.385 | 0.78 | model against extracted core |
| filter_time_constant | filter.time_constant_ns | ≤ 400 | ns | 230 | 295 | 269 | 174 | schematic |
| agc_start | agcstart.start_dbm | ≥ -50 | dBm | -35.2 | -34.2 | -36.6 | -35.2 | extracted core |
| agc_start_mismatch | agcstart.start_dbm | ≥ -50 | dBm | -36.2 |  |  |  | extracted core |
| agc_start_3sigma (stretch) | agcstart.start_dbm | ≥ -50 | dBm | -36.9 |  |  |  | extracted core |
| driver_threshold | agcstart.control_threshold_mv | ≥ 9.6 | mV | 13.2 | 13.5 | 14 | 13.4 | extracted core |
| detector_offset_sigma | agcstart.rest_control_mv | ≤ 2.4 | mV | 1.85 |  |  |  | extracted core |

Closed-loop figures at each corner, with the reference at nominal.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| gain_weak_db | 19.35 | 18.88 | 20.06 | 19.43 |
| filter_weak_v | 0.2933 | 0.316 | 0.2545 | 0.2648 |
| filter_drift_weak_mv | 0.0475 | 0.0473 | 0.0726 | 0.0392 |
| backoff_db | 11.55 | 10.78 | 12.04 | 11.07 |
| filter_settled_strong_v | 0.3368 | 0.3581 | 0.3052 | 0.3175 |
| filter_drift_mv | 0.1671 | 0.2907 | 0.3751 | 0.1923 |
| settle_us | 0.2428 | 0.0973 | 0.21 | 0.249 |
| iq_strong_ma | 13.44 | 11.69 | 12.97 | 16.1 |
| stage2_current_ma_low | 8.789 | 7.7 | 7.146 | 9.774 |
| supply_current_ma_low | 24.54 | 21.37 | 22.21 | 28.51 |
<!-- results: end -->

## 3. Pins

The macro's pins are listed below.

| Pin | Type | Description |
|---|---|---|
| rf_in | RF input | 50 ohm, DC blocked inside |
| rf_out | RF output | drives 50 ohm, DC blocked inside |
| vddlna | supply | input stage only, 1.71 to 1.89 V |
| vdd | supply | everything else, 1.71 to 1.89 V |
| vss | ground | one substrate ground |
| iref | bias input | 50 uA nominal, sourced into the pin |
| trim4 to trim0 | digital | trim code, 1.8 V CMOS, trim4 the most significant bit |

## 4. Layout

The core (input stage, gain shunt and trim mirror) is drawn as one cell,
lna_core, by `layout/lna_core.tcl` with the kit's Magic device generators.
It measures 225.0 by 161.3 um, an area of 36,284 um2 (lna_core.area_um2 of
`signoff run signoff/lna_core.toml` in the CI run named in section 2). The picture
below is made by `make layout-png`.

![lna_core layout](doc/lna_core_layout.png)

The 114 unit nfets of the trim mirror (reference, base and binary groups)
form one common-centroid array of 6 rows of 19 with a dummy at each row's
end, and the 130 unit pfets of the turnaround form a second array of 5 rows
of 26. Each unit is paired with its mirror image about the array's centre,
and pairs are filled from the centre outwards. M1 and M2 are 40-finger
devices with M1's gate fed from both sides, and MB and its cascode lie beside
them on the same axes with the same 5 um fingers. The RF nets g, src, d1 and
lsh are labelled on metal 4. A metal-5 plane runs along the vss bus, and the
sources of MB and Msh and four columns over the mirror array's rails are
strapped up to it, so that every bias device returns to the RF ground beside
M1, where the one vss pin sits. Every tap ring around the RF devices, Msh
and the switches is tied to metal on all of its sides. Msh is 10 fingers of
5 um beside Cblk, and Rlin, a 20 by 6.2 um strip of generic poly, lies above
it between Cblk's bottom plate and Msh's drain. The kit's model gives Rlin
15 ohm. The kit's generator places each end's contact row 1.9 um from the
body, and that poly with the contacts adds resistance that the model and the
capacitance-only extraction leave out (Tatgain core extractions compared).

The channel's benches also plant a fault in this layout: Msh drawn and
netlisted back at 20 fingers, caught by the channel's row shunt_overdrive.

The core has its own sign-off configuration, `signoff/lna_core.toml`, of kind
analog: zero DRC errors in the KLayout and Magic decks, an LVS match against
the three leaf schematics, and the first-stage current at the reset code on
the extraction with wiring resistance at tt, ss_hot and ff_cold. Two planted
faults are caught there: a swap of two binary groups (by LVS) and the ground
straps taken out with the pin moved back to the array's corner (by
iq_reset). Every channel bench simulates a capacitance-only extraction of
the same layout (`make extract`, signoff's extraction with
`-D parasitics=c`). Magic writes each finger as its own device, so
`tools/fingers.py` merges the fingers of one size on the same nets before
the channel benches load it, which made a closed-loop run eight times
faster. The wiring capacitors are kept as extracted. `make extraction`
compares the channel at tt on both extractions (Tatgain core extractions
compared).

## 5. Trim register

trim_reg (`rtl/trim_reg.sv`) holds the code of the trim mirror's five switch
gates. A code is shifted in on sdi at the rising edge of clk while load is
low, MSB (trim4) first, and is copied to trim[4:0] at a rising edge with load
high. trim changes only at that edge, so the mirror never sees a code that
is still being shifted. The block is synthesisable SystemVerilog, read by
Yosys through read_slang and by Icarus Verilog.

The register's ports are listed below.

| Port | Direction | Description |
|---|---|---|
| clk | input | shift and load clock, 10 MHz from the tester |
| rst_n | input | reset to the nominal code, active low, asserted asynchronously |
| sdi | input | serial data, MSB first |
| load | input | shift at each rising edge while low, copy the chain to trim while high |
| sdo | output | the chain's last stage (bit 4), the bit that the next edge shifts out |
| trim[4:0] | output | the code to the mirror's switch gates, trim4 the 16-unit group |

The register map is given below. Both stages reset to the nominal code 11
(01011, k = 1.0).

| Register | Bits | Reset | Written | Read on |
|---|---|---|---|---|
| chain | 4:0 | 01011 | from sdi at each rising edge with load low, bit 0 in, bit 4 out | sdo (bit 4) |
| trim | 4:0 | 01011 | from chain at each rising edge with load high | trim[4:0] |

rst_n resets both stages at once, with or without a clock. Its release is
taken through two flops (`rtl/reset_release.sv`, shared with gain_seq), so
the register ignores the first two rising edges
after rst_n rises, and a release close to an edge cannot leave part of the
chain in reset. The tester changes its inputs at the falling edge of clk
and writes a code in the sequence below.

| Step | Rising edges | load | sdi | sdo, read before each edge |
|---|---|---|---|---|
| Release | 2 after rst_n rises | any | any | 0, bit 4 of the reset code |
| Shift | 5 | low | the new code, bit 4 first | the chain's previous code, bit 4 first |
| Load | 1 | high | any | bit 4 of the new code |
| Hold | any | high | any | bit 4 of the new code |

The chain shifts at every edge while load is low, so load is held high (or
clk stopped) between codes. The chain keeps its code after a load, so the
next shift returns the code in force, and the first shift after reset
returns 11.

`make logic` runs two Icarus testbenches through `benches/logic.py`, the
script of signoff's bench logic. `tb/trim_reg_tb.sv` compares sdo and trim
with the behavioural model in `tb/trim_reg_model.sv` at every falling edge
and checks the readback and load of all 32 codes, load held high, a reset in
the middle of a shift and 4000 cycles of random inputs from a fixed seed. It
prints the count of mismatches as failures. `tb/trim_reg_reset_tb.sv` starts
with every input unknown and counts output bits that are x or z with reset
asserted, with the clock stopped and running, after the release, after a
load and after a shift (unknown_outputs). The planted fault
`tests/faults/logic_sdo_stage.patch` takes sdo from the fourth stage, and the
testbench then counts 2353 mismatches.

`make flow` runs `benches/flow.py`, which takes the register through the
kit's ORFS sky130hd flow with `flow/trim_reg.mk`, which includes the
settings shared with gain_seq in `flow/sky130hd.mk`, in build/flow/trim_reg (in
$SIGNOFF_DIR under signoff) and then times `6_final.odb` in its own OpenROAD
session (`flow/sta.tcl`). Timing repair and the figures use the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries, which bracket
the macro's corners, with the flow's one extraction at both. The
constraints in `flow/constraint.sdc` are a 100 ns clock with 0.25 ns of
uncertainty, a 5% derate early and late, inputs that change within 5 ns of
the falling edge (45 to 55 ns) and outputs due by the next falling edge
(50 ns), counted from the mean clock arrival at the registers. Every load is
50 fF. The port delays follow the clock tree, so the flow's repair after the
tree is replaced by `flow/post_cts.tcl`, which reads the SDC again first.

The flow gave the results below, from `signoff sim signoff/tatgain.toml flow
--corner tt` (the same figures as `make flow`).

| Figure | Value | Limit | Worst at |
|---|---|---|---|
| setup_slack_ns | 41.58 ns | ≥ 0 | slow, load to trim[2] |
| hold_slack_ns | 0.114 ns | ≥ 0 | fast, chain[0] to trim[0] |
| violations | 0 | 0 | routing DRC and antenna nets |
| instances | 75 | | 12 flops, 11 gates, 4 clock buffers, 18 port and hold buffers, 30 taps |
| die | 70 by 70 um | | 30% of the core used |

The core is larger than the cells need, because each met4 and met5 strap of
the kit's grid, 27 um apart, must cross it. The flow and its timing run took
53 s of wall time with NUM_CORES=2, on a machine shared with other work. The
bench has no time limit of its own beyond signoff's 15 minutes (its
`minutes` key).

## 6. Gain sequencer

gain_seq (`rtl/gain_seq.sv`) is the logic of the sequenced gain override
(Tatgain architecture, section 12). It picks one of four fixed gain states
during a preamble and holds it for the payload. It runs from the baseband's
16 MHz clock. The fixed states in the driver that its outputs will switch are
not built yet, so the block is not connected to the channel (section 11).

The sequencer's ports are listed below.

| Port | Direction | Description |
|---|---|---|
| clk | input | 16 MHz baseband clock |
| rst_n | input | reset to mode 0 behaviour, active low, asserted asynchronously |
| mode[1:0] | input | 0 adaptive, 1 preamble sequence, 2 forced high gain, 3 forced low gain |
| start | input | mode 1 only: start a sequence at state 0 |
| stop | input | mode 1 only: end a sequence or a freeze and return to the adaptive loop |
| strong | input | detector comparator, output above the step-down level, asynchronous |
| blocker | input | detector comparator, output above the blocker level, asynchronous |
| gain_state[1:0] | output | the fixed state in force, 0 for the highest gain, 0 whenever ovr is low |
| ovr | output | high while a fixed state sets the gain |

In mode 1, start sets state 0 and starts the dwell. At the end of each dwell
of 6 clocks the sequencer steps one state down if strong is high, and freezes
otherwise. State 3 freezes without a decision of its own, so with strong held
high state 3 is set on the 19th rising edge counted from the one that takes
start. A frozen state holds until stop. blocker during a freeze drops ovr and
hands the gain to the adaptive loop until the next start, stop or mode
change. strong and blocker pass two flops before use, so a decision reads
strong as it was two clocks earlier, and the analog side has 4 clocks
(250 ns) after each step to settle. Leaving mode 1 abandons a sequence, and
entering it waits for start with ovr low. start and stop are ignored outside
mode 1, and start wins when both come in one cycle. ovr and gain_state come
straight from flops, because they switch analog levels. The port strong is a
keyword of SystemVerilog from IEEE 1800-2009 on, so the file is read with the
1800-2005 keywords.

`make logic DESIGN=gain_seq` runs `tb/gain_seq_tb.sv`, which compares
gain_state and ovr with the behavioural model in `tb/gain_seq_model.sv` at
every clock over directed cases (every mode and mode change, stop and a mode
change in the middle of a sequence, start during a freeze, blocker during a
sequence and during a freeze, reset in operation, the 20-clock bound) and
fixed-seed random inputs, 41491 cycles in all, and `tb/gain_seq_reset_tb.sv`,
which counts unknown output bits after reset. Both gave 0. The planted fault
`tests/faults/gain_seq_double_step.patch` steps two states at a decision, and
the testbench then counts 6422 mismatches. `make flow DESIGN=gain_seq` takes
the block through the same flow as the trim register with `flow/gain_seq.mk`
and `flow/gain_seq.sdc`: a 62.5 ns clock, 25 ns of input and output budget
for the baseband's flops, and the paths from strong and blocker into the
first synchroniser flops cut. It gave 31.37 ns of setup slack, 0.100 ns of
hold slack and no violations (`benches/flow.py gain_seq`, 2026-12-25). The
rows gain_seq_bench, gain_seq_reset, gain_seq_setup, gain_seq_hold and
gain_seq_violations hold these figures in the sign-off.

## 7. Use

The commands below do all of the set-up and work, from a clone.

| Command | What it does |
|---|---|
| `make typical` | the whole channel at the typical corner, every bench, printing its figures and the rows they meet |
| `make layout` | the core's GDS in build/layout |
| `make extract` | the core's capacitance-only extraction with merged fingers, as the channel benches take it |
| `make extraction` | trim, sparam and closedloop at tt on both extractions of the core, then doc/extraction.rst (outside `make test` and CI) |
| `make blocks CORNER=tt` | every block bench under benches/blocks at one corner, beside the project's .spiceinit |
| `make crossings` | the block benches at tt and the four crossings, then doc/crossings.rst |
| `make logic` | the trim register's testbench and reset test in Icarus, or gain_seq's with `DESIGN=gain_seq` |
| `make flow` | the trim register (or gain_seq with `DESIGN=gain_seq`) through the ORFS sky130hd flow, with its slack and violations |
| `signoff sim signoff/tatgain.toml model --corner tt` | the AGC model at one corner: block simulations, the model's figures and the step on transistors beside it |
| `signoff sim signoff/tatgain.toml agcstart --corner tt --samples 20` | the AGC start on transistors over 20 fixed-seed mismatch samples |
| `signoff sim signoff/tatgain.toml twotone_high twotone_low --corner tt` | the two-tone IIP3 of the whole channel in high gain and in the held -20 dBm state at one corner, as CI runs them at every corner |
| `make iip3` | the same two-tone at tt and the held -20 dBm state's IM3 taken apart (Msh linear, M3 linear, Msh's gate held), then doc/iip3.rst |
| `PYTHONPATH=. python3 tools/variant.py --corner tt --sub 'CELL\|REGEX\|REPLACEMENT'` | a design tool outside sign-off: the channel at one corner with netlist substitutions, printing the sparam figures and, with `--sweep`, `--low` and `--two`, the held-control sweep, the step and both two-tone states |
| `make datasheet RUN="..."` | the datasheet's tables (doc/datasheet.rst), the results table above and the curves (`make curves`) from a finished `signoff run` in build/signoff/tatgain, with RUN naming that run |
| `.ci/run` | installs the packages, builds the netlists and the layout, runs the unit tests, both sign-offs and prints the open items |

`make venv` builds the project's Python environment in build/venv from
requirements.txt, and every target above uses it. `.ci/run` ends in
`make test`, the project's test command, which runs `pytest` on `tests/`,
then `signoff run signoff/lna_core.toml`, `signoff run signoff/tatgain.toml`
and prints `signoff/pending`.

The production trim can be run on its own with
`PYTHONPATH=. python3 -m tatgain.trim --corner tt`. Like a tester at 27 C and
1.8 V it reads the vddlna current with RF off and searches the five bits for
the code nearest 5.0 mA.

## 8. Tools

The project needs ngspice 45 with its shared library, xschem, Magic, Netgen,
KLayout, Icarus Verilog, Yosys with read_slang, OpenROAD with the
OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`, Python 3.11 (`numpy`, `scipy`,
`scikit-rf`, `matplotlib` and `pytest`, installed from `requirements.txt`),
and `signoff`, the sign-off command installed on the machine. `signoff` is
not part of the project. Only `SIGNOFF PASS` on the last line of
`signoff run` is a sign-off. `SIGNOFF OPEN` means that every failure is
listed in `signoff/pending`.

## 9. Simulation conditions

The core is simulated from its extracted layout. The other leaf cells are
schematics with junction areas on every transistor, and the wires between
blocks outside the core carry estimated loads of 0.2 fF/um of route, placed
in `netlist/tatgain.spice` as capacitors to vss: 20 to 40 fF on the RF nets
(g, src, d1, lsh, rf_out) and 10 to 20 fF on the bias and control nets.

Note that signoff reports a figure as "on the schematic" while any cell of
its bench is a schematic. The From column of the results table instead names
what each run simulated, read from the cells that signoff handed the run.

The benches feed rf_in from a 50 ohm source and load rf_out with 50 ohm. The
reference current comes from the bench, at 0.8, 1.0 or 1.2 times 50 uA. The
trim pins are driven through 1 kohm. Noise figure is referred to a 290 K
source. Every ngspice session stops unless ngspice reports that it read the
deck with `ngbehavior=hsa`, and every block deck stops with an error when run
outside that mode.

## 10. Continuous integration

`.ci/run` at 8a0bfe2 took 1246 s of wall time and 9262 s of user CPU on a
machine with 8 cores, in a fresh clone with an empty HOME on 2026-12-25. The
unit tests and the core's sign-off run beside the channel's. The channel's
rows took 1188 s and its six planted faults 22 s. Each planted fault is aimed
at the shortest bench whose row sees it: the detector's filter fault at the
filter bench (row filter_time_constant), the two shunt faults at the sparam
bench (rows shunt_rest_depth and s21_peak), and the two logic faults at the
logic benches (rows logic_bench and gain_seq_bench). The model bench, 740 to
786 s at each corner and with fast devices at 85 C in that run, is the
longest single run, under its 20-minute limit. In `.ci/run` at 1c77f26
signoff started each row's runs in the order of the rows. The model's rows
with fast devices at 85 C then stood after the mismatch rows, so their run
started 999 s in, and CI took 1846 s. Those rows now come first among the
project's rows. `.ci/run` at 01946cb failed after 2090 s with the model
bench over its limit at three corners. The step's time step, the model
bench's reparses and the closed-loop runs that no row needed were then cut
(Tatgain design failures, section 2), and `.ci/run` at b094ba8 took 1445 s.
The two-core time was not run for this commit.

## 11. Open items

The specification's rows are met at every corner in the CI run named in
section 2, and `signoff/pending`, which `make test` prints, holds the open
items. The channel's sign-off therefore ends in SIGNOFF OPEN, not SIGNOFF
PASS. Two project rows miss after the -20 dBm state's circuit (Tatgain design
failures, section 4): gain_slope, where the gain rises by 0.006 to
0.016 dB/mV at the shunt's onset because Msh's drain charge forms below its
threshold before it conducts, and settle_agreement, where the model settles
168% from the transistors at ss_hot (within 9.3% at the other corners). Both
stay open after three recorded attempts each. The -20 dBm state's intercept
is met: iip3_low reads +0.50, +2.13, +1.87 and +2.16 dBm at tt, ss_hot,
ss_cold and ff_cold at the worse of its two tone levels, and the model's rise
of intercept is 14.7 to 18.1 dB (14.1 to 18.0 dB on transistors). Of the
sequenced gain override (Tatgain architecture, section 12) only the logic,
gain_seq, is built (section 6). Its fixed gain states in the driver, the mode
changes on transistors, the detector's fast decisions and the sequence with
the logic in the loop are not. Msh with its gate at vdd takes the gain only
15.0 to 16.5 dB under the no-signal state over the four corners
(`tools/shunt_states.py` at 22adbc4), short of the 18 dB of state 3. The
differential input (section 13) is not built either. On the
core's resistance extraction S21 at tt is 0.65 dB and back-off 0.73 dB lower
than on the capacitance-only core that the channel's rows simulate, outside
the comparison's 0.3 dB bound (`make extraction` at c139b06), and Rlin as
drawn carries about 14 ohm more at each end than its model. Two parts of the
review's G8 are not drawn: an n-well ring between the core's pfet array and
its RF devices, and ties at both ends of the mirror array's tap lines. The
core's pins keep estimated wire loads (Tatgain design review, finding J6). With
fast devices at 85 C and both supplies at 1.89 V, a case inside the specified
ranges but at none of the corners, the -20 dBm state misses two project rows
that hold at the four corners: shunt_overdrive reads 0.288 V and iip3_low
-1.79 dBm (`signoff sim` of the twotone_low bench there at 99f4c18).

The block benches' crossing table (doc/crossings.rst, `make crossings`) was
made before the gain plan changed stage 2 and the driver, and was not run
again; the channel's rows at the four corners stand in for it here.

The datasheet is `doc/datasheet.rst`.
