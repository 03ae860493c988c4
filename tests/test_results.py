# ============================================================================
# test_results.py   Worst figure of each row in the README table
# ============================================================================

import sys

import pytest

from tatgain.channel import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import results  # noqa: E402

CONFIG = """
[[spec]]
name = "gain"
figure = "bench.gain_db"
min = 11
unit = "dB"

[[spec]]
name = "noise"
figure = "bench.nf_db"
max = 5
"""


@pytest.fixture
def config(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text(CONFIG)
    return path


def write_values(tmp_path, records):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},,schematic\n"
                                                             for row, where, value in records))
    return path


CLOSED_LOOP = ("gain_weak_db = 26.27\nfilter_weak_v = 0.2957\nfilter_drift_weak_mv = 0.2342\n"
               "backoff_db = 19.69\nfilter_settled_strong_v = 0.3270\nfilter_drift_mv = 0.0060\nsettle_us = 0.3186\n"
               "iq_strong_ma = 12.05\nstage2_current_ma_low = 8.437\nsupply_current_ma_low = 22.58\n")


def write_runs(tmp_path, cores, closed_loop=CLOSED_LOOP):
    """Run folders of the bench, one for each core text, and a closed-loop log at every corner."""
    runs = tmp_path / "spec"
    for index, core in enumerate(cores):
        folder = runs / "bench" / f"tt_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(core + "\n.subckt stage2 in out\n.ends\n")
    for corner in results.CORNERS:
        folder = runs / "closedloop" / f"{corner}_iref_scale_1.0"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(closed_loop)
    return runs


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_samples_in_either_order(tmp_path, config, order):
    records = [("gain", "tt sample 1", 26.0), ("gain", "tt sample 2", 25.1),
               ("noise", "tt sample 1", 2.2), ("noise", "tt sample 2", 2.9)][::order]
    text = results.table(write_values(tmp_path, records), config, "a run", write_runs(tmp_path, [results.EXTRACTED]))
    assert "| gain | bench.gain_db | ≥ 11 | dB | 25.1 |" in text
    assert "| noise | bench.nf_db | ≤ 5 |  | 2.9 |" in text


def test_unknown_or_garbled_records_fail(tmp_path, config):
    runs = write_runs(tmp_path, [results.EXTRACTED])
    with pytest.raises(ValueError):
        results.table(write_values(tmp_path, [("other", "tt", 1.0)]), config, "a run", runs)
    with pytest.raises(ValueError):
        results.table(write_values(tmp_path, [("gain", "tt", "n/a")]), config, "a run", runs)


def test_source_comes_from_the_simulated_cells(tmp_path, config):
    values = write_values(tmp_path, [("gain", "tt", 26.0)])
    extracted = results.table(values, config, "a run", write_runs(tmp_path / "a", [results.EXTRACTED] * 2))
    assert extracted.split("\n")[4].endswith("| extracted core |")
    schematic = results.table(values, config, "a run", write_runs(tmp_path / "b", [".subckt lna_core g"]))
    assert schematic.split("\n")[4].endswith("| schematic |")


def test_runs_that_differ_or_are_missing_fail(tmp_path, config):
    values = write_values(tmp_path, [("gain", "tt", 26.0)])
    with pytest.raises(ValueError):
        results.table(values, config, "a run", write_runs(tmp_path / "a", [results.EXTRACTED, ".subckt lna_core"]))
    with pytest.raises(ValueError):
        results.table(values, config, "a run", write_runs(tmp_path / "b", []))


def test_closed_loop_table_needs_every_figure(tmp_path, config):
    values = write_values(tmp_path, [("gain", "tt", 26.0)])
    text = results.table(values, config, "a run", write_runs(tmp_path / "a", [results.EXTRACTED]))
    assert "| filter_settled_strong_v | 0.327 | 0.327 | 0.327 | 0.327 |" in text
    with pytest.raises(ValueError):
        results.table(values, config, "a run", write_runs(tmp_path / "b", [results.EXTRACTED],
                                                          CLOSED_LOOP.replace("settle_us", "settle")))


