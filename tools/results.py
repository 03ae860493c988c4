#!/usr/bin/env python3
# ============================================================================
# results.py   README results table from a sign-off run
# ============================================================================

import argparse
import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

BEGIN, END = "<!-- results: begin -->", "<!-- results: end -->"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


def rows(config):
    """Row name to its spec table, from the limits and the configuration."""
    found = {}
    include = tomllib.loads(Path(config).read_text()).get("include")
    for path in [include, config] if include else [config]:
        for spec in tomllib.loads(Path(path).read_text()).get("spec", []):
            found[spec["name"]] = spec
    return found


def limit_text(spec):
    return " and ".join(f"{'≥' if key == 'min' else '≤'} {spec[key]:g}" for key in ("min", "max") if key in spec)


def worse(first, second, spec):
    """The worse of two figures of a row: the lower under a min, the higher under a max."""
    if "min" in spec:
        return min(first, second)
    if "max" in spec:
        return max(first, second)
    raise ValueError(f"row {spec['name']} has no limit")


EXTRACTED = "* lna_core, extracted by"
CLOSED_LOOP = ("backoff_db", "filter_settled_strong_v", "filter_drift_mv", "settle_us")


def netlist(runs, bench):
    """What each run of a bench simulated: the extracted core, or schematics only."""
    folders = sorted(Path(runs, bench).glob("*/cells.spice"))
    if not folders:
        raise ValueError(f"{runs}: bench {bench} has no run with a cells.spice")
    extracted = {EXTRACTED in path.read_text() for path in folders}
    if len(extracted) > 1:
        raise ValueError(f"{runs}: runs of {bench} differ in their core")
    return "extracted core" if extracted.pop() else "schematic"


def printed(path):
    """The 'name = value' lines that a bench printed."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            found[match[1]] = float(match[2])
    return found


def closed_loop(runs):
    """Back-off with the settled filter at each corner, from the runs at the nominal reference."""
    lines = ["Closed-loop figures at each corner, with the reference at nominal.", "",
             "| Figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    columns = []
    for corner in CORNERS:
        logs = [Path(runs, "closedloop", folder, "command.log") for folder in (f"{corner}_iref_scale_1.0", corner)]
        log = next((path for path in logs if path.exists()), None)
        if log is None:
            raise ValueError(f"{runs}: no closed-loop run at {corner}")
        figures = printed(log)
        missing = [name for name in CLOSED_LOOP if name not in figures]
        if missing:
            raise ValueError(f"{log}: no {', '.join(missing)}")
        columns.append(figures)
    for name in CLOSED_LOOP:
        lines.append(f"| {name} | " + " | ".join(f"{figures[name]:.4g}" for figures in columns) + " |")
    return lines


def table(values, config, run, runs):
    known = rows(config)
    cells, sources = defaultdict(dict), defaultdict(set)
    with open(values, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = re.split(r"[/ ,]", record["where"])[0]
            name = record["row"]
            if name not in known:
                raise ValueError(f"{values}: row {name} is in no configuration")
            value = float(record["value"])
            previous = cells[name].get(corner)
            cells[name][corner] = value if previous is None else worse(previous, value, known[name])
            sources[name].add(netlist(runs, known[name]["figure"].split(".")[0]))
    lines = [f"Figures of `{run}`, worst over samples and `at` values at each corner.", "",
             "| Row | Figure | Limit | Unit | " + " | ".join(CORNERS) + " | From |",
             "|---|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for name, spec in known.items():
        if name not in cells:
            continue
        shown = [f"{cells[name][corner]:.3g}" if corner in cells[name] else "" for corner in CORNERS]
        label = name + (" (stretch)" if spec.get("stretch") else "")
        lines.append(f"| {label} | {spec['figure']} | {limit_text(spec)} | {spec.get('unit', '')} | "
                     + " | ".join(shown) + f" | {', '.join(sorted(sources[name]))} |")
    missing = [name for name in known if name not in cells]
    if missing:
        lines += ["", "No figure yet: " + ", ".join(missing) + "."]
    lines += [""] + closed_loop(runs)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the results table of a sign-off run into the README.")
    parser.add_argument("values", help="spec/values.csv of the run")
    parser.add_argument("--runs", help="the run's spec folder, holding a folder for each bench (default: beside values)")
    parser.add_argument("--config", default="signoff/tatgain.toml")
    parser.add_argument("--run", required=True, help="the command and date that made the values")
    parser.add_argument("--readme", default="README.md")
    arguments = parser.parse_args(argv)
    text = Path(arguments.readme).read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit(f"{arguments.readme} has no results markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    generated = "\n<!-- written by tools/results.py from the run named below -->\n"
    Path(arguments.readme).write_text(head + BEGIN + generated + table(arguments.values, arguments.config, arguments.run,
                                                                     arguments.runs or Path(arguments.values).parent)
                                      + "\n" + END + tail)
    return 0


if __name__ == "__main__":
    sys.exit(main())
