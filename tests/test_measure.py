# ============================================================================
# test_measure.py   Known answers for the measurement code
# ============================================================================

import math

import numpy
import pytest

from tatgain import measure
from tatgain.measure import MeasureError

# ----------------------------------------------------------------------------
# Two-port figures
# ----------------------------------------------------------------------------

def series_resistor_voltages(ohms, z0=50.0):
    """Port voltages of a series resistor, each port driven by 1 V through z0."""
    near = (ohms + z0) / (ohms + 2 * z0)
    far = z0 / (ohms + 2 * z0)
    return [near], [far], [far], [near]


def test_series_resistor_s():
    s = measure.s_matrix(*series_resistor_voltages(50.0))[0]
    assert s[0, 0] == pytest.approx(1 / 3)
    assert s[1, 0] == pytest.approx(2 / 3)
    assert s[0, 1] == pytest.approx(2 / 3)
    assert s[1, 1] == pytest.approx(1 / 3)


def test_source_amplitude_scales_out():
    voltages = [[2 * value for value in column] for column in series_resistor_voltages(50.0)]
    s = measure.s_matrix(*voltages, source=2.0)[0]
    assert s[1, 0] == pytest.approx(2 / 3)


def test_rollett_of_a_pad():
    s = numpy.array([[[0, 0.5], [0.5, 0]]], dtype=complex)
    k, delta = measure.rollett(s)
    assert k[0] == pytest.approx(2.125)
    assert delta[0] == pytest.approx(0.25)


def test_rollett_of_a_series_resistor():
    k, delta = measure.rollett(measure.s_matrix(*series_resistor_voltages(50.0)))
    assert k[0] == pytest.approx(1.0)
    assert delta[0] == pytest.approx(1 / 3)


def test_rollett_of_a_potentially_unstable_amplifier():
    s = numpy.array([[[0.9, 0.2], [4.0, 0.9]]], dtype=complex)
    k, delta = measure.rollett(s)
    assert k[0] == pytest.approx((1 - 0.81 - 0.81 + abs(0.81 - 0.8) ** 2) / (2 * 0.8))
    assert k[0] < 1


def test_rollett_needs_feedback_and_shape():
    with pytest.raises(MeasureError):
        measure.rollett(numpy.array([[[0.1, 0], [3, 0.1]]], dtype=complex))
    with pytest.raises(MeasureError):
        measure.rollett(numpy.zeros((3, 3), dtype=complex))


def test_s_matrix_rejects_garbled_input():
    with pytest.raises(MeasureError):
        measure.s_matrix([1, 2], [1], [1], [1])
    with pytest.raises(MeasureError):
        measure.s_matrix([], [], [], [])
    with pytest.raises(MeasureError):
        measure.s_matrix([numpy.nan], [1], [1], [1])


def test_worst_picks_either_end_in_either_order():
    assert measure.worst([1.5, 0.7, 2.0], largest=False) == 0.7
    assert measure.worst([2.0, 0.7, 1.5], largest=False) == 0.7
    assert measure.worst([0.2, 0.9], largest=True) == 0.9
    assert measure.worst([0.9, 0.2], largest=True) == 0.9
    assert measure.worst([-12.0, -9.0], largest=True) == -9.0


def test_worst_rejects_empty_and_nan():
    with pytest.raises(MeasureError):
        measure.worst([], largest=True)
    with pytest.raises(MeasureError):
        measure.worst([1.0, math.nan], largest=False)


def test_extreme_frequency_known_answer():
    # a parabola whose top lies 3 MHz above a point of a 10 MHz grid
    frequency = numpy.arange(2.30e9, 2.60e9 + 1, 10e6)
    peak = 2.433e9
    values = 20.0 - ((frequency - peak) / 50e6) ** 2
    assert measure.extreme_frequency(frequency, values, largest=True) == pytest.approx(peak, abs=1e5)
    assert measure.extreme_frequency(frequency, -values, largest=False) == pytest.approx(peak, abs=1e5)


def test_extreme_frequency_picks_the_side_asked_for():
    frequency = numpy.array([2.40e9, 2.42e9, 2.44e9, 2.46e9, 2.48e9])
    values = numpy.array([-10.0, -20.0, -12.0, -8.0, -11.0])
    assert measure.extreme_frequency(frequency, values, largest=False) < 2.44e9
    assert measure.extreme_frequency(frequency, values, largest=True) > 2.44e9
    # the same values in the other order put the lowest point above the middle
    assert measure.extreme_frequency(frequency, values[::-1], largest=False) > 2.44e9


