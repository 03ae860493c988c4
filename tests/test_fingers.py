# ============================================================================
# test_fingers.py   Merging the extracted core's parallel fingers
# ============================================================================

import sys

import pytest

from tatgain.channel import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import fingers  # noqa: E402

NETLIST = """* lna_core, extracted by Magic
.subckt core d g s vss
X0 d g s vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=5 as=0.3 ps=2 w=5 l=0.15
X1 s g d vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=3 as=0.9 ps=6 w=5 l=0.15
X2 d other s vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.15
X3 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1k
+ ps=1 w=2 l=0.15
X4 d g sky130_fd_pr__cap_mim_m3_1 l=22 w=22
Cw0 d s 1.5e-16
.ends core
"""


def test_parallel_fingers_merge_with_their_junctions():
    text, devices, count = fingers.merge(NETLIST)
    assert (devices, count) == (3, 4)
    first = next(line for line in text.splitlines() if line.startswith("X0 "))
    assert first == "X0 d g s vss sky130_fd_pr__nfet_01v8 ad=1.7 pd=11 as=0.7 ps=5 w=10 l=0.15 nf=2"
    assert "X1 " not in text
    assert "X2 d other s" in text
    assert "as=1000" in text
    assert "X4 d g sky130_fd_pr__cap_mim_m3_1 l=22 w=22" in text and "Cw0 d s 1.5e-16" in text


def test_order_of_the_fingers_does_not_matter():
    lines = NETLIST.splitlines()
    lines[2], lines[3] = lines[3], lines[2]
    text, _, _ = fingers.merge("\n".join(lines))
    merged = next(line for line in text.splitlines() if line.startswith("X1 "))
    assert merged == "X1 s g d vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5 as=1.7 ps=11 w=10 l=0.15 nf=2"


@pytest.mark.parametrize("broken", [
    NETLIST.replace("ad=0.8 ", ""),
    NETLIST.replace("w=5 l=0.15\nX1", "w=five l=0.15\nX1"),
    NETLIST.replace("ps=2 w=5", "ps=2 nf=2 w=5"),
    "* nothing\n.subckt core a\nR1 a 0 1k\n.ends\n",
])
def test_garbled_or_empty_netlists_fail(broken):
    with pytest.raises(fingers.NetlistError):
        fingers.merge(broken)
