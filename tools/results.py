#!/usr/bin/env python3
# ============================================================================
# results.py   Results tables of a sign-off run for the docs
# ============================================================================

import argparse
import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

BEGIN, END = "<!-- results: begin -->", "<!-- results: end -->"
SHEET_RESULTS = (".. results: begin", ".. results: end")
SHEET_AGC = (".. agc start: begin", ".. agc start: end")
SHEET_UNTRIMMED = (".. untrimmed: begin", ".. untrimmed: end")
SHEET_INTERCEPT = (".. intercept: begin", ".. intercept: end")
UNTRIMMED = ("iq_untrimmed_ma", "iq_untrimmed_pct", "trim_code", "iq_ma")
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
CLOSED_LOOP = ("gain_weak_db", "filter_weak_v", "filter_drift_weak_mv", "backoff_db", "filter_settled_strong_v",
               "filter_drift_mv", "settle_us", "iq_strong_ma", "stage2_current_ma_low", "supply_current_ma_low")

# The model bench prints figures of its model, of the transistor sweeps that
# feed it, and of the model held against the transistors.
TRANSISTOR_FIGURES = {"model.gain_slope_worst_db_per_mv"}
COMPARED_FIGURES = {"model.gain_error_db", "model.settle_disagreement_pct", "model.iip3_error_db"}

# benches of the trim register and the gain sequencer, which simulate no circuit netlist
LOGIC = {"logic": "RTL in Icarus", "flow": "RTL through ORFS",
         "seq_logic": "RTL in Icarus", "seq_flow": "RTL through ORFS"}


def netlist(runs, bench):
    """What each run of a bench simulated: the extracted core, or schematics only."""
    folders = sorted(Path(runs, bench).glob("*/cells.spice"))
    if not folders:
        raise ValueError(f"{runs}: bench {bench} has no run with a cells.spice")
    extracted = {EXTRACTED in path.read_text() for path in folders}
    if len(extracted) > 1:
        raise ValueError(f"{runs}: runs of {bench} differ in their core")
    return "extracted core" if extracted.pop() else "schematic"


def source(runs, figure):
    """Where a figure comes from: the model, the extracted core or schematics."""
    bench = figure.split(".")[0]
    if bench in LOGIC:
        return LOGIC[bench]
    simulated = netlist(runs, bench)
    if bench != "model" or figure in TRANSISTOR_FIGURES:
        return simulated
    if figure in COMPARED_FIGURES:
        return f"model against {simulated}"
    return "model"


def figures(text):
    """The 'name = value' lines of a bench's output, as numbers."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            found[match[1]] = float(match[2])
    return found


def printed(path):
    """The 'name = value' lines that a bench printed into its log."""
    return figures(Path(path).read_text())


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


def collect(values, config, runs):
    """Each row's worst figure at each corner, and where its figures come from."""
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
            sources[name].add(source(runs, known[name]["figure"]))
    return known, cells, sources


def records(known, cells, sources):
    """Row, figure, limit, unit, the figure at each corner and its source, for every row with a figure."""
    found = []
    for name, spec in known.items():
        if name not in cells:
            continue
        shown = [f"{cells[name][corner]:.3g}" if corner in cells[name] else "" for corner in CORNERS]
        label = name + (" (stretch)" if spec.get("stretch") else "")
        found.append([label, spec["figure"], limit_text(spec), spec.get("unit", "")] + shown
                     + [", ".join(sorted(sources[name]))])
    return found


