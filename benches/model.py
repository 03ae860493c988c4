# ============================================================================
# model.py   AGC model from block simulations, against the transistors
# ============================================================================

import dataclasses
import time as clock

import numpy

from tatgain import bench, channel, measure, netlist, nonlinear, step, twotone
from tatgain import model as agc
from tatgain.ngspice import Session

CONTROL_SPAN_MV = (-5.0, 80.0)
CONTROL_STEP_MV = 2.5
CONTROL_BEYOND_MV = 260.0
CONTROL_BEYOND_STEP_MV = 20.0
LOOP_SWEEP = "dec 20 1e4 1e9"
COUPLING_SWEEP = "dec 20 1e3 1e8"
STAGE2_SHIFT_UA = 0.3
STAGE2_HELD = (0.0, 0.5)
STAGE2_HELD_FROM_MV = 2.0
SPACING = 20e6
FORCED_BIAS_STEP_UA = 50.0
FORCED_BIAS_STEPS = 80
DETECTOR_PEAKS = (0.004, 0.008, 0.015, 0.025, 0.035, 0.05, 0.065, 0.08, 0.1, 0.13, 0.17, 0.22, 0.3, 0.4, 0.55, 0.7)
TONES_AT_REST_DBM = (-35.0, -30.0, -25.0, -20.0)
TONE_RUN = 60e-9
DETECTOR_FIT_FROM = 0.025
DETECTOR_SETTLE = 250e-9
DETECTOR_STEP = 150e-9
DETECTOR_RISE = 0.05
DETECTOR_BASE = 0.015
DETECTOR_RELEASE = 600e-9
DETECTOR_RELEASE_TOP = 0.4
POWERS_DBM = numpy.arange(-60.0, -9.5, 1.0)
STEP_DURATION = 6e-6
PERIOD = 1 / channel.FREQUENCY
SMALL_BELOW_DB = 20.0

corner = channel.corner()
circuits = netlist.channel_circuits(corner.cells, [channel.ROOT / level for level in channel.LEVELS])


# ----------------------------------------------------------------------------
# Devices that the block simulations probe
# ----------------------------------------------------------------------------
def _nfet(device):
    return device.model == "sky130_fd_pr__nfet_01v8"


def _input_device():
    for cell in ("lna_core", "lna_input"):
        found = netlist.find(circuits, cell, lambda device, pins: _nfet(device) and pins[2] == "xdut.src")
        if len(found) == 1:
            return found[0]
    raise netlist.NetlistError("no single nfet_01v8 of the input stage has its source on src")


m1 = _input_device()
m3 = max(netlist.find(circuits, "stage2", lambda device, pins: _nfet(device)), key=netlist.width)
swinging = nonlinear.channel_devices(circuits)
detector_bias = netlist.one(circuits, "detector", lambda device, pins: _nfet(device)
                            and pins[0] == pins[1] == "xdut.ibias_det", "diodes on ibias_det")


hold, hold_replica = bench.filter_inputs(corner.cells)

FIXTURE = step.HOLD + f"""
.param vinject=0 rinject=1e12 vforce=0 rforce=1e12 iforced=0
vinject inject 0 dc {{vinject}} ac 0
rinject inject {hold} {{rinject}}
vforce  force  0 {{vforce}}
rforce  force  {channel.REPLICA} {{rforce}}
iforced vdd xdut.i_adapt dc {{iforced}}
iinject_m1 {m1.pins[0]} {m1.pins[2]} dc 0 ac 0
iinject_m3 {m3.pins[0]} {m3.pins[2]} dc 0 ac 0
.param ishift=0 rstill=1e12
ishift 0 {m3.pins[1]} dc {{ishift}}
rstill vdd xdut.i_adapt2 {{rstill}}
icouple 0 xdut.d1 dc 0 ac 0
""" + nonlinear.injections(swinging)


def differential(session, positive, negative):
    value = session.vector(f"v({positive})")[0]
    return value - (session.vector(f"v({negative})")[0] if negative != "0" else 0)


