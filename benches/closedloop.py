# ============================================================================
# closedloop.py   Gain back-off of the whole channel at -20 dBm
# ============================================================================

import math

from tatgain import bench, channel, measure, step

corner, session = bench.start("Tatgain closed-loop gain back-off", step.HOLD)
bench.trimmed(session, corner)

session.command("op")
bench.report("temp_c", session.temperature(), "%.1f")
bench.report("filter_rest_v", session.scalar(f"v({channel.FILTER})"))

settled = step.run(session)
step.require_settled(settled)
bench.report("settle_us", settled.settle_us)

# the 50 ns window that starts from the settled filter
time, output = settled.time, settled.output
stop = float(time[-1])
strong = step.source_amplitude(step.STRONG_DBM)
gain_strong = measure.greatest_gain_db(time, output, strong, channel.FREQUENCY, stop - step.WINDOW, stop)
last = measure.tone_amplitude(time, output, channel.FREQUENCY, stop - 10e-9, stop)
bench.report("rf_out_strong_dbm", 10 * math.log10(last ** 2 / 2 / 50 / 1e-3))
bench.report("iq_strong_ma", 1e3 * measure.time_average(time, settled.supply_lna, stop - step.WINDOW))
bench.report("vdd_minus_vcas_strong", corner.vdd - bench.node(session, "xdut.xcore.vcas"))
bench.report("vg_shunt_strong", bench.node(session, "xdut.vg_shunt"))
bench.report("vctl_minus_vref_mv_strong", 1e3 * (settled.settled_filter - settled.settled_replica))
bench.report("gain_strong_db", gain_strong)
bench.report("backoff_db", settled.gain_weak_db - gain_strong)

# low state for stability
step.hold(session, settled)
bench.operating_point(session, corner, "_low")
# K and delta of the held state are rows at each corner's nominal reference only,
# so the spread's ends and the mismatch samples, which read the back-off and
# the headroom, leave out the 0.1 to 10 GHz sweep.
if not corner.mismatch and corner.iref_scale == 1.0:
    bench.stability(session, "_low")
