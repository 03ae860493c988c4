# ============================================================================
# measure.py   Figures from simulated vectors
# ============================================================================

import math

import numpy

BOLTZMANN = 1.380649e-23
T0 = 290.0


class MeasureError(ValueError):
    pass


def require_finite(record, what="value"):
    """Refuse a record whose fields are not all finite numbers (a bool is no number)."""
    for name, value in vars(record).items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{name} is {value!r}, not a finite {what}")


def _array(values, name, complex_ok=False):
    array = numpy.asarray(values)
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    if not complex_ok and numpy.iscomplexobj(array):
        raise MeasureError(f"{name} must be real")
    if not numpy.all(numpy.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return array


# ----------------------------------------------------------------------------
# Two-port figures
# ----------------------------------------------------------------------------

def s_matrix(v1_drive1, v2_drive1, v1_drive2, v2_drive2, source=1.0):
    """S from port voltages, each port driven in turn by an open-circuit source through Z0.

    With the other port ended in Z0, the wave into the driven port is source / 2, so
    Sii = 2 Vi / source - 1 and Sji = 2 Vj / source.
    """
    columns = [_array(v, "port voltage", complex_ok=True) for v in (v1_drive1, v2_drive1, v1_drive2, v2_drive2)]
    if len({column.shape for column in columns}) != 1:
        raise MeasureError("port voltages differ in length")
    if source == 0:
        raise MeasureError("the source amplitude is zero")
    v11, v21, v12, v22 = (column / source for column in columns)
    matrix = numpy.empty(columns[0].shape + (2, 2), dtype=complex)
    matrix[..., 0, 0] = 2 * v11 - 1
    matrix[..., 1, 0] = 2 * v21
    matrix[..., 0, 1] = 2 * v12
    matrix[..., 1, 1] = 2 * v22 - 1
    return matrix


def rollett(matrix):
    """Rollett K and |delta| at each frequency."""
    s = numpy.asarray(matrix)
    if s.shape[-2:] != (2, 2):
        raise MeasureError("S must be 2 by 2 at each frequency")
    _array(s, "S", complex_ok=True)
    delta = s[..., 0, 0] * s[..., 1, 1] - s[..., 0, 1] * s[..., 1, 0]
    product = numpy.abs(s[..., 0, 1] * s[..., 1, 0])
    if numpy.any(product == 0):
        raise MeasureError("S12 S21 is zero, so K is not defined")
    k = (1 - numpy.abs(s[..., 0, 0]) ** 2 - numpy.abs(s[..., 1, 1]) ** 2 + numpy.abs(delta) ** 2) / (2 * product)
    return k, numpy.abs(delta)


def db(values):
    magnitude = numpy.abs(_array(values, "value", complex_ok=True))
    if numpy.any(magnitude == 0):
        raise MeasureError("the magnitude is zero")
    return 20 * numpy.log10(magnitude)


def worst(values, largest):
    """The least value, or the largest, of a band."""
    array = _array(values, "band", complex_ok=False)
    return float(array.max() if largest else array.min())


def extreme_frequency(frequency, values, largest):
    """Frequency of a sweep's highest value, or its lowest, from a parabola through the three points about it.

    An extreme at either end of the sweep is that end's frequency, so a peak beyond the
    sweep reads as its edge and fails a band row rather than reading as a peak.
    """
    frequency, values = _array(frequency, "frequency"), _array(values, "values")
    if frequency.shape != values.shape or frequency.ndim != 1 or frequency.size < 3:
        raise MeasureError("a sweep of three or more points, each with its value, is needed")
    steps = numpy.diff(frequency)
    if numpy.any(steps <= 0) or numpy.ptp(steps) > 1e-6 * steps.mean():
        raise MeasureError("the sweep's frequencies must rise in equal steps")
    signed = values if largest else -values
    index = int(numpy.argmax(signed))
    if index in (0, frequency.size - 1):
        return float(frequency[index])
    before, here, after = signed[index - 1:index + 2]
    bend = before - 2 * here + after
    shift = 0.0 if bend == 0 else 0.5 * (before - after) / bend
    return float(frequency[index] + shift * steps.mean())


def noise_figure_db(input_noise, source_ohms=50.0):
    """Noise figure from the input-referred noise density of a noiseless source (V/rtHz), against 290 K."""
    density = _array(input_noise, "input noise")
    if numpy.any(density < 0) or source_ohms <= 0:
        raise MeasureError("noise density and source resistance must be positive")
    return 10 * numpy.log10(1 + density ** 2 / (4 * BOLTZMANN * T0 * source_ohms))


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def tone_amplitude(time, signal, frequency, start, stop):
    """Amplitude of the tone at frequency, fitted over whole periods of [start, stop]."""
    time = _array(time, "time")
    signal = _array(signal, "signal")
    if time.shape != signal.shape:
        raise MeasureError("time and signal differ in length")
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("time must rise")
    periods = math.floor((stop - start) * frequency + 1e-6)
    if periods < 1 or start < time[0] or start + periods / frequency > time[-1] * (1 + 1e-9):
        raise MeasureError("the window holds no whole period of the run")
    grid = start + numpy.arange(periods * 64) / (64 * frequency)
    sampled = numpy.interp(grid, time, signal)
    phase = 2 * math.pi * frequency * grid
    basis = numpy.column_stack([numpy.cos(phase), numpy.sin(phase), numpy.ones_like(grid)])
    (cosine, sine, _), *_ = numpy.linalg.lstsq(basis, sampled, rcond=None)
    return math.hypot(cosine, sine)


def transducer_gain_db(output_amplitude, source_amplitude):
    """Gain into the load against the available power of a source of equal impedance."""
    if source_amplitude <= 0 or output_amplitude <= 0:
        raise MeasureError("amplitudes must be positive")
    return 20 * math.log10(2 * output_amplitude / source_amplitude)


def gain_envelope_db(time, output, source_amplitude, frequency, start, stop, periods=5):
    """Gain over back-to-back windows of a few periods from start to stop, with each window's centre."""
    width = periods / frequency
    count = math.floor((stop - start) / width + 1e-6)
    if count < 1:
        raise MeasureError("the window is shorter than one fit")
    centres = start + (numpy.arange(count) + 0.5) * width
    gains = numpy.array([transducer_gain_db(tone_amplitude(time, output, frequency, start + n * width,
                                                           start + (n + 1) * width), source_amplitude)
                         for n in range(count)])
    return centres, gains


def greatest_gain_db(time, output, source_amplitude, frequency, start, stop, periods=5):
    """The greatest gain over windows of a few periods from start to stop."""
    return float(gain_envelope_db(time, output, source_amplitude, frequency, start, stop, periods)[1].max())


def time_average(time, signal, start):
    """Mean of a transient signal from start to the end of the run."""
    time = _array(time, "time")
    signal = _array(signal, "signal")
    if time.shape != signal.shape:
        raise MeasureError("time and signal differ in length")
    window = time >= start
    if window.sum() < 10:
        raise MeasureError("the window holds fewer than 10 points")
    return float(numpy.trapezoid(signal[window], time[window]) / (time[window][-1] - time[window][0]))


def _last_outside(time, signal, outside):
    """The time after the last point outside the band, which must fall in the first nine tenths of the run."""
    where = numpy.nonzero(outside)[0]
    if where.size == 0:
        return float(time[0])
    if where[-1] + 1 >= time.size:
        raise MeasureError("the signal has not settled by the end of the run")
    settled = float(time[where[-1] + 1])
    if settled > time[0] + 0.9 * (time[-1] - time[0]):
        raise MeasureError("the signal has not settled by the end of the run")
    return settled


def _pair(time, signal):
    time = _array(time, "time")
    signal = _array(signal, "signal")
    if time.shape != signal.shape:
        raise MeasureError("time and signal differ in length")
    return time, signal


def settle_time(time, signal, tolerance):
    """The last time that signal lies further than tolerance (a share) from its final value.

    The final value is only trusted where the signal holds it over the last tenth of the run.
    """
    time, signal = _pair(time, signal)
    final = signal[-1]
    if final == 0:
        raise MeasureError("the final value is zero")
    return _last_outside(time, signal, numpy.abs(signal - final) > tolerance * abs(final))


def settle_within(time, signal, final, band):
    """The last time that signal lies further than band (in its own unit) from a given final value."""
    time, signal = _pair(time, signal)
    if not band > 0 or not math.isfinite(final):
        raise MeasureError("the band must be positive and the final value finite")
    return _last_outside(time, signal, numpy.abs(signal - final) > band)


def drift(time, signal, span, average):
    """Change of a slow signal between averages over the first and last short windows of its last span."""
    time, signal = _pair(time, signal)
    end = time[-1]
    if span <= average or end - time[0] < span:
        raise MeasureError("the run is shorter than the span")
    early = (time >= end - span) & (time <= end - span + average)
    late = time >= end - average
    if early.sum() < 2 or late.sum() < 2:
        raise MeasureError("the averaging windows hold too few points")
    return float(signal[late].mean() - signal[early].mean())


# ----------------------------------------------------------------------------
# Loops and searches
# ----------------------------------------------------------------------------

def phase_margin(frequency, return_ratio):
    """Least phase margin over the unity crossings of the return ratio T, and the largest |T|.

    The closed loop is 1 / (1 + T). Where |T| stays under 1 there is no crossing, and the
    margin is 180 degrees.
    """
    frequency = _array(frequency, "frequency")
    ratio = _array(return_ratio, "return ratio", complex_ok=True)
    if frequency.shape != ratio.shape or frequency.size < 2:
        raise MeasureError("frequency and return ratio differ in length")
    if numpy.any(numpy.diff(frequency) <= 0):
        raise MeasureError("frequency must rise")
    magnitude = numpy.abs(ratio)
    margins = []
    above = magnitude >= 1
    for index in numpy.nonzero(above[1:] != above[:-1])[0]:
        low, high = numpy.log(magnitude[index]), numpy.log(magnitude[index + 1])
        share = -low / (high - low)
        crossing = ratio[index] * (1 - share) + ratio[index + 1] * share
        margins.append(180 - abs(math.degrees(numpy.angle(crossing))))
    return (min(margins) if margins else 180.0), float(magnitude.max())


def bisect(sign_at, low, high, steps):
    """Root of a function known only by its sign, in a fixed number of halvings.

    sign_at(x) returns a positive or negative number. A bracket whose ends have the same
    sign holds no root, and that fails rather than returning an end.
    """
    if steps < 1:
        raise MeasureError("the search needs at least one step")
    low_sign, high_sign = sign_at(low), sign_at(high)
    if low_sign == 0:
        return low
    if high_sign == 0:
        return high
    if (low_sign > 0) == (high_sign > 0):
        raise MeasureError(f"the bracket [{low:g}, {high:g}] holds no change of sign")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        middle_sign = sign_at(middle)
        if middle_sign == 0:
            return middle
        if (middle_sign > 0) == (low_sign > 0):
            low, low_sign = middle, middle_sign
        else:
            high, high_sign = middle, middle_sign
    return 0.5 * (low + high)


def period_means(time, signal, start, stop, period, samples=64):
    """Means over back-to-back whole periods from start to stop, with each period's centre."""
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(signal))):
        raise MeasureError("the run holds a value that is not finite")
    count = int(math.floor((stop - start) / period + 1e-6))
    if count < 1 or start < time[0] or start + count * period > time[-1] * (1 + 1e-9):
        raise MeasureError("the window holds no whole period of the run")
    grid = start + numpy.arange(count * samples) * period / samples
    means = numpy.interp(grid, time, signal).reshape(count, samples).mean(axis=1)
    return start + (numpy.arange(count) + 0.5) * period, means