def feedback(session, source, device):
    """Z from a drain current to the device's own gate-source voltage, at the spacing, carrier and 2f."""
    found = []
    session.command(f"alter {source} acmag=1")
    for frequency in (SPACING, channel.FREQUENCY, 2 * channel.FREQUENCY):
        session.command(f"ac lin 1 {frequency} {frequency}")
        found.append(-differential(session, device.pins[1], device.pins[2]))
    session.command(f"alter {source} acmag=0")
    return found


# ----------------------------------------------------------------------------
# Channel: trim, rest, held control sweep
# ----------------------------------------------------------------------------
# the two-tone bench's ports, whose tone sources stand at zero until its runs
started = clock.process_time()
session = Session(channel.deck(corner, "Tatgain AGC model block simulations",
                               channel.SUPPLIES + twotone.PORTS + FIXTURE), bench.folder())
bench.trimmed(session, corner)
session.command("op")
bench.report("temp_c", session.temperature(), "%.1f")
rest_filter = session.scalar(f"v({channel.FILTER})")
rest_replica = session.scalar(f"v({channel.REPLICA})")
rest_mv = 1e3 * (rest_filter - rest_replica)
detector_current = session.scalar(f"@m.{detector_bias.path}.msky130_fd_pr__nfet_01v8[id]")
m1_drain = session.scalar(f"v({m1.pins[0]}) - v({m1.pins[2]})")
m3_drain = session.scalar(f"v({m3.pins[0]})")
m3_current = session.scalar(f"@m.{m3.path}.msky130_fd_pr__nfet_01v8[id]")
m3_gate = session.scalar(f"v({m3.pins[1]})")
bench.report("rest_control_mv", rest_mv)
bench.report("detector_bias_ua", detector_current * 1e6)

# fine where the driver acts, coarse beyond its saturation, where strong inputs take the filter
controls = numpy.concatenate([
    numpy.arange(min(rest_mv, 0) + CONTROL_SPAN_MV[0], CONTROL_SPAN_MV[1], CONTROL_STEP_MV),
    numpy.arange(CONTROL_SPAN_MV[1], CONTROL_BEYOND_MV + 1e-9, CONTROL_BEYOND_STEP_MV)])
columns = {name: [] for name in ("gain", "nf", "iq", "vg", "gate", "stage2", "z1", "z3", "filter", "shunt", "bias",
                                 "stage2_slope", "stage2_bias", "held_v", "held_db", "stilled", "stage2_chain",
                                 "d1_chain")}
# Each reset reparses the channel, so a setting that only undoes the last one waits
# in 'undo' and goes in with the next settings, before the next analysis.
undo = {}


def settle_params(**values):
    bench.set_params(session, **{**undo, **values})
    undo.clear()


