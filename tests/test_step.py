# ============================================================================
# test_step.py   Weak and strong states of the -50 to -20 dBm step
# ============================================================================

import math

import numpy
import pytest

from tatgain import channel, step
from tatgain.measure import MeasureError

WEAK_GAIN_DB   = 20.0
STRONG_GAIN_DB = 6.0


class StepChannel:
    """A channel whose filter rises exponentially in each state, with fixed gains."""

    def __init__(self, weak_tau, weak_rise, strong_tau=100e-9, strong_rise=0.030):
        self.weak_tau, self.weak_rise = weak_tau, weak_rise
        self.strong_tau, self.strong_rise = strong_tau, strong_rise
        self.vectors = {}

    def command(self, text):
        if text.startswith("tran "):
            self.transient(float(text.split()[2]))

    def transient(self, stop):
        time = numpy.arange(0, stop, step.PERIOD / 40)
        after = numpy.clip(time - step.WEAK_RUN, 0, None)
        weak = numpy.where(time <= step.WEAK_RUN, 1 - numpy.exp(-time / self.weak_tau),
                           1 - numpy.exp(-step.WEAK_RUN / self.weak_tau))
        filter_volts = 0.29 + self.weak_rise * weak + self.strong_rise * (1 - numpy.exp(-after / self.strong_tau))
        gain_db = numpy.where(time < step.WEAK_RUN, WEAK_GAIN_DB, STRONG_GAIN_DB)
        source = numpy.where(time < step.WEAK_RUN, step.source_amplitude(step.WEAK_DBM),
                             step.source_amplitude(step.STRONG_DBM))
        amplitude = source / 2 * 10 ** (gain_db / 20)
        self.vectors = {
            "time": time,
            "v(rf_out)": amplitude * numpy.sin(2 * math.pi * channel.FREQUENCY * time),
            f"v({channel.FILTER})": filter_volts,
            f"v({channel.REPLICA})": numpy.full_like(time, 0.29),
            "i(vsupply_lna)": numpy.full_like(time, -5e-3),
        }

    def vector(self, name):
        return self.vectors[name]


def test_weak_state_drift_known():
    # 3.4 mV rising with 250 ns moves 3.4 * (exp(-600/250) - exp(-800/250)) mV over the last 200 ns
    found = step.run(StepChannel(250e-9, 3.4e-3))
    expected = 3.4e-3 * (math.exp(-600 / 250) - math.exp(-800 / 250))
    assert found.weak_drift == pytest.approx(expected, rel=0.05)
    assert found.gain_weak_db == pytest.approx(WEAK_GAIN_DB, abs=0.05)
    assert found.settled
    step.require_settled(found)


def test_weak_state_still_moving_fails():
    found = step.run(StepChannel(2e-6, 40e-3))
    assert found.weak_drift > step.DRIFT_LIMIT
    assert not found.settled
    with pytest.raises(MeasureError, match="-50 dBm"):
        step.require_settled(found)


def test_strong_state_still_moving_fails():
    found = step.run(StepChannel(250e-9, 3.4e-3, strong_tau=2e-6, strong_rise=0.1))
    assert abs(found.weak_drift) < step.DRIFT_LIMIT
    assert not found.settled
    with pytest.raises(MeasureError, match="-20 dBm"):
        step.require_settled(found)


def test_missing_vector_fails():
    session = StepChannel(250e-9, 3.4e-3)
    session.transient = lambda stop: None
    with pytest.raises(KeyError):
        step.run(session)
