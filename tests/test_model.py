# ============================================================================
# test_model.py   Known answers for the AGC model's fits
# ============================================================================

import dataclasses
import math

import numpy
import pytest

from tatgain import measure, nonlinear, twotone
from tatgain import model as agc
from tatgain.measure import MeasureError

# ----------------------------------------------------------------------------
# Source and load amplitudes
# ----------------------------------------------------------------------------

def test_available_amplitude_of_0_dbm():
    assert agc.available_amplitude(0.0) == pytest.approx(0.6325, abs=1e-4)
    assert agc.available_amplitude(-20.0) == pytest.approx(0.06325, abs=1e-5)


def test_output_amplitude_of_0_dbm():
    assert agc.output_amplitude(0.0, 0.0) == pytest.approx(0.3162, abs=1e-4)
    assert agc.output_amplitude(-20.0, 20.0) == pytest.approx(0.3162, abs=1e-4)
    assert agc.output_amplitude(-20.0, 26.0206) == pytest.approx(0.6325, abs=1e-4)

# ----------------------------------------------------------------------------
# Weak nonlinearity
# ----------------------------------------------------------------------------

GATE           = numpy.round(numpy.arange(0.5, 0.9005, 0.001), 6)
CENTRE         = 0.7
I0, G1, G2, G3 = 1e-3, 0.02, 0.03, -0.04


def drain(gate):
    v = gate - CENTRE
    return I0 + G1 * v + G2 * v ** 2 + G3 * v ** 3 + 0.01 * v ** 4 - 0.02 * v ** 5


def test_taylor_known_answer():
    centre, g1, g2, g3 = agc.taylor(GATE, drain(GATE), I0)
    assert centre == pytest.approx(CENTRE, abs=1e-9)
    assert g1 == pytest.approx(G1, rel=1e-6)
    assert g2 == pytest.approx(G2, rel=1e-6)
    assert g3 == pytest.approx(G3, rel=1e-6)


def test_taylor_about_a_current_between_points():
    centre, g1, g2, g3 = agc.taylor(GATE, drain(GATE), 1.2e-3)
    v = centre - CENTRE
    assert drain(centre) == pytest.approx(1.2e-3, rel=1e-5)
    assert g1 == pytest.approx(G1 + 2 * G2 * v + 3 * G3 * v ** 2 + 0.04 * v ** 3 - 0.1 * v ** 4, rel=1e-6)
    assert g2 == pytest.approx(G2 + 3 * G3 * v + 0.06 * v ** 2 - 0.2 * v ** 3, rel=1e-6)
    assert g3 == pytest.approx(G3 + 0.04 * v - 0.2 * v ** 2, rel=1e-6)


def test_taylor_rejects_a_current_out_of_the_sweep():
    with pytest.raises(MeasureError, match="does not reach"):
        agc.taylor(GATE, drain(GATE), 10e-3)
    with pytest.raises(MeasureError, match="does not reach"):
        agc.taylor(GATE, drain(GATE), drain(GATE[0]))


def test_taylor_rejects_a_falling_current():
    with pytest.raises(MeasureError, match="must rise"):
        agc.taylor(GATE, drain(GATE)[::-1].copy(), I0)


def test_taylor_rejects_garbled_and_short_sweeps():
    current = drain(GATE)
    with pytest.raises(MeasureError):
        agc.taylor(GATE, current[:-1], I0)
    with pytest.raises(MeasureError):
        agc.taylor(numpy.where(GATE == CENTRE, numpy.nan, GATE), current, I0)
    with pytest.raises(MeasureError):
        agc.taylor(GATE[:2], current[:2], I0)
    with pytest.raises(MeasureError, match="fewer than 12"):
        agc.taylor(GATE[::10], current[::10], I0)


def test_taylor_rejects_a_nan_current():
    current = drain(GATE)
    current[205] = numpy.nan
    with pytest.raises(MeasureError):
        agc.taylor(GATE, current, I0)


def test_im3_coefficient_known_answer():
    assert agc.im3_coefficient(0.05, 0.02, -0.1, (0.0, 0.0)) == -0.1
    assert agc.im3_coefficient(0.05, 0.02, -0.1, (10.0, 5.0)) == pytest.approx(-0.1 - 2 / 3 * 4e-4 * 25)
    assert agc.im3_coefficient(0.05, -0.02, -0.1, (10.0, 5.0)) == pytest.approx(-0.1 - 2 / 3 * 4e-4 * 25)
    assert agc.im3_coefficient(0.05, 0.02, 0.1, (-10.0, 0.0)) == pytest.approx(0.1 + 2 / 3 * 4e-4 * 20)


def test_iip3_amplitude_known_answer():
    assert agc.iip3_amplitude(0.05, -0.1, 0.0) == pytest.approx(math.sqrt(4 / 3 * 0.5))
    assert agc.iip3_amplitude(0.05, 0.1, 0.0) == pytest.approx(math.sqrt(4 / 3 * 0.5))
    assert agc.iip3_amplitude(0.05, -0.1, 10.0) == pytest.approx(math.sqrt(4 / 3))
    assert agc.iip3_amplitude(0.05, -0.1, -10.0) == pytest.approx(2 / 3)
    assert agc.iip3_amplitude(0.05, -0.1, 20j) == pytest.approx(math.sqrt(4 / 3 * 0.5 / math.sqrt(2)))
    assert agc.iip3_amplitude(0.05, 0.0, 0.0) == math.inf


def test_cascade_of_one_stage():
    assert agc.cascade_iip3_dbm([agc.available_amplitude(0.0)]) == pytest.approx(0.0, abs=1e-9)
    assert agc.cascade_iip3_dbm([agc.available_amplitude(-7.0), math.inf]) == pytest.approx(-7.0)


def test_cascade_of_unequal_stages_in_either_order():
    weak, strong = agc.available_amplitude(0.0), 2 * agc.available_amplitude(0.0)
    forward = agc.cascade_iip3_dbm([weak, strong])
    assert forward == pytest.approx(-10 * math.log10(1.25))
    assert agc.cascade_iip3_dbm([strong, weak]) == pytest.approx(forward)
    assert forward < agc.cascade_iip3_dbm([weak])
    assert forward < agc.cascade_iip3_dbm([strong])


def test_cascade_rejects_a_missing_or_non_positive_stage():
    with pytest.raises(MeasureError):
        agc.cascade_iip3_dbm([])
    with pytest.raises(MeasureError):
        agc.cascade_iip3_dbm([0.5, 0.0])
    with pytest.raises(MeasureError):
        agc.cascade_iip3_dbm([-0.5, 0.5])
    with pytest.raises(MeasureError):
        agc.cascade_iip3_dbm([0.5, math.nan])


def test_compression_known_answer():
    assert agc.compression_db(0.05, -0.1, 0.0, 0.2) == pytest.approx(20 * math.log10(0.94))
    assert agc.compression_db(0.05, 0.1, 0.0, 0.2) == pytest.approx(20 * math.log10(1.06))
    assert agc.compression_db(0.05, -0.1, 10.0, 0.2) == pytest.approx(20 * math.log10(0.97))
    assert agc.compression_db(0.05, -0.1, 0.0, 0.0) == 0.0