for control in controls:
    settle_params(vreplica=rest_replica, vfilt=rest_replica + control / 1e3, rhold="1m")
    session.command("op")
    columns["iq"].append(-1e3 * session.scalar("i(vsupply_lna)"))
    columns["vg"].append(session.scalar("v(xdut.vg_shunt)"))
    stage2_bias = session.scalar(f"v({m3.pins[1]})")
    columns["stage2_bias"].append(stage2_bias)
    columns["gain"].append(bench.carrier_gain_db(session))
    columns["gate"].append(abs(differential(session, m1.pins[1], m1.pins[2])))
    columns["stage2"].append(abs(differential(session, m3.pins[1], m3.pins[2])))
    session.command(f"noise v(rf_out) vport1 lin 1 {channel.FREQUENCY} {channel.FREQUENCY}")
    columns["nf"].append(float(measure.noise_figure_db(session.noise_spectrum())[0]))
    columns["z1"].append(feedback(session, "iinject_m1", m1))
    columns["z3"].append(feedback(session, "iinject_m3", m3))

    # Stage 2's gain against its gate bias depends on the shunt, which takes its
    # feedback's source impedance away, so it is read at each control.
    settle_params(ishift=f"{STAGE2_SHIFT_UA}u")
    session.command("op")
    shifted_bias = session.scalar(f"v({m3.pins[1]})")
    columns["stage2_slope"].append((bench.carrier_gain_db(session) - columns["gain"][-1])
                                   / (shifted_bias - stage2_bias))
    undo["ishift"] = 0

    # Where the control raises stage 2's current: the gain with M5 to M7 off, and with M3's
    # gate held back towards its rest by a sink through R1 while M4's node and M7 stand where
    # the control sets them, as while R1 and Cc2 hold the gate back after a step
    rise = stage2_bias - m3_gate
    stilled = columns["gain"][-1]
    held_v, held_db = [stage2_bias] * len(STAGE2_HELD), [stilled] * len(STAGE2_HELD)
    if rise >= STAGE2_HELD_FROM_MV / 1e3:
        resistance = (shifted_bias - stage2_bias) / (STAGE2_SHIFT_UA * 1e-6)
        for index, share in enumerate(STAGE2_HELD):
            settle_params(ishift=-(1 - share) * rise / resistance)
            session.command("op")
            held_v[index] = session.scalar(f"v({m3.pins[1]})")
            held_db[index] = bench.carrier_gain_db(session)
        settle_params(ishift=0, rstill="1m")
        session.command("op")
        stilled = bench.carrier_gain_db(session)
        undo["rstill"] = "1e12"
    columns["held_v"].append(held_v)
    columns["held_db"].append(held_db)
    columns["stilled"].append(stilled)

    # loop chains: the hold node driven, vctl free behind its filter, the replica held
    settle_params(rhold="1e12", vinject=rest_replica + control / 1e3, rinject="1m", vforce=rest_replica,
                  rforce="1m")
    session.command("op")
    session.command("alter vinject acmag=1")
    session.command(f"ac {LOOP_SWEEP}")
    session.command("alter vinject acmag=0")
    loop_frequency = session.vector("frequency").real
    columns["filter"].append(session.vector(f"v({channel.FILTER})"))
    columns["shunt"].append(session.vector("v(xdut.vg_shunt)"))
    columns["bias"].append(-session.vector("i(vsupply_lna)"))
    columns["stage2_chain"].append(session.vector(f"v({m3.pins[1]})"))
    columns["d1_chain"].append(session.vector("v(xdut.d1)"))
    undo.update(rinject="1e12", rforce="1e12")

# First-stage current forced at rest, for the bias path's share of the gain. The
# sweep runs one step past the largest current of the control sweep, because the
# model reads the bias path's slope a little beyond each current that it meets.
bias_iq, bias_gain, bias_d1 = [], [], []
settle_params(vreplica=rest_replica, vfilt=rest_filter, rhold="1m")
top_iq = max(columns["iq"])
for forced in FORCED_BIAS_STEP_UA * numpy.arange(FORCED_BIAS_STEPS + 1):
    bench.set_params(session, iforced=f"{forced}u")
    session.command("op")
    bias_iq.append(-1e3 * session.scalar("i(vsupply_lna)"))
    bias_d1.append(session.scalar("v(xdut.d1)"))
    bias_gain.append(bench.carrier_gain_db(session))
    if len(bias_iq) > 1 and bias_iq[-2] >= top_iq:
        break
else:
    raise measure.MeasureError(f"the forced bias reached {bias_iq[-1]:.2f} mA at {forced:g} uA, short of "
                               f"a step past the {top_iq:.2f} mA that the control gives")

# stage 2's input coupling from d1
bench.set_params(session, iforced=0)
session.command("op")
session.command("alter icouple acmag=1")
session.command(f"ac {COUPLING_SWEEP}")
session.command("alter icouple acmag=0")
coupling_frequency = session.vector("frequency").real
coupling = session.vector(f"v({m3.pins[1]})") / session.vector("v(xdut.d1)")

