# ============================================================================
# test_bench.py   Port drive of the shared channel bench steps
# ============================================================================

import re

import numpy
import pytest

from tatgain import bench
from tatgain.measure import MeasureError


class LinearChannel:
    """Node voltages as the sum of each driven port's own transfer, as in an AC analysis."""

    def __init__(self, transfers):
        self.transfers = transfers
        self.drive = {"vport1": 0.0, "vport2": 0.0}
        self.frequency = numpy.array([1.0])
        self.analysed = {}

    def command(self, text):
        found = re.fullmatch(r"alter (\w+) acmag=([-\d.e]+)", text)
        if found:
            self.drive[found[1]] = float(found[2])
            return
        sweep = re.fullmatch(r"ac (?:lin|dec) (\d+) ([\d.e+]+) ([\d.e+]+)", text)
        if sweep is None:
            raise AssertionError(f"unexpected command {text}")
        self.frequency = numpy.linspace(float(sweep[2]), float(sweep[3]), int(sweep[1]))
        self.analysed = dict(self.drive)

    def vector(self, name):
        if name == "frequency":
            return self.frequency.astype(complex)
        node = name[2:-1]
        value = sum(level * self.transfers[port].get(node, 0) for port, level in self.analysed.items())
        return numpy.full(self.frequency.size, value, dtype=complex)


# port 1 alone gives 0.5 V at rf_in, 1 V at d1 and 4 V at rf_out; port 2 adds 2 V at rf_out
TRANSFERS = {"vport1": {"rf_in": 0.5, "xdut.d1": 1.0, "rf_out": 4.0},
             "vport2": {"rf_in": 0.01, "xdut.d1": 0.1, "rf_out": 2.0}}


def reported(capsys):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M)}


def test_stage_gains_of_port_1_alone(capsys):
    session = LinearChannel(TRANSFERS)
    bench.stage_gains(session)
    figures = reported(capsys)
    assert figures["stage1_voltage_gain_db"] == pytest.approx(6.0206, abs=1e-3)
    assert figures["stage2_voltage_gain_db"] == pytest.approx(12.0412, abs=1e-3)


def test_two_port_leaves_both_ports_quiet(capsys):
    session = LinearChannel(TRANSFERS)
    bench.two_port(session, "lin 3 2.40e9 2.48e9")
    assert session.drive == {"vport1": 0.0, "vport2": 0.0}

    # the stage gains read after the S-parameters must not carry port 2's wave
    bench.stage_gains(session)
    assert reported(capsys)["stage2_voltage_gain_db"] == pytest.approx(12.0412, abs=1e-3)


def test_two_port_drives_each_port_in_turn():
    session = LinearChannel(TRANSFERS)
    frequency, s = bench.two_port(session, "lin 3 2.40e9 2.48e9")
    assert frequency.size == 3
    assert s[0, 1, 0] == pytest.approx(8.0)
    assert s[0, 0, 1] == pytest.approx(0.02)
    assert s[0, 1, 1] == pytest.approx(3.0)


def test_stage_gains_with_a_dead_stage_fails():
    transfers = {"vport1": {"rf_in": 0.5, "xdut.d1": 0.0, "rf_out": 4.0}, "vport2": {}}
    with pytest.raises(MeasureError):
        bench.stage_gains(LinearChannel(transfers))
