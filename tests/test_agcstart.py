# ============================================================================
# test_agcstart.py   Known answers for the AGC start
# ============================================================================

import json
import math
from pathlib import Path

import numpy
import pytest
from scipy import optimize

from tatgain import agcstart
from tatgain.measure import MeasureError
from tatgain.model import output_amplitude

CASES = Path(__file__).parent / "cases"

# gain flat up to the knee, then falling 2 dB/mV; detector rise 8 mV at 31.6 mV peak
CONTROLS  = numpy.arange(-1.0, 12.0001, 0.25)
KNEE_MV   = 8.0
SLOPE     = 2.0
FLAT_DB   = 26.0
SQUARE_MV = 8000.0


def gains(controls=CONTROLS, slope=SLOPE):
    return FLAT_DB - slope * numpy.maximum(controls - KNEE_MV, 0.0)


def square_detector(rest_mv=0.0, peaks=(0.02, 0.03, 0.04)):
    peaks = numpy.array(peaks)
    return agcstart.Detector(rest_mv, peaks, rest_mv + SQUARE_MV * peaks ** 2)


def case(name):
    record = json.loads((CASES / f"agcstart_{name}.json").read_text())
    detector = agcstart.Detector(record["rest_mv"], record["peaks_v"], record["outputs_mv"])
    return record, detector

# ----------------------------------------------------------------------------
# Pieces
# ----------------------------------------------------------------------------

def test_output_dbm_of_a_known_peak():
    assert agcstart.output_dbm(0.31623) == pytest.approx(0.0, abs=1e-3)
    assert agcstart.output_dbm(0.031623) == pytest.approx(-20.0, abs=1e-3)


def test_falling_control_known_answer():
    assert agcstart.falling_control(CONTROLS, gains(), FLAT_DB - 1, 0.0) == pytest.approx(8.5, abs=1e-9)
    assert agcstart.falling_control(CONTROLS, gains(slope=4.0), FLAT_DB - 1, 0.0) == pytest.approx(8.25, abs=1e-9)


def test_falling_control_starts_where_it_is_told():
    assert agcstart.falling_control(CONTROLS, gains(), FLAT_DB - 2, 8.6) == pytest.approx(9.0, abs=1e-9)


def test_gain_that_never_falls_fails():
    with pytest.raises(MeasureError, match="never falls"):
        agcstart.falling_control(CONTROLS, gains(slope=0.05), FLAT_DB - 1, 0.0)


def test_rising_gain_fails():
    with pytest.raises(MeasureError, match="never falls"):
        agcstart.falling_control(CONTROLS, gains(slope=-2.0), FLAT_DB - 1, 0.0)


def test_gain_with_nan_fails():
    broken = gains()
    broken[10] = math.nan
    with pytest.raises(MeasureError, match="not finite"):
        agcstart.falling_control(CONTROLS, broken, FLAT_DB - 1, 0.0)


def test_detector_square_law_known_answer():
    detector = square_detector(rest_mv=1.0)
    assert detector.peak_for(1.0 + 7.2) == pytest.approx(0.030, rel=1e-9)
    assert detector.peak_for(1.0 + 5.0) == pytest.approx(0.025, rel=1e-9)
    assert detector.output_mv(0.035) == pytest.approx(1.0 + 9.8, rel=1e-9)
    assert detector.output_mv(0.010) == pytest.approx(1.0 + 0.8, rel=1e-9)


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 0, 1]])
def test_detector_runs_in_any_order(order):
    peaks = numpy.array([0.02, 0.03, 0.04])[order]
    detector = agcstart.Detector(0.5, peaks, 0.5 + SQUARE_MV * peaks ** 2)
    assert detector.peak_for(0.5 + 7.2) == pytest.approx(0.030, rel=1e-9)


def test_detector_that_never_passes_the_control_fails():
    with pytest.raises(MeasureError, match="never reaches"):
        square_detector().peak_for(13.0)


@pytest.mark.parametrize("peaks, outputs", [([0.02, 0.03], [3.0, 2.0]), ([0.02, 0.03], [3.0, math.nan]),
                                            ([0.02, -0.03], [3.0, 7.0]), ([0.02, 0.03], [-1.0, 7.0]), ([], [])])