# ----------------------------------------------------------------------------
# Datasheet blocks
# ----------------------------------------------------------------------------
SHEET = """Title

.. results: begin
old
.. results: end

Between.

.. untrimmed: begin
.. untrimmed: end

.. agc start: begin
.. agc start: end

.. intercept: begin
.. intercept: end

Tail.
"""


def write_logs(runs, bench, logs):
    for folder, text in logs.items():
        (runs / bench / folder).mkdir(parents=True, exist_ok=True)
        (runs / bench / folder / "command.log").write_text(text)


TWOTONE_HIGH = "iip3_high_dbm = -18.90\niip3_high_level_dbm = -45.0\nim3_slope_high = 2.72\nim3_slope_high_missed = 1\n"
TWOTONE_LOW = "iip3_low_dbm = -1.91\niip3_low_level_dbm = -32.0\nim3_slope_low = 3.05\nim3_slope_low_missed = 0\n"


def write_sheet(tmp_path, starts=("tt", "ss_hot"), samples=(-44.0, -47.5, -45.0)):
    """Runs with the model at some corners and AGC starts over mismatch samples, and a datasheet to fill."""
    runs = write_runs(tmp_path, [results.EXTRACTED])
    write_logs(runs, "model", {corner: f"pm_deg = 60.0\nagc_start_dbm = {-45.16 + index}\n"
                                       "model_iip3_high_dbm = -18.42\nmodel_iip3_low_dbm = -2.61\n"
                               for index, corner in enumerate(starts)})
    write_logs(runs, "twotone_high", {corner: TWOTONE_HIGH for corner in starts})
    write_logs(runs, "twotone_low", {corner: TWOTONE_LOW for corner in starts})
    write_logs(runs, "agcstart", {f"tt_sample_{index}": f"start_dbm = {value}\n"
                                for index, value in enumerate(samples, start=1)})
    write_logs(runs, "trim", {"tt": "trim_code = 14\niq_ma = 5.047\niq_untrimmed_ma = 4.210\niq_untrimmed_pct = 15.8\n",
                              "tt_iref_scale_0.8": "trim_code = 26\niq_ma = 5.01\niq_untrimmed_ma = 3.84\n"
                                                   "iq_untrimmed_pct = 23.2\n",
                              "tt_iref_scale_0.8_sample_3": "trim_code = 27\n"})
    (runs / "bench" / "tt").mkdir()
    (runs / "bench" / "tt" / "cells.spice").write_text(results.EXTRACTED)
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text(SHEET)
    return runs, sheet


def fill(tmp_path, config, runs, sheet, records=(("gain", "tt", 26.0), ("gain", "ss_hot", 25.1))):
    return results.main([str(write_values(tmp_path, records)), "--runs", str(runs), "--config", str(config),
                         "--run", "a run", "--no-readme", "--datasheet", str(sheet)])


def test_datasheet_blocks(tmp_path, config):
    runs, sheet = write_sheet(tmp_path)
    assert fill(tmp_path, config, runs, sheet) == 0
    text = sheet.read_text()
    assert text.startswith("Title\n\n.. results: begin\n") and text.endswith(".. intercept: end\n\nTail.\n")
    assert "\nold\n" not in text and "Between." in text
    assert ("   * - gain (project)\n     - bench.gain_db\n     - ≥ 11\n     - dB\n     - 26\n     - 25.1\n     -\n"
            in text)
    assert "The run gave no figure for noise." in text
    assert "   * - tt\n     - -45.2\n     - 3\n     - -45.5\n     - -47.5\n     - -44.0\n     - 1.80\n" in text
    assert "   * - ss_hot\n     - -44.2\n     -\n" in text
    assert "   * - tt\n     - 0.8\n     - 3.84\n     - 23.2\n     - 26\n     - 5.01\n   * - tt\n     - 1\n" in text
    assert ("   * - tt\n     - High gain, loop at rest\n     - -45\n     - -18.9\n     - 2.72\n     - -18.4\n"
            "   * - tt\n     - -20 dBm state, loop held\n     - -32\n     - -1.9\n     - 3.05\n     - -2.6\n") in text
    assert "outside 3 ± 0.3 in high gain at tt, high gain at ss_hot." in text


