# ============================================================================
# test_variant.py   Netlist substitutions of the variant tool
# ============================================================================

import pytest

from tools import variant
from tools.variant import SubstitutionError

CELLS = """.subckt stage2 in fb out ibias vdd vss
XR4 feedback drain vss sky130_fd_pr__res_high_po W=2.85 L=2.2 mult=1 m=1
.ends
.subckt agc_driver vctl vref i_adapt vg_shunt ibias_agc vdd vss
XR4 tail source_ref vss sky130_fd_pr__res_high_po W=2.85 L=10 mult=1 m=1
.ends
"""


def test_a_cell_substitution_changes_that_cell_alone():
    changed = variant.substitute_cell(CELLS, "stage2", r"^XR4 (.*) L=2.2", r"XR4 \1 L=1.2")
    assert "W=2.85 L=1.2" in changed
    assert "W=2.85 L=10" in changed
    assert changed.count("L=2.2") == 0


def test_a_replacement_may_add_a_line():
    changed = variant.substitute_cell(CELLS, "stage2", r"^XR4 ", r"rextra drain 0 1k\nXR4 ")
    assert "rextra drain 0 1k\nXR4 feedback" in changed


def test_the_top_level_takes_its_own_substitutions():
    whole = variant.variant_cells(CELLS, "xld vddlna d1 ind_q10 l=5.8n\n", [], ["l=5.8n|l=5.2n"])
    assert whole.endswith("l=5.2n\n")


def test_a_pattern_that_matches_nothing_fails():
    with pytest.raises(SubstitutionError, match="matches nothing"):
        variant.substitute_cell(CELLS, "stage2", r"^XM3 ", "XM3 ")
    # the driver holds an XR4 too, but a substitution in stage2 must not reach it
    with pytest.raises(SubstitutionError):
        variant.substitute_cell(CELLS, "stage2", r"L=10", "L=20")


def test_garbled_substitutions_fail():
    with pytest.raises(SubstitutionError, match="no subcircuit"):
        variant.substitute_cell(CELLS, "nokit_cell", "a", "b")
    with pytest.raises(SubstitutionError, match="fields"):
        variant.variant_cells(CELLS, "", ["stage2 XR4 XR5"], [])
    with pytest.raises(SubstitutionError, match="fields"):
        variant.variant_cells(CELLS, "", ["|^XR4|XR5"], [])
    with pytest.raises(SubstitutionError):
        variant.variant_cells(CELLS, "", ["stage2|(unclosed|x"], [])