def test_compression_rejects_a_drive_at_the_intercept():
    with pytest.raises(MeasureError):
        agc.compression_db(0.05, -0.1, 0.0, agc.iip3_amplitude(0.05, -0.1, 0.0))

# ----------------------------------------------------------------------------
# Output limiter
# ----------------------------------------------------------------------------

LINEAR = numpy.logspace(-2, 0, 9)


def test_limited_known_answer():
    assert agc.limited(1.0, 1.0, 1.0) == pytest.approx(1 / math.sqrt(2))
    assert agc.limited(0.5, 0.5, 2.0) == pytest.approx(0.5 / 2 ** 0.25)
    assert agc.limited(1e-4, 1.0, 2.0) == pytest.approx(1e-4, rel=1e-12)
    assert agc.limited(1e3, 0.5, 2.0) == pytest.approx(0.5, rel=1e-6)


@pytest.mark.parametrize("saturation, smoothness", [(0.4, 2.0), (0.25, 0.8)])
def test_limiter_fit_known_answer(saturation, smoothness):
    fitted = agc.limiter_fit(LINEAR, agc.limited(LINEAR, saturation, smoothness))
    assert fitted == pytest.approx((saturation, smoothness), rel=1e-4)


def test_limiter_fit_rejects_expansion_and_other_shapes():
    with pytest.raises(MeasureError, match="expands"):
        agc.limiter_fit(LINEAR, 1.2 * LINEAR)
    with pytest.raises(MeasureError, match="depart"):
        agc.limiter_fit(LINEAR, numpy.where(LINEAR > 0.3, 0.5 * LINEAR, LINEAR))


def test_limiter_fit_rejects_garbled_peaks():
    measured = agc.limited(LINEAR, 0.4, 2.0)
    with pytest.raises(MeasureError):
        agc.limiter_fit(LINEAR, measured[:-1])
    with pytest.raises(MeasureError):
        agc.limiter_fit(LINEAR, numpy.where(LINEAR == LINEAR[3], numpy.nan, measured))
    with pytest.raises(MeasureError):
        agc.limiter_fit(LINEAR, -measured)
    with pytest.raises(MeasureError):
        agc.limiter_fit(LINEAR[::-1].copy(), measured)

# ----------------------------------------------------------------------------
# Step responses and poles
# ----------------------------------------------------------------------------

STEP_TIME = numpy.linspace(0, 1e-6, 2001)


def two_exponentials(final, share, first, second):
    return final * (1 - share * numpy.exp(-STEP_TIME / first) - (1 - share) * numpy.exp(-STEP_TIME / second))


@pytest.mark.parametrize("share, first, second", [(0.6, 30e-9, 250e-9), (0.4, 250e-9, 30e-9)])
@pytest.mark.parametrize("final", [12.0, -12.0])
def test_two_time_constants_known_answer(final, share, first, second):
    fitted, fast_share, fast, slow = agc.two_time_constants(STEP_TIME, two_exponentials(final, share, first, second))
    assert fitted == pytest.approx(final, rel=0.02)
    assert fast_share == pytest.approx(0.6, rel=0.02)
    assert fast == pytest.approx(30e-9, rel=0.02)
    assert slow == pytest.approx(250e-9, rel=0.02)


def test_two_time_constants_rejects_ringing_and_a_delay():
    ringing = 5 * (1 - numpy.exp(-STEP_TIME / 100e-9) * numpy.cos(2 * math.pi * STEP_TIME / 200e-9))
    with pytest.raises(MeasureError, match="departs"):
        agc.two_time_constants(STEP_TIME, ringing)
    with pytest.raises(MeasureError, match="departs"):
        agc.two_time_constants(STEP_TIME, numpy.where(STEP_TIME > 0.5e-6, 5.0, 0.0))


def test_two_time_constants_rejects_a_ramp():
    with pytest.raises(MeasureError):
        agc.two_time_constants(STEP_TIME, 5 * STEP_TIME / STEP_TIME[-1])


def test_two_time_constants_rejects_garbled_responses():
    response = two_exponentials(12.0, 0.6, 30e-9, 250e-9)
    with pytest.raises(MeasureError):
        agc.two_time_constants(STEP_TIME, response[:-1])
    with pytest.raises(MeasureError):
        agc.two_time_constants(STEP_TIME, numpy.where(STEP_TIME == STEP_TIME[100], numpy.nan, response))
    with pytest.raises(MeasureError):
        agc.two_time_constants(STEP_TIME[::-1].copy(), response)
    with pytest.raises(MeasureError, match="no final value"):
        agc.two_time_constants(STEP_TIME, numpy.zeros_like(STEP_TIME))


def test_response_of_one_pole_at_its_corner():
    assert agc.response([1e6], [1e6])[0] == pytest.approx(0.5 - 0.5j)
    assert agc.response([1e6, 2e7], [3e6]) == pytest.approx(agc.response([2e7, 1e6], [3e6]))


def sweep(start, stop, per_decade=20):
    return numpy.logspace(math.log10(start), math.log10(stop), round(per_decade * math.log10(stop / start)) + 1)


def test_real_poles_known_answer_in_either_order():
    frequency = sweep(1e2, 1e9)
    for poles in ([1e6, 2e7], [2e7, 1e6]):
        dc, fitted, error = agc.real_poles(frequency, -3.0 * agc.response(poles, frequency), 2)
        assert dc == pytest.approx(-3.0, rel=1e-3)
        assert fitted == pytest.approx([1e6, 2e7], rel=1e-3)
        assert error < 1e-3


def test_real_poles_from_the_loop_sweep():
    frequency = sweep(1e4, 1e9)
    _, fitted, _ = agc.real_poles(frequency, 0.5 * agc.response([3e5, 8e6], frequency), 2)
    assert fitted == pytest.approx([3e5, 8e6], rel=0.03)


def test_real_poles_stop_where_feedthrough_rises():
    frequency = sweep(1e4, 1e9)
    response = agc.response([3e5, 8e6], frequency) + 1j * frequency / 1e10
    _, fitted, _ = agc.real_poles(frequency, response, 2)
    assert fitted == pytest.approx([3e5, 8e6], rel=0.05)


def test_real_poles_rejects_a_response_without_dc_gain():
    frequency = sweep(1e4, 1e9)
    with pytest.raises(MeasureError, match="no DC gain"):
        agc.real_poles(frequency, numpy.zeros(frequency.size), 2)


def test_real_poles_rejects_a_high_pass_response():
    frequency = sweep(1e4, 1e9)
    s = 1j * frequency / 1e6
    with pytest.raises(MeasureError):
        agc.real_poles(frequency, s / (1 + s), 2)


def test_real_poles_rejects_garbled_input():
    frequency = sweep(1e4, 1e9)
    response = agc.response([1e6, 2e7], frequency)
    with pytest.raises(MeasureError):
        agc.real_poles(frequency, response[:-1], 2)
    with pytest.raises(MeasureError):
        agc.real_poles(frequency, response, 0)
    with pytest.raises(MeasureError):
        agc.real_poles(frequency[::-1].copy(), response, 2)
    with pytest.raises(MeasureError, match="too few points"):
        agc.real_poles(frequency[:5], response[:5], 2)


