#!/usr/bin/env python3
# ============================================================================
# flow.py   Logic block through the ORFS sky130hd flow
# ============================================================================

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STA = ROOT / "flow" / "sta.tcl"
DEFAULT_DESIGN = "trim_reg"

# each design's ORFS config, in flow/, whose DESIGN_NICKNAME is the design
CONFIGS = {
    "trim_reg": "trim_reg.mk",
    "gain_seq": "gain_seq.mk",
}
ROUTE_ERRORS = "detailedroute__route__drc_errors"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")


class FlowError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
def design(arguments):
    """The design named on the command line, trim_reg when none is."""
    if len(arguments) > 1:
        raise FlowError(f"one design at most, not {' '.join(arguments)}")
    name = arguments[0] if arguments else DEFAULT_DESIGN
    if name not in CONFIGS:
        raise FlowError(f"unknown design {name!r} (known: {', '.join(CONFIGS)})")
    return name


def config(name):
    """The design's ORFS config, which must exist."""
    path = ROOT / "flow" / CONFIGS[name]
    if not path.is_file():
        raise FlowError(f"no flow config for {name} ({path.relative_to(ROOT)})")
    return path


def route_metrics(name):
    """Detailed routing's metrics, under the flow's work folder."""
    return Path("logs") / "sky130hd" / name / "base" / "5_2_route.json"


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
def slacks(text):
    """Worst setup and hold slack over both corners, from sta.tcl's lines."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("slack "):
            continue
        match = re.fullmatch(r"slack (setup|hold) (slow|fast) = (-?\d+\.\d+)", line.strip())
        if match is None:
            raise FlowError(f"unreadable slack line: {line.strip()!r}")
        key = match.group(1, 2)
        if key in found:
            raise FlowError(f"{key[0]} slack at the {key[1]} corner is printed twice")
        found[key] = float(match.group(3))

    missing = [f"{check} at {corner}" for check in CHECKS for corner in CORNERS if (check, corner) not in found]
    if missing:
        raise FlowError(f"no slack for {', '.join(missing)}")
    return {check: min(found[check, corner] for corner in CORNERS) for check in CHECKS}


def count(text, name):
    """A count printed once as 'NAME = N'."""
    lines = [line.strip() for line in text.splitlines() if line.startswith(f"{name} ")]
    if len(lines) != 1:
        raise FlowError(f"expected one '{name} = N' line, found {len(lines)}")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if match is None:
        raise FlowError(f"unreadable line: {lines[0]!r}")
    return int(match.group(1))


def route_errors(text):
    """Detailed routing's violation count, from the step's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"routing metrics are not JSON: {error}") from None
    value = metrics.get(ROUTE_ERRORS) if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"routing metrics give no count under {ROUTE_ERRORS} ({value!r})")
    return value


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
def make(arguments, log):
    with open(log, "w") as output:
        done = subprocess.run(["make", *arguments], stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = log.read_text().splitlines()[-20:]
        raise FlowError(f"make {arguments[-1]} stopped with status {done.returncode}:\n" + "\n".join(tail))


def main(arguments=()):
    flow_home = os.environ.get("FLOW_HOME")
    try:
        name = design(arguments)
        work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow" / name).resolve()
        design_config = config(name)
        if not flow_home or not (Path(flow_home) / "Makefile").is_file():
            raise FlowError("FLOW_HOME does not name an ORFS flow folder")
        for tool in ("make", "yosys", "openroad"):
            if shutil.which(tool) is None:
                raise FlowError(f"{tool} is not installed")

        # Every run starts from an empty folder, because the flow's make does
        # not rebuild anything when config.mk changes.
        work.mkdir(parents=True, exist_ok=True)
        for stale in ("logs", "objects", "reports", "results"):
            shutil.rmtree(work / stale, ignore_errors=True)

        common = ["-C", flow_home, f"DESIGN_CONFIG={design_config}", f"WORK_HOME={work}", "NUM_CORES=2"]
        started = time.monotonic()
        make(common + ["finish"], work / "flow.log")
        seconds = time.monotonic() - started
        make(common + [f"RUN_SCRIPT={STA}", "RUN_LOG_NAME_STEM=sta", "run"], work / "sta.log")

        text = (work / "sta.log").read_text()
        slack = slacks(text)
        antennas = count(text, "antenna_nets")
        metrics = work / route_metrics(name)
        if not metrics.is_file():
            raise FlowError(f"the flow left no routing metrics ({route_metrics(name)})")
        drc = route_errors(metrics.read_text())
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"flow: place and route took {seconds:.0f} s", file=sys.stderr)
    print(f"setup_slack_ns = {slack['setup']:.4f}")
    print(f"hold_slack_ns = {slack['hold']:.4f}")
    print(f"violations = {drc + antennas}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
