# ============================================================================
# twotone.py   Tone powers and IIP3 from a two-tone transient
# ============================================================================

import math
from dataclasses import dataclass

import numpy
from scipy.interpolate import CubicSpline

from tatgain.measure import MeasureError

LOAD_OHMS        = 50.0
GRID_TOLERANCE   = 1e-6
LEAST_POINTS     = 20
RESAMPLED_POINTS = 64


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
