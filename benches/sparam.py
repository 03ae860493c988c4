# ============================================================================
# sparam.py   Small-signal S, noise and stability in high gain
# ============================================================================

import numpy

from tatgain import bench, channel, measure

CURVE = (2.0e9, 2.9e9)
CURVE_POINTS = 91

corner, session = bench.start("Tatgain high-gain S-parameters and noise")
bench.trimmed(session, corner)

bench.operating_point(session, corner)
bench.report("temp_c", session.temperature(), "%.1f")
bench.report("vdd_v", session.scalar("v(vdd)"))

# band, and the curves' wider sweep, which holds the S21 peak and the S11 minimum
band = bench.two_port(session, f"lin 17 {bench.BAND[0]} {bench.BAND[1]}")
frequency, s = bench.two_port(session, f"lin {CURVE_POINTS} {CURVE[0]} {CURVE[1]}")
bench.band_figures(band, (frequency, s))
bench.report("s22_db", measure.worst(measure.db(band[1][:, 1, 1]), largest=True))
bench.stage_gains(session)

# noise, source at 290 K
session.command(f"noise v(rf_out) vport1 lin 1 {channel.FREQUENCY} {channel.FREQUENCY}")
bench.report("nf_db", float(measure.noise_figure_db(session.noise_spectrum())[0]))

# stability
bench.stability(session)

# curves for the datasheet
session.command(f"noise v(rf_out) vport1 lin {CURVE_POINTS} {CURVE[0]} {CURVE[1]}")
numpy.savetxt(bench.folder() / "sparam_curves.csv",
              numpy.column_stack([frequency / 1e9, measure.db(s[:, 1, 0]), measure.db(s[:, 0, 0]),
                                  measure.db(s[:, 1, 1]), measure.noise_figure_db(session.noise_spectrum())]),
              delimiter=",", fmt="%.5g", header="frequency_ghz,s21_db,s11_db,s22_db,nf_db", comments="")
