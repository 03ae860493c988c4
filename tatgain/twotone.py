# ============================================================================
# twotone.py   Two-tone runs and IIP3 of the channel
# ============================================================================

import math
from dataclasses import dataclass

import numpy
from scipy.interpolate import CubicSpline

from tatgain import bench, channel, measure, step
from tatgain.measure import MeasureError

LOAD_OHMS        = 50.0
GRID_TOLERANCE   = 1e-6
LEAST_POINTS     = 20
RESAMPLED_POINTS = 64
IM3_SLOPE        = 3.0
SLOPE_TOLERANCE  = 0.3


@dataclass(frozen=True)
class Tones:
    """Two equal tones whose spacing divides both, so that every product lies on its grid."""
    low: float
    high: float

    def __post_init__(self):
        if not 0 < self.low < self.high:
            raise MeasureError("the tones must be positive, the low one first")
        on_grid(self.low, self.base)
        if not self.im3_low > 0:
            raise MeasureError("the spacing is wider than the low tone")

    @property
    def base(self):
        return self.high - self.low

    @property
    def im3_low(self):
        return 2 * self.low - self.high

    @property
    def im3_high(self):
        return 2 * self.high - self.low


def on_grid(frequency, base):
    """The harmonic number of frequency on the grid of base, which it must lie on."""
    if not base > 0 or not math.isfinite(frequency):
        raise MeasureError("the base frequency must be positive")
    harmonic = frequency / base
    if harmonic < 1 - GRID_TOLERANCE or abs(harmonic - round(harmonic)) > GRID_TOLERANCE * harmonic:
        raise MeasureError(f"{frequency:g} Hz is not a whole multiple of {base:g} Hz")
    return round(harmonic)


# ----------------------------------------------------------------------------
# Lines of a window
# ----------------------------------------------------------------------------

def line_amplitudes(time, signal, frequencies, base, start, stop):
    """Peak amplitude of each line, from a DFT over whole periods of base.

    The run's own points are unevenly spaced, so the window is resampled evenly on a
    cubic spline first. Every line on the grid then falls in its own bin.
    """
    time, signal = numpy.asarray(time, dtype=float), numpy.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1 or time.size < 4:
        raise MeasureError("time and signal must be one run of equal length")
    if not numpy.all(numpy.isfinite(time)) or not numpy.all(numpy.isfinite(signal)):
        raise MeasureError("the run holds a value that is not finite")
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("time must rise")
    for frequency in frequencies:
        on_grid(frequency, base)
    periods = (stop - start) * base
    if periods < 1 - GRID_TOLERANCE:
        raise MeasureError("the window holds no whole period of the base")
    if abs(periods - round(periods)) > GRID_TOLERANCE * periods:
        raise MeasureError(f"the window holds {periods:.4f} periods of the base, not a whole number")
    span = stop - start
    if start < time[0] - 1e-9 * span or stop > time[-1] + 1e-9 * span:
        raise MeasureError("the window runs past the ends of the run")

    # the run's own points must resolve the highest line
    highest = max(frequencies)
    inside = numpy.nonzero((time >= start) & (time <= stop))[0]
    if inside.size < 2:
        raise MeasureError("the window holds fewer than two points of the run")
    first, last = max(inside[0] - 3, 0), min(inside[-1] + 4, time.size)
    if numpy.diff(time[first:last]).max() > 1 / (LEAST_POINTS * highest):
        raise MeasureError(f"the run has fewer than {LEAST_POINTS} points a period of {highest:g} Hz")

    periods = round(periods)
    per_period = math.ceil(RESAMPLED_POINTS * highest / base)
    count = periods * per_period
    grid = start + numpy.arange(count) * (span / count)
    sampled = CubicSpline(time[first:last], signal[first:last])(grid)
    amplitudes = [2 * abs(numpy.dot(sampled, numpy.exp(-2j * math.pi * frequency * (grid - start)))) / count
                  for frequency in frequencies]
    return numpy.array(amplitudes)


def power_dbm(amplitude, ohms=LOAD_OHMS):
    """Power of a peak amplitude across ohms."""
    if not amplitude > 0 or not ohms > 0:
        raise MeasureError("the amplitude is zero, so its power has no value in dBm")
    return 10 * math.log10(amplitude ** 2 / (2 * ohms) / 1e-3)


# ----------------------------------------------------------------------------
# Intercepts
# ----------------------------------------------------------------------------

def iip3_dbm(input_dbm, fundamental_dbm, im3_dbm):
    """Input intercept of one IM3 side, per tone, from one input power."""
    return input_dbm + (fundamental_dbm - im3_dbm) / 2