# output limit: tones at rest with the control held
session.command("save v(rf_out)")
tone_peaks = []
for power in TONES_AT_REST_DBM:
    bench.set_params(session, rf_amp=step.source_amplitude(power))
    session.command(f"tran {PERIOD / 40} {TONE_RUN}")
    tone_peaks.append(measure.tone_amplitude(session.vector("time"), session.vector("v(rf_out)"),
                                             channel.FREQUENCY, TONE_RUN - 20e-9, TONE_RUN))
rest_gain = columns["gain"][int(numpy.argmin(numpy.abs(controls - rest_mv)))]
saturation, smoothness = agc.limiter_fit([agc.output_amplitude(power, rest_gain) for power in TONES_AT_REST_DBM],
                                         tone_peaks)
bench.report("output_saturation_v", saturation)
bench.report("output_knee", smoothness)
session.command("delete all")
bench.set_params(session, rf_amp=0)

# ----------------------------------------------------------------------------
# Transistors: the -50 to -20 dBm step on the whole channel
# ----------------------------------------------------------------------------
bench.set_params(session, iforced=0, rhold="1e12", rinject="1e12", rforce="1e12")
# A run that has not settled gives the model's figures but no comparison, so the two
# comparison rows fail as unmeasured.
transistors = step.run(session)
bench.report("transistor_settled", int(transistors.settled), "%d")
if transistors.settled:
    bench.report("transistor_settle_us", transistors.settle_us)
    bench.report("transistor_gain_db", transistors.final_db)
    bench.report("transistor_control_mv", 1e3 * (transistors.settled_filter - transistors.settled_replica))

# ----------------------------------------------------------------------------
# Transistors: two tones in both held states, and the channel linearised there
# ----------------------------------------------------------------------------
# Both states are held where the two-tone bench holds them, so that the model's
# intercept is compared at the same bias as the transistors'. The low state
# needs the settled step, so an unsettled run leaves the intercept unmeasured.
# The comparison is made at the two-tone bench's lower level in each state,
# so the transistors run that level alone here. The twotone benches run both
# levels, print the IM3 slope and read the -20 dBm state at the worse level.
spectrum = nonlinear.Spectrum(twotone.TONES)
rest = (rest_filter, rest_replica)
networks, transistor_iip3 = {}, {}
if transistors.settled:
    tones_started = clock.process_time()
    for state in ("low", "high"):
        twotone.hold_state(session, state, rest, transistors)
        run = twotone.two_tones(session, state, min(twotone.LEVELS_DBM[state]), prefix="transistor_")
        transistor_iip3[state] = run.result.worst[1]
        bench.report(f"transistor_iip3_{state}_dbm", transistor_iip3[state])
    bench.report("transistor_twotone_cpu_s", clock.process_time() - tones_started, "%.1f")
for state in ("high", "low") if transistors.settled else ("high",):
    twotone.hold_state(session, state, rest, transistors)
    networks[state] = nonlinear.measure_network(session, swinging, spectrum)
for state, network in networks.items():
    bench.report(f"{state}_gate_shunt_v", network.bias["xdut.vg_shunt"])

# ----------------------------------------------------------------------------
# Detector alone: settled output and step response against its input peak
# ----------------------------------------------------------------------------
DETECTOR = f"""
.option reltol=1e-4
.param peak=0 rise=0 rise_at=0 held=0 held_replica=0
vsupply vdd 0 {{vdd}}
ibias   vdd ibias_det {detector_current}
vrf     rf_source 0 dc 0 sin(0 {{peak}} {channel.FREQUENCY})
vrise   rf_step rf_source dc 0 sin(0 {{rise}} {channel.FREQUENCY} {{rise_at}})
rsource rf_step rf 25
xdet    rf vctl vref ibias_det vdd 0 detector
vheld   held 0 {{held}}
rheld   held vctl 1m
vheld_replica held_replica 0 {{held_replica}}
rheld_replica held_replica vref 1m
"""
local_hold = "xdet." + hold.rsplit(".", 1)[1]
local_replica = "xdet." + hold_replica.rsplit(".", 1)[1]
session.load("\n".join(["* Tatgain detector alone", corner.header, corner.cells, DETECTOR, ".end"]), "detector")


