# ============================================================================
# test_curves.py   Datasheet plots from bench run folders
# ============================================================================

import shutil
import sys

import pytest

from tatgain.channel import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import curves  # noqa: E402

CASES = ROOT / "tests" / "cases"
FILES = {("sparam", "sparam_curves.csv"): "curves_sparam.csv", ("model", "model_curves.csv"): "curves_model.csv",
         ("model", "model_step.csv"): "curves_step.csv", ("model", "transistor_step.csv"): "curves_step.csv"}
PLOTS = ("curve_sparam.png", "curve_agc.png", "curve_step.png")
INTERCEPTS = ("model_iip3_high_dbm = -17.93\nmodel_iip3_low_dbm = -1.92\n"
              "transistor_iip3_high_dbm = -18.61\ntransistor_iip3_low_dbm = -1.96\n")


def write_runs(tmp_path, corners=("tt", "ss_hot"), replace=None):
    """A spec folder with every bench file at each corner, one of them swapped for another case."""
    runs = tmp_path / "spec"
    for corner in corners:
        for (bench, name), case in FILES.items():
            folder = runs / bench / corner
            folder.mkdir(parents=True, exist_ok=True)
            if replace and replace[0] == name and corner == corners[-1]:
                if replace[1] is None:
                    continue
                case = replace[1]
            shutil.copy(CASES / case, folder / name)
        (runs / "model" / corner / "command.log").write_text(INTERCEPTS)
    return runs


def plot(runs, tmp_path, corners="tt ss_hot"):
    return curves.main([str(runs), "--run", "a test run", "--corners", corners, "--output", str(tmp_path / "doc")])


def test_reads_the_named_columns():
    found = curves.read(CASES / "curves_sparam.csv", ("frequency_ghz", "nf_db"))
    assert found == {"frequency_ghz": [2.3, 2.4, 2.44, 2.5], "nf_db": [2.21, 2.27, 2.33, 2.44]}


def test_good_folder_gives_three_small_plots(tmp_path):
    assert plot(write_runs(tmp_path), tmp_path) == 0
    for name in PLOTS:
        data = (tmp_path / "doc" / name).read_bytes()
        assert data.startswith(b"\x89PNG") and len(data) < 80_000


@pytest.mark.parametrize("replace", [("model_step.csv", None), ("sparam_curves.csv", "curves_missing_column.csv"),
                                     ("sparam_curves.csv", "curves_garbled.csv"),
                                     ("transistor_step.csv", "curves_empty.csv")],
                         ids=["missing file", "missing column", "garbled number", "empty file"])
def test_bad_input_fails_and_writes_nothing(tmp_path, capsys, replace):
    assert plot(write_runs(tmp_path, replace=replace), tmp_path) == 1
    assert "curves:" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


def test_named_corner_without_a_folder_fails(tmp_path):
    runs = write_runs(tmp_path, corners=("tt",))
    assert plot(runs, tmp_path, corners="tt ss_cold") == 1
    assert curves.main([str(runs), "--run", "a test run", "--output", str(tmp_path / "doc")]) == 1
    assert plot(runs, tmp_path, corners="tt") == 0


def test_intercepts_by_state_and_source(tmp_path):
    found = curves.intercepts(write_runs(tmp_path), ("tt",))
    assert found["tt"] == {"model": [(-50.0, -17.93), (-20.0, -1.92)],
                           "transistors": [(-50.0, -18.61), (-20.0, -1.96)]}


@pytest.mark.parametrize("text", [INTERCEPTS.replace("transistor_iip3_low_dbm", "transistor_iip3_low"),
                                  INTERCEPTS.replace("-17.93", "nan"), INTERCEPTS.replace("-1.92", "garbled"), None],
                         ids=["missing figure", "not finite", "garbled number", "missing log"])
def test_bad_intercepts_fail_and_write_nothing(tmp_path, capsys, text):
    runs = write_runs(tmp_path)
    log = runs / "model" / "ss_hot" / "command.log"
    if text is None:
        log.unlink()
    else:
        log.write_text(text)
    assert plot(runs, tmp_path) == 1
    assert "curves:" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()
