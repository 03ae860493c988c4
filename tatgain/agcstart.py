# ============================================================================
# agcstart.py   AGC start from held-control runs of the channel
# ============================================================================

import math
from dataclasses import dataclass

import numpy
from scipy import optimize

from tatgain import bench, channel, measure, step
from tatgain.measure import MeasureError
from tatgain.model import output_amplitude

LOW_DBM       = -60.0
REDUCTION_DB  = 1.0
THRESHOLD_DB  = 0.1
Z0            = 50.0
PERIOD        = 1 / channel.FREQUENCY

# Halving the control step moved the start by under 0.001 dB at tt.
CONTROL_BELOW_MV = 1.0
CONTROL_STEP_MV  = 0.25
CONTROL_LIMIT_MV = 100.0
SWEEP_DROP_DB    = 2.0

# Near the start at tt the detector gives about 7 mV over its rest for 30 mV
# peak at rf_out. That only picks the first tone.
GUESS_PEAK        = 0.030
GUESS_RISE_MV     = 7.0
AIM_BEYOND        = 0.04
MAX_RUNS          = 5
HELD_TOLERANCE_MV = 0.05

# The tone's peak at rf_out grows as the time step shrinks. That moved the
# start at tt by 0.12 dB from a period/40 step to period/80, and by 0.04 dB
# more to period/160. A 200 ns run in place of 140 ns moved it by 0.01 dB at
# tt. Since the gain plan put the start at a higher control, a 140 ns run at
# ss_hot still moved 0.073 mV over its last 15 ns, so a run that has not
# settled is made again at 200 ns, and fails if it still moves.
TONE_RUN       = round(140e-9 / PERIOD) * PERIOD
LONG_TONE_RUN  = round(200e-9 / PERIOD) * PERIOD
TONE_WINDOW    = round(15e-9 / PERIOD) * PERIOD
TIME_DIVISION  = 80
DRIFT_LIMIT_MV = 0.05

# A current into rf_out adds the tone without a second source resistance, so
# the port and the output stage load it as they load the channel's own output.
FIXTURE = step.HOLD + f"""
.param tone=0
itone 0 rf_out dc 0 ac 0 sin(0 {{tone}} {channel.FREQUENCY})
"""


# ----------------------------------------------------------------------------
# Static loop
# ----------------------------------------------------------------------------
def output_dbm(peak):
    """Power into Z0 of a tone of this peak voltage."""
    if not peak > 0:
        raise MeasureError("the output peak must be positive")
    return 10 * math.log10(peak ** 2 / (2 * Z0) / 1e-3)


def _curve(controls, gains):
    controls = numpy.asarray(controls, dtype=float)
    gains = numpy.asarray(gains, dtype=float)
    if controls.shape != gains.shape or controls.size < 2:
        raise MeasureError("the gain sweep needs two or more controls, each with its gain")
    if not (numpy.all(numpy.isfinite(controls)) and numpy.all(numpy.isfinite(gains))):
        raise MeasureError("the gain sweep holds a value that is not finite")
    if numpy.any(numpy.diff(controls) <= 0):
        raise MeasureError("the controls of the gain sweep must rise")
    return controls, gains


def gain_at(controls, gains, control_mv):
    controls, gains = _curve(controls, gains)
    if not controls[0] <= control_mv <= controls[-1]:
        raise MeasureError(f"the gain sweep does not reach {control_mv:.2f} mV")
    return float(numpy.interp(control_mv, controls, gains))


def falling_control(controls, gains, target_db, from_mv):
    """The first control from from_mv upward at which the gain falls to target_db."""
    controls, gains = _curve(controls, gains)
    if gain_at(controls, gains, from_mv) <= target_db:
        raise MeasureError(f"the gain at {from_mv:.2f} mV already lies at or under {target_db:.2f} dB")
    above = controls > from_mv
    edges = numpy.concatenate([[from_mv], controls[above]])
    values = numpy.concatenate([[gain_at(controls, gains, from_mv)], gains[above]])
    for index in range(edges.size - 1):
        if values[index + 1] <= target_db:
            share = (values[index] - target_db) / (values[index] - values[index + 1])
            return float(edges[index] + share * (edges[index + 1] - edges[index]))
    raise MeasureError(f"the gain never falls to {target_db:.2f} dB over the held sweep, which ends at "
                       f"{controls[-1]:.2f} mV")