def detector_run(peak, held, held_replica, rise_at, stop, rise=DETECTOR_RISE):
    bench.set_params(session, peak=peak, rise=rise * peak if rise_at else 0, rise_at=rise_at, held=held,
               held_replica=held_replica)
    session.command(f"save v(rf) v({local_hold}) v({local_replica})")
    # the detector is fitted at the time step of the transistors' step that the model is held to
    step.transient(session, stop)
    time = session.vector("time")
    return time, session.vector("v(rf)"), session.vector(f"v({local_hold})"), session.vector(f"v({local_replica})")


def level_before(time, node, replica):
    """The output (mV) over the last 20 ns before the run's step."""
    before = time <= settle_at
    return 1e3 * measure.time_average(time[before], node[before] - replica[before], settle_at - 20e-9)


def time_constants(time, node, replica, start, stop):
    """Share, fast and slow time constants of the output's move from start after the run's step."""
    centres, means = measure.period_means(time, 1e3 * (node - replica), settle_at, stop, PERIOD)
    return agc.two_time_constants(centres - settle_at, means - start)[1:]


session.command("op")
held, held_replica = session.scalar(f"v({local_hold})"), session.scalar(f"v({local_replica})")
settle_at = round(DETECTOR_SETTLE / PERIOD) * PERIOD
step_at = settle_at + round(DETECTOR_STEP / PERIOD) * PERIOD
peaks, outputs, shares, fasts, slows, releases, attacks = [], [], [], [], [], [], []
base = None
release_at = settle_at + round(DETECTOR_RELEASE / PERIOD) * PERIOD
for peak in DETECTOR_PEAKS:
    # first run: held where the last level settled; second: held where this one does
    time, rf, node, replica = detector_run(peak, held, held_replica, 0, settle_at)
    held = measure.time_average(time, node, settle_at - 20e-9)
    held_replica = measure.time_average(time, replica, settle_at - 20e-9)
    time, rf, node, replica = detector_run(peak, held, held_replica, settle_at, step_at)
    output = level_before(time, node, replica)
    peaks.append(measure.tone_amplitude(time, rf, channel.FREQUENCY, settle_at - 20e-9, settle_at))
    outputs.append(output)
    if peak >= DETECTOR_FIT_FROM:
        share, fast, slow = time_constants(time, node, replica, output, step_at)
        shares.append(share), fasts.append(fast), slows.append(slow)

    if peak == DETECTOR_BASE:
        base = (held, held_replica)
        attack_from = output

    # The diodes let go of a large fall, as after the step's first overload, more slowly
    # than they follow a small step, so a fall to the base level is fitted apart. vctl is
    # held at the base level's, because after the overload it lies below the hold node.
    if DETECTOR_FIT_FROM <= peak <= DETECTOR_RELEASE_TOP:
        time, rf, node, replica = detector_run(peak, *base, settle_at, release_at, DETECTOR_BASE / peak - 1)
        releases.append(time_constants(time, node, replica, level_before(time, node, replica), release_at))

        # The pump recharges from the base level, as at the step from the weak state, more
        # slowly than it follows a small step too, so that rise is fitted apart as well.
        time, rf, node, replica = detector_run(DETECTOR_BASE, *base, settle_at, release_at, peak / DETECTOR_BASE - 1)
        attacks.append(time_constants(time, node, replica, level_before(time, node, replica), release_at))
    bench.report(f"detector_{peak * 1e3:.0f}mv_out_mv", output)

