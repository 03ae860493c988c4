# ============================================================================
# test_logic.py   Reading the logic blocks' testbenches and flow
# ============================================================================

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic = load("logic_bench", "benches/logic.py")
flow = load("flow_bench", "benches/flow.py")


def case(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Testbench summaries
# ----------------------------------------------------------------------------
def test_summary_reads_the_count():
    assert logic.summary(case("logic_pass.txt"), "failures") == 0
    assert logic.summary(case("logic_mismatch.txt"), "failures") == 3


@pytest.mark.parametrize("name", ["logic_garbled.txt", "logic_silent.txt"])
def test_garbled_or_missing_summary_fails(name):
    with pytest.raises(logic.LogicError):
        logic.summary(case(name), "failures")


def test_summary_printed_twice_fails():
    with pytest.raises(logic.LogicError):
        logic.summary(case("logic_twice.txt"), "unknown_outputs")


def test_summary_of_another_bench_is_not_taken():
    with pytest.raises(logic.LogicError):
        logic.summary(case("logic_pass.txt"), "unknown_outputs")


# ----------------------------------------------------------------------------
# Design argument
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("module", [logic, flow])
def test_design_defaults_to_the_trim_register(module):
    assert module.design([]) == "trim_reg"
    assert module.design(["gain_seq"]) == "gain_seq"


@pytest.mark.parametrize("module", [logic, flow])
@pytest.mark.parametrize("arguments", [["gain_sequencer"], ["GAIN_SEQ"], ["trim_reg", "gain_seq"]])
def test_unknown_design_or_extra_argument_fails(module, arguments):
    error = logic.LogicError if module is logic else flow.FlowError
    with pytest.raises(error):
        module.design(arguments)


def test_each_design_lists_both_benches_with_its_rtl():
    for name in logic.DESIGNS:
        found = logic.benches(name)
        assert [figure for figure, _, _ in found] == ["failures", "unknown_outputs"]
        assert all(f"rtl/{name}.sv" in sources and "rtl/reset_release.sv" in sources for _, _, sources in found)


def test_missing_source_fails(monkeypatch):
    table = (("failures", "gain_seq_tb", ["tb/gain_seq_absent.sv"]),)
    monkeypatch.setitem(logic.DESIGNS, "gain_seq", (["rtl/gain_seq.sv"], table))
    with pytest.raises(logic.LogicError, match="gain_seq_absent"):
        logic.benches("gain_seq")


def test_script_exits_non_zero_for_an_unknown_design(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["gain_sequencer"]) != 0
    assert flow.main(["gain_sequencer"]) != 0
    assert "=" not in capsys.readouterr().out


def test_route_metrics_follow_the_design():
    assert flow.route_metrics("trim_reg").as_posix() == "logs/sky130hd/trim_reg/base/5_2_route.json"
    assert flow.route_metrics("gain_seq").as_posix() == "logs/sky130hd/gain_seq/base/5_2_route.json"


def test_flow_config_names_the_design():
    for name in flow.CONFIGS:
        text = flow.config(name).read_text()
        assert re.search(rf"^export DESIGN_NICKNAME\s*=\s*{name}$", text, re.MULTILINE)
        assert re.search(r"^include \$\(FLOW_DIR\)/sky130hd\.mk$", text, re.MULTILINE)
    assert "export BLOCK_SDC" in (flow.ROOT / "flow" / "sky130hd.mk").read_text()


def test_missing_flow_config_fails(monkeypatch):
    monkeypatch.setitem(flow.CONFIGS, "gain_seq", "gain_seq_absent.mk")
    with pytest.raises(flow.FlowError, match="gain_seq_absent"):
        flow.config("gain_seq")


# ----------------------------------------------------------------------------
# Runs that cannot give a count
# ----------------------------------------------------------------------------
def test_testbench_without_summary_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.simulate("failures", "logic_silent_tb", ["tests/cases/logic_silent_tb.sv"], tmp_path)


def test_compile_error_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.simulate("failures", "logic_broken_tb", ["tests/cases/logic_broken_tb.sv"], tmp_path)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic.LogicError, match="not installed"):
        logic.simulate("failures", "trim_reg_tb", ["tb/trim_reg_model.sv", "tb/trim_reg_tb.sv"], tmp_path)


def test_script_exits_non_zero_without_simulator(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() != 0
    assert "=" not in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Flow slack
# ----------------------------------------------------------------------------
def test_worst_slack_over_corners_in_both_orders():
    # setup is worst at the slow corner and hold at the fast one
    assert flow.slacks(case("sta_corners.txt")) == {"setup": 1.2345, "hold": 0.21}
    # setup is worst at the fast corner and hold at the slow one
    assert flow.slacks(case("sta_negative.txt")) == {"setup": -0.05, "hold": 0.3}


@pytest.mark.parametrize("name", ["sta_missing_corner.txt", "sta_garbled.txt"])
def test_missing_or_garbled_slack_fails(name):
    with pytest.raises(flow.FlowError):
        flow.slacks(case(name))


def test_slack_printed_twice_fails():
    text = case("sta_corners.txt") + "slack hold fast = 0.3000\n"
    with pytest.raises(flow.FlowError):
        flow.slacks(text)


# ----------------------------------------------------------------------------
# Flow violations
# ----------------------------------------------------------------------------
def test_antenna_count():
    assert flow.count(case("sta_corners.txt"), "antenna_nets") == 2
    with pytest.raises(flow.FlowError):
        flow.count(case("logic_pass.txt"), "antenna_nets")


def test_route_errors_take_the_final_count():
    assert flow.route_errors(case("route_metrics.json")) == 3


@pytest.mark.parametrize("text", [case("route_metrics_missing.json"), case("sta_corners.txt")])
def test_missing_or_garbled_route_metrics_fail(text):
    with pytest.raises(flow.FlowError):
        flow.route_errors(text)


def test_flow_without_flow_home_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow.main() != 0
    assert "=" not in capsys.readouterr().out