class Detector:
    """Settled vctl - vref against the peak at rf_out.

    Between runs the rise over the rest output follows a power law, and under the
    smallest run the square law of a rectifier at small signal.
    """

    def __init__(self, rest_mv, peaks, outputs_mv):
        peaks = numpy.asarray(peaks, dtype=float)
        outputs = numpy.asarray(outputs_mv, dtype=float)
        if peaks.shape != outputs.shape or peaks.size < 1:
            raise MeasureError("the detector needs one or more runs, each with its peak and output")
        if not (math.isfinite(rest_mv) and numpy.all(numpy.isfinite(peaks)) and numpy.all(numpy.isfinite(outputs))):
            raise MeasureError("the detector runs hold a value that is not finite")
        if numpy.any(peaks <= 0):
            raise MeasureError("every detector run needs a positive peak")
        order = numpy.argsort(peaks)
        self.rest = float(rest_mv)
        self.peaks = peaks[order]
        self.rises = outputs[order] - self.rest
        if numpy.any(self.rises <= 0):
            raise MeasureError("a detector run lies at or under the rest output")
        if numpy.any(numpy.diff(self.peaks) <= 0) or numpy.any(numpy.diff(self.rises) <= 0):
            raise MeasureError("the detector output must rise with its peak")

    def output_mv(self, peak):
        if not peak >= 0:
            raise MeasureError("the detector peak must not be negative")
        if peak <= self.peaks[0]:
            return self.rest + self.rises[0] * (peak / self.peaks[0]) ** 2
        if peak > self.peaks[-1] * (1 + 1e-9):
            raise MeasureError(f"the detector was run up to {self.peaks[-1] * 1e3:.2f} mV only, "
                               f"not {peak * 1e3:.2f} mV")
        rise = numpy.interp(math.log(peak), numpy.log(self.peaks), numpy.log(self.rises))
        return self.rest + math.exp(rise)

    def peak_for(self, output_mv):
        """The peak at which the detector reaches an output."""
        rise = output_mv - self.rest
        if not rise > 0:
            raise MeasureError(f"{output_mv:.2f} mV lies at or under the detector's rest output")
        if rise > self.rises[-1]:
            raise MeasureError(f"the detector never reaches {output_mv:.2f} mV in its runs, which end at "
                               f"{self.rest + self.rises[-1]:.2f} mV")
        if rise <= self.rises[0]:
            return float(self.peaks[0] * math.sqrt(rise / self.rises[0]))
        return float(math.exp(numpy.interp(math.log(rise), numpy.log(self.rises), numpy.log(self.peaks))))

    def aim(self, output_mv):
        """The peak for an output, extrapolated from the two nearest runs, or from one by the square law."""
        rise = output_mv - self.rest
        if not rise > 0:
            raise MeasureError(f"{output_mv:.2f} mV lies at or under the detector's rest output")
        nearest = numpy.argsort(numpy.abs(numpy.log(self.rises / rise)))[:2]
        if nearest.size == 1:
            return float(self.peaks[0] * math.sqrt(rise / self.rises[0]))
        low, high = sorted(nearest)
        power = math.log(self.rises[high] / self.rises[low]) / math.log(self.peaks[high] / self.peaks[low])
        return float(self.peaks[low] * (rise / self.rises[low]) ** (1 / power))

    def brackets(self, output_mv):
        rise = output_mv - self.rest
        return bool(numpy.any(self.rises <= rise) and numpy.any(self.rises >= rise))