def test_extreme_frequency_at_an_edge_is_the_edge():
    frequency = numpy.array([2.0e9, 2.1e9, 2.2e9, 2.3e9])
    assert measure.extreme_frequency(frequency, [1.0, 2.0, 3.0, 4.0], largest=True) == 2.3e9
    assert measure.extreme_frequency(frequency, [1.0, 2.0, 3.0, 4.0], largest=False) == 2.0e9


def test_extreme_frequency_rejects_garbled_sweeps():
    with pytest.raises(MeasureError):
        measure.extreme_frequency([2.0e9, 2.1e9, 2.2e9], [1.0, math.nan, 0.5], largest=True)
    with pytest.raises(MeasureError):
        measure.extreme_frequency([2.0e9, 2.1e9, 2.2e9], [1.0, 2.0], largest=True)
    with pytest.raises(MeasureError):
        measure.extreme_frequency([2.2e9, 2.1e9, 2.0e9], [1.0, 2.0, 0.5], largest=True)
    with pytest.raises(MeasureError):
        measure.extreme_frequency([2.0e9, 2.1e9, 2.5e9], [1.0, 2.0, 0.5], largest=True)


def test_db():
    assert measure.db([10.0])[0] == pytest.approx(20.0)
    assert measure.db([0.5j])[0] == pytest.approx(-6.0206, abs=1e-4)
    with pytest.raises(MeasureError):
        measure.db([0.0])


def test_noise_figure_of_a_noise_equal_to_the_source():
    source = math.sqrt(4 * measure.BOLTZMANN * measure.T0 * 50)
    assert measure.noise_figure_db([source])[0] == pytest.approx(10 * math.log10(2), abs=1e-6)
    assert measure.noise_figure_db([2 * source])[0] == pytest.approx(10 * math.log10(5), abs=1e-6)
    assert measure.noise_figure_db([0.0])[0] == 0.0


def test_noise_figure_rejects_bad_input():
    with pytest.raises(MeasureError):
        measure.noise_figure_db([-1e-9])
    with pytest.raises(MeasureError):
        measure.noise_figure_db([])
    with pytest.raises(MeasureError):
        measure.noise_figure_db([1e-9], source_ohms=0)

# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

FREQUENCY = 2.44e9


def uneven_tone(amplitude, offset=0.1, stop=20e-9, phase=0.7):
    generator = numpy.random.default_rng(7)
    time = numpy.sort(generator.uniform(0, stop, 6000))
    time[0], time[-1] = 0.0, stop
    return time, offset + amplitude * numpy.sin(2 * math.pi * FREQUENCY * time + phase)


def test_tone_amplitude_known_answer():
    time, signal = uneven_tone(0.3)
    assert measure.tone_amplitude(time, signal, FREQUENCY, 2e-9, 18e-9) == pytest.approx(0.3, rel=2e-3)


def test_tone_amplitude_ignores_other_tones():
    time, signal = uneven_tone(0.3)
    signal = signal + 0.2 * numpy.sin(2 * math.pi * 2 * FREQUENCY * time)
    assert measure.tone_amplitude(time, signal, FREQUENCY, 2e-9, 18e-9) == pytest.approx(0.3, rel=5e-3)


def test_tone_amplitude_rejects_bad_windows_and_input():
    time, signal = uneven_tone(0.3)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(time, signal, FREQUENCY, 19e-9, 30e-9)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(time, signal, FREQUENCY, 2e-9, 2.1e-9)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(time[::-1], signal, FREQUENCY, 2e-9, 18e-9)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(time[:-1], signal, FREQUENCY, 2e-9, 18e-9)


def test_transducer_gain():
    assert measure.transducer_gain_db(0.5, 1.0) == pytest.approx(0.0)
    assert measure.transducer_gain_db(5.0, 1.0) == pytest.approx(20.0)
    assert measure.transducer_gain_db(0.05, 1.0) == pytest.approx(-20.0)
    with pytest.raises(MeasureError):
        measure.transducer_gain_db(0.0, 1.0)


