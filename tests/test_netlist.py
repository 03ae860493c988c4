# ============================================================================
# test_netlist.py   Kit devices and their flattened node names
# ============================================================================

from pathlib import Path

import pytest

from tatgain import netlist
from tatgain.netlist import NetlistError

TOP = Path(__file__).resolve().parent / "cases" / "netlist_top.spice"

LEAF = """* amplifier leaf
.SUBCKT amp_leaf in out vdd vss
XM1 out in mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2
+ ad='4 * 0.29' as = '4*0.29' pd=9.16 ps=9.16
XM2 mid bias 0 gnd sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
rbias vdd bias 10k
.ENDS amp_leaf
"""


def circuits(top=None):
    return netlist.parse(LEAF + (TOP.read_text() if top is None else top))


def nfet(device, pins):
    return device.model == "sky130_fd_pr__nfet_01v8"


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def test_parse_joins_continuations_and_keeps_quotes():
    leaf = circuits()["amp_leaf"]
    assert leaf.ports == ["in", "out", "vdd", "vss"]
    assert [device.name for device in leaf.devices] == ["xm1", "xm2"]
    assert leaf.devices[0].nodes == ["out", "in", "mid", "vss"]
    assert leaf.devices[0].params == {"l": "0.15", "w": "4", "nf": "2", "ad": "'4 * 0.29'", "as": "'4*0.29'",
                                      "pd": "9.16", "ps": "9.16"}
    assert leaf.instances == []


def test_parse_splits_devices_from_instances():
    top = circuits()["tatgain"]
    assert top.devices == []
    assert [(instance.name, instance.nodes, instance.model) for instance in top.instances] == \
        [("xamp", ["rf_in", "tap", "vdd", "vss"], "amp_leaf"), ("xload", ["tap", "rf_out", "vss"], "load_leaf")]


def test_cells_take_precedence_over_levels():
    cells = LEAF.replace("W=2 nf=1", "W=8 nf=4")
    found = netlist.channel_circuits(cells, [TOP])
    assert found["amp_leaf"].devices[1].params["w"] == "8"
    assert set(found) == {"amp_leaf", "load_leaf", "tatgain"}

# ----------------------------------------------------------------------------
# Flattened names
# ----------------------------------------------------------------------------

def test_find_maps_ports_inner_nets_and_ground():
    first, second = netlist.find(circuits(), "amp_leaf", nfet)
    assert first.path == "xdut.xamp.xm1"
    assert first.pins == ["xdut.tap", "rf_in", "xdut.xamp.mid", "0"]
    assert second.path == "xdut.xamp.xm2"
    assert second.pins == ["xdut.xamp.mid", "xdut.xamp.bias", "0", "0"]


def test_find_through_a_continued_instance():
    (resistor,) = netlist.find(circuits(), "load_leaf", lambda device, pins: True)
    assert resistor.path == "xdut.xload.xr1"
    assert resistor.pins == ["xdut.tap", "rf_out", "0"]


def test_one_picks_by_pins():
    device = netlist.one(circuits(), "amp_leaf", lambda device, pins: pins[1] == "rf_in", "gates on rf_in")
    assert device.path == "xdut.xamp.xm1"


def test_one_rejects_none_and_two():
    with pytest.raises(NetlistError, match="0 devices"):
        netlist.one(circuits(), "amp_leaf", lambda device, pins: "res_" in device.model, "resistors")
    with pytest.raises(NetlistError, match="2 devices"):
        netlist.one(circuits(), "amp_leaf", nfet, "nfets")


def test_find_rejects_an_undefined_subcircuit():
    with pytest.raises(NetlistError, match="no netlist defines"):
        netlist.find(circuits(TOP.read_text().replace("+ vss load_leaf", "+ vss spare_leaf")), "amp_leaf", nfet)


def test_find_rejects_a_port_count_mismatch():
    with pytest.raises(NetlistError, match="3 nodes for 4 ports"):
        netlist.find(circuits(TOP.read_text().replace("tap vdd vss amp_leaf", "tap vss amp_leaf")), "amp_leaf", nfet)


def test_find_needs_the_channel():
    with pytest.raises(NetlistError, match="tatgain"):
        netlist.find(netlist.parse(LEAF), "amp_leaf", nfet)

# ----------------------------------------------------------------------------
# Devices on their own
# ----------------------------------------------------------------------------

def test_device_line_reproduces_the_parameters():
    device = netlist.one(circuits(), "amp_leaf", lambda device, pins: pins[1] == "rf_in", "gates on rf_in")
    line = device.line("xm1", ["drain1", "gate1", "0", "0"])
    assert line == ("xm1 drain1 gate1 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad='4 * 0.29' as='4*0.29' "
                    "pd=9.16 ps=9.16")
    (again,) = netlist.parse(f".subckt alone drain1 gate1\n{line}\n.ends\n")["alone"].devices
    assert again.params == device.params


def test_width_is_plain_or_fails():
    first, second = netlist.find(circuits(), "amp_leaf", nfet)
    assert netlist.width(first) == 4.0
    assert netlist.width(second) == 2.0
    with pytest.raises(NetlistError):
        netlist.width(netlist.Device("xdut.xm9", "sky130_fd_pr__nfet_01v8", [], {"w": "'2 * 4'"}))
    with pytest.raises(NetlistError):
        netlist.width(netlist.Device("xdut.xm9", "sky130_fd_pr__nfet_01v8", [], {}))
