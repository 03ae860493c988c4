# ============================================================================
# test_crossings.py   Crossing headers, log reading and the table
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import crossings  # noqa: E402

BANNER = "Note: Compatibility modes selected: hs a\n"


@pytest.fixture
def kit(tmp_path):
    """A kit folder holding empty copies of every file a header names."""
    combined = tmp_path / "sky130A" / "libs.tech" / "combined"
    for process in ("tt", "ss", "ff"):
        for name in (f"continuous/parameters_fet_{process}.spice", f"corners/{process}.spice",
                     f"corners/{process}/specialized_cells.spice"):
            (combined / name).parent.mkdir(parents=True, exist_ok=True)
            (combined / name).touch()
    for level in ("nom", "low", "high"):
        (combined / f"continuous/parameters_res_{level}.spice").touch()
        (combined / f"continuous/parameters_cap_{level}.spice").touch()
    for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        (combined / f"continuous/models_{name}.spice").touch()
    (combined / "rescap").mkdir()
    for res, cap in (("typical", "typical"), ("low", "low"), ("high", "high")):
        (combined / f"rescap/res_{res}__cap_{cap}.spice").touch()
        (combined / f"rescap/res_{res}__cap_{cap}__lin.spice").touch()
    return tmp_path / "sky130A"


@pytest.fixture
def project(tmp_path):
    root = tmp_path / "project"
    (root / "build").mkdir(parents=True)
    (root / "netlist").mkdir()
    for cell in crossings.CELLS:
        (root / "build" / f"{cell}.spice").touch()
    (root / "netlist" / "ind_q10.spice").touch()
    return root


def write_log(path, text, banner=True):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text((BANNER if banner else "") + text)
    return path


# ----------------------------------------------------------------------------
# Headers
# ----------------------------------------------------------------------------
def test_header_of_a_passive_crossing(kit, project):
    text = crossings.header(crossings.BY_NAME["ss_hot_rclow"], kit, project)
    assert "continuous/parameters_fet_ss.spice" in text
    assert "continuous/parameters_res_low.spice" in text
    assert "continuous/parameters_cap_low.spice" in text
    assert "corners/ss/specialized_cells.spice" in text
    assert "rescap/res_low__cap_low.spice" in text
    assert "rescap/res_low__cap_low__lin.spice" in text
    assert ".temp 85\n" in text
    assert ".param vdd=1.71\n" in text
    assert "build/agc_driver.spice" in text


def test_header_of_a_typical_passive_corner(kit, project):
    text = crossings.header(crossings.BY_NAME["ff_hot_nom"], kit, project)
    assert "parameters_res_nom.spice" in text and "parameters_cap_nom.spice" in text
    assert "rescap/res_typical__cap_typical.spice" in text
    assert "_low" not in text and "_high" not in text
    assert ".temp 85\n" in text and ".param vdd=1.71\n" in text


def test_header_needs_the_kit(tmp_path, project):
    with pytest.raises(crossings.CrossingError, match="missing"):
        crossings.header(crossings.BY_NAME["tt"], tmp_path / "nokit", project)


def test_header_needs_the_netlists(kit, tmp_path):
    with pytest.raises(crossings.CrossingError, match="make netlists"):
        crossings.header(crossings.BY_NAME["tt"], kit, tmp_path / "empty")


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------
def test_figures_are_read_and_meas_reports_skipped(tmp_path):
    log = write_log(tmp_path / "run.log", "temp_c = -40\n"
                    "iavg                =  -5.120500e-03 from=  1.0e-08 to=  2.0e-08\n"
                    "gain_db = 4.69907\n"
                    "offset_mv = -2.5e-03\n")
    assert crossings.figures(log) == {"temp_c": -40.0, "gain_db": pytest.approx(4.69907),
                                      "offset_mv": pytest.approx(-2.5e-3)}


