# ============================================================================
# test_twotone.py   Known answers for the two-tone measurement
# ============================================================================

import json
import math
from pathlib import Path
from types import SimpleNamespace

import numpy
import pytest

from tatgain import step, twotone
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


# ----------------------------------------------------------------------------
# Reading of one state
# ----------------------------------------------------------------------------

CASES = Path(__file__).parent / "cases"


def case(name):
    record = json.loads((CASES / f"twotone_{name}.json").read_text())
    return [twotone.Intermodulation(**run) for run in record["runs"]], record.get("expected")


def swapped_sides(result):
    """The same run with its low and high sides exchanged."""
    return twotone.Intermodulation(result.input_dbm, result.fundamental_high_dbm, result.fundamental_low_dbm,
                                   result.im3_high_dbm, result.im3_low_dbm)


@pytest.mark.parametrize("name, worse_level", [("cubic", False), ("high_tt", False), ("low_tt", True),
                                                ("cancelled", True)])
def test_reading_known_answer_in_either_order(name, worse_level):
    runs, expected = case(name)
    for first, second in (runs, runs[::-1]):
        found = twotone.reading(first, second, worse_level=worse_level)
        assert found.iip3_dbm == pytest.approx(expected["iip3_dbm"], abs=1e-3)
        assert found.side == expected["side"]
        assert found.level_dbm == expected["level_dbm"]
        assert found.slope_low == pytest.approx(expected["slope_low"], abs=1e-4)
        assert found.slope_high == pytest.approx(expected["slope_high"], abs=1e-4)
        assert found.slope == pytest.approx(expected["slope"], abs=1e-4)
        assert found.slope_missed == expected["slope_missed"]


def test_cancellation_at_the_lower_level_is_no_intercept():
    runs, _ = case("cancelled")
    lower = twotone.reading(*runs)
    assert (lower.level_dbm, lower.side, lower.iip3_dbm) == (-32.0, "high", pytest.approx(2.0, abs=1e-9))
    worse = twotone.reading(*runs, worse_level=True)
    assert (worse.level_dbm, worse.side, worse.iip3_dbm) == (-26.0, "low", pytest.approx(-1.0, abs=1e-9))
    assert (worse.slope_low, worse.slope_high) == (lower.slope_low, lower.slope_high)


def test_equal_levels_read_at_the_lower():
    first = twotone.Intermodulation(-32.0, -26.0, -26.0, -90.0, -90.0)
    second = twotone.Intermodulation(-26.0, -20.0, -20.0, -72.0, -72.0)
    for pair in ((first, second), (second, first)):
        found = twotone.reading(*pair, worse_level=True)
        assert (found.level_dbm, found.iip3_dbm) == (-32.0, pytest.approx(0.0, abs=1e-9))


def test_only_the_low_state_reads_its_worse_level():
    assert twotone.WORSE_LEVEL == {"high": False, "low": True}


def test_reading_takes_the_worse_side_of_the_lower_level():
    runs, _ = case("cubic")
    found = twotone.reading(*[swapped_sides(run) for run in runs])
    assert (found.side, found.iip3_dbm) == ("high", pytest.approx(-10.0, abs=1e-9))
    assert runs[0].worst == ("low", pytest.approx(-10.0, abs=1e-9))
    assert runs[0].iip3_high_dbm == pytest.approx(-7.0, abs=1e-9)


@pytest.mark.parametrize("low, high, picked", [
    (2.6, 3.1, 2.6),
    (3.1, 2.6, 2.6),
    (3.2, 2.95, 3.2),
    (2.95, 3.2, 3.2),
])
def test_slope_farther_from_three_is_taken(low, high, picked):
    assert twotone.Reading(-18.0, "low", -45.0, low, high).slope == pytest.approx(picked)


@pytest.mark.parametrize("value, missed", [(2.69, True), (2.71, False), (3.0, False), (3.29, False),
                                           (3.31, True), (1.0, True), (-3.0, True)])
def test_slope_qualification(value, missed):
    assert twotone.Reading(-18.0, "low", -45.0, 3.0, value).slope_missed is missed
    assert twotone.Reading(-18.0, "low", -45.0, value, 3.0).slope_missed is missed


def test_compression_in_either_order():
    runs, _ = case("high_tt")
    assert twotone.compression_db(*runs) == pytest.approx(0.095, abs=1e-6)
    assert twotone.compression_db(*runs[::-1]) == pytest.approx(0.095, abs=1e-6)


def test_garbled_or_missing_runs_fail():
    with pytest.raises(MeasureError, match="im3_low_dbm"):
        case("garbled")
    with pytest.raises(TypeError, match="im3_high_dbm"):
        case("missing")
    with pytest.raises(MeasureError):
        twotone.Intermodulation(-45.0, -18.7, -18.7, math.nan, -72.9)
    with pytest.raises(MeasureError):
        twotone.Intermodulation(-45.0, -18.7, -18.7, None, -72.9)


def test_reading_of_one_level_twice_fails():
    runs, _ = case("cubic")
    with pytest.raises(MeasureError):
        twotone.reading(runs[0], runs[0])
    with pytest.raises(MeasureError):
        twotone.reading(runs[1], runs[1], worse_level=True)


def test_garbled_higher_level_fails():
    with pytest.raises(MeasureError, match="im3_low_dbm"):
        case("low_garbled")


# ----------------------------------------------------------------------------
# Runs on a stand-in session
# ----------------------------------------------------------------------------
# The stand-in answers the bench's commands with an ideal cubic channel, whose
# gain follows the held filter voltage, so that the figures of both states can
# be checked against their exact values.
HIGH = {"gain": 20.0, "cubic": -40000.0}
LOW = {"gain": 2.0, "cubic": -200.0}
REST_FILTER, SETTLED_FILTER = 0.29, 0.33


