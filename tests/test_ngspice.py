# ============================================================================
# test_ngspice.py   Reading what ngspice prints
# ============================================================================

import pytest

from tatgain.ngspice import COMPATIBILITY, ERROR, VALUE


@pytest.mark.parametrize("line", [
    "Error: no such vector i(vsupply)",
    "Note: Transient op started",
    "Warning: source stepping failed",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09",
    "Error on line 12 : undefined parameter [vfilt]",
])
def test_errors_are_seen(line):
    assert ERROR.search(line)


@pytest.mark.parametrize("line", [
    "Note: Starting dynamic gmin stepping",
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
    "probe_value = 2.914e-01",
])
def test_ordinary_lines_pass(line):
    assert not ERROR.search(line)


def test_values_are_read():
    match = VALUE.match("probe_value = -2.914e-01")
    assert match[1] == "probe_value"
    assert float(match[2]) == pytest.approx(-0.2914)
    assert VALUE.match("v(xdut.vctl) = 0.29") is None


def test_compatibility_mode_is_read():
    assert COMPATIBILITY.search("Note: Compatibility modes selected: hs a")
    assert not COMPATIBILITY.search("Note: Compatibility modes selected: ps")
    assert not COMPATIBILITY.search("Note: Compatibility modes selected: hs")
    assert not COMPATIBILITY.search("Circuit: Tatgain closed-loop gain back-off")