def test_lag_of_one_pole_is_exact():
    pole, time_step = 1e6, 1e-9
    lag = agc.Lag([pole], time_step, 0.0)
    output = numpy.array([lag(1.0) for _ in range(5000)])
    time = time_step * numpy.arange(1, 5001)
    assert output == pytest.approx(1 - numpy.exp(-time * 2 * math.pi * pole), abs=1e-12)


def test_lag_holds_its_start():
    lag = agc.Lag([1e6, 3e6], 1e-9, 0.25)
    assert [lag(0.25) for _ in range(100)] == pytest.approx([0.25] * 100, abs=1e-15)


def test_node_of_one_pole_is_a_lag():
    pole, time_step = 1e6, 1e-9
    node = agc.Node([0.0, 0.5, 2.0], [pole] * 3, time_step, 0.0)
    lag = agc.Lag([pole], time_step, 0.0)
    assert [node(1.5) for _ in range(3000)] == pytest.approx([lag(1.5) for _ in range(3000)], abs=1e-12)


def node_time(p0, v1, start, target):
    """Time for dv/dt = r(T) - r(v), r(v) = 2 pi p0 (v + v^2 / (2 v1)), to go halfway from start to T.

    r(T) - r(v) = 2 pi p0 (T - v)(A + B v) with A = 1 + T / (2 v1) and B = 1 / (2 v1), whose
    partial fractions integrate to logarithms.
    """
    a, b = 1 + target / (2 * v1), 1 / (2 * v1)
    middle = (start + target) / 2
    return (math.log((target - start) / (target - middle)) + math.log((a + b * middle) / (a + b * start))) \
        / ((a + b * target) * 2 * math.pi * p0)


def halfway_steps(node, start, target):
    steps = 0
    while abs(node(target) - target) > abs(target - start) / 2:
        steps += 1
    return steps + 1


def test_node_charges_with_the_load_at_its_target():
    # poles p0 (1 + v / v1): a rising step is driven by the stiff load at its target
    p0, v1, time_step = 1e6, 0.1, 1e-11
    voltages = numpy.linspace(0.0, 1.0, 201)
    poles = p0 * (1 + voltages / v1)
    rising = halfway_steps(agc.Node(voltages, poles, time_step, 0.0), 0.0, 1.0) * time_step
    falling = halfway_steps(agc.Node(voltages, poles, time_step, 1.0), 1.0, 0.0) * time_step
    assert rising == pytest.approx(node_time(p0, v1, 0.0, 1.0), rel=2e-3)
    assert falling == pytest.approx(node_time(p0, v1, 1.0, 0.0), rel=2e-3)
    assert rising == pytest.approx(15.06e-9, rel=3e-3)
    assert falling == pytest.approx(24.54e-9, rel=3e-3)
    # a Lag of the pole at the start takes ln 2 / (2 pi p0), 110 ns, to rise halfway
    assert math.log(2) / (2 * math.pi * p0) > 7 * rising


def test_node_holds_its_start_and_refuses_garbled_poles():
    node = agc.Node([0.0, 1.0, 2.0], [1e6, 2e6, 4e6], 1e-9, 0.7)
    assert [node(0.7) for _ in range(10)] == [0.7] * 10
    with pytest.raises(MeasureError):
        agc.Node([0.0, 1.0, 0.5], [1e6, 2e6, 4e6], 1e-9, 0.0)
    with pytest.raises(MeasureError):
        agc.Node([0.0, 1.0, 2.0], [1e6, -2e6, 4e6], 1e-9, 0.0)
    with pytest.raises(MeasureError):
        agc.Node([0.0, 1.0, 2.0], [1e6, 2e6], 1e-9, 0.0)

# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------

# The gain falls 0.4 dB/mV from 30 dB and the detector reads 50 mV/dB from
# 0 mV at -41 dBV, so the loop settles at 50 (P + 61) / 21 mV with a return
# ratio of 20 at DC.
CONTROLS    = numpy.linspace(0.0, 100.0, 41)
DETECTOR    = numpy.logspace(-4, 0.5, 2251)
LOOP        = sweep(1e2, 1e9)
FILTER_POLE = 1e5
DB_PER_MV   = 0.4
MV_PER_DB   = 50.0
LOOP_DC     = MV_PER_DB * DB_PER_MV


COUPLING_SWEEP  = sweep(1e2, 1e8)
COUPLING_CORNER = 1e3


def high_pass(frequency, corner):
    s = 1j * frequency / corner
    return s / (1 + s)


def settled(power_dbm):
    return 50 * (power_dbm + 61) / 21


def parameters(shunt_poles=(), bias_poles=(), stage2_poles=(2e6,)):
    count = CONTROLS.size
    loop_filter = agc.response([FILTER_POLE], LOOP)
    bias_iq = numpy.linspace(0.0, 8.0, 17)
    return agc.Parameters(
        control_mv=CONTROLS, gain_db=30 - DB_PER_MV * CONTROLS, nf_db=2 + 0.02 * CONTROLS,
        iq_ma=4 - 0.01 * CONTROLS, vg_shunt=0.3 + 0.005 * CONTROLS,
        gate_gain=numpy.full(count, 2.0), stage2_gain=numpy.full(count, 3.0),
        feedback_m1=numpy.zeros((count, 3), complex), feedback_m3=numpy.zeros((count, 3), complex),
        bias_iq_ma=bias_iq, bias_gain_db=-10 + 5 * bias_iq,
        m1_iq_ma=numpy.array([3.0, 3.5, 4.0]), m1_taylor=numpy.array([[0.05, 0.0, -1e-6]] * 3),
        m3_taylor=(0.03, 0.0, -1e-6), saturation=50.0, smoothness=2.0,
        detector_amplitude=DETECTOR, detector_mv=20 * MV_PER_DB * numpy.log10(DETECTOR / 10 ** (-41 / 20)),
        detector_share=numpy.full(DETECTOR.size, 0.7), detector_fast_s=numpy.full(DETECTOR.size, 0.1e-9),
        detector_slow_s=numpy.full(DETECTOR.size, 0.5e-9), release_amplitude=DETECTOR,
        release_share=numpy.full(DETECTOR.size, 0.7), release_fast_s=numpy.full(DETECTOR.size, 0.1e-9),
        release_slow_s=numpy.full(DETECTOR.size, 0.5e-9), attack_from_mv=-20.0, attack_amplitude=DETECTOR,
        attack_share=numpy.full(DETECTOR.size, 0.7), attack_fast_s=numpy.full(DETECTOR.size, 0.1e-9),
        attack_slow_s=numpy.full(DETECTOR.size, 0.5e-9),
        loop_frequency=LOOP,
        chain_filter=numpy.array([loop_filter] * count),
        chain_shunt=numpy.array([0.5 * loop_filter * agc.response(shunt_poles, LOOP)] * count),
        chain_bias=numpy.array([-2e-4 * loop_filter * agc.response(bias_poles, LOOP)] * count),
        chain_stage2=numpy.array([1e-3 * loop_filter * agc.response(stage2_poles, LOOP)] * count),
        chain_d1=numpy.zeros((count, LOOP.size), complex),
        bias_d1_v=1.7 - 0.01 * bias_iq, coupling_frequency=COUPLING_SWEEP,
        coupling=0.9 * high_pass(COUPLING_SWEEP, COUPLING_CORNER), stage2_db_per_v=numpy.zeros(count),
        stage2_bias_v=numpy.full(count, 0.8), stage2_held_v=numpy.zeros((count, 0)),
        stage2_held_db=numpy.zeros((count, 0)), stage2_stilled_db=30 - DB_PER_MV * CONTROLS)