# below the first fitted level the loop has not started, so that level's dynamics stand there
missing = len(peaks) - len(shares)
shares, fasts, slows = ([values[0]] * missing + values for values in (shares, fasts, slows))
releases = numpy.array([releases[0]] * missing + releases)
attacks = numpy.array([attacks[0]] * missing + attacks)
release_peaks = numpy.array(peaks[:len(releases)])
for name, found, column in (("fast_ns", peaks, fasts), ("slow_ns", peaks, slows),
                            ("release_fast_ns", release_peaks, releases[:, 1]),
                            ("release_slow_ns", release_peaks, releases[:, 2]),
                            ("attack_fast_ns", release_peaks, attacks[:, 1]),
                            ("attack_slow_ns", release_peaks, attacks[:, 2])):
    bench.report(f"detector_{name}", 1e9 * float(numpy.interp(0.068, found, column)))
bench.report("detector_fast_share", float(numpy.interp(0.068, peaks, shares)))
bench.report("detector_release_fast_share", float(numpy.interp(0.068, release_peaks, releases[:, 0])))
bench.report("detector_attack_fast_share", float(numpy.interp(0.068, release_peaks, attacks[:, 0])))
bench.report("detector_release_slow_ns_at_top", 1e9 * releases[-1, 2])

# ----------------------------------------------------------------------------
# M1 at three currents and M3 at its own, from DC sweeps
# ----------------------------------------------------------------------------
DEVICES = f"""
vdrain1 drain1 0 {m1_drain}
vgate1  gate1  0 0
{m1.line("xm1", ["drain1", "gate1", "0", "0"])}
vdrain3 drain3 0 {m3_drain}
vgate3  gate3  0 0
{m3.line("xm3", ["drain3", "gate3", "0", "0"])}
"""
session.load("\n".join(["* Tatgain M1 and M3 alone", corner.header, DEVICES, ".end"]), "devices")
session.command("dc vgate1 0.3 1.4 1m")
gate, drain = session.vector("v(gate1)"), -session.vector("i(vdrain1)")
iq = numpy.array(columns["iq"])
m1_currents = numpy.array([iq.min(), 0.5 * (iq.min() + iq.max()), iq.max()])
m1_taylor = numpy.array([agc.taylor(gate, drain, current / 1e3)[1:] for current in m1_currents])
session.command("dc vgate3 0.3 1.4 1m")
m3_taylor = agc.taylor(session.vector("v(gate3)"), -session.vector("i(vdrain3)"), m3_current)[1:]
for index, current in enumerate(m1_currents):
    bench.report(f"m1_gm_ms_at_{index}", 1e3 * m1_taylor[index][0])
    bench.report(f"m1_gm3_ma_per_v3_at_{index}", 1e3 * m1_taylor[index][2])
bench.report("m3_gm_ms", 1e3 * m3_taylor[0])
bench.report("m3_gm3_ma_per_v3", 1e3 * m3_taylor[2])

# ----------------------------------------------------------------------------
# Swinging devices alone, tabulated about each held state
# ----------------------------------------------------------------------------
# Msh's drain sits at 0 V behind Rdc, so its table runs through zero drain-source
# voltage. A device whose source moves gets planes of bulk-source voltage.
session.load(nonlinear.table_deck(swinging, corner.header), "tables")
tables = {}
for state, network in networks.items():
    for name, device, drain, gate, source in swinging:
        bias = nonlinear.device_bias(network, drain, gate, source)
        tables[state, name] = nonlinear.sweep_table(session, name, device, drain, bias, source != "0")
        bench.report(f"{state}_{name}_gds_ms", 1e3 * tables[state, name].gradient(*bias)[1])

# ----------------------------------------------------------------------------
# Intercept: two tones through the tables, at the bench's levels and small
# ----------------------------------------------------------------------------
model_iip3 = {}
model_started = clock.process_time()
for state, network in networks.items():
    devices = [nonlinear.Transistor(name, drain, gate, source, tables[state, name])
               for name, _, drain, gate, source in swinging]
    levels = twotone.LEVELS_DBM[state]
    results = [nonlinear.intermodulation(network, devices, spectrum, power)[0] for power in levels]
    found = twotone.reading(*results)
    small = nonlinear.intermodulation(network, devices, spectrum, min(levels) - SMALL_BELOW_DB)[0]
    model_iip3[state] = found.iip3_dbm
    bench.report(f"model_iip3_{state}_dbm", found.iip3_dbm)
    bench.report(f"model_im3_slope_{state}", found.slope)
    bench.report(f"model_iip3_{state}_level_dbm", found.level_dbm, "%.1f")
    bench.report(f"model_iip3_{state}_small_dbm", small.worst[1])
    bench.report(f"model_iip3_{state}_small_level_dbm", small.input_dbm, "%.1f")
    bench.report(f"model_gain_{state}_db", results[0].fundamental_low_dbm - results[0].input_dbm)
