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


CLOSED_LOOP = "backoff_db = 19.69\nfilter_settled_strong_v = 0.3270\nfilter_drift_mv = 0.0060\nsettle_us = 0.3186\n"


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