@pytest.mark.parametrize("power", [-50.0, -40.0, -25.0])
def test_settled_control_is_the_loop_root(power):
    assert agc.Channel(parameters()).settled_mv(power) == pytest.approx(settled(power), abs=0.01)


def test_settled_control_rests_below_the_loop_start():
    assert agc.Channel(parameters()).settled_mv(-70.0) == 0.0


def test_settled_control_fails_beyond_the_sweep():
    with pytest.raises(MeasureError, match="ends before the loop settles"):
        agc.Channel(parameters()).settled_mv(-17.0)


def test_return_ratio_at_dc():
    _, ratio = agc.Channel(parameters()).return_ratio(-40.0, settled(-40.0))
    assert ratio[0].real == pytest.approx(LOOP_DC, rel=5e-3)
    assert abs(ratio[0].imag) < 1e-3


def test_phase_margin_of_a_one_pole_loop():
    margin, peak = measure.phase_margin(*agc.Channel(parameters()).return_ratio(-40.0))
    assert peak == pytest.approx(LOOP_DC, rel=5e-3)
    assert margin == pytest.approx(180 - math.degrees(math.atan(math.sqrt(LOOP_DC ** 2 - 1))), abs=0.5)
    assert margin == pytest.approx(90.0, abs=5.0)


def test_channel_iip3_of_two_stages():
    stages = dataclasses.replace(parameters(), m1_taylor=numpy.array([[0.05, 0.0, -0.1]] * 3),
                                 m3_taylor=(0.03, 0.0, -0.05))
    first, second = math.sqrt(4 / 3 * 0.5) / 2, math.sqrt(4 / 3 * 0.6) / 3
    source = 1 / math.sqrt(1 / first ** 2 + 1 / second ** 2)
    expected = 10 * math.log10(source ** 2 / 400 / 1e-3)
    assert agc.Channel(stages).iip3_dbm(50.0) == pytest.approx(expected, abs=1e-6)


def test_m1_taylor_is_quadratic_in_current():
    currents = numpy.array([3.0, 3.5, 4.0])
    rows = numpy.column_stack([0.01 * currents ** 2, -0.02 * currents, 0.1 + 0.0 * currents])
    channel = agc.Channel(dataclasses.replace(parameters(), m1_iq_ma=currents, m1_taylor=rows))
    assert channel.m1_taylor(3.2) == pytest.approx([0.01 * 3.2 ** 2, -0.064, 0.1])
    assert channel.m1_taylor(5.0) == pytest.approx([0.16, -0.08, 0.1])


def test_channel_rejects_a_falling_detector():
    with pytest.raises(MeasureError):
        agc.Channel(dataclasses.replace(parameters(), detector_mv=-parameters().detector_mv))


def test_detector_beyond_its_sweep_fails():
    with pytest.raises(MeasureError):
        agc.Channel(parameters()).detector_mv(4.0)


def test_fits_recover_the_chain_poles():
    channel = agc.Channel(parameters((1e6, 5e6, 3e7), (2e6, 8e6, 4e7)))
    poles = channel.fit_dynamics(50.0)
    assert poles["filter"] == pytest.approx([FILTER_POLE], rel=1e-2)
    assert poles["shunt"] == pytest.approx([1e6, 5e6, 3e7], rel=1e-2)
    assert poles["bias"] == pytest.approx([2e6, 8e6, 4e7], rel=1e-2)
    channel.fit_paths()
    assert channel.path_poles("bias", 37.0) == pytest.approx([2e6, 8e6, 4e7], rel=1e-2)


def test_step_settles_where_the_loop_does():
    channel = agc.Channel(parameters((2e7, 5e7, 1e8), (3e7, 6e7, 1.2e8)))
    channel.fit_dynamics(settled(-30.0))
    channel.fit_paths()
    _, gains = channel.step_response(-50.0, -30.0, 1e-6)
    assert gains[0] == pytest.approx(channel.gain_db(-30.0, settled(-50.0)), abs=1e-3)
    assert gains[-1] == pytest.approx(channel.gain_db(-30.0, settled(-30.0)), abs=0.02)


def test_stage2_coupling_dips_the_gain_after_the_step():
    base = parameters((2e7, 5e7, 1e8), (3e7, 6e7, 1.2e8))
    responses = []
    for sensitivity in (0.0, 50.0):
        channel = agc.Channel(dataclasses.replace(base, stage2_db_per_v=numpy.full(CONTROLS.size, sensitivity)))
        channel.fit_dynamics(settled(-30.0))
        channel.fit_paths()
        responses.append(channel.step_response(-50.0, -30.0, 0.5e-6)[1])
    # iq falls 0.01 mA per mV of control and d1 rises 10 mV per mA, so stage 2's gate
    # stays this much higher, which the loop holds down by its DC return ratio
    rise = 0.9 * 0.01 * 0.01 * (settled(-30.0) - settled(-50.0))
    assert (responses[1] - responses[0])[-1] == pytest.approx(50.0 * rise / (1 + LOOP_DC), rel=0.1)


def test_fits_recover_the_stage2_poles_behind_the_d1_coupling():
    # d1 reaches M3's gate through Cc2 five times as strongly as M4's node does, and the
    # fit must see only the latter
    base = parameters((1e6, 5e6, 3e7), (2e6, 8e6, 4e7), (1.5e6, 6e6, 3e7))
    s = 2j * math.pi * LOOP
    d1 = -5e-3 * agc.response([FILTER_POLE, 2e6], LOOP)
    gate = base.chain_stage2 + 0.9 * s / (s + 2 * math.pi * COUPLING_CORNER) * d1
    channel = agc.Channel(dataclasses.replace(base, chain_stage2=gate,
                                              chain_d1=numpy.array([d1] * CONTROLS.size)))
    poles = channel.fit_dynamics(50.0)
    assert poles["stage2"] == pytest.approx([1.5e6, 6e6, 3e7], rel=1e-2)
    assert channel.fit_error["stage2"] < 1e-2
    channel.fit_paths()
    assert channel.path_poles("stage2", 37.0) == pytest.approx([1.5e6, 6e6, 3e7], rel=1e-2)


