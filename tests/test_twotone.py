# ============================================================================
# test_twotone.py   Known answers for the two-tone measurement
# ============================================================================

import math

import numpy
import pytest

from tatgain import twotone
from tatgain.measure import MeasureError

TONES = twotone.Tones(2.42e9, 2.44e9)
STEP = 1 / (40 * TONES.high)
START, STOP = 50e-9, 150e-9


def uneven_time(stop=160e-9, seed=7):
    """Run points from half a step to a whole step apart, as ngspice leaves them."""
    steps = STEP * (0.5 + 0.5 * numpy.random.default_rng(seed).random(int(2 * stop / STEP)))
    time = numpy.concatenate([[0.0], numpy.cumsum(steps)])
    return time[time <= stop]


def lines(time, amplitudes):
    """Cosines at the two tones and both IM3 frequencies."""
    frequencies = (TONES.low, TONES.high, TONES.im3_low, TONES.im3_high)
    return sum(amplitude * numpy.cos(2 * math.pi * frequency * time + 0.3 * index)
               for index, (frequency, amplitude) in enumerate(zip(frequencies, amplitudes)))


def dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / 100 / 1e-3)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_cubic_amplifier_gives_its_intercept():
    time = uneven_time()
    amplitude, gain, cubic = 4e-3, 10.0, -200.0
    tone = amplitude * (numpy.cos(2 * math.pi * TONES.low * time) + numpy.cos(2 * math.pi * TONES.high * time))
    result = twotone.intermodulation(time, gain * tone + cubic * tone ** 3, TONES, dbm(amplitude), START, STOP)

    fundamental = abs(gain * amplitude + 9 / 4 * cubic * amplitude ** 3)
    im3 = 3 / 4 * abs(cubic) * amplitude ** 3
    assert result.fundamental_low_dbm == pytest.approx(dbm(fundamental), abs=0.01)
    assert result.im3_low_dbm == pytest.approx(dbm(im3), abs=0.01)
    assert result.im3_high_dbm == pytest.approx(dbm(im3), abs=0.01)
    exact = dbm(amplitude) + 10 * math.log10(fundamental / im3)
    assert result.iip3_low_dbm == pytest.approx(exact, abs=0.02)
    assert result.iip3_high_dbm == pytest.approx(exact, abs=0.02)

    # close to the small-signal intercept, sqrt(4/3 gain/|cubic|)
    assert result.worst[1] == pytest.approx(dbm(math.sqrt(4 / 3 * gain / abs(cubic))), abs=0.05)


def test_intercept_formula_and_its_sign():
    assert twotone.iip3_dbm(-40.0, -14.0, -58.0) == pytest.approx(-18.0)
    assert twotone.iip3_dbm(-40.0, -14.0, -50.0) == pytest.approx(-22.0)


def test_power_across_fifty_ohm():
    assert twotone.power_dbm(1.0) == pytest.approx(10.0)
    assert twotone.power_dbm(1.0, ohms=25.0) == pytest.approx(10 * math.log10(20))


@pytest.mark.parametrize("stronger", ["low", "high"])
def test_unequal_sides_in_either_order(stronger):
    time = uneven_time()
    big, small = 2e-4, 5e-5
    im3 = (big, small) if stronger == "low" else (small, big)
    result = twotone.intermodulation(time, lines(time, (0.1, 0.1) + im3), TONES, -40.0, START, STOP)

    assert result.im3_low_dbm == pytest.approx(dbm(im3[0]), abs=0.01)
    assert result.im3_high_dbm == pytest.approx(dbm(im3[1]), abs=0.01)
    side, value = result.worst
    assert side == stronger
    assert value == pytest.approx(-40.0 + (dbm(0.1) - dbm(big)) / 2, abs=0.01)
    assert value < min(result.iip3_low_dbm, result.iip3_high_dbm) + 1e-9


def test_other_lines_of_the_grid_stay_out():
    time = uneven_time()
    others = 0.05 + 0.02 * numpy.cos(2 * math.pi * TONES.base * time) + 0.03 * numpy.cos(4 * math.pi * TONES.low * time)
    amplitudes = twotone.line_amplitudes(time, lines(time, (0.1, 0.08, 1e-4, 2e-4)) + others,
                                         (TONES.low, TONES.high, TONES.im3_low, TONES.im3_high),
                                         TONES.base, START, STOP)
    assert amplitudes == pytest.approx([0.1, 0.08, 1e-4, 2e-4], rel=1e-3)


def test_slope_in_either_order():
    assert twotone.slope(-45.0, -70.0, -40.0, -55.0) == pytest.approx(3.0)
    assert twotone.slope(-40.0, -55.0, -45.0, -70.0) == pytest.approx(3.0)
    assert twotone.slope(-45.0, -20.0, -40.0, -15.0) == pytest.approx(1.0)


def test_tone_grid():
    assert TONES.base == pytest.approx(20e6)
    assert (TONES.im3_low, TONES.im3_high) == pytest.approx((2.40e9, 2.46e9))
    assert twotone.on_grid(TONES.high, TONES.base) == 122


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("start, stop", [
    (50e-9, 90e-9),      # shorter than one period of the base
    (50e-9, 125e-9),     # one and a half periods
    (100e-9, 200e-9),    # past the end of the run
    (-10e-9, 40e-9),     # before its start
])
def test_bad_windows_fail(start, stop):
    time = uneven_time()
    with pytest.raises(MeasureError):
        twotone.intermodulation(time, lines(time, (0.1, 0.1, 1e-4, 1e-4)), TONES, -40.0, start, stop)


def test_frequencies_off_the_grid_fail():
    time = uneven_time()
    signal = lines(time, (0.1, 0.1, 1e-4, 1e-4))
    with pytest.raises(MeasureError):
        twotone.line_amplitudes(time, signal, (2.425e9,), TONES.base, START, STOP)
    with pytest.raises(MeasureError):
        twotone.Tones(2.42e9, 2.4401e9)
    with pytest.raises(MeasureError):
        twotone.Tones(2.44e9, 2.42e9)
    with pytest.raises(MeasureError):
        twotone.Tones(1e9, 3e9)


def test_coarse_or_broken_runs_fail():
    time = uneven_time()
    signal = lines(time, (0.1, 0.1, 1e-4, 1e-4))
    coarse = numpy.arange(0, 160e-9, 1 / (10 * TONES.high))
    with pytest.raises(MeasureError):
        twotone.intermodulation(coarse, lines(coarse, (0.1, 0.1, 1e-4, 1e-4)), TONES, -40.0, START, STOP)
    with pytest.raises(MeasureError):
        twotone.intermodulation(time, signal[:-1], TONES, -40.0, START, STOP)
    with pytest.raises(MeasureError):
        twotone.intermodulation(time[::-1], signal, TONES, -40.0, START, STOP)
    broken = signal.copy()
    broken[100] = numpy.nan
    with pytest.raises(MeasureError):
        twotone.intermodulation(time, broken, TONES, -40.0, START, STOP)
    with pytest.raises(MeasureError):
        twotone.intermodulation([], [], TONES, -40.0, START, STOP)
    with pytest.raises(MeasureError):
        twotone.intermodulation(time, signal, TONES, math.nan, START, STOP)


def test_missing_line_and_equal_powers_fail():
    with pytest.raises(MeasureError):
        twotone.power_dbm(0.0)
    with pytest.raises(MeasureError):
        twotone.slope(-40.0, -55.0, -40.0, -60.0)
    with pytest.raises(MeasureError):
        twotone.slope(-45.0, math.nan, -40.0, -55.0)