@dataclass(frozen=True)
class Intermodulation:
    input_dbm: float
    fundamental_low_dbm: float
    fundamental_high_dbm: float
    im3_low_dbm: float
    im3_high_dbm: float

    def __post_init__(self):
        measure.require_finite(self, "power in dBm")

    @property
    def iip3_low_dbm(self):
        return iip3_dbm(self.input_dbm, self.fundamental_low_dbm, self.im3_low_dbm)

    @property
    def iip3_high_dbm(self):
        return iip3_dbm(self.input_dbm, self.fundamental_high_dbm, self.im3_high_dbm)

    @property
    def worst(self):
        """The side with the lower intercept ("low" or "high") and its IIP3."""
        if self.iip3_high_dbm < self.iip3_low_dbm:
            return "high", self.iip3_high_dbm
        return "low", self.iip3_low_dbm


def intermodulation(time, output, tones, input_dbm, start, stop, ohms=LOAD_OHMS):
    """Output fundamentals and IM3 of both sides, each against the tone beside it."""
    if not math.isfinite(input_dbm):
        raise MeasureError("the input power is not finite")
    amplitudes = line_amplitudes(time, output, (tones.low, tones.high, tones.im3_low, tones.im3_high),
                                 tones.base, start, stop)
    return Intermodulation(input_dbm, *(power_dbm(amplitude, ohms) for amplitude in amplitudes))


def slope(input_a, output_a, input_b, output_b):
    """Rise of an output power in dB per dB of input between two runs."""
    values = (input_a, output_a, input_b, output_b)
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("a power is not finite")
    if abs(input_b - input_a) < 0.1:
        raise MeasureError("the two input powers must differ by at least 0.1 dB")
    return (output_b - output_a) / (input_b - input_a)


def compression_db(first, second):
    """Fall of the gain on the low tone from the lower input power to the higher."""
    if first.input_dbm > second.input_dbm:
        first, second = second, first
    return (first.fundamental_low_dbm - first.input_dbm) - (second.fundamental_low_dbm - second.input_dbm)


# ----------------------------------------------------------------------------
# Reading of one gain state
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Reading:
    """IIP3 of one state from two tone levels, on the worse side of the level that it is read at."""
    iip3_dbm: float
    side: str
    level_dbm: float
    slope_low: float
    slope_high: float

    @property
    def slope(self):
        """The side's slope that lies farther from 3."""
        if abs(self.slope_high - IM3_SLOPE) > abs(self.slope_low - IM3_SLOPE):
            return self.slope_high
        return self.slope_low

    @property
    def slope_missed(self):
        return abs(self.slope - IM3_SLOPE) > SLOPE_TOLERANCE


def reading(first, second, worse_level=False):
    """The reading of two Intermodulation results of one state, in either order.

    It is read at the lower level, or with worse_level at the level whose intercept is lower
    (the lower level on a tie).
    """
    if first.input_dbm > second.input_dbm:
        first, second = second, first
    slopes = [slope(first.input_dbm, getattr(first, f"im3_{side}_dbm"),
                    second.input_dbm, getattr(second, f"im3_{side}_dbm")) for side in ("low", "high")]
    level = second if worse_level and second.worst[1] < first.worst[1] else first
    side, value = level.worst
    return Reading(value, side, level.input_dbm, *slopes)


# ----------------------------------------------------------------------------
# Runs on the channel
# ----------------------------------------------------------------------------

# Two tones 5 MHz apart beside the carrier, so that IM3 falls at 2.430 and
# 2.445 GHz. The run settles over four time constants of M1's gate bias
# (about 45 ns) and is read over one whole period of the spacing.
# The step limit of 80 points a period lies below what the truncation-error
# control asks for at reltol 1e-4, so that nearly every step sits at the
# limit. Steps that the control shortens follow the 5 MHz envelope and put
# their error on the IM3 lines. At 40 points a period the high-gain IM3 at
# -57 dBm read 6 dB high, and at -45 dBm it moved 0.9 dB from reltol 1e-4 to
# 1e-5. At 80 points the same change moved IM3 at the bench's powers at tt by
# 0.23 dB at most.
# The -20 dBm state is read at the worse of its two levels, because IM3 that
# cancels at one power gives no intercept there.
TONES       = Tones(2.435e9, 2.44e9)
LEVELS_DBM  = {"high": (-45.0, -39.0), "low": (-32.0, -26.0)}
WORSE_LEVEL = {"high": False, "low": True}
SETTLE      = 200e-9
STOP        = SETTLE + 1 / TONES.base
TIME_STEP   = 1 / (80 * TONES.high)
SHORT_STEP  = 0.99 * TIME_STEP
SAVED       = ("v(rf_out)", "i(vsupply_lna)", "v(xdut.vg_shunt)")
STATE_NAMES = {"high": "high gain, loop at rest", "low": "low gain, loop held at its -20 dBm state"}

