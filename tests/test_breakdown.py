# ============================================================================
# test_breakdown.py   Devices and linear forms of the IM3 breakdown
# ============================================================================

import json
import math
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from tatgain import breakdown, netlist, twotone
from tatgain.measure import MeasureError
from tatgain.netlist import NetlistError

CASES = Path(__file__).parent / "cases"
CHANNEL = (CASES / "breakdown_channel.spice").read_text()

SHUNT_SCHEMATIC = """
.subckt gain_shunt lsh vg_shunt vss
XC1 lsh net1 sky130_fd_pr__cap_mim_m3_1 W=23 L=23 MF=1 m=1
XM1 net1 vg_shunt vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=20
.ends
"""

# ngspice's values at M3's held point (code 14, tt), in A, S, V and F
VALUES = {"id": 3.70513e-3, "gm": 48.7923e-3, "gmbs": 7.72073e-3, "gds": 2.48395e-3, "vth": 0.744426,
          "cgs": -149.879e-15, "cgd": 0.331584e-15, "cgb": -64.4499e-15, "cgso": 73.894e-15, "cgdo": 73.894e-15,
          "cgbo": 1.30242e-18, "capbd": 83.4399e-15, "capbs": 125.721e-15}
VOLTS = (0.929, 0.865, 0.0764, 0.0)


def circuits(text=CHANNEL):
    return netlist.parse(text)


def bias():
    return breakdown.bias_of(VALUES, VOLTS)


# ----------------------------------------------------------------------------
# Devices by their nets
# ----------------------------------------------------------------------------

def test_shunt_found_by_its_gate_in_the_drawn_core():
    found = breakdown.shunt_device(circuits())
    assert (found.cell, found.name, found.path) == ("lna_core", "x12", "xdut.xcore.x12")
    assert found.nodes == ("vss", "vg_shunt", "shunt_drain", "vss")
    assert found.pins == ("0", "xdut.vg_shunt", "xdut.xcore.shunt_drain", "0")

    # a redrawn core numbers its devices anew
    renumbered = breakdown.shunt_device(circuits(CHANNEL.replace("X12 ", "X40 ")))
    assert renumbered.name == "x40"


def test_shunt_found_in_its_schematic():
    core = CHANNEL.replace("X12 vss vg_shunt shunt_drain vss sky130_fd_pr__nfet_01v8",
                           "xshunt lsh vg_shunt vss gain_shunt\n*")
    found = breakdown.shunt_device(circuits(core + SHUNT_SCHEMATIC))
    assert (found.cell, found.name, found.path) == ("gain_shunt", "xm1", "xdut.xcore.xshunt.xm1")
    assert found.nodes == ("net1", "vg_shunt", "vss", "vss")


def test_stage2_device_found_by_its_drain_on_the_output_capacitor():
    found = breakdown.stage2_device(circuits())
    assert (found.cell, found.name, found.path) == ("stage2", "xm9", "xdut.xstage2.xm9")
    assert found.nodes == ("drain", "gate", "net1", "vss")


def test_missing_or_doubled_devices_fail():
    with pytest.raises(NetlistError, match="vg_shunt"):
        breakdown.shunt_device(circuits(CHANNEL.replace("X12 vss vg_shunt", "X12 vss vg_other")))
    with pytest.raises(NetlistError, match="2 devices"):
        breakdown.shunt_device(circuits(CHANNEL.replace("X3 d1 g src", "X3 d1 vg_shunt src")))
    with pytest.raises(NetlistError, match="rf_out"):
        breakdown.stage2_device(circuits(CHANNEL.replace("XC3 drain out", "XC3 drain fb")))
    with pytest.raises(NetlistError, match="drain"):
        breakdown.stage2_device(circuits(CHANNEL.replace("XM9 drain gate", "XM9 other gate")))


# ----------------------------------------------------------------------------
# Replacement of one device
# ----------------------------------------------------------------------------

def test_replace_device_takes_its_continuation_and_that_cell_alone():
    text = CHANNEL.replace(".subckt lna_core", ".subckt other a\nXM9 a a a a sky130_fd_pr__nfet_01v8 W=1\n.ends\n\n"
                           ".subckt lna_core")
    changed = netlist.replace_device(text, "stage2", "xm9", ["rone drain net1 100", "ctwo gate net1 1f"])
    assert "rone drain net1 100\nctwo gate net1 1f\nXR2 drain vdd" in changed
    assert "ad='int" not in changed
    assert "XM9 a a a a" in changed
    assert changed.replace("rone drain net1 100\nctwo gate net1 1f", "") == \
        text.replace(re.search(r"XM9 drain.*\n\+.*", text)[0], "")


def test_replace_device_of_a_missing_device_or_cell_fails():
    with pytest.raises(NetlistError, match="0 devices named xm3"):
        netlist.replace_device(CHANNEL, "stage2", "xm3", ["r1 a b 1"])
    with pytest.raises(NetlistError, match="0 devices named x1"):
        netlist.replace_device(CHANNEL, "lna_core", "x1", ["r1 a b 1"])
    with pytest.raises(NetlistError, match="no subcircuit"):
        netlist.replace_device(CHANNEL, "detector", "xm9", ["r1 a b 1"])


# ----------------------------------------------------------------------------
# Linear forms
# ----------------------------------------------------------------------------

def test_bias_known_answer():
    found = bias()
    assert (found.vgs, found.vds, found.vbs) == pytest.approx((0.7886, 0.8526, -0.0764))
    assert found.gate_source == pytest.approx(223.773e-15)
    assert found.gate_drain == pytest.approx(73.5624e-15)
    assert found.gate_bulk == pytest.approx(64.4512e-15)
    assert (found.drain_bulk, found.source_bulk) == pytest.approx((83.4399e-15, 125.721e-15))