def test_garbled_detector_runs_fail(peaks, outputs):
    with pytest.raises(MeasureError):
        agcstart.Detector(0.0, peaks, outputs)


def test_aim_lands_on_a_square_law():
    detector = square_detector(peaks=(0.02,))
    assert detector.aim(7.2) == pytest.approx(0.030, rel=1e-9)
    assert square_detector().aim(12.8) == pytest.approx(0.040, rel=1e-9)


def test_window_mean_takes_whole_periods():
    time = numpy.linspace(0, 20 * agcstart.PERIOD, 4001)
    signal = 0.3 + 0.1 * numpy.sin(2 * math.pi * time / agcstart.PERIOD + 0.4)
    assert agcstart.window_mean(time, signal, 2.3 * agcstart.PERIOD, 19.9 * agcstart.PERIOD) \
        == pytest.approx(0.3, abs=1e-5)

def test_window_mean_of_a_broken_run_fails():
    time = numpy.linspace(0, 20 * agcstart.PERIOD, 4001)
    signal = numpy.full_like(time, 0.3)
    signal[-5] = math.nan
    with pytest.raises(MeasureError, match="not finite"):
        agcstart.window_mean(time, signal, 2 * agcstart.PERIOD, 20 * agcstart.PERIOD)
    with pytest.raises(MeasureError, match="no whole period"):
        agcstart.window_mean(time, numpy.full_like(time, 0.3), 19.5 * agcstart.PERIOD, 20 * agcstart.PERIOD)

# ----------------------------------------------------------------------------
# Start
# ----------------------------------------------------------------------------

def test_start_known_answer():
    # 8.5 mV at 8 mV per (31.6 mV)^2 is 32.6 mV peak, -19.74 dBm, at 25 dB
    found = agcstart.start(CONTROLS, gains(), square_detector())
    assert found.low_gain_db == pytest.approx(FLAT_DB, abs=1e-9)
    assert found.control_mv == pytest.approx(8.5, abs=1e-6)
    assert found.power_dbm == pytest.approx(-44.737, abs=0.002)


def test_start_moves_3_db_with_twice_the_detector_gain():
    peaks = numpy.array([0.02, 0.03, 0.04])
    strong = agcstart.Detector(0.0, peaks / math.sqrt(2), SQUARE_MV * peaks ** 2)
    found = agcstart.start(CONTROLS, gains(), strong)
    assert found.power_dbm == pytest.approx(-44.737 - 3.0103, abs=0.002)


@pytest.mark.parametrize("rest_mv", [0.0, 7.6, 8.3, -5.0])
def test_start_agrees_with_the_loop_settled_forward(rest_mv):
    detector = square_detector(rest_mv=rest_mv, peaks=(0.01, 0.02, 0.03, 0.04, 0.05))
    found = agcstart.start(CONTROLS, gains(), detector)

    def settled(power):
        return optimize.brentq(lambda control: detector.output_mv(output_amplitude(
            power, numpy.interp(control, CONTROLS, gains()))) - control, rest_mv, CONTROLS[-1], xtol=1e-9)

    low_gain = numpy.interp(settled(agcstart.LOW_DBM), CONTROLS, gains())
    assert found.low_gain_db == pytest.approx(low_gain, abs=1e-6)
    assert numpy.interp(settled(found.power_dbm), CONTROLS, gains()) == pytest.approx(low_gain - 1, abs=1e-4)


def test_start_of_the_tt_run():
    record, detector = case("tt")
    found = agcstart.start(record["controls_mv"], record["gains_db"], detector)
    assert found.power_dbm == pytest.approx(record["start_dbm"], abs=1e-6)
    assert -47 < found.power_dbm < -43


@pytest.mark.parametrize("name, message", [("never_falls", "never falls"), ("weak_detector", "never reaches"),
                                           ("nan", "not finite")])
def test_broken_runs_fail(name, message):
    record, detector = case(name)
    with pytest.raises(MeasureError, match=message):
        agcstart.start(record["controls_mv"], record["gains_db"], detector)
