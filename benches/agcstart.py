# ============================================================================
# agcstart.py   AGC start of one channel, mismatch kept
# ============================================================================

import json

from tatgain import agcstart, bench, channel
from tatgain.measure import MeasureError

# The detector is run inside the channel, never as a circuit of its own. A
# second circuit loaded into the session draws its own mismatch, so a detector
# alone would carry another sample's offset than the channel that it stands for.
corner, session = bench.start("Tatgain AGC start", agcstart.FIXTURE)
bench.trimmed(session, corner)
nodes = bench.filter_inputs(corner.cells)

# ----------------------------------------------------------------------------
# No signal
# ----------------------------------------------------------------------------
session.command("op")
bench.report("temp_c", session.temperature(), "%.1f")
rest_replica = session.scalar(f"v({channel.REPLICA})")
rest_mv = 1e3 * (session.scalar(f"v({channel.FILTER})") - rest_replica)
bench.report("rest_control_mv", rest_mv)

# ----------------------------------------------------------------------------
# Gain against the held control
# ----------------------------------------------------------------------------
controls, gains = agcstart.gain_sweep(session, rest_replica, rest_mv)
gain_rest = agcstart.gain_at(controls, gains, rest_mv)
bench.report("gain_rest_db", gain_rest)
# the driver's threshold: the control at which the gain has fallen by a tenth of a dB
bench.report("control_threshold_mv", agcstart.falling_control(controls, gains, gain_rest - agcstart.THRESHOLD_DB,
                                                              rest_mv))

# ----------------------------------------------------------------------------
# Detector with the control held where the gain is 1 dB down
# ----------------------------------------------------------------------------
# The filter resistor loads the rectifier wherever its output differs from
# the held vctl, so the tones bracket the held control, where no current
# flows and the output is the settled loop's.
# vref stays held at its rest. The start's tone pulls it 0.45 mV down at tt,
# and holding it there moved the start by about 0.01 dB.
held = agcstart.falling_control(controls, gains, agcstart.gain_at(controls, gains, rest_mv)
                                - agcstart.REDUCTION_DB, rest_mv)
agcstart.hold(session, rest_replica + held / 1e3, rest_replica)
session.command("op")
ohms = abs(bench.carrier_ac(session, "itone", "rf_out"))
count, long_runs, previous = 0, 0, None
for _ in range(2):
    runs, detector = [], None
    while detector is None or not detector.brackets(held):
        if len(runs) == agcstart.MAX_RUNS:
            raise MeasureError(f"{agcstart.MAX_RUNS} tones did not bracket the detector output of {held:.2f} mV")
        rise = held - rest_mv
        if detector is not None:
            side = 1 if detector.rises[-1] < rise else -1
            peak = detector.aim(rest_mv + rise * (1 + side * agcstart.AIM_BEYOND))
        elif previous is not None:
            peak = previous.aim(held)
        else:
            peak = agcstart.GUESS_PEAK * (rise / agcstart.GUESS_RISE_MV) ** 0.5
        run = agcstart.tone_run(session, nodes, rest_replica + held / 1e3, rest_replica, peak / ohms)
        if abs(run.drift_mv) > agcstart.DRIFT_LIMIT_MV:
            run = agcstart.tone_run(session, nodes, rest_replica + held / 1e3, rest_replica, peak / ohms,
                                    length=agcstart.LONG_TONE_RUN)
            long_runs += 1
        if abs(run.drift_mv) > agcstart.DRIFT_LIMIT_MV:
            raise MeasureError(f"the detector output still moved {run.drift_mv:.3f} mV over the last "
                               f"{agcstart.TONE_WINDOW * 1e9:.0f} ns of its run")
        runs.append(run)
        ohms = run.peak / run.tone
        count += 1
        detector = agcstart.Detector(rest_mv, [run.peak for run in runs], [run.output_mv for run in runs])
    found = agcstart.start(controls, gains, detector)
    if abs(found.control_mv - held) <= agcstart.HELD_TOLERANCE_MV:
        break
    held, previous = found.control_mv, detector
else:
    raise MeasureError(f"the start control moved to {found.control_mv:.2f} mV after the detector runs at "
                       f"{held:.2f} mV were repeated there")

# ----------------------------------------------------------------------------
# Start
# ----------------------------------------------------------------------------
nearest = min(runs, key=lambda run: abs(run.output_mv - found.control_mv))
bench.report("detector_runs", count, "%d")
bench.report("detector_long_runs", long_runs, "%d")
bench.report("replica_pull_mv", 1e3 * (nearest.replica_volts - rest_replica))
bench.report("gain_low_db", found.low_gain_db)
bench.report("control_low_mv", found.low_control_mv)
bench.report("control_start_mv", found.control_mv)
bench.report("peak_start_mv", 1e3 * found.peak)
bench.report("rf_out_start_dbm", agcstart.output_dbm(found.peak))
bench.report("start_dbm", found.power_dbm)

record = {"rest_mv": rest_mv, "controls_mv": controls.tolist(), "gains_db": gains.tolist(),
          "held_mv": held, "peaks_v": detector.peaks.tolist(), "outputs_mv": (detector.rises + rest_mv).tolist(),
          "start_dbm": found.power_dbm}
(bench.folder() / "agcstart.json").write_text(json.dumps(record, indent=1) + "\n")