class StandIn:
    def __init__(self):
        self.params = {"tone_amp": 0.0, "vfilt": 0.0}
        self.vectors = {}
        self.trans = []

    def command(self, text):
        words = text.split()
        if words[0] == "alterparam":
            name, value = words[1].split("=")
            self.params[name] = float(value.rstrip("m")) * (1e-3 if value.endswith("m") else 1)
        elif words[0] == "tran":
            self.tran(float(words[1]), float(words[2]))
        elif words[0] == "delete":
            self.vectors = {}
        return []

    def tran(self, step_size, stop):
        self.trans.append(self.params["vfilt"])
        time = uneven_time(stop, seed=len(self.trans))
        time = numpy.append(time[time < stop], stop)
        circuit = LOW if self.params["vfilt"] > (REST_FILTER + SETTLED_FILTER) / 2 else HIGH
        tone = self.params["tone_amp"] / 2 * (numpy.cos(2 * math.pi * twotone.TONES.low * time)
                                               + numpy.cos(2 * math.pi * twotone.TONES.high * time))
        self.vectors = {"time": time, "v(rf_out)": circuit["gain"] * tone + circuit["cubic"] * tone ** 3,
                        "i(vsupply_lna)": numpy.full(time.size, -5e-3),
                        "v(xdut.vg_shunt)": numpy.full(time.size, 0.5)}

    def vector(self, name):
        return self.vectors[name]


def exact_iip3(circuit, power):
    """IIP3 read at one power from the amplitudes of an ideal cubic channel."""
    amplitude = step.source_amplitude(power) / 2
    fundamental = abs(circuit["gain"] * amplitude + 9 / 4 * circuit["cubic"] * amplitude ** 3)
    return power + 10 * math.log10(fundamental / (3 / 4 * abs(circuit["cubic"]) * amplitude ** 3))


def test_both_states_on_a_cubic_channel(capsys):
    session = StandIn()
    settled = SimpleNamespace(settled=True, drift=0.0, weak_drift=0.0, settled_filter=SETTLED_FILTER, settled_replica=0.29)
    states = twotone.both_states(session, (REST_FILTER, 0.29), settled, prefix="check_")
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)

    # compression lowers the intercept at the higher level of both states, but only
    # the low state is read there
    levels = {"high": -45.0, "low": -26.0}
    for state, circuit in (("high", HIGH), ("low", LOW)):
        exact = [exact_iip3(circuit, level) for level in twotone.LEVELS_DBM[state]]
        assert exact[1] < exact[0] - 0.1

    assert session.trans == [SETTLED_FILTER, SETTLED_FILTER, REST_FILTER, REST_FILTER]
    for state, circuit in (("high", HIGH), ("low", LOW)):
        runs, found = states[state]
        assert [run.result.input_dbm for run in runs] == list(twotone.LEVELS_DBM[state])
        assert found.level_dbm == levels[state]
        assert found.iip3_dbm == pytest.approx(exact_iip3(circuit, levels[state]), abs=0.02)
        assert found.slope == pytest.approx(3.0, abs=0.01)
        assert float(figures[f"check_iip3_{state}_dbm"]) == pytest.approx(found.iip3_dbm, abs=1e-4)
        assert figures[f"check_im3_slope_{state}_missed"] == "0"
        assert float(figures[f"check_iip3_{state}_level_dbm"]) == levels[state]

    # near the small-signal intercepts, sqrt(4/3 gain/|cubic|) across the matched input
    assert states["high"][1].iip3_dbm == pytest.approx(dbm(math.sqrt(4 / 3 * 20 / 40000)), abs=0.15)
    assert states["low"][1].iip3_dbm == pytest.approx(dbm(math.sqrt(4 / 3 * 2 / 200)), abs=0.4)


@pytest.mark.parametrize("state, filter_volts", [("high", REST_FILTER), ("low", SETTLED_FILTER)])
def test_hold_state_holds_each_state(state, filter_volts):
    session = StandIn()
    session.params.update(rf_amp=0.1, step_amp=0.2)
    settled = SimpleNamespace(settled=True, drift=0.0, weak_drift=0.0, settled_filter=SETTLED_FILTER,
                              settled_replica=0.31)
    twotone.hold_state(session, state, (REST_FILTER, 0.29), settled)
    assert session.params["vfilt"] == pytest.approx(filter_volts)
    assert session.params["vreplica"] == pytest.approx(0.29 if state == "high" else 0.31)
    assert session.params["rhold"] == pytest.approx(1e-3)
    assert session.params["rf_amp"] == session.params["step_amp"] == 0


def test_hold_state_refuses_a_missing_step_or_state():
    with pytest.raises(MeasureError, match="no step"):
        twotone.hold_state(StandIn(), "low", (REST_FILTER, 0.29))
    with pytest.raises(MeasureError, match="no gain state"):
        twotone.hold_state(StandIn(), "medium", (REST_FILTER, 0.29))
    settled = SimpleNamespace(settled=False, drift=0.0, weak_drift=4e-3, settled_filter=SETTLED_FILTER,
                              settled_replica=0.29)
    with pytest.raises(MeasureError, match="-50 dBm"):
        twotone.hold_state(StandIn(), "low", (REST_FILTER, 0.29), settled)


def test_unsettled_step_is_refused():
    settled = SimpleNamespace(settled=False, drift=5e-3, weak_drift=0.0, settled_filter=SETTLED_FILTER, settled_replica=0.29)
    with pytest.raises(MeasureError):
        twotone.both_states(StandIn(), (REST_FILTER, 0.29), settled)