@pytest.mark.parametrize("rising", [True, False])
def test_greatest_gain_in_either_order(rising):
    time = numpy.linspace(0, 20e-9, 20001)
    envelope = numpy.where(time < 10e-9, 0.5, 1.0) if rising else numpy.where(time < 10e-9, 1.0, 0.5)
    signal = envelope * numpy.sin(2 * math.pi * FREQUENCY * time)
    gain = measure.greatest_gain_db(time, signal, 1.0, FREQUENCY, 0.0, 20e-9)
    assert gain == pytest.approx(20 * math.log10(2.0), abs=0.05)


def test_time_average():
    time = numpy.linspace(0, 1e-6, 1001)
    signal = numpy.where(time < 0.5e-6, 0.0, 3e-3)
    assert measure.time_average(time, signal, 0.6e-6) == pytest.approx(3e-3)
    with pytest.raises(MeasureError):
        measure.time_average(time, signal, 2e-6)


def test_settle_time_known_answer():
    time = numpy.linspace(0, 10e-6, 100001)
    signal = 5e-3 * (1 - numpy.exp(-time / 1e-6))
    settle = measure.settle_time(time, signal, 0.02)
    final = signal[-1]
    assert abs(signal[time >= settle][0] - final) <= 0.02 * final
    assert settle == pytest.approx(-1e-6 * math.log(0.02 * (1 - math.exp(-10)) + math.exp(-10)), rel=1e-3)


def test_settle_time_falling_and_unsettled():
    time = numpy.linspace(0, 10e-6, 10001)
    falling = 1 + numpy.exp(-time / 1e-6)
    assert measure.settle_time(time, falling, 0.02) == pytest.approx(-1e-6 * math.log(0.02 * falling[-1]), rel=2e-3)
    with pytest.raises(MeasureError):
        measure.settle_time(time, numpy.sin(time * 1e7) + 2, 0.001)


def test_settle_within_a_band_in_db():
    time = numpy.linspace(0, 1e-6, 10001)
    gain = 10 + 8 * numpy.exp(-time / 100e-9)
    settle = measure.settle_within(time, gain, 10.0, 1.0)
    assert settle == pytest.approx(100e-9 * math.log(8), rel=1e-3)
    rising = 10 - 8 * numpy.exp(-time / 100e-9)
    assert measure.settle_within(time, rising, 10.0, 1.0) == pytest.approx(settle, rel=1e-3)
    assert measure.settle_within(time, gain, 10.0, 2.0) == pytest.approx(100e-9 * math.log(4), rel=1e-3)


def test_settle_within_rejects_unsettled_and_garbled():
    time = numpy.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        measure.settle_within(time, numpy.linspace(0, 9.5, 1001), 10.0, 1.0)
    with pytest.raises(MeasureError):
        measure.settle_within(time, numpy.ones(1001), 1.0, 0.0)
    with pytest.raises(MeasureError):
        measure.settle_within(time[:-1], numpy.ones(1001), 1.0, 0.5)


def test_drift_has_its_sign():
    time = numpy.linspace(0, 1e-6, 10001)
    ramp = 0.3 + 2e3 * time
    assert measure.drift(time, ramp, 200e-9, 5e-9) == pytest.approx(0.39e-3, rel=1e-2)
    assert measure.drift(time, -ramp, 200e-9, 5e-9) == pytest.approx(-0.39e-3, rel=1e-2)
    fine = numpy.arange(0, 1e-6, 1 / (40 * 2.44e9))
    ripple = 0.3 + 1e-3 * numpy.sin(2 * math.pi * 2.44e9 * fine)
    assert abs(measure.drift(fine, ripple, 200e-9, 5e-9)) < 5e-5
    with pytest.raises(MeasureError):
        measure.drift(time, ramp, 2e-6, 5e-9)


def test_gain_envelope_follows_a_step():
    frequency = 2.44e9
    time = numpy.arange(0, 40e-9, 1 / (40 * frequency))
    amplitude = numpy.where(time < 20e-9, 1.0, 0.25)
    output = amplitude * numpy.sin(2 * math.pi * frequency * time)
    centres, gains = measure.gain_envelope_db(time, output, 0.5, frequency, 0, 40e-9)
    assert gains[centres < 18e-9] == pytest.approx(12.04, abs=0.03)
    assert gains[centres > 22e-9] == pytest.approx(0.0, abs=0.03)

