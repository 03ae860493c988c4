# ============================================================================
# test_extraction.py   Network reduction and the extraction comparison
# ============================================================================

import sys

import pytest

from tatgain.channel import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import extraction  # noqa: E402


def resistors(text):
    return {tuple(sorted(line.split()[1:3])): float(line.split()[3])
            for line in text.splitlines() if line.startswith("R")}


def test_series_pieces_add_up():
    text, before, after = extraction.reduce_network(
        ".subckt core a b\nR1 a a__n1 2\nR2 a__n1 a__n2 3\nR3 a__n2 b 5\n.ends\n")
    assert (before, after) == (3, 1)
    assert resistors(text) == {("a", "b"): pytest.approx(10)}


def test_star_becomes_delta():
    text, _, after = extraction.reduce_network(
        ".subckt core a b c\nR1 a a__s 1\nR2 b a__s 2\nR3 c a__s 4\n.ends\n")
    assert after == 3
    # star-mesh: R_ab = (Ra Rb + Rb Rc + Rc Ra) / Rc = 14 / 4
    assert resistors(text) == {("a", "b"): pytest.approx(3.5), ("a", "c"): pytest.approx(7),
                               ("b", "c"): pytest.approx(14)}


def test_pieces_with_devices_or_charge_stay():
    text, _, after = extraction.reduce_network(
        ".subckt core a b\nR1 a a__t1 2\nR2 a__t1 a__n2 3\nR3 a__n2 b 5\n"
        "X1 a__t1 b b b sky130_fd_pr__nfet_01v8 w=1 l=0.15\nC1 a__n2 b 1f\n.ends\n")
    assert after == 3
    assert resistors(text)[("a__n2", "a__t1")] == pytest.approx(3)


def test_dangling_piece_and_parallel_resistors():
    text, _, after = extraction.reduce_network(
        ".subckt core a b\nR1 a b 4\nR2 a b 4\nR3 b b__n1 7\n.ends\n")
    assert after == 1
    assert resistors(text) == {("a", "b"): pytest.approx(2)}


def test_garbled_netlists_fail():
    with pytest.raises(extraction.ExtractionError):
        extraction.reduce_network(".subckt core a b\nR1 a b ten\n.ends\n")
    with pytest.raises(extraction.ExtractionError):
        extraction.reduce_network(".subckt core a b\nR1 a b\n.ends\n")
    with pytest.raises(extraction.ExtractionError):
        extraction.reduce_network("R1 a b 1\n")


def bench_runs(root, values):
    for bench, lines in values.items():
        folder = root / "spec" / bench / "tt_iref_scale_1.0"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(lines)


def test_comparison_in_both_orders(tmp_path):
    trim = "trim_code = 14\niq_ma = 5.000\niq_untrimmed_ma = 4.700\n"
    bench_runs(tmp_path / "c", {"trim": trim, "sparam": "s21_db = 26.0\nnf_db = 2.3\n",
                                "closedloop": "backoff_db = 19.6\ngain_weak_db = 26.0\ngain_strong_db = 6.4\n"})
    bench_runs(tmp_path / "rc", {"trim": "trim_code = 14\niq_ma = 5.100\niq_untrimmed_ma = 4.705\n",
                                 "sparam": "s21_db = 25.6\nnf_db = 2.4\n",
                                 "closedloop": "backoff_db = 19.7\ngain_weak_db = 25.6\ngain_strong_db = 5.9\n"})
    rows = {row[0]: row for row in extraction.compare(extraction.bench_figures(tmp_path / "c"),
                                                      extraction.bench_figures(tmp_path / "rc"))}
    assert rows["Iq after trim"][4] == pytest.approx(2.0)
    assert rows["Iq after trim"][7] == "outside"
    assert rows["S21"][4] == pytest.approx(-0.4)
    assert rows["S21"][7] == "outside"
    assert rows["Back-off"][4] == pytest.approx(0.1)
    assert rows["Back-off"][7] == "within"
    assert rows["NF"][7] == ""
    assert rows["Gain at -20 dBm"][4] == pytest.approx(-0.5)
    assert rows["Gain at -20 dBm"][7] == ""
    assert rows["Iq at code 11"][4] == pytest.approx(0.1064, abs=1e-4)
    assert rows["Iq at code 11"][7] == "within"
    swapped = {row[0]: row for row in extraction.compare(extraction.bench_figures(tmp_path / "rc"),
                                                         extraction.bench_figures(tmp_path / "c"))}
    assert swapped["Iq after trim"][4] == pytest.approx(-1.9608, abs=1e-4)
    assert swapped["S21"][4] == pytest.approx(0.4)