def stage2_held(base, db_per_v, share_db_per_mv=None):
    """M3's gate rising 1 mV/mV from 0.8 V, held at 0 to 3/4 of its rise, the gain falling db_per_v under it.

    Stage 2's added current gives share_db_per_mv in all, by default as much as M3's gate does.
    """
    gate = 0.8 + 1e-3 * CONTROLS
    held_v = 0.8 + numpy.outer(gate - 0.8, [0.0, 0.25, 0.5, 0.75])
    held_db = base.gain_db[:, None] - db_per_v * (gate[:, None] - held_v)
    share = db_per_v * 1e-3 if share_db_per_mv is None else share_db_per_mv
    return dataclasses.replace(base, stage2_bias_v=gate, stage2_held_v=held_v, stage2_held_db=held_db,
                               stage2_stilled_db=base.gain_db - share * CONTROLS,
                               stage2_db_per_v=numpy.full(CONTROLS.size, float(db_per_v)),
                               bias_d1_v=numpy.full(base.bias_iq_ma.size, 1.7))


@pytest.mark.parametrize("share", [0.1, 0.2])
def test_return_ratio_carries_the_stage2_lag(share):
    # M3's gate rises 1 mV/mV and gives 0.1 dB/mV through a pole at 1 MHz, M7 the rest of
    # stage 2's share with the first stage's bias (-0.05 dB/mV) through a pole at 4 MHz,
    # and the shunt what remains of -0.4 dB/mV, so with P1 and P3 the first stage's and
    # M3's poles T = 50 F (0.35 + share + (0.15 - share) P1 - 0.1 P3)
    base = parameters(bias_poles=(4e6,), stage2_poles=(1e6,))
    frequency, ratio = agc.Channel(stage2_held(base, 100.0, share)).return_ratio(-40.0, settled(-40.0))
    s = 2j * math.pi * frequency
    detector = 0.7 / (1 + s * 0.1e-9) + 0.3 / (1 + s * 0.5e-9)
    loop_filter = agc.response([FILTER_POLE], frequency) / agc.response([FILTER_POLE], frequency[:1])
    gate = agc.response([1e6], frequency) / agc.response([1e6], frequency[:1])
    bias = agc.response([4e6], frequency) / agc.response([4e6], frequency[:1])
    expected = MV_PER_DB * detector * loop_filter * (0.35 + share + (0.15 - share) * bias - 0.1 * gate)
    assert ratio == pytest.approx(expected, rel=2e-3)
    assert ratio[0].real == pytest.approx(LOOP_DC, rel=5e-3)
    at_pole = numpy.argmin(numpy.abs(frequency - 1e6))
    assert abs(ratio[at_pole] / loop_filter[at_pole]) == pytest.approx(
        50 * abs(0.35 + share + (0.15 - share) / (1 + 0.25j) - 0.1 / (1 + 1j)), rel=2e-3)


def test_stage2_lag_slows_the_step_only_when_slow():
    # M3 as fast as the shunt and the first stage's bias keeps stage 2 where they set it
    shunt = (2e7, 5e7, 1e8)
    base = dataclasses.replace(parameters(shunt, shunt), iq_ma=4 + 0.01 * CONTROLS)
    responses = []
    for db_per_v, poles in ((0.0, shunt), (100.0, shunt), (100.0, (3e5, 6e5, 1.2e6))):
        lagging = dataclasses.replace(stage2_held(base, db_per_v), chain_stage2=numpy.array(
            [1e-3 * agc.response([FILTER_POLE, *poles], LOOP)] * CONTROLS.size))
        channel = agc.Channel(lagging)
        channel.fit_dynamics(settled(-30.0))
        channel.fit_paths()
        responses.append(channel.step_response(-50.0, -30.0, 3e-6))
    (times, alone), (_, fast), (_, slow) = responses
    assert fast == pytest.approx(alone, abs=1e-6)
    assert slow[-1] == pytest.approx(alone[-1], abs=0.05)
    final = alone[-1]
    assert measure.settle_within(times, slow, final, 0.05) > 2 * measure.settle_within(times, alone, final, 0.05)


def test_m7_share_moves_with_the_first_stages_bias():
    # stage 2 adds 0.1 dB/mV through M7 and M4 alone, and the first stage's bias adds nothing
    shunt, slow = (2e7, 5e7, 1e8), (3e5, 6e5, 1.2e6)
    bias_iq = numpy.linspace(0.0, 8.0, 17)
    responses = []
    for share, poles in ((0.0, shunt), (0.1, shunt), (0.1, slow)):
        base = dataclasses.replace(parameters(shunt, poles, shunt), iq_ma=4 + 0.01 * CONTROLS,
                                   bias_gain_db=numpy.zeros(bias_iq.size))
        channel = agc.Channel(stage2_held(base, 0.0, share))
        channel.fit_dynamics(settled(-30.0))
        channel.fit_paths()
        responses.append(channel.step_response(-50.0, -30.0, 3e-6))
    (times, alone), (_, fast), (_, late) = responses
    assert fast == pytest.approx(alone, abs=1e-6)
    final = alone[-1]
    assert measure.settle_within(times, late, final, 0.05) > 2 * measure.settle_within(times, alone, final, 0.05)


def test_stage2_row_known_answer_in_either_order():
    # held gates 0.9 and 0.95 V under the settled 1.0 V, slope 20 dB/V above it
    for order in ([0, 1], [1, 0]):
        row = agc.stage2_row(numpy.array([0.9, 0.95])[order], numpy.array([5.0, 7.0])[order], 1.0, 8.0, 20.0)
        assert row(0.925) == pytest.approx(6.0)
        assert row(0.975) == pytest.approx(7.5)
        assert row(0.85) == pytest.approx(3.0)
        assert row(1.1) == pytest.approx(10.0)
    flat = agc.stage2_row([1.0, 1.0], [8.0, 8.0], 1.0, 8.0, 20.0)
    assert flat(0.9) == pytest.approx(6.0) and flat(1.05) == pytest.approx(9.0)


def test_stage2_db_between_controls():
    base = stage2_held(parameters(), 100.0)
    channel = agc.Channel(base)
    # at 51.25 mV the rows of 50 and 52.5 mV hold their settled gates at 0.85 and 0.8525 V
    assert channel.stage2_db(51.25, 0.8) == pytest.approx(30 - 0.4 * 51.25 - 100 * 0.05125, abs=1e-9)
    assert channel.stage2_db(50.0, 0.86) == pytest.approx(30 - 20 + 100 * 0.01, abs=1e-9)


def test_stage2_row_rejects_garbled_points():
    with pytest.raises(MeasureError):
        agc.stage2_row([0.9, numpy.nan], [5.0, 7.0], 1.0, 8.0, 20.0)
    with pytest.raises(MeasureError, match="above the settled"):
        agc.stage2_row([0.9, 1.05], [5.0, 7.0], 1.0, 8.0, 20.0)
    with pytest.raises(MeasureError):
        agc.stage2_row([0.9, 0.95], [5.0, 7.0], 1.0, 8.0, math.nan)


@pytest.mark.parametrize("field, value", [
    ("chain_stage2", numpy.zeros((CONTROLS.size, LOOP.size), complex)),
    ("chain_stage2", numpy.full((CONTROLS.size, LOOP.size), numpy.nan, complex)),
    ("chain_d1", numpy.zeros((CONTROLS.size - 1, LOOP.size), complex)),
    ("stage2_stilled_db", numpy.where(CONTROLS == 50.0, numpy.nan, 20.0)),
    ("stage2_held_v", numpy.full((CONTROLS.size - 1, 2), 0.8)),
    ("stage2_held_db", numpy.full((CONTROLS.size, 3), 20.0)),
    ("stage2_bias_v", numpy.where(CONTROLS == 50.0, numpy.nan, 0.8)),
])
def test_channel_rejects_a_garbled_stage2_path(field, value):
    with pytest.raises(MeasureError):
        agc.Channel(dataclasses.replace(parameters(), **{field: value}))