def table(values, config, run, runs):
    known, cells, sources = collect(values, config, runs)
    lines = [f"Figures of `{run}`, worst over samples and `at` values at each corner.", "",
             "| Row | Figure | Limit | Unit | " + " | ".join(CORNERS) + " | From |",
             "|---|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    lines += ["| " + " | ".join(record) + " |" for record in records(known, cells, sources)]
    missing = [name for name in known if name not in cells]
    if missing:
        lines += ["", "No figure yet: " + ", ".join(missing) + "."]
    lines += [""] + closed_loop(runs)
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Datasheet blocks
# ----------------------------------------------------------------------------
def literal(text):
    """Text with RST's inline markup characters escaped, such as the bars of |delta|."""
    return re.sub(r"([\\*`|])", r"\\\1", str(text))


def list_table(header, body, widths):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: " + " ".join(str(width) for width in widths), ""]
    for record in [header] + body:
        cells = [literal(cell) for cell in record]
        lines += [f"   * - {cells[0]}".rstrip()] + [f"     - {cell}".rstrip() for cell in cells[1:]]
    return lines


def sheet_table(values, config, run, runs):
    known, cells, sources = collect(values, config, runs)
    project = {spec["name"] for spec in tomllib.loads(Path(config).read_text()).get("spec", [])}
    shown = records(known, cells, sources)
    for record in shown:
        if record[0].split()[0] in project:
            record[0] += " (project)"
    lines = [f"The figures below come from ``{run}``. Each is the worst over the samples and reference "
             "values of its row at that corner.", ""]
    lines += list_table(["Row", "Figure", "Limit", "Unit"] + list(CORNERS) + ["Source"], shown,
                        [16, 24, 7, 5] + [7] * len(CORNERS) + [14])
    missing = [name for name in known if name not in cells]
    if missing:
        lines += ["", "The run gave no figure for " + ", ".join(missing) + "."]
    lines += ["", "The conditions of every row are listed below.", ""]
    lines += list_table(["Row", "Condition"], [[name, spec.get("about", "")] for name, spec in known.items()],
                        [16, 64])
    return "\n".join(lines)


def agc_start(runs, run):
    """The model's AGC start at each corner, and its spread over any mismatch samples that print it."""
    nominal = {}
    for corner in CORNERS:
        log = Path(runs, "model", corner, "command.log")
        if not log.parent.is_dir():
            continue
        if not log.exists():
            raise ValueError(f"{log}: no such file")
        figures = printed(log)
        if "agc_start_dbm" not in figures:
            raise ValueError(f"{log}: no agc_start_dbm")
        nominal[corner] = figures["agc_start_dbm"]
    if not nominal:
        raise ValueError(f"{runs}: no run of the model bench")

    samples = defaultdict(list)
    for log in sorted(Path(runs, "agcstart").glob("*_sample_*/command.log")):
        figures = printed(log)
        if "start_dbm" not in figures:
            raise ValueError(f"{log}: no start_dbm")
        samples[log.parent.name.split("_sample_")[0]].append(figures["start_dbm"])

    entries = []
    for corner in CORNERS:
        found = samples.get(corner, [])
        spread = ["", "", "", "", ""]
        if found:
            mean = sum(found) / len(found)
            sigma = (sum((value - mean) ** 2 for value in found) / max(len(found) - 1, 1)) ** 0.5
            spread = [str(len(found)), f"{mean:.1f}", f"{min(found):.1f}", f"{max(found):.1f}", f"{sigma:.2f}"]
        shown = f"{nominal[corner]:.1f}" if corner in nominal else ""
        entries.append([corner, shown] + spread)
    lines = [f"The AGC start below comes from ``{run}``, from the model at each corner and from the "
             "agcstart bench over the run's mismatch samples.", ""]
    lines += list_table(["Corner", "Model (dBm)", "Samples", "Mean (dBm)", "Least (dBm)", "Greatest (dBm)",
                         "Sigma (dB)"], entries, [12, 12, 10, 12, 12, 12, 10])
    if not samples:
        lines += ["", "No mismatch sample of this run prints the AGC start, so its spread is not given."]
    return "\n".join(lines)


def untrimmed(runs, run):
    """First-stage current at the reset code, and the code that trim found, at each corner and reference."""
    entries = []
    for corner in CORNERS:
        found = []
        for folder in Path(runs, "trim").glob(f"{corner}*"):
            # the nominal sample at each reference; mismatch samples are rows of their own
            scale = re.fullmatch(r"(?:_iref_scale_([0-9.]+))?", folder.name[len(corner):])
            if scale is None:
                continue
            figures = printed(folder / "command.log")
            missing = [name for name in UNTRIMMED if name not in figures]
            if missing:
                raise ValueError(f"{folder / 'command.log'}: no {', '.join(missing)}")
            found.append((float(scale[1] or 1.0), figures))
        for scale, figures in sorted(found, key=lambda item: item[0]):
            entries.append([corner, f"{scale:g}", f"{figures['iq_untrimmed_ma']:.2f}",
                            f"{figures['iq_untrimmed_pct']:.1f}", f"{figures['trim_code']:.0f}",
                            f"{figures['iq_ma']:.2f}"])
    if not entries:
        return f"``{run}`` has no run of the trim bench, so the untrimmed current is not given here."
    lines = [f"The currents below come from the trim bench of ``{run}``.", ""]
    lines += list_table(["Corner", "iref (of nominal)", "At the reset code (mA)", "Error (%)", "Code found",
                         "After trim (mA)"], entries, [12, 12, 14, 10, 10, 12])
    return "\n".join(lines)


INTERCEPT_STATES = {"high": "High gain, loop at rest", "low": "-20 dBm state, loop held"}
INTERCEPT_MISSES = {"high": "high gain", "low": "the -20 dBm state"}
INTERCEPT_BENCHES = {"high": "twotone_high", "low": "twotone_low"}


def intercept(runs, run):
    """IIP3 of both states on transistors at each corner, with its slope, level and the model beside it."""
    entries, missed = [], []
    for corner in CORNERS:
        # each state is a bench of its own
        logs = {bench: Path(runs, bench, corner, "command.log") for bench in INTERCEPT_BENCHES.values()}
        logs["model"] = Path(runs, "model", corner, "command.log")
        if not any(logs[bench].parent.is_dir() for bench in INTERCEPT_BENCHES.values()):
            continue
        figures = {}
        for bench, log in logs.items():
            if not log.exists():
                raise ValueError(f"{log}: no such file")
            figures[bench] = printed(log)
        for state, name in INTERCEPT_STATES.items():
            tones = INTERCEPT_BENCHES[state]
            needed = {tones: [f"iip3_{state}_dbm", f"iip3_{state}_level_dbm", f"im3_slope_{state}",
                              f"im3_slope_{state}_missed"],
                      "model": [f"model_iip3_{state}_dbm"]}
            for bench, names in needed.items():
                absent = [figure for figure in names if figure not in figures[bench]]
                if absent:
                    raise ValueError(f"{logs[bench]}: no {', '.join(absent)}")
            found, model = figures[tones], figures["model"]
            if found[f"im3_slope_{state}_missed"]:
                missed.append(f"{INTERCEPT_MISSES[state]} at {corner}")
            entries.append([corner, name, f"{found[f'iip3_{state}_level_dbm']:g}", f"{found[f'iip3_{state}_dbm']:.1f}",
                            f"{found[f'im3_slope_{state}']:.2f}", f"{model[f'model_iip3_{state}_dbm']:.1f}"])
    if not entries:
        raise ValueError(f"{runs}: no run of the twotone benches")
    lines = [f"The intercepts below come from ``{run}``. Two equal tones 5 MHz apart at 2.435 and 2.44 GHz "
             "drive the whole channel on transistors after trim, at two levels 6 dB apart in each state. "
             "IIP3 is read on the worse of the two IM3 products, in high gain at the lower level and in the "
             "-20 dBm state at the level of the lower intercept, and the slope is the rise of that product "
             "per dB of input between the two levels. The model's figure is read at the lower level.", ""]
    lines += list_table(["Corner", "State", "Tone level (dBm)", "IIP3 (dBm)", "IM3 slope (dB/dB)",
                         "Model IIP3 (dBm)"], entries, [10, 24, 10, 10, 10, 10])
    if missed:
        lines += ["", "The IM3 slope lies outside 3 ± 0.3 in " + ", ".join(missed) + ". There the intercept "
                  "holds only at the tone level given and is not a small-signal figure."]
    return "\n".join(lines)


def replace_block(text, markers, body, path):
    begin, end = markers
    if begin not in text or end not in text:
        raise SystemExit(f"{path} has no '{begin}' and '{end}' markers")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return head + begin + body + end + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the results tables of a sign-off run into the README "
                                                 "and the datasheet.")
    parser.add_argument("values", help="spec/values.csv of the run")
    parser.add_argument("--runs", help="the run's spec folder, holding a folder for each bench (default: beside values)")
    parser.add_argument("--config", default="signoff/tatgain.toml")
    parser.add_argument("--run", required=True, help="the command and date that made the values")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--no-readme", action="store_true", help="leave the README as it is")
    parser.add_argument("--datasheet", help="the datasheet to write as well, such as doc/datasheet.rst")
    arguments = parser.parse_args(argv)
    runs = arguments.runs or Path(arguments.values).parent
    if arguments.no_readme and not arguments.datasheet:
        parser.error("nothing to write")

    # every table is made before any file is written, so a bad run changes nothing
    written = {}
    if not arguments.no_readme:
        text = Path(arguments.readme).read_text()
        if BEGIN not in text or END not in text:
            raise SystemExit(f"{arguments.readme} has no results markers")
        head, rest = text.split(BEGIN, 1)
        _, tail = rest.split(END, 1)
        generated = "\n<!-- written by tools/results.py from the run named below -->\n"
        written[arguments.readme] = (head + BEGIN + generated
                                     + table(arguments.values, arguments.config, arguments.run, runs)
                                     + "\n" + END + tail)

    if arguments.datasheet:
        generated = "\n.. written by tools/results.py from the run named below\n\n"
        text = Path(arguments.datasheet).read_text()
        results = sheet_table(arguments.values, arguments.config, arguments.run, runs)
        text = replace_block(text, SHEET_RESULTS, generated + results + "\n\n", arguments.datasheet)
        text = replace_block(text, SHEET_UNTRIMMED, generated + untrimmed(runs, arguments.run) + "\n\n",
                             arguments.datasheet)
        text = replace_block(text, SHEET_AGC, generated + agc_start(runs, arguments.run) + "\n\n",
                             arguments.datasheet)
        text = replace_block(text, SHEET_INTERCEPT, generated + intercept(runs, arguments.run) + "\n\n",
                             arguments.datasheet)
        written[arguments.datasheet] = text

    for path, text in written.items():
        Path(path).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
