# ============================================================================
# closedloop.py   Gain back-off of the whole channel at -20 dBm
# ============================================================================

import math

from tatgain import bench, channel, measure

WEAK_DBM, STRONG_DBM = -50.0, -20.0
PERIOD = 1 / channel.FREQUENCY
WEAK_RUN = round(150e-9 / PERIOD) * PERIOD
STEP_RUN = 1.2e-6
WINDOW = 50e-9
DRIFT_SPAN = 200e-9
DRIFT_LIMIT = 1e-3
SETTLE_BAND_DB = 1.0
# A tighter reltol keeps the detector's rectified millivolts honest; the
# back-off moved by 0.01 dB from 1e-3 to 1e-4 at tt.
# The low state holds the replica's output as well as the filter, because a
# -20 dBm tone pulls vref down by about 6 mV and the filter alone left the
# shunt gate 0.14 V short of its settled value at tt.
HOLD = f"""
.option reltol=1e-4
.param vfilt=0 vreplica=0 rhold=1e12
vhold     hold     0 {{vfilt}}
rhold     hold     {channel.FILTER} {{rhold}}
vhold_ref hold_ref 0 {{vreplica}}
rhold_ref hold_ref {channel.REPLICA} {{rhold}}
"""
SAVED = ("v(rf_in)", "v(rf_out)", f"v({channel.FILTER})", f"v({channel.REPLICA})", "i(vsupply_lna)",
         "v(xdut.xcore.vcas)", "v(xdut.vg_shunt)")


def source_amplitude(power_dbm):
    """Open-circuit peak voltage of a 50 ohm source of this available power."""
    return math.sqrt(8 * 50 * 10 ** (power_dbm / 10) * 1e-3)


corner, session = bench.start("Tatgain closed-loop gain back-off", HOLD)
bench.trimmed(session, corner)

session.command("op")
bench.report("temp_c", session.temperature(), "%.1f")
bench.report("filter_rest_v", session.scalar(f"v({channel.FILTER})"))

# -50 dBm from the no-signal state, then the step to -20 dBm
weak, strong = source_amplitude(WEAK_DBM), source_amplitude(STRONG_DBM)
session.command(f"alterparam rf_amp={weak}")
session.command(f"alterparam step_amp={strong - weak}")
session.command(f"alterparam step_at={WEAK_RUN}")
session.command("reset")
session.command("save " + " ".join(SAVED))
stop = WEAK_RUN + STEP_RUN
session.command(f"tran {PERIOD / 40} {stop}")
time = session.vector("time")
output = session.vector("v(rf_out)")
filter_volts = session.vector(f"v({channel.FILTER})")
replica_volts = session.vector(f"v({channel.REPLICA})")

# weak signal: the loop at rest
gain_weak = measure.transducer_gain_db(
    measure.tone_amplitude(time, output, channel.FREQUENCY, WEAK_RUN - WINDOW, WEAK_RUN), weak)
bench.report("filter_weak_v", float(filter_volts[time <= WEAK_RUN][-1]))
bench.report("gain_weak_db", gain_weak)

# settled state at -20 dBm: the filter must have stopped moving
after = time >= WEAK_RUN
drift = measure.drift(time[after], filter_volts[after], DRIFT_SPAN, 5e-9)
settled_filter = measure.time_average(time, filter_volts, stop - 10e-9)
settled_replica = measure.time_average(time, replica_volts, stop - 10e-9)
bench.report("filter_settled_strong_v", settled_filter)
bench.report("filter_drift_mv", drift * 1e3, "%.4f")
if abs(drift) > DRIFT_LIMIT:
    raise measure.MeasureError(f"the filter still moves {drift * 1e3:.2f} mV over the last "
                               f"{DRIFT_SPAN * 1e9:.0f} ns, so the run has not settled")

# settling of the gain after the step
centres, envelope = measure.gain_envelope_db(time, output, strong, channel.FREQUENCY, WEAK_RUN, stop)
final = float(envelope[centres >= stop - WINDOW].mean())
bench.report("settle_us", (measure.settle_within(centres, envelope, final, SETTLE_BAND_DB) - WEAK_RUN) * 1e6)

# the 50 ns window that starts from the settled filter
gain_strong = measure.greatest_gain_db(time, output, strong, channel.FREQUENCY, stop - WINDOW, stop)
last = measure.tone_amplitude(time, output, channel.FREQUENCY, stop - 10e-9, stop)
bench.report("rf_out_strong_dbm", 10 * math.log10(last ** 2 / 2 / 50 / 1e-3))
bench.report("iq_strong_ma", 1e3 * measure.time_average(time, -session.vector("i(vsupply_lna)"), stop - WINDOW))
bench.report("vdd_minus_vcas_strong", corner.vdd - bench.node(session, "xdut.xcore.vcas"))
bench.report("vg_shunt_strong", bench.node(session, "xdut.vg_shunt"))
bench.report("vctl_minus_vref_mv_strong", 1e3 * (settled_filter - settled_replica))
bench.report("gain_strong_db", gain_strong)
bench.report("backoff_db", gain_weak - gain_strong)

# low state for stability: filter and replica held where -20 dBm settles them,
# with every node saved again
session.command("delete all")
for name, value in (("rf_amp", 0), ("step_amp", 0), ("vfilt", settled_filter), ("vreplica", settled_replica),
                    ("rhold", "1m")):
    session.command(f"alterparam {name}={value}")
session.command("reset")
bench.operating_point(session, corner, "_low")
bench.stability(session, "_low")