def test_detector_release_is_used_when_the_input_falls():
    base = parameters()
    channel = agc.Channel(dataclasses.replace(base, release_share=numpy.full(DETECTOR.size, 0.2),
                                              release_slow_s=numpy.full(DETECTOR.size, 9e-9)))
    assert channel._detector_dynamics(0.1, falling=True) == pytest.approx((0.2, 0.1e-9, 9e-9))
    assert channel._detector_dynamics(0.1, falling=False) == pytest.approx((0.7, 0.1e-9, 0.5e-9))


def _fitted_below(kind, top):
    """The channel with the detector's release or attack fitted only at the levels in top."""
    count = int(top.sum())
    return agc.Channel(dataclasses.replace(parameters(), **{
        f"{kind}_amplitude": DETECTOR[top], f"{kind}_share": numpy.full(count, 0.7),
        f"{kind}_fast_s": numpy.full(count, 0.1e-9), f"{kind}_slow_s": numpy.full(count, 0.5e-9)}))


def test_detector_release_beyond_its_sweep_fails():
    channel = _fitted_below("release", DETECTOR < 0.5)
    assert channel._detector_dynamics(0.4, falling=True) == pytest.approx((0.7, 0.1e-9, 0.5e-9))
    with pytest.raises(MeasureError, match="release was not fitted"):
        channel._detector_dynamics(0.6, falling=True)


def test_detector_attack_is_used_for_a_rise_from_far_below():
    channel = agc.Channel(dataclasses.replace(parameters(), attack_share=numpy.full(DETECTOR.size, 0.4),
                                              attack_slow_s=numpy.full(DETECTOR.size, 7e-9)))
    assert channel._detector_dynamics(0.1, attack=True) == pytest.approx((0.4, 0.1e-9, 7e-9))
    assert channel._detector_dynamics(0.1) == pytest.approx((0.7, 0.1e-9, 0.5e-9))
    # a fall takes the release whatever the rise was
    assert channel._detector_dynamics(0.1, falling=True, attack=True) == pytest.approx((0.7, 0.1e-9, 0.5e-9))


def test_detector_attack_beyond_its_sweep_or_from_no_level_fails():
    channel = _fitted_below("attack", DETECTOR < 0.5)
    with pytest.raises(MeasureError, match="attack was not fitted"):
        channel._detector_dynamics(0.6, attack=True)
    with pytest.raises(MeasureError, match="attacks rise"):
        agc.Channel(dataclasses.replace(parameters(), attack_from_mv=math.nan))
    with pytest.raises(MeasureError, match="attack sweep"):
        agc.Channel(dataclasses.replace(parameters(), attack_amplitude=DETECTOR[::-1].copy()))


def test_slow_attack_from_the_weak_state_lengthens_the_step():
    # the weak state's output stands under the attacks' base level only with the level raised
    base = parameters((2e7, 5e7, 1e8), (3e7, 6e7, 1.2e8))
    starts = []
    for attack_from in (-1e3, 1e3):
        channel = agc.Channel(dataclasses.replace(base, attack_from_mv=attack_from,
                                                  attack_slow_s=numpy.full(DETECTOR.size, 200e-9)))
        channel.fit_dynamics(settled(-20.0))
        channel.fit_paths()
        times, gains = channel.step_response(-50.0, -20.0, 3e-6)
        # the time at which the gain has fallen halfway to its end
        starts.append(times[numpy.argmax(gains < (gains[0] + gains[-1]) / 2)])
    assert starts[1] > 1.2 * starts[0]


def test_slow_release_lengthens_the_step():
    base = parameters((2e7, 5e7, 1e8), (3e7, 6e7, 1.2e8))
    settles = []
    for release in (0.5e-9, 200e-9):
        channel = agc.Channel(dataclasses.replace(base, release_slow_s=numpy.full(DETECTOR.size, release)))
        channel.fit_dynamics(settled(-20.0))
        channel.fit_paths()
        times, gains = channel.step_response(-50.0, -20.0, 3e-6)
        settles.append(measure.settle_within(times, gains, gains[-1], 0.05))
    assert settles[1] > settles[0]


def test_high_pass_known_answer():
    frequency = sweep(1e2, 1e8)
    gain, corner, error = agc.high_pass(frequency, -0.8 * high_pass(frequency, 2e5))
    assert gain == pytest.approx(-0.8, rel=1e-3) and corner == pytest.approx(2e5, rel=1e-3)
    assert error < 1e-3


def test_high_pass_rejects_garbled_input():
    frequency = sweep(1e2, 1e8)
    response = high_pass(frequency, 2e5)
    with pytest.raises(MeasureError):
        agc.high_pass(frequency, response[:-1])
    with pytest.raises(MeasureError):
        agc.high_pass(frequency, numpy.where(frequency > 1e6, numpy.nan, response))
    with pytest.raises(MeasureError):
        agc.high_pass(frequency, agc.response([2e5], frequency))


def one_pole_loop(dc_gain, pole, extra=()):
    frequency = sweep(1e3, 1e10)
    return frequency, dc_gain * agc.response([pole, *extra], frequency)


def test_loop_margin_of_one_pole_is_ninety_degrees():
    margin, peak = agc.loop_margin(*one_pole_loop(10.0, 1e5))
    assert margin == pytest.approx(180 - math.degrees(math.atan(math.sqrt(99))), abs=0.2)
    assert peak == pytest.approx(10.0, rel=1e-3)


def test_loop_margin_counts_phase_past_minus_180():
    margin, _ = agc.loop_margin(*one_pole_loop(1000.0, 1e5, (1e6, 1e6, 1e6)))
    assert margin < 0


def test_loop_margin_of_a_loop_under_one_is_180():
    assert agc.loop_margin(*one_pole_loop(0.5, 1e5))[0] == 180.0


def test_loop_margin_rejects_garbled_loops():
    frequency, ratio = one_pole_loop(10.0, 1e5)
    with pytest.raises(MeasureError):
        agc.loop_margin(frequency, -ratio)
    with pytest.raises(MeasureError):
        agc.loop_margin(frequency[:-1], ratio)
    with pytest.raises(MeasureError):
        agc.loop_margin(frequency[:40], ratio[:40])


# ----------------------------------------------------------------------------
# Quasi-static two-tone
# ----------------------------------------------------------------------------

SPECTRUM     = nonlinear.Spectrum(twotone.TONES)
CUBIC_G1     = 0.05
CUBIC_G3     = -0.5
LOAD         = 100.0
CUBIC_GATE   = numpy.linspace(0.2, 0.8, 121)
CUBIC_DRAIN  = numpy.linspace(0.0, 1.8, 37)