# ----------------------------------------------------------------------------
# Loops and searches
# ----------------------------------------------------------------------------

def two_pole_loop(gain, sign=1):
    frequency = numpy.logspace(5, 10, 2001)
    s = 2j * math.pi * frequency / (2 * math.pi * 1e7)
    return frequency, sign * gain / (1 + s) ** 2


def test_phase_margin_known_answer():
    frequency, ratio = two_pole_loop(10.0)
    margin, peak = measure.phase_margin(frequency, ratio)
    assert margin == pytest.approx(180 - 2 * math.degrees(math.atan(3)), abs=0.3)
    assert peak == pytest.approx(10.0, rel=1e-3)


def test_phase_margin_sees_a_positive_loop():
    frequency, ratio = two_pole_loop(10.0, sign=-1)
    margin, _ = measure.phase_margin(frequency, ratio)
    assert margin == pytest.approx(2 * math.degrees(math.atan(3)), abs=0.3)


@pytest.mark.parametrize("gain, crossing", [(0.8, False), (1.2, True)])
def test_phase_margin_either_side_of_unity(gain, crossing):
    frequency, ratio = two_pole_loop(gain)
    margin, peak = measure.phase_margin(frequency, ratio)
    assert peak == pytest.approx(gain, rel=1e-3)
    if crossing:
        expected = 180 - 2 * math.degrees(math.atan(math.sqrt(gain - 1)))
        assert margin == pytest.approx(expected, abs=0.5)
    else:
        assert margin == 180.0


def test_phase_margin_least_of_two_crossings():
    frequency = numpy.logspace(8, 10, 4001)
    ratio = 1.5 * numpy.exp(-((numpy.log10(frequency) - 9.3) / 0.2) ** 2) * numpy.exp(1j * numpy.radians(
        numpy.where(frequency < 2e9, 20.0, -150.0)))
    margin, _ = measure.phase_margin(frequency, ratio)
    assert margin == pytest.approx(30.0, abs=0.5)
    margin, _ = measure.phase_margin(frequency[::-1].copy()[::-1], ratio)
    assert margin == pytest.approx(30.0, abs=0.5)


def test_phase_margin_rejects_garbled_input():
    with pytest.raises(MeasureError):
        measure.phase_margin([1.0, 2.0], [1.0])
    with pytest.raises(MeasureError):
        measure.phase_margin([2.0, 1.0], [1.0, 2.0])
    with pytest.raises(MeasureError):
        measure.phase_margin([1.0, 2.0], [numpy.nan, 1.0])


def test_bisect_known_root_both_slopes():
    assert measure.bisect(lambda x: x - 0.3, 0.0, 1.0, 8) == pytest.approx(0.3, abs=1 / 512)
    assert measure.bisect(lambda x: 0.3 - x, 0.0, 1.0, 8) == pytest.approx(0.3, abs=1 / 512)


def test_bisect_counts_its_steps():
    calls = []
    measure.bisect(lambda x: calls.append(x) or (x - 0.61), 0.0, 1.0, 8)
    assert len(calls) == 10


def test_bisect_fails_without_a_sign_change():
    with pytest.raises(MeasureError):
        measure.bisect(lambda x: x + 1, 0.0, 1.0, 8)
    with pytest.raises(MeasureError):
        measure.bisect(lambda x: -x - 1, 0.0, 1.0, 8)


def test_period_means_of_a_ramp_under_a_tone():
    period = 1e-9
    time = numpy.linspace(0, 20e-9, 20001)
    signal = 2.0 + 1e7 * time + numpy.sin(2 * numpy.pi * time / period)
    centres, means = measure.period_means(time, signal, 3e-9, 8e-9, period)
    assert centres == pytest.approx([3.5e-9, 4.5e-9, 5.5e-9, 6.5e-9, 7.5e-9])
    assert means == pytest.approx(2.0 + 1e7 * centres, abs=1e-4)


def test_period_means_of_a_broken_run_fail():
    time = numpy.linspace(0, 20e-9, 2001)
    with pytest.raises(measure.MeasureError):
        measure.period_means(time, numpy.where(time > 5e-9, numpy.nan, 1.0), 2e-9, 10e-9, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.period_means(time, numpy.ones_like(time), 19.5e-9, 20e-9, 1e-9)
