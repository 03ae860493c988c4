# ============================================================================
# test_channel.py   Finding the shunt device in a netlist
# ============================================================================

import pytest

from tatgain import channel

SCHEMATIC = """.subckt gain_shunt lsh vg_shunt vss
XC1 lsh drain sky130_fd_pr__cap_mim_m3_1 W=23 L=23 MF=1 m=1
XM1 drain vg_shunt vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=20
+ ad=1 as=1
.ends
"""
EXTRACTED = """.subckt lna_core g src d1 lsh iref vg_shunt vdd vss
X0 vss iref iref vss sky130_fd_pr__nfet_01v8 w=2 l=8
X1 lsh vg_shunt vss vss sky130_fd_pr__pfet_01v8 w=5 l=0.15
X2 xshunt_drain
+ vg_shunt vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
.ends
"""


def corner_with(cells):
    return channel.Corner("tt", "tt", 1.8, 27, 1.8, 1.0, "", cells)


def test_schematic_shunt():
    assert channel.shunt_threshold(corner_with(SCHEMATIC)) == \
        "@m.xdut.xcore.xshunt.xm1.msky130_fd_pr__nfet_01v8[vth]"


def test_extracted_shunt_skips_other_gates_and_kinds():
    assert channel.shunt_threshold(corner_with(SCHEMATIC + EXTRACTED)) == \
        "@m.xdut.xcore.x2.msky130_fd_pr__nfet_01v8[vth]"


# a resistance extraction names each piece of a net after the net
RESISTIVE = """.subckt lna_core g src d1 lsh iref vg_shunt vdd vss
X0 vss__label7xt1 vg_shuntx iref vss sky130_fd_pr__nfet_01v8 w=2 l=8
X1 xshunt_drain__a_3t2 vg_shunt__label6xt4 vss__label7xt9 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
.ends
"""


def test_resistive_extraction_shunt_by_net_piece():
    assert channel.shunt_threshold(corner_with(RESISTIVE)) == \
        "@m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8[vth]"


HIERARCHICAL = """.subckt lna_core g src d1 lsh iref vg_shunt vdd vss
xshunt lsh vg_shunt vss gain_shunt
.ends lna_core
"""


def test_schematic_core_over_its_leaves():
    assert channel.shunt_threshold(corner_with(HIERARCHICAL + SCHEMATIC)) == \
        "@m.xdut.xcore.xshunt.xm1.msky130_fd_pr__nfet_01v8[vth]"


def test_deck_leaves_out_levels_that_the_cells_hold():
    with_core = channel.deck(corner_with(EXTRACTED), "title", "")
    assert "netlist/lna_core.spice" not in with_core
    assert "netlist/tatgain.spice" in with_core
    assert "netlist/lna_core.spice" in channel.deck(corner_with(SCHEMATIC), "title", "")


def test_missing_shunt_fails():
    with pytest.raises(ValueError):
        channel.shunt_threshold(corner_with(SCHEMATIC.replace("vg_shunt vss vss", "gate vss vss")))
    with pytest.raises(ValueError):
        channel.shunt_threshold(corner_with(""))


def _corner(header):
    return channel.Corner("tt", "tt", 1.8, 27.0, 1.8, 1.0, header, "")


def test_mismatch_read_from_the_kit_switch():
    assert _corner("* tt sample 1\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n").mismatch
    assert not _corner("* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=1\n").mismatch
    assert not _corner("* tt\n.param MC_PR_SWITCH=1\n").mismatch
    assert not _corner(".param mc_mm_switch=10\n").mismatch