def test_trims_on_other_codes_are_not_judged(tmp_path):
    sparam, loop = "s21_db = 26.0\nnf_db = 2.3\n", "backoff_db = 19.6\ngain_weak_db = 26.0\ngain_strong_db = 6.4\n"
    bench_runs(tmp_path / "c", {"trim": "trim_code = 14\niq_ma = 5.047\niq_untrimmed_ma = 4.756\n",
                                "sparam": sparam, "closedloop": loop})
    bench_runs(tmp_path / "rc", {"trim": "trim_code = 13\niq_ma = 4.953\niq_untrimmed_ma = 4.747\n",
                                 "sparam": sparam, "closedloop": loop})
    rows = {row[0]: row for row in extraction.compare(extraction.bench_figures(tmp_path / "c"),
                                                      extraction.bench_figures(tmp_path / "rc"))}
    assert rows["Iq after trim"][7] == "other code"
    assert rows["Iq at code 11"][7] == "within"


def test_missing_or_garbled_figures_fail(tmp_path):
    bench_runs(tmp_path / "c", {"trim": "trim_code = 14\niq_ma = 5.0\n", "sparam": "s21_db = 26.0\nnf_db = 2.3\n",
                                "closedloop": "backoff_db = 19.6\n"})
    with pytest.raises(extraction.ExtractionError):
        extraction.compare(extraction.bench_figures(tmp_path / "c"), extraction.bench_figures(tmp_path / "c"))
    with pytest.raises(extraction.ExtractionError):
        extraction.bench_figures(tmp_path / "nothing")
    with pytest.raises(extraction.ExtractionError):
        extraction.printed("iq_ma = nan5\n")


def test_document_names_its_run():
    rows = [("S21", "dB", 26.0, 25.9, -0.1, "dB", 0.3, "within")]
    text = extraction.document(rows, "make extraction at abc1234, 2026-12-23", (444, 28, 100, 10),
                               [("M1 gate from Cdc", 40, 17.22)])
    assert "Run: make extraction at abc1234, 2026-12-23." in text
    assert "from 100 resistors to 10" in text
    assert "444 fingers merge into 28 transistors" in text.replace("\n", " ")
    assert "     - 17.22" in text


def test_shunted_resistor_dropped_and_bridge_kept():
    netlist = ".subckt core a c\nR1 a b 1\nR2 b c 1\nR3 a c {}\nR4 c d 1e9\n.ends\n"
    text, dropped = extraction.sparsify(netlist.format(1000))
    assert dropped == 1
    assert set(resistors(text)) == {("a", "b"), ("b", "c"), ("c", "d")}
    text, dropped = extraction.sparsify(netlist.format(150))
    assert dropped == 0
    with pytest.raises(extraction.ExtractionError):
        extraction.sparsify(".subckt core a b\nR1 a b -3\n.ends\n")


FINGERS = """.subckt core d g s vss
R1 d d__t1 1
R2 d d__t2 1
R3 d__t1 d__t2 5
R4 g g__t1 2
R5 g g__t2 2
R6 s s__t1 0.5
R7 s s__t2 0.5
X1 d__t1 g__t1 s__t1 vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15
X2 s__t2 g__t2 d__t2 vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15
X3 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15
.ends
"""


def test_fingers_join_on_shared_pieces():
    text, joined = extraction.collapse_fingers(FINGERS)
    assert joined == 3
    assert "R3" not in text
    assert "X2 s__t1 g__t1 d__t1 vss" in text
    core, (count, devices, before, after) = extraction.merged_core(FINGERS)
    assert (count, devices) == (3, 2)
    # each terminal's two wires in parallel, the gate's 2 ohm pair as 1 ohm
    assert resistors(core) == {("d", "d__t1"): pytest.approx(0.5), ("g", "g__t1"): pytest.approx(1),
                               ("s", "s__t1"): pytest.approx(0.25)}
    with pytest.raises(extraction.ExtractionError):
        extraction.collapse_fingers(".subckt core a\n.ends\n")