# The tones are two more sources in series with port 1's, ahead of its 50 ohm.
# vport1 and vstep stay as in every other bench, so that step.run drives them.
PORTS = f"""
vport1     port1a 0      dc 0 ac 0 sin(0 {{rf_amp}} {channel.FREQUENCY})
vstep      port1b port1a dc 0 sin(0 {{step_amp}} {channel.FREQUENCY} {{step_at}})
vtone_low  port1c port1b dc 0 sin(0 {{tone_amp}} {TONES.low})
vtone_high port1  port1c dc 0 sin(0 {{tone_amp}} {TONES.high})
rport1     port1  rf_in  50 noisy=0
vport2     port2  0      dc 0 ac 0
rport2     port2  rf_out 50 noisy=0
.param tone_amp=0
"""


@dataclass
class Run:
    state: str
    result: Intermodulation
    iq_ma: float
    vg_shunt: float
    short_steps_pct: float


def two_tones(session, state, power_dbm, prefix=""):
    """One two-tone transient at a power per tone, with the loop held as it stands."""
    session.command(f"alterparam tone_amp={step.source_amplitude(power_dbm)}")
    session.command("reset")
    session.command("save " + " ".join(SAVED))
    session.command(f"tran {TIME_STEP} {STOP}")
    time = session.vector("time")
    result = intermodulation(time, session.vector("v(rf_out)"), TONES, power_dbm, SETTLE, STOP)
    iq = measure.time_average(time, -session.vector("i(vsupply_lna)"), SETTLE) * 1e3
    vg_shunt = measure.time_average(time, session.vector("v(xdut.vg_shunt)"), SETTLE)
    short_steps = 100 * float(numpy.mean(numpy.diff(time[time >= SETTLE]) < SHORT_STEP))
    session.command("delete all")
    session.command("alterparam tone_amp=0")
    session.command("reset")

    tag = f"{prefix}{state}_{abs(power_dbm):.0f}"
    bench.report(f"{tag}_pout_dbm", result.fundamental_low_dbm)
    bench.report(f"{tag}_im3_low_dbm", result.im3_low_dbm)
    bench.report(f"{tag}_im3_high_dbm", result.im3_high_dbm)
    bench.report(f"{tag}_iip3_low_dbm", result.iip3_low_dbm)
    bench.report(f"{tag}_iip3_high_dbm", result.iip3_high_dbm)
    bench.report(f"{tag}_short_steps_pct", short_steps, "%.2f")
    return Run(state, result, iq, vg_shunt, short_steps)


def state_reading(session, state, prefix=""):
    """Both levels of one state, and its figures."""
    runs = [two_tones(session, state, power, prefix) for power in LEVELS_DBM[state]]
    found = reading(runs[0].result, runs[1].result, WORSE_LEVEL[state])
    bench.report(f"{prefix}iip3_{state}_dbm", found.iip3_dbm)
    bench.report(f"{prefix}im3_slope_{state}", found.slope)
    bench.report(f"{prefix}im3_slope_{state}_missed", int(found.slope_missed), "%d")
    bench.report(f"{prefix}iip3_{state}_level_dbm", found.level_dbm, "%.1f")
    bench.report(f"{prefix}compression_{state}_db", compression_db(*(run.result for run in runs)))
    bench.report(f"{prefix}iq_{state}_ma", runs[0].iq_ma)
    bench.report(f"{prefix}vg_shunt_{state}", runs[0].vg_shunt)
    if found.slope_missed:
        source = f" ({prefix.rstrip('_')})" if prefix else ""
        print(f"{STATE_NAMES[state]}{source}: IM3 rises {found.slope:.2f} dB per dB, outside "
              f"{IM3_SLOPE:g} +- {SLOPE_TOLERANCE:g}, so the IIP3 of {found.iip3_dbm:.2f} dBm holds only at "
              f"{found.level_dbm:g} dBm per tone and is no small-signal intercept")
    return runs, found


def hold_state(session, state, rest, settled=None):
    """One gain state held with no RF: high gain at the loop's rest, low gain where the step settled it.

    rest holds the filter and replica voltages with no signal, settled is a step.Step.
    """
    if state == "high":
        step.hold_at(session, *rest)
    elif state == "low":
        if settled is None:
            raise MeasureError("the low-gain state is held where the -20 dBm step settles, and no step was run")
        step.require_settled(settled)
        step.hold(session, settled)
    else:
        raise MeasureError(f"there is no gain state {state!r}, only high and low")


def both_states(session, rest, settled, prefix=""):
    """Low gain held where the step settled the loop, then high gain held at rest."""
    found = {}
    for state in ("low", "high"):
        hold_state(session, state, rest, settled)
        found[state] = state_reading(session, state, prefix)
    return found