@pytest.mark.parametrize("change", [{"gds": 0.0}, {"gm": math.nan}, {"cgdo": 0.0, "cgd": 1e-15}, {"id": "3.7 mA"}])
def test_garbled_bias_fails(change):
    with pytest.raises(MeasureError):
        breakdown.bias_of({**VALUES, **change}, VOLTS)


def test_missing_bias_fails():
    with pytest.raises(MeasureError, match="gmbs"):
        breakdown.bias_of({name: value for name, value in VALUES.items() if name != "gmbs"}, VOLTS)
    with pytest.raises(MeasureError, match="terminal"):
        breakdown.bias_of(VALUES, VOLTS[:3])


def elements(lines):
    return {line.split()[0]: line.split()[1:] for line in lines}


def test_linear_transistor_holds_its_current_and_slopes():
    device = breakdown.stage2_device(circuits())
    held = bias()
    found = elements(breakdown.linear_transistor(device, held))

    def current(vgs, vds, vbs):
        return (float(found["ilinear_xm9"][3]) + float(found["glinear_xm9_gm"][4]) * vgs
                + float(found["glinear_xm9_gmb"][4]) * vbs + vds / float(found["rlinear_xm9"][2]))

    assert found["ilinear_xm9"][:2] == found["glinear_xm9_gm"][:2] == ["drain", "net1"]
    assert found["glinear_xm9_gm"][2:4] == ["gate", "net1"]
    assert found["glinear_xm9_gmb"][2:4] == ["vss", "net1"]
    assert current(held.vgs, held.vds, held.vbs) == pytest.approx(3.70513e-3, abs=1e-9)
    assert current(held.vgs + 0.01, held.vds, held.vbs) - current(held.vgs, held.vds, held.vbs) == \
        pytest.approx(0.487923e-3, rel=1e-6)
    assert float(found["clinear_xm9_gs"][2]) == pytest.approx(223.773e-15)
    assert found["clinear_xm9_gd"][:2] == ["gate", "drain"]


def test_linear_resistor_of_the_shunt():
    device = breakdown.shunt_device(circuits())
    found = elements(breakdown.linear_resistor(device, bias()))
    assert found["rlinear_x12"][:2] == ["vss", "shunt_drain"]
    assert float(found["rlinear_x12"][2]) == pytest.approx(402.585, abs=1e-3)
    # the drain and the bulk are both vss, so no capacitor joins them
    assert "clinear_x12_db" not in found
    assert found["clinear_x12_gd"][:2] == ["vg_shunt", "vss"]
    assert found["clinear_x12_sb"][:2] == ["shunt_drain", "vss"]


# ----------------------------------------------------------------------------
# Forms and their state
# ----------------------------------------------------------------------------

def runs(name):
    record = json.loads((CASES / f"twotone_{name}.json").read_text())
    return [twotone.Intermodulation(**run) for run in record["runs"]]


def test_form_known_answer_in_either_order():
    for results in (runs("cancelled"), runs("cancelled")[::-1]):
        found = breakdown.form("shunt_linear", results, 0.5)
        assert found.gain_db == pytest.approx(6.0)
        assert found.iip3_dbm == (pytest.approx(2.0), pytest.approx(-1.0))
        assert (found.found.level_dbm, found.found.iip3_dbm) == (-26.0, pytest.approx(-1.0))
    found = breakdown.form("drawn", runs("low_tt"))
    assert found.iip3_dbm == (pytest.approx(-5.86), pytest.approx(-3.16))
    assert (found.found.level_dbm, found.found.iip3_dbm) == (-32.0, pytest.approx(-5.86))


HELD = SimpleNamespace(vg_shunt=0.8767, iq_ma=7.06)


@pytest.mark.parametrize("vg_shunt, iq_ma", [(0.8767, 7.06), (0.8770, 7.10), (0.8760, 7.00)])
def test_a_form_in_the_drawn_state_passes(vg_shunt, iq_ma):
    breakdown.same_state("gate_held", HELD, vg_shunt, iq_ma)


@pytest.mark.parametrize("vg_shunt, iq_ma", [(0.8790, 7.06), (0.8740, 7.06), (0.8767, 7.20), (0.8767, 6.90),
                                             (math.nan, 7.06)])
def test_a_form_that_moved_the_state_fails(vg_shunt, iq_ma):
    with pytest.raises(MeasureError, match="Msh's gate held"):
        breakdown.same_state("gate_held", HELD, vg_shunt, iq_ma)


def test_each_form_changes_one_part():
    channel = circuits()
    held = breakdown.Held(breakdown.shunt_device(channel), breakdown.stage2_device(channel), bias(), bias(),
                          0.8767, 7.06)
    corner = SimpleNamespace(cells=CHANNEL)
    forms = breakdown.variants(corner, held)
    assert set(forms) == set(breakdown.FORMS) - {"drawn"}

    cells, extra = forms["shunt_linear"]
    assert extra == "" and "X12 " not in cells and "XM9 drain" in cells
    assert "rlinear_x12 vss shunt_drain 402.5845" in cells

    cells, extra = forms["stage2_linear"]
    assert extra == "" and "XM9 drain" not in cells and "X12 vss" in cells
    assert "glinear_xm9_gm drain net1 gate net1" in cells

    cells, extra = forms["gate_held"]
    assert cells == CHANNEL
    assert extra == "vgate_held xdut.vg_shunt 0 dc 0.8767\n"
