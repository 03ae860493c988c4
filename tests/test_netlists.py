# ============================================================================
# test_netlists.py   Leaf cells hold kit devices only
# ============================================================================

import re

import pytest

from tatgain.channel import CELLS, LEVELS, ROOT

KIT_DEVICES = {"nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "res_high_po", "res_generic_po", "cap_mim_m3_1"}
JUNCTIONS = ("ad=", "as=", "pd=", "ps=")


def elements(path):
    text = re.sub(r"\n\+", " ", path.read_text())
    return [line for line in text.split("\n") if line.strip() and line[0] not in "*." ]


@pytest.mark.parametrize("cell", CELLS)
def test_leaf_cells_are_kit_devices(cell):
    netlist = ROOT / "build" / f"{cell}.spice"
    assert netlist.exists(), f"{netlist} is missing: run make netlists"
    found = elements(netlist)
    assert found, f"{cell} has no devices"
    for line in found:
        words = line.split()
        assert words[0][0].upper() == "X", f"{cell}: {words[0]} is not a kit device"
        model = next(word for word in words if word.startswith("sky130_fd_pr__"))
        assert model.removeprefix("sky130_fd_pr__") in KIT_DEVICES, f"{cell}: {model} is not an allowed device"
        if "fet_" in model:
            assert all(key in line for key in JUNCTIONS), f"{cell}: {words[0]} has no junction areas"
        assert re.search(r"\bm=1\b", line) or " m=" not in line, f"{cell}: {words[0]} is multiplied"


def test_levels_repeat_instances_rather_than_multiply():
    for level in LEVELS:
        for line in elements(ROOT / level):
            assert not re.search(r"\bm\s*=", line, re.IGNORECASE), f"{level}: {line}"


def test_no_ideal_elements_between_blocks():
    for level in LEVELS[1:]:
        for line in elements(ROOT / level):
            first = line.split()[0].lower()
            assert first.startswith(("x", "cw_")), f"{level}: {line} is neither a block nor a wire load"