def cubic_table(g3=CUBIC_G3):
    gate, drain = numpy.meshgrid(CUBIC_GATE, CUBIC_DRAIN, indexing="ij")
    current = 1e-3 + CUBIC_G1 * (gate - 0.5) + g3 * (gate - 0.5) ** 3 + 0 * drain
    return nonlinear.Table(CUBIC_GATE, CUBIC_DRAIN, [0.0], current[None])


def cubic_stage(gate_gain=1.0, g3=CUBIC_G3, degeneration=0.0):
    """A transconductor into a load, its gate driven from port 1 and its current degenerated by a resistance."""
    share = 1 / (1 + CUBIC_G1 * degeneration)
    transfer = numpy.zeros((2, 3, SPECTRUM.bins.size), dtype=complex)
    transfer[0, 0] = gate_gain * share
    transfer[0, 1] = -degeneration * share
    transfer[1, 0] = -LOAD * CUBIC_G1 * gate_gain * share
    transfer[1, 1] = -LOAD * share
    network = nonlinear.Network(["g", "out"], ["out", "g"], transfer, {"g": 0.5, "out": 1.0})
    return network, [nonlinear.Transistor("m", "out", "g", "0", cubic_table(g3))]


def cubic_iip3_dbm(gate_gain=1.0):
    amplitude = math.sqrt(4 / 3 * abs(CUBIC_G1 / CUBIC_G3)) / gate_gain
    return 10 * math.log10(amplitude ** 2 / (8 * 50) / 1e-3)


def test_spectrum_keeps_the_products_to_fifth_order():
    bins = list(SPECTRUM.bins)
    low = twotone.on_grid(twotone.TONES.low, twotone.TONES.base)
    for line in (0, 1, 2, low - 2, low - 1, low, low + 1, low + 2, low + 3, 2 * low, 2 * low + 2, 3 * low + 3):
        assert line in bins
    assert low + 4 not in bins and 4 * low not in bins
    assert SPECTRUM.index(twotone.TONES.im3_low) == bins.index(low - 1)


def test_waveform_and_phasors_invert():
    phasors = numpy.zeros(SPECTRUM.bins.size, dtype=complex)
    phasors[0] = 0.3
    phasors[3] = 0.1 - 0.2j
    phasors[-1] = 1e-3j
    samples = SPECTRUM.waveform(phasors)
    assert samples.mean() == pytest.approx(0.3)
    assert SPECTRUM.phasors(samples) == pytest.approx(phasors, abs=1e-12)


def test_cubic_intercept_known_answer():
    network, transistors = cubic_stage()
    result, solution = nonlinear.intermodulation(network, transistors, SPECTRUM, -50.0, output="out")
    assert result.iip3_low_dbm == pytest.approx(cubic_iip3_dbm(), abs=0.1)
    assert result.iip3_high_dbm == pytest.approx(cubic_iip3_dbm(), abs=0.1)
    assert result.fundamental_low_dbm - result.input_dbm == pytest.approx(
        20 * math.log10(2 * LOAD * CUBIC_G1), abs=0.01)


def test_cubic_intercept_falls_with_gate_gain_and_sign():
    network, transistors = cubic_stage(gate_gain=2.0)
    result, _ = nonlinear.intermodulation(network, transistors, SPECTRUM, -50.0, output="out")
    assert result.iip3_low_dbm == pytest.approx(cubic_iip3_dbm() - 6.02, abs=0.1)
    network, transistors = cubic_stage(g3=-CUBIC_G3)
    expanding, _ = nonlinear.intermodulation(network, transistors, SPECTRUM, -50.0, output="out")
    assert expanding.iip3_low_dbm == pytest.approx(cubic_iip3_dbm(), abs=0.1)


def test_degeneration_raises_the_intercept():
    # degeneration scales the tones and the IM3 current each by 1 / (1 + g1 R)
    network, transistors = cubic_stage(degeneration=20.0)
    result, solution = nonlinear.intermodulation(network, transistors, SPECTRUM, -50.0, output="out")
    assert result.iip3_low_dbm == pytest.approx(cubic_iip3_dbm() + 30 * math.log10(1 + CUBIC_G1 * 20.0), abs=0.1)
    assert solution.iterations > 2


def test_cubic_drain_charge_known_answer():
    # Q = q3 v^3 on the drain draws j w q3 v^3, so IM3 at 2 f1 - f2 is (3/4) w q3 A^3
    q3 = 2e-12
    gate, drain = numpy.meshgrid(CUBIC_GATE, CUBIC_DRAIN, indexing="ij")
    current = 1e-3 + CUBIC_G1 * (gate - 0.5) + 0 * drain
    charge = q3 * (gate - 0.5) ** 3 + 0 * drain
    table = nonlinear.Table(CUBIC_GATE, CUBIC_DRAIN, [0.0], current[None], (charge[None], 0 * charge[None],
                                                                             0 * charge[None]))
    network, _ = cubic_stage()
    result, _ = nonlinear.intermodulation(network, [nonlinear.Transistor("m", "out", "g", "0", table)], SPECTRUM,
                                          -50.0, output="out")
    amplitude = math.sqrt(4 / 3 * CUBIC_G1 / (q3 * 2 * math.pi * twotone.TONES.im3_low))
    assert result.iip3_low_dbm == pytest.approx(10 * math.log10(amplitude ** 2 / (8 * 50) / 1e-3), abs=0.1)


def test_intercept_is_read_at_the_tone_level():
    network, transistors = cubic_stage()
    strong, _ = nonlinear.intermodulation(network, transistors, SPECTRUM, -20.0, output="out")
    weak, _ = nonlinear.intermodulation(network, transistors, SPECTRUM, -50.0, output="out")
    assert abs(strong.iip3_low_dbm - weak.iip3_low_dbm) > 0.3


def test_table_planes_follow_the_bulk():
    gate, drain = numpy.linspace(0.0, 1.0, 21), numpy.linspace(0.0, 1.0, 11)
    bulk = numpy.array([-0.1, -0.05, 0.0, 0.05, 0.1])
    b, g, d = numpy.meshgrid(bulk, gate, drain, indexing="ij")
    current = 1e-3 * (1 + g ** 2 + 0.5 * d) * (1 + 2 * b + 3 * b ** 2)
    table = nonlinear.Table(gate, drain, bulk, current)
    assert float(table(0.4, 0.3, 0.03)) == pytest.approx(1e-3 * 1.31 * (1 + 0.06 + 0.0027), rel=1e-9)
    gm, gds, gmb = table.gradient(0.4, 0.3, 0.03)
    assert gm == pytest.approx(1e-3 * 0.8 * 1.0627, rel=1e-6)
    assert gds == pytest.approx(1e-3 * 0.5 * 1.0627, rel=1e-6)
    assert gmb == pytest.approx(1e-3 * 1.31 * (2 + 0.18), rel=1e-6)


def test_swing_beyond_the_table_fails():
    network, transistors = cubic_stage(gate_gain=10.0)
    with pytest.raises(MeasureError, match="past the table"):
        nonlinear.intermodulation(network, transistors, SPECTRUM, -5.0, output="out")


def test_one_plane_refuses_a_moving_bulk():
    with pytest.raises(MeasureError, match="one plane"):
        cubic_table()(0.5, 1.0, numpy.array([0.0, 0.01]))