bench.report("model_twotone_cpu_s", clock.process_time() - model_started, "%.1f")

# Both are read at the lower level of each state on the worse side, which is
# no small-signal intercept where IM3 does not rise 3 dB per dB.
if transistor_iip3:
    worst_state, error = nonlinear.worse_error(model_iip3, transistor_iip3)
    print(f"the larger IIP3 error is in {twotone.STATE_NAMES[worst_state]}")
    bench.report("iip3_error_db", error)

# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------
parameters = agc.Parameters(
    control_mv=controls, gain_db=numpy.array(columns["gain"]), nf_db=numpy.array(columns["nf"]),
    iq_ma=iq, vg_shunt=numpy.array(columns["vg"]), gate_gain=numpy.array(columns["gate"]),
    stage2_gain=numpy.array(columns["stage2"]), feedback_m1=numpy.array(columns["z1"]),
    feedback_m3=numpy.array(columns["z3"]), bias_iq_ma=numpy.array(bias_iq), bias_gain_db=numpy.array(bias_gain),
    m1_iq_ma=m1_currents, m1_taylor=m1_taylor, m3_taylor=tuple(m3_taylor), saturation=saturation,
    smoothness=smoothness,
    detector_amplitude=numpy.array(peaks), detector_mv=numpy.array(outputs),
    detector_share=numpy.array(shares), detector_fast_s=numpy.array(fasts), detector_slow_s=numpy.array(slows),
    release_amplitude=release_peaks, release_share=releases[:, 0], release_fast_s=releases[:, 1],
    release_slow_s=releases[:, 2], attack_from_mv=attack_from, attack_amplitude=release_peaks,
    attack_share=attacks[:, 0], attack_fast_s=attacks[:, 1], attack_slow_s=attacks[:, 2],
    loop_frequency=loop_frequency, chain_filter=numpy.array(columns["filter"]),
    chain_shunt=numpy.array(columns["shunt"]), chain_bias=numpy.array(columns["bias"]),
    chain_stage2=numpy.array(columns["stage2_chain"]), chain_d1=numpy.array(columns["d1_chain"]),
    bias_d1_v=numpy.array(bias_d1), coupling_frequency=coupling_frequency, coupling=coupling,
    stage2_db_per_v=numpy.array(columns["stage2_slope"]), stage2_bias_v=numpy.array(columns["stage2_bias"]),
    stage2_held_v=numpy.array(columns["held_v"]), stage2_held_db=numpy.array(columns["held_db"]),
    stage2_stilled_db=numpy.array(columns["stilled"]))
numpy.savez(bench.folder() / "parameters.npz", **dataclasses.asdict(parameters))
lna = agc.Channel(parameters)
bench.report("coupling_corner_khz", lna.coupling_corner / 1e3)
bench.report("coupling_gain", lna.coupling_gain)
bench.report("stage2_db_per_mv_rest", parameters.stage2_db_per_v[0] / 1e3)
bench.report("stage2_db_per_mv_closed", parameters.stage2_db_per_v[-1] / 1e3)

# gain against control over the driver's range, where a rising gain would be positive feedback
slopes = numpy.diff(parameters.gain_db) / numpy.diff(controls)
acting = numpy.abs(parameters.chain_shunt[:, 0]) >= 0.1 * numpy.abs(parameters.chain_shunt[:, 0]).max()
acting = acting[:-1] & acting[1:]
if not acting.any():
    raise measure.MeasureError("the driver never moves the shunt gate over the control sweep")