@pytest.mark.parametrize("text, banner, message", [
    ("gain_db = 4.7\n", False, "hsa"),
    ("gain_db = 4.7\nError: no such vector v(x)\n", True, "no such vector"),
    ("gain_db = 4.7\ngain_db = 4.8\n", True, "twice"),
    ('"temp_c = 27 27 27[0]"\n', True, "unparsed"),
    ("gain_db = 4.7 27\n", True, "unparsed"),
    ("gain_db = nan\n", True, "nan"),
    ("gain_db = 4.7.1\n", True, "not a number"),
    ("Circuit: bench\n", True, "no figures"),
    ("gain_db = 4.7\n meas tran t63 when vdiff=v63 cross=1 failed!\n", True, "failed"),
    ("gain_db = 4.7\navgv                =  0.000000e+00 from=  3.0e-08 to=  2.0e-08\n", True, "from="),
])
def test_bad_logs_fail(tmp_path, text, banner, message):
    log = write_log(tmp_path / "run.log", text, banner)
    with pytest.raises(crossings.CrossingError, match=message):
        crossings.figures(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(crossings.CrossingError, match="no log"):
        crossings.figures(tmp_path / "absent.log")


# ----------------------------------------------------------------------------
# Budgets
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("value, missed", [(1.9, False), (-1.9, False), (2.5, True), (-2.5, True)])
def test_magnitude_bound_in_both_signs(value, missed):
    assert crossings.Budget(high=2.0, magnitude=True).misses(value) is missed


@pytest.mark.parametrize("budget, value, missed", [
    (crossings.Budget(low=0.35), 0.34, True),
    (crossings.Budget(low=0.35), 0.36, False),
    (crossings.Budget(high=5.0), 5.1, True),
    (crossings.Budget(high=5.0), 4.9, False),
    (crossings.Budget(nominal=5.0), 10.0, False),
])
def test_bounds_and_nominal_values(budget, value, missed):
    assert budget.misses(value) is missed


def test_bias_sum_counts_the_bench_sources_once():
    found = {"trim_mirror": {"idd_cell_ma": 0.646}, "agc_driver": {"idd_ua": 130.0}}
    assert crossings.bias_sum(found) == pytest.approx(0.741)


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
ROWS = (crossings.Row("stage2", "gain_db", "dB", "gain"),
        crossings.Row("stage2", "nf_db", "dB", "noise figure", crossings.Budget(high=5.0)))
CORNERS = (crossings.BY_NAME["tt"], crossings.BY_NAME["ss_cold_nom"])


def fake_logs(folder, cold_temp=-40, cold_nf=5.4):
    write_log(folder / "tt" / "stage2" / "ngspice.log", "temp_c = 27\ngain_db = 4.7\nnf_db = 3.2\n")
    write_log(folder / "ss_cold_nom" / "stage2" / "ngspice.log",
              f"temp_c = {cold_temp}\ngain_db = 5.9\nnf_db = {cold_nf}\n")


def test_table_marks_a_miss(tmp_path):
    fake_logs(tmp_path)
    values = crossings.collect(tmp_path, CORNERS, ROWS)
    assert values[ROWS[0], "ss_cold_nom"] == pytest.approx(5.9)
    text = crossings.document(values, "make crossings", "2026-12-23", CORNERS, ROWS)
    assert text.startswith(".. =") and "Generated by tools/crossings.py" in text.splitlines()[3]
    assert "**5.4** (miss)" in text
    assert "3.2" in text and "**3.2**" not in text
    assert "The run has 1 miss." in text
    assert "``make crossings``, run on 2026-12-23" in text


def test_wrong_temperature_fails(tmp_path):
    fake_logs(tmp_path, cold_temp=27)
    with pytest.raises(crossings.CrossingError, match="temp_c is 27, not -40"):
        crossings.collect(tmp_path, CORNERS, ROWS)


def test_missing_figure_fails(tmp_path):
    fake_logs(tmp_path)
    rows = ROWS + (crossings.Row("stage2", "rin_ohm", "ohm", "input resistance"),)
    with pytest.raises(crossings.CrossingError, match="rin_ohm is missing"):
        crossings.collect(tmp_path, CORNERS, rows)


def test_missing_corner_fails(tmp_path):
    fake_logs(tmp_path)
    corners = CORNERS + (crossings.BY_NAME["ff_hot_nom"],)
    with pytest.raises(crossings.CrossingError, match="no log"):
        crossings.collect(tmp_path, corners, ROWS)


def test_phase_margin_of_a_known_loop(tmp_path):
    frequency = [10e6 * 10 ** (step / 20) for step in range(61)]
    rows = []
    for value in frequency:
        ratio = 2 / (1 + 1j * value / 100e6)
        rows.append(f"{value:.6e} {ratio.real:.9e} {ratio.imag:.9e}")
    path = tmp_path / "loop_gain.txt"
    path.write_text("\n".join(rows) + "\n")
    found = crossings.loop_figures(path)
    assert found["pm_deg"] == pytest.approx(120, abs=0.5)
    assert found["loop_gain_peak"] == pytest.approx(1.99, rel=1e-3)


def test_missing_return_ratio_fails(tmp_path):
    with pytest.raises(crossings.CrossingError, match="no return ratio"):
        crossings.loop_figures(tmp_path / "loop_gain.txt")
