# ============================================================================
# step.py   The -50 to -20 dBm step on the whole channel
# ============================================================================

import math
from dataclasses import dataclass

import numpy

from tatgain import bench, channel, measure

WEAK_DBM, STRONG_DBM = -50.0, -20.0
PERIOD = 1 / channel.FREQUENCY
WEAK_RUN = round(800e-9 / PERIOD) * PERIOD
STEP_RUN = 1.6e-6
WINDOW = 50e-9
DRIFT_SPAN = 200e-9
DRIFT_LIMIT = 1e-3
SETTLE_BAND_DB = 1.0
# The step's longest time step, a 25th of the carrier's period. Against a 40th at
# tt, back-off moved by 0.004 dB, both held gains by 0.03 dB, the settled filter
# by 0.07 mV and the settling time not at all, for 27% less CPU in every step
# run (tools/step_resolution.py at 40 and 25 at tt, 2026-12-25).
STEPS_PER_PERIOD = 25

# A tighter reltol keeps the detector's rectified millivolts honest; the
# back-off moved by 0.01 dB from 1e-3 to 1e-4 at tt.
# The held state holds the replica's output as well as the filter. A -20 dBm
# tone now moves vref by only about 0.3 mV, but a replica left free drifts
# with the supply coupling of each state and moves the shunt gate with it.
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


@dataclass
class Step:
    time: numpy.ndarray
    output: numpy.ndarray
    filter_volts: numpy.ndarray
    replica_volts: numpy.ndarray
    supply_lna: numpy.ndarray
    gain_weak_db: float
    settled_filter: float
    settled_replica: float
    drift: float
    weak_drift: float
    settled: bool
    centres: numpy.ndarray
    envelope_db: numpy.ndarray
    final_db: float
    settle_us: float


def transient(session, stop):
    """A transient from zero to stop at the step's longest time step."""
    session.command(f"tran {PERIOD / 40} {stop} 0 {PERIOD / STEPS_PER_PERIOD}")


def run(session):
    """-50 dBm from the no-signal state until the filter settles, then the step to -20 dBm.

    The filter's time constant is about 250 ns, so the weak state runs for 800 ns and its
    gain is read over the last 50 ns, with the filter's drift over its last 200 ns bounded
    as after the step.
    """
    weak, strong = source_amplitude(WEAK_DBM), source_amplitude(STRONG_DBM)
    session.command(f"alterparam rf_amp={weak}")
    session.command(f"alterparam step_amp={strong - weak}")
    session.command(f"alterparam step_at={WEAK_RUN}")
    session.command("reset")
    session.command("save " + " ".join(SAVED))
    stop = WEAK_RUN + STEP_RUN
    transient(session, stop)
    time = session.vector("time")
    output = session.vector("v(rf_out)")
    filter_volts = session.vector(f"v({channel.FILTER})")
    replica_volts = session.vector(f"v({channel.REPLICA})")
    supply_lna = -session.vector("i(vsupply_lna)")

    # weak signal, settled
    gain_weak = measure.transducer_gain_db(
        measure.tone_amplitude(time, output, channel.FREQUENCY, WEAK_RUN - WINDOW, WEAK_RUN), weak)
    before = time <= WEAK_RUN
    weak_drift = measure.drift(time[before], filter_volts[before], DRIFT_SPAN, 5e-9)
    bench.report("filter_weak_v", float(filter_volts[before][-1]))
    bench.report("filter_drift_weak_mv", weak_drift * 1e3, "%.4f")
    bench.report("gain_weak_db", gain_weak)

    # settled state at -20 dBm: the filter must have stopped moving
    after = time >= WEAK_RUN
    drift = measure.drift(time[after], filter_volts[after], DRIFT_SPAN, 5e-9)
    settled_filter = measure.time_average(time, filter_volts, stop - 10e-9)
    settled_replica = measure.time_average(time, replica_volts, stop - 10e-9)
    bench.report("filter_settled_strong_v", settled_filter)
    bench.report("filter_drift_mv", drift * 1e3, "%.4f")
    settled = abs(drift) <= DRIFT_LIMIT and abs(weak_drift) <= DRIFT_LIMIT

    # settling of the gain after the step
    centres, envelope = measure.gain_envelope_db(time, output, strong, channel.FREQUENCY, WEAK_RUN, stop)
    final = float(envelope[centres >= stop - WINDOW].mean())
    settle = math.nan
    if settled:
        settle = (measure.settle_within(centres, envelope, final, SETTLE_BAND_DB) - WEAK_RUN) * 1e6
    return Step(time, output, filter_volts, replica_volts, supply_lna, gain_weak, settled_filter,
                settled_replica, drift, weak_drift, settled, centres - WEAK_RUN, envelope, final, settle)


def require_settled(settled):
    for state, drift in (("-50 dBm", settled.weak_drift), ("-20 dBm", settled.drift)):
        if abs(drift) > DRIFT_LIMIT:
            raise measure.MeasureError(f"the filter still moves {drift * 1e3:.2f} mV over the last "
                                       f"{DRIFT_SPAN * 1e9:.0f} ns at {state}, so the run has not settled")


def hold(session, settled):
    """Filter and replica held where -20 dBm settles them, no RF, every node saved again."""
    hold_at(session, settled.settled_filter, settled.settled_replica)


def hold_at(session, filter_volts, replica_volts):
    """Filter and replica held at the given voltages, no RF, every node saved again."""
    session.command("delete all")
    bench.set_params(session, rf_amp=0, step_amp=0, vfilt=filter_volts, vreplica=replica_volts, rhold="1m")