PATHS = (ROOT / "tests/cases/extraction_paths.spice").read_text()


def test_paths_to_all_fingers():
    paths = {path: (count, value) for path, count, value in extraction.series_paths(PATHS)}
    # 2 ohm, then two fingers of 100 ohm in parallel
    assert paths["M1 gate from Cdc"] == (2, pytest.approx(52))
    # both plates' 4 ohm in parallel, then 12 ohm
    assert paths["Rlin from Cblk's plate"] == (None, pytest.approx(14))
    # 48.2 ohm per square over 6.2 by 19.944 um
    assert paths["Rlin, kit model (W 20, L 6.2 um)"] == (None, pytest.approx(14.984, abs=1e-3))
    # 1 ohm, then 3 and 6 ohm in parallel
    assert paths["Msh drain from Rlin"] == (2, pytest.approx(3))
    assert paths["Msh source to the vss pin"] == (2, pytest.approx(2.5))
    assert paths["Cblk's plate to vss, less Msh"] == (None, pytest.approx(34.484, abs=1e-3))


def test_rlin_either_way_round():
    turned = PATHS.replace("X8 plate__t1 drain__t0", "X8 drain__t0 plate__t1")
    paths = {path: value for path, _, value in extraction.series_paths(turned)}
    assert paths["Rlin from Cblk's plate"] == pytest.approx(14)
    assert paths["Msh drain from Rlin"] == pytest.approx(3)


def test_poly_model():
    assert extraction.poly_resistance(20, 6.2) == pytest.approx(14.984, abs=1e-3)
    assert extraction.poly_resistance(2, 10) == pytest.approx(247.94, abs=1e-2)
    with pytest.raises(extraction.ExtractionError):
        extraction.poly_resistance(0.05, 1)


@pytest.mark.parametrize("garbled", [
    PATHS.replace(" w=20 l=6.2", " w=20"),
    PATHS.replace(" w=20 l=6.2", " w=20 l=six"),
    PATHS.replace("sky130_fd_pr__res_generic_po", "sky130_fd_pr__res_generic_m1"),
    PATHS.replace("X8 plate__t1 drain__t0 sky130_fd_pr__res_generic_po w=20 l=6.2",
                  "X8 plate__t1 drain__t0 sky130_fd_pr__res_generic_po w=20 l=6.2\n"
                  "X9 plate__t1 drain__t0 sky130_fd_pr__res_generic_po w=20 l=6.2"),
    PATHS.replace("R12 drain__t0 drain__n1 1\n", ""),
    PATHS.replace("R11 plate__n1 plate__t1 12", "R11 plate__n1 plate__t1 twelve"),
])
def test_shunt_path_without_rlin_or_garbled_fails(garbled):
    with pytest.raises(extraction.ExtractionError):
        extraction.series_paths(garbled)


def test_path_resistance_in_both_directions_and_without_path():
    netlist = ".subckt core a b\nR1 a n 3\nR2 n b 6\nR3 n b 3\nR4 c d 1\n.ends\n"
    assert extraction.net_resistance(netlist, {"a"}, {"b"}) == pytest.approx(5)
    assert extraction.net_resistance(netlist, {"b"}, {"a"}) == pytest.approx(5)
    with pytest.raises(extraction.ExtractionError):
        extraction.net_resistance(netlist, {"a"}, {"c"})
    with pytest.raises(extraction.ExtractionError):
        extraction.net_resistance(netlist, {"a"}, {"a", "b"})
    with pytest.raises(extraction.ExtractionError):
        extraction.net_resistance(".subckt core a b\nR1 a b one\n.ends\n", {"a"}, {"b"})
    with pytest.raises(extraction.ExtractionError):
        extraction.series_paths(".subckt core a b\nR1 a b 1\n.ends\n")


def test_named_net_node_stays():
    text, _, after = extraction.reduce_network(
        ".subckt core a b\nR1 a vcas 2\nR2 vcas vcas__n1 3\nR3 vcas__n1 b 5\n.ends\n")
    assert after == 2
    assert resistors(text) == {("a", "vcas"): pytest.approx(2), ("b", "vcas"): pytest.approx(8)}