def test_agc_spread_in_either_order(tmp_path, config):
    runs, sheet = write_sheet(tmp_path, samples=(-45.0, -47.5, -44.0))
    assert fill(tmp_path, config, runs, sheet) == 0
    assert "   * - tt\n     - -45.2\n     - 3\n     - -45.5\n     - -47.5\n     - -44.0\n" in sheet.read_text()


BROKEN_LOGS = {
    "model without its start": ("model/ss_hot", "pm_deg = 60.0\n", "no agc_start_dbm"),
    "agcstart sample without its start": ("agcstart/tt_sample_2", "rest_control_mv = 1.0\n", "no start_dbm"),
    "trim without the untrimmed current": ("trim/tt", "trim_code = 14\n", "no iq_untrimmed_ma"),
    "twotone without a slope": ("twotone_low/ss_hot", TWOTONE_LOW.replace("im3_slope_low =", "slope_low ="),
                                "no im3_slope_low"),
    "twotone of one state missing": ("twotone_high/tt", None, "no such file"),
    "model with a garbled intercept": ("model/tt", "agc_start_dbm = -45.0\nmodel_iip3_high_dbm = garbled\n",
                                       "garbled"),
}


@pytest.mark.parametrize("folder, text, match", BROKEN_LOGS.values(), ids=BROKEN_LOGS.keys())
def test_datasheet_with_a_broken_log_fails_and_is_kept(tmp_path, config, folder, text, match):
    runs, sheet = write_sheet(tmp_path)
    if text is None:
        (runs / folder / "command.log").unlink()
    else:
        (runs / folder / "command.log").write_text(text)
    with pytest.raises(ValueError, match=match):
        fill(tmp_path, config, runs, sheet)
    assert sheet.read_text() == SHEET


def test_datasheet_without_its_inputs_fails_and_is_kept(tmp_path, config):
    runs, sheet = write_sheet(tmp_path / "none", starts=())
    with pytest.raises(ValueError, match="no run of the model bench"):
        fill(tmp_path, config, runs, sheet)
    assert sheet.read_text() == SHEET

    runs, sheet = write_sheet(tmp_path / "markers")
    sheet.write_text(SHEET.replace(".. agc start: end", ""))
    with pytest.raises(SystemExit, match="agc start"):
        fill(tmp_path, config, runs, sheet)


def test_model_figures_name_the_model(tmp_path):
    runs = write_runs(tmp_path, [])
    (runs / "model" / "tt").mkdir(parents=True)
    (runs / "model" / "tt" / "cells.spice").write_text(results.EXTRACTED)
    assert results.source(runs, "model.pm_deg") == "model"
    assert results.source(runs, "model.gain_error_db") == "model against extracted core"
    assert results.source(runs, "model.gain_slope_worst_db_per_mv") == "extracted core"


def test_markup_in_cells_is_escaped():
    assert results.literal("|delta|, largest") == "\\|delta\\|, largest"
    assert results.list_table(["Row"], [["a*b"]], [10])[-1] == "   * - a\\*b"


def test_logic_block_figures_name_the_rtl(tmp_path):
    runs = write_runs(tmp_path, [])
    assert results.source(runs, "logic.failures") == "RTL in Icarus"
    assert results.source(runs, "flow.setup_slack_ns") == "RTL through ORFS"
    assert results.source(runs, "seq_logic.unknown_outputs") == "RTL in Icarus"
    assert results.source(runs, "seq_flow.hold_slack_ns") == "RTL through ORFS"