bench.report("gain_slope_worst_db_per_mv", float(slopes[acting].max()))

strong = lna.settled_mv(step.STRONG_DBM)
bench.report("stage2_share_strong_db",
             lna.small_gain_db(strong) - float(numpy.interp(strong, controls, parameters.stage2_stilled_db)))
bench.report("stage2_held_strong_db", lna.stage2_db(strong, m3_gate) - lna.small_gain_db(strong))
poles = lna.fit_dynamics(strong)
lna.fit_paths()
for name, values in poles.items():
    bench.report(f"{name}_pole_mhz", float(values[0] / 1e6))
    bench.report(f"{name}_fit_error", lna.fit_error[name])

margins, curves = [], []
for power in POWERS_DBM:
    frequency, ratio = lna.return_ratio(power)
    margins.append(agc.loop_margin(frequency, ratio))
    control = lna.settled_mv(power)
    curves.append((power, control, lna.gain_db(power, control), lna.noise_figure_db(control),
                   lna.iip3_dbm(control), lna.iq_ma(control), margins[-1][0]))
margin_strong, peak_strong = agc.loop_margin(*lna.return_ratio(step.STRONG_DBM))
worst = int(numpy.argmin([margin for margin, _ in margins]))
bench.report("pm_strong_deg", margin_strong)
bench.report("loop_gain_strong", peak_strong)
bench.report("pm_worst_dbm", float(POWERS_DBM[worst]), "%.0f")

times, gains = lna.step_response(step.WEAK_DBM, step.STRONG_DBM, STEP_DURATION)
final = float(gains[times >= times[-1] - step.WINDOW].mean())
model_settle = (measure.settle_within(times, gains, final, step.SETTLE_BAND_DB)) * 1e6
gain_strong = lna.gain_db(step.STRONG_DBM, strong)

bench.report("control_strong_mv", strong)
bench.report("agc_start_dbm", lna.agc_start_dbm())
bench.report("model_gain_weak_db", lna.gain_db(step.WEAK_DBM, lna.settled_mv(step.WEAK_DBM)))
bench.report("gain_strong_db", gain_strong)
bench.report("nf_strong_db", lna.noise_figure_db(strong))
bench.report("pm_deg", min(margin for margin, _ in margins))
bench.report("settle_us", model_settle)

# The -50 dBm state stands at rest, below the AGC start. Msh's charge bends at
# zero drain-source voltage, so the high-gain intercept keeps falling with the
# tones and the rise takes both states at the two-tone bench's levels.
bench.report("iip3_weak_dbm", model_iip3["high"])
if "low" in model_iip3:
    bench.report("iip3_strong_dbm", model_iip3["low"])
    bench.report("iip3_rise_db", model_iip3["low"] - model_iip3["high"])
if transistor_iip3:
    bench.report("transistor_iip3_rise_db", transistor_iip3["low"] - transistor_iip3["high"])
if transistors.settled:
    bench.report("settle_disagreement_pct",
                 100 * abs(model_settle - transistors.settle_us) / transistors.settle_us)
    bench.report("gain_error_db", abs(gain_strong - transistors.final_db))

# curves for the datasheet
folder = bench.folder()
numpy.savetxt(folder / "model_curves.csv", numpy.array(curves), delimiter=",", fmt="%.5g",
              header="input_dbm,control_mv,gain_db,nf_db,iip3_dbm,iq_ma,pm_deg", comments="")
numpy.savetxt(folder / "model_step.csv", numpy.column_stack([times * 1e6, gains]), delimiter=",", fmt="%.5g",
              header="time_us,gain_db", comments="")
numpy.savetxt(folder / "transistor_step.csv", numpy.column_stack([transistors.centres * 1e6,
                                                                  transistors.envelope_db]),
              delimiter=",", fmt="%.5g", header="time_us,gain_db", comments="")
bench.report("cpu_s", clock.process_time() - started, "%.1f")
