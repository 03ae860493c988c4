# ============================================================================
# test_bench.py   Port drive of the shared channel bench steps
# ============================================================================

import re
from types import SimpleNamespace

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


# ----------------------------------------------------------------------------
# Band figures
# ----------------------------------------------------------------------------

def sweep(start, stop, points, s21_peak=2.455e9, s11_dip=2.43e9):
    """S of a channel whose S21 in dB is a parabola peaking at 20 dB and S11 one dipping to -20 dB."""
    frequency = numpy.linspace(start, stop, points)
    s = numpy.zeros((points, 2, 2), dtype=complex)
    s[:, 1, 0] = 10 ** ((20 - ((frequency - s21_peak) / 0.1e9) ** 2) / 20) * numpy.exp(-1j * frequency / 1e9)
    s[:, 0, 0] = 10 ** ((-20 + ((frequency - s11_dip) / 0.05e9) ** 2) / 20)
    s[:, 0, 1] = s[:, 1, 1] = 0.1
    return frequency, s


def test_band_figures_known_answer(capsys):
    figures = bench.band_figures(sweep(2.40e9, 2.48e9, 17), sweep(2.0e9, 2.9e9, 91))
    assert figures["s21_db"] == pytest.approx(20 - 0.15 ** 2, abs=1e-9)
    # the worst S11 of the band is at its far edge, 0.05 GHz from the dip
    assert figures["s11_db"] == pytest.approx(-19.0, abs=1e-9)
    assert figures["s21_peak_ghz"] == pytest.approx(2.455, abs=1e-6)
    assert figures["s11_min_ghz"] == pytest.approx(2.43, abs=1e-6)
    assert reported(capsys) == pytest.approx(figures)


@pytest.mark.parametrize("dip, worst", [(2.43e9, -19.0), (2.455e9, -18.79)])
def test_band_figures_take_the_worst_edge_of_one_sweep(dip, worst, capsys):
    # one wide sweep, as the variant tool takes it, whose S11 beyond the band is worse and left out
    frequency, s = sweep(2.0e9, 2.9e9, 91, s11_dip=dip)
    figures = bench.band_figures((frequency, s))
    edges = [-20 + ((edge - dip) / 0.05e9) ** 2 for edge in bench.BAND]
    assert figures["s11_db"] == pytest.approx(max(edges), abs=1e-9)
    assert figures["s11_db"] == pytest.approx(worst, abs=1e-9)
    assert figures["s11_min_ghz"] == pytest.approx(dip / 1e9, abs=1e-6)


def test_band_figures_of_garbled_sweeps_fail():
    frequency, s = sweep(2.40e9, 2.48e9, 17)
    with pytest.raises(MeasureError, match="carrier"):
        bench.band_figures(sweep(2.40e9, 2.48e9, 16))
    with pytest.raises(MeasureError, match="fewer than two"):
        bench.band_figures(sweep(2.44e9, 3.44e9, 11))
    with pytest.raises(MeasureError, match="2 by 2"):
        bench.band_figures((frequency, s[:-1]))
    broken = frequency.copy()
    broken[3] = numpy.nan
    with pytest.raises(MeasureError):
        bench.band_figures((broken, s))
    garbled = s.copy()
    garbled[2, 0, 0] = numpy.nan
    with pytest.raises(MeasureError):
        bench.band_figures((frequency, garbled))


# ----------------------------------------------------------------------------
# Shunt overdrive
# ----------------------------------------------------------------------------

class Operating:
    """An operating point that answers one expression, once an op has run."""

    def __init__(self, values):
        self.values, self.commands = values, []

    def command(self, text):
        self.commands.append(text)

    def scalar(self, expression):
        if "op" not in self.commands:
            raise AssertionError("read before an operating point")
        return self.values[expression]


def test_shunt_overdrive_is_gate_less_threshold():
    corner = SimpleNamespace(cells=".subckt lna_core g vg_shunt vss\n"
                                   "X12 vss vg_shunt drain vss sky130_fd_pr__nfet_01v8 w=100 l=0.15\n.ends\n")
    threshold = "@m.xdut.xcore.x12.msky130_fd_pr__nfet_01v8[vth]"
    session = Operating({f"v(xdut.vg_shunt) - {threshold}": 0.31})
    assert bench.shunt_overdrive(session, corner) == pytest.approx(0.31)
    assert session.commands == ["op"]