def test_runaway_substitution_fails():
    network, transistors = cubic_stage(degeneration=-19.0)
    with pytest.raises(MeasureError):
        nonlinear.intermodulation(network, transistors, SPECTRUM, -20.0, output="out")


def test_garbled_tables_and_networks_fail():
    table = cubic_table()
    current = table.current.copy()
    current[0, 3, 3] = numpy.nan
    with pytest.raises(MeasureError, match="not finite"):
        nonlinear.Table(CUBIC_GATE, CUBIC_DRAIN, [0.0], current)
    with pytest.raises(MeasureError):
        nonlinear.Table(CUBIC_GATE, CUBIC_DRAIN[:-1], [0.0], table.current)
    with pytest.raises(MeasureError, match="must rise"):
        nonlinear.Table(CUBIC_GATE[::-1], CUBIC_DRAIN, [0.0], table.current)
    network, transistors = cubic_stage()
    with pytest.raises(MeasureError, match="no bias"):
        nonlinear.Network(["g", "out"], ["out", "g"], network.transfer, {"g": 0.5})
    with pytest.raises(MeasureError):
        nonlinear.solve(nonlinear.Network(["g", "out"], ["out", "g"], network.transfer[:, :, :-1], network.bias),
                        transistors,
                        SPECTRUM, 0.01)
    transfer = network.transfer.copy()
    transfer[1, 0, 4] = numpy.inf
    with pytest.raises(MeasureError, match="not finite"):
        nonlinear.Network(["g", "out"], ["out", "g"], transfer, network.bias)


def test_worse_error_in_either_order():
    model, transistors = {"high": -18.0, "low": -2.0}, {"high": -19.2, "low": -1.5}
    assert nonlinear.worse_error(model, transistors) == ("high", pytest.approx(1.2))
    assert nonlinear.worse_error(transistors, model) == ("high", pytest.approx(1.2))
    model, transistors = {"high": -18.0, "low": -2.0}, {"high": -18.5, "low": -3.4}
    assert nonlinear.worse_error(model, transistors) == ("low", pytest.approx(1.4))
    assert nonlinear.worse_error(transistors, model) == ("low", pytest.approx(1.4))


@pytest.mark.parametrize("model, transistors", [
    ({"high": -18.0}, {"high": -19.0, "low": -1.5}),
    ({"high": -18.0, "low": math.nan}, {"high": -19.0, "low": -1.5}),
    ({"high": -18.0, "low": None}, {"high": -19.0, "low": -1.5}),
    ({}, {}),
])
def test_worse_error_of_missing_states_fails(model, transistors):
    with pytest.raises(MeasureError):
        nonlinear.worse_error(model, transistors)


class FakeSession:
    """Answers the commands of the network and table runs from known functions."""

    def __init__(self, response, current, garble=None):
        self.response, self.current, self.garble = response, current, garble
        self.driven, self.vectors, self.params = None, {}, {}

    def command(self, text):
        words = text.split()
        if words[0] == "alter" and words[-1] == "acmag=1":
            self.driven = words[1]
        elif words[0] == "alterparam":
            name, value = words[1].split("=")
            self.params[name] = float(value)
        elif words[0] == "ac":
            count, low, high = int(words[2]), float(words[3]), float(words[4])
            frequency = numpy.linspace(low, high, count)
            if self.garble == "frequency":
                frequency = frequency * 1.01
            self.vectors = {"frequency": frequency.astype(complex)}
        elif words[0] == "dc":
            gate = numpy.arange(float(words[2]), float(words[3]) + 1e-9, float(words[4]))
            drain = numpy.arange(float(words[6]), float(words[7]) + 1e-9, float(words[8]))
            inner, outer = numpy.meshgrid(gate, drain)
            name = words[1][3:]
            bulk = self.params.get(f"vbulk_{name}", 0.0)
            current = self.current(inner, outer, bulk).ravel()
            if self.garble == "sweep":
                current = current[:-1]
            self.vectors = {f"v(t{name}_g)": inner.ravel(), f"v(t{name}_d)": outer.ravel(),
                            f"i(vd_{name})": -current}
            for terminal, scale in (("qd", 1.0), ("qg", 2.0), ("qs", 3.0)):
                self.vectors[f"@m.x{name}.msky130_fd_pr__nfet_01v8[{terminal}]"] = scale * 1e-15 * current
        return []

    def scalar(self, expression):
        return 0.5

    def vector(self, name):
        if name in self.vectors:
            return self.vectors[name]
        node = name[2:-1]
        return numpy.array([self.response(self.driven, node, frequency)
                            for frequency in self.vectors["frequency"].real])


class FakeDevice:
    model = "sky130_fd_pr__nfet_01v8"
    pins = ["d", "g", "0", "0"]


FAKE_DEVICES = [("m", FakeDevice(), "d", "g", "0")]


def fake_response(source, node, frequency):
    return (1 + 1j * frequency / 1e9) * (2.0 if node == "d" else 1.0) * (3.0 if source == "vport1" else 1.0)


def test_network_from_ac_runs():
    session = FakeSession(fake_response, None)
    network = nonlinear.measure_network(session, FAKE_DEVICES, SPECTRUM, output="d")
    assert network.nodes == ["d", "g"] and network.injected == ["d", "g"]
    line = SPECTRUM.index(twotone.TONES.high)
    assert network.transfer[0, 0, line] == pytest.approx(6 * (1 + 2.44j))
    assert network.transfer[1, 2, line] == pytest.approx(1 + 2.44j)
    assert network.transfer[0, 1, 0] == pytest.approx(2.0)
    assert network.bias == {"d": 0.5, "g": 0.5}


def test_network_from_other_frequencies_fails():
    with pytest.raises(MeasureError, match="other frequencies"):
        nonlinear.measure_network(FakeSession(fake_response, None, "frequency"), FAKE_DEVICES, SPECTRUM, output="d")


def square_law(gate, drain, bulk):
    return 1e-3 * (gate - 0.4) ** 2 * (1 + 0.1 * drain) * (1 + bulk)


def test_table_from_dc_sweeps():
    session = FakeSession(None, square_law)
    table = nonlinear.sweep_table(session, "m", FakeDevice(), "d", (0.8, 1.0, 0.0), moving_bulk=False)
    assert float(table(0.85, 1.2, 0.0)) == pytest.approx(square_law(0.85, 1.2, 0.0), rel=1e-6)
    assert float(table(0.85, 1.2, 0.0, "gate_charge")) == pytest.approx(2e-15 * square_law(0.85, 1.2, 0.0), rel=1e-6)
    moving = nonlinear.sweep_table(session, "m", FakeDevice(), "d", (0.8, 1.0, -0.2), moving_bulk=True)
    assert float(moving(0.85, 1.2, -0.15)) == pytest.approx(square_law(0.85, 1.2, -0.15), rel=1e-6)


def test_table_from_a_short_sweep_fails():
    with pytest.raises(MeasureError, match="unequal length"):
        nonlinear.sweep_table(FakeSession(None, square_law, "sweep"), "m", FakeDevice(), "d", (0.8, 1.0, 0.0),
                              moving_bulk=False)