def settled_control(controls, gains, detector, power_dbm):
    """The held control at which the detector gives back what the output gives it."""
    controls, gains = _curve(controls, gains)
    low = max(detector.rest, controls[0])

    def excess(control):
        return detector.output_mv(output_amplitude(power_dbm, gain_at(controls, gains, control))) - control

    if excess(low) <= 0:
        return low
    if excess(controls[-1]) > 0:
        raise MeasureError(f"the loop does not settle at {power_dbm:g} dBm within the held sweep")
    return float(optimize.brentq(excess, low, controls[-1], xtol=1e-5))


@dataclass
class Start:
    power_dbm: float
    low_control_mv: float
    low_gain_db: float
    control_mv: float
    peak: float


def start(controls, gains, detector, low_dbm=LOW_DBM, reduction_db=REDUCTION_DB):
    """Input power at which the settled loop has taken reduction_db off the gain at low_dbm.

    With the gain falling and the detector rising, the settled control rises with
    the input, so the start is found backwards: the control that gives the reduced
    gain, the peak at which the detector holds that control, and the input that
    gives that peak at that gain.
    """
    low_control = settled_control(controls, gains, detector, low_dbm)
    low_gain = gain_at(controls, gains, low_control)
    control = falling_control(controls, gains, low_gain - reduction_db, low_control)
    peak = detector.peak_for(control)
    return Start(output_dbm(peak) - (low_gain - reduction_db), low_control, low_gain, control, peak)


# ----------------------------------------------------------------------------
# Channel runs
# ----------------------------------------------------------------------------
def hold(session, filter_volts, replica_volts, tone=0.0):
    bench.set_params(session, vfilt=filter_volts, vreplica=replica_volts, rhold="1m", tone=tone)


def gain_sweep(session, replica_volts, rest_mv, step_mv=CONTROL_STEP_MV):
    """Small-signal gain against the held control, from under the rest until it has fallen well past the start."""
    controls, gains = [], []
    while True:
        control = rest_mv - CONTROL_BELOW_MV + len(controls) * step_mv
        if control > rest_mv + CONTROL_LIMIT_MV:
            raise MeasureError(f"the gain never falls {SWEEP_DROP_DB:g} dB up to {CONTROL_LIMIT_MV:g} mV "
                               f"over the rest control")
        hold(session, replica_volts + control / 1e3, replica_volts)
        controls.append(control)
        session.command("op")
        gains.append(bench.carrier_gain_db(session))
        if gains[-1] <= max(gains) - SWEEP_DROP_DB:
            return numpy.array(controls), numpy.array(gains)


def window_mean(time, signal, start, stop, samples=64):
    """Mean over whole carrier periods from start to stop."""
    return float(measure.period_means(time, signal, start, stop, PERIOD, samples)[1].mean())


@dataclass
class Run:
    tone: float
    peak: float
    output_mv: float
    replica_volts: float
    drift_mv: float


def tone_run(session, nodes, filter_volts, replica_volts, tone, length=TONE_RUN, division=TIME_DIVISION):
    """Detector outputs before their filters, with vctl and vref held and a tone into rf_out.

    Both filters are held, so only the rectifiers settle, and the driver and the
    gain stay where the held control puts them.
    """
    node, replica = nodes
    hold(session, filter_volts, replica_volts, tone)
    session.command(f"save v(rf_out) v({node}) v({replica})")
    session.command(f"tran {PERIOD / division} {length}")
    time = session.vector("time")
    output = 1e3 * (session.vector(f"v({node})") - session.vector(f"v({replica})"))
    peak = measure.tone_amplitude(time, session.vector("v(rf_out)"), channel.FREQUENCY, length - TONE_WINDOW, length)
    late = window_mean(time, output, length - TONE_WINDOW, length)
    early = window_mean(time, output, length - 2 * TONE_WINDOW, length - TONE_WINDOW)
    replica_volts = window_mean(time, session.vector(f"v({replica})"), length - TONE_WINDOW, length)
    session.command("delete all")
    return Run(tone, peak, late, replica_volts, late - early)
