#!/usr/bin/env python3
# ============================================================================
# curves.py   Datasheet plots from the run folders of a sign-off
# ============================================================================

import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib
from results import printed

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:green"}
BAND_GHZ = (2.40, 2.48)
SIZE = (6.0, 3.5)
DPI = 100

SPARAM = ("sparam", "sparam_curves.csv", ("frequency_ghz", "s21_db", "nf_db"))
AGC = ("model", "model_curves.csv", ("input_dbm", "gain_db", "iip3_dbm"))
STEP_MODEL = ("model", "model_step.csv", ("time_us", "gain_db"))
STEP_TRANSISTORS = ("model", "transistor_step.csv", ("time_us", "gain_db"))

# The model bench's two-tone of both held states, drawn at the input of the
# state it holds: high gain at the -50 dBm weak level, low gain at -20 dBm.
INTERCEPT_STATES = {"high": -50.0, "low": -20.0}
INTERCEPT_SOURCES = {"model": "model_iip3_{state}_dbm", "transistors": "transistor_iip3_{state}_dbm"}


class CurveError(Exception):
    pass


def read(path, columns):
    """The named columns of a bench's CSV as lists of floats."""
    if not path.is_file():
        raise CurveError(f"{path}: no such file")
    with open(path, newline="") as handle:
        records = list(csv.DictReader(handle))
    if not records:
        raise CurveError(f"{path}: no data")
    missing = [name for name in columns if name not in records[0]]
    if missing:
        raise CurveError(f"{path}: no column {', '.join(missing)}")
    found = {name: [] for name in columns}
    for line, record in enumerate(records, start=2):
        for name in columns:
            try:
                value = float(record[name])
            except (TypeError, ValueError):
                raise CurveError(f"{path}, line {line}: {name} is {record[name]!r}, not a number") from None
            if not math.isfinite(value):
                raise CurveError(f"{path}, line {line}: {name} is not finite")
            found[name].append(value)
    return found


def gather(runs, corners, source):
    bench, name, columns = source
    found = {}
    for corner in corners:
        folder = Path(runs, bench, corner)
        if not folder.is_dir():
            raise CurveError(f"{folder}: no run of {bench} at {corner}")
        found[corner] = read(folder / name, columns)
    return found


def intercepts(runs, corners):
    """IIP3 of both held states from the model bench's log, for the model and for the transistors."""
    found = {}
    for corner in corners:
        log = Path(runs, "model", corner, "command.log")
        if not log.is_file():
            raise CurveError(f"{log}: no such file")
        try:
            figures = printed(log)
        except ValueError as error:
            raise CurveError(f"{log}: {error}") from None
        found[corner] = {}
        for source, pattern in INTERCEPT_SOURCES.items():
            points = []
            for state, input_dbm in INTERCEPT_STATES.items():
                name = pattern.format(state=state)
                if name not in figures:
                    raise CurveError(f"{log}: no {name}")
                if not math.isfinite(figures[name]):
                    raise CurveError(f"{log}: {name} is not finite")
                points.append((input_dbm, figures[name]))
            found[corner][source] = points
    return found


def figure(panels, run):
    fig, axes = plt.subplots(1, panels, figsize=SIZE, dpi=DPI, squeeze=False)
    fig.text(0.01, 0.01, f"Run: {run}", fontsize=6, color="0.4")
    return fig, list(axes[0])


def finish(fig, axes, path):
    for axis in axes:
        axis.grid(True, color="0.85", linewidth=0.5)
        axis.tick_params(labelsize=7)
    axes[0].legend(fontsize=7, frameon=False)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)


def two_panels(curves, run, path, x, columns, titles, band=None):
    """Two columns of every corner's curves against one, side by side."""
    fig, axes = figure(2, run)
    for corner, data in curves.items():
        for axis, (column, _) in zip(axes, columns):
            axis.plot(data[x[0]], data[column], color=COLOURS.get(corner), label=corner, linewidth=1)
    for axis, (_, label), title in zip(axes, columns, titles):
        if band:
            axis.axvspan(*band, color="0.92")
        axis.set_xlabel(x[1], fontsize=8)
        axis.set_ylabel(label, fontsize=8)
        axis.set_title(title, fontsize=8)
    finish(fig, list(axes), path)


def sparam_plot(curves, run, path):
    two_panels(curves, run, path, ("frequency_ghz", "Frequency (GHz)"),
               (("s21_db", "S21 (dB)"), ("nf_db", "Noise figure (dB)")),
               ("High gain, no signal", "Source at 290 K"), BAND_GHZ)


def agc_plot(curves, points, run, path):
    """Settled gain and IIP3 against input, with the two-tone of each held state marked on the IIP3 panel."""
    fig, axes = figure(2, run)
    for corner, data in curves.items():
        colour = COLOURS.get(corner)
        axes[0].plot(data["input_dbm"], data["gain_db"], color=colour, label=corner, linewidth=1)
        axes[1].plot(data["input_dbm"], data["iip3_dbm"], color=colour, linewidth=1, linestyle=":")
        for source, marker in (("transistors", "o"), ("model", "x")):
            inputs, values = zip(*points[corner][source])
            axes[1].plot(inputs, values, color=colour, linestyle="none", marker=marker, markersize=4,
                         markerfacecolor="none" if marker == "o" else colour)
    axes[1].plot([], [], color="0.3", linestyle=":", label="power series")
    axes[1].plot([], [], color="0.3", linestyle="none", marker="o", markerfacecolor="none", label="transistors")
    axes[1].plot([], [], color="0.3", linestyle="none", marker="x", label="two-tone model")
    axes[1].legend(fontsize=6, frameon=False)
    for axis, label, title in zip(axes, ("Gain (dB)", "IIP3 (dBm)"),
                                  ("Settled gain with the AGC (model)", "IIP3 with the AGC")):
        axis.set_xlabel("Input power (dBm)", fontsize=8)
        axis.set_ylabel(label, fontsize=8)
        axis.set_title(title, fontsize=8)
    finish(fig, list(axes), path)


def step_plot(model, transistors, run, path):
    fig, (axis,) = figure(1, run)
    for corner in model:
        colour = COLOURS.get(corner)
        axis.plot(transistors[corner]["time_us"], transistors[corner]["gain_db"], color=colour, linewidth=1,
                  label=f"{corner}, transistors")
        axis.plot(model[corner]["time_us"], model[corner]["gain_db"], color=colour, linewidth=1, linestyle="--",
                  label=f"{corner}, model")
    # the model runs far longer than the transistor step, so the axis ends with the transistors
    axis.set_xlim(0, max(max(data["time_us"]) for data in transistors.values()))
    axis.set_xlabel("Time after the step (us)", fontsize=8)
    axis.set_ylabel("Gain (dB)", fontsize=8)
    axis.set_title("Gain after a -50 to -20 dBm step", fontsize=8)
    finish(fig, [axis], path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the datasheet curves of a sign-off run.")
    parser.add_argument("runs", help="the run's spec folder, holding a folder for each bench")
    parser.add_argument("--run", required=True, help="the command and date that made the runs")
    parser.add_argument("--corners", default=" ".join(CORNERS), help="corners to plot, space or comma separated")
    parser.add_argument("--output", default="doc")
    arguments = parser.parse_args(argv)
    corners = arguments.corners.replace(",", " ").split()
    if not corners:
        parser.error("no corners given")
    output = Path(arguments.output)

    try:
        sparam = gather(arguments.runs, corners, SPARAM)
        agc = gather(arguments.runs, corners, AGC)
        points = intercepts(arguments.runs, corners)
        model = gather(arguments.runs, corners, STEP_MODEL)
        transistors = gather(arguments.runs, corners, STEP_TRANSISTORS)
    except CurveError as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1

    output.mkdir(parents=True, exist_ok=True)
    sparam_plot(sparam, arguments.run, output / "curve_sparam.png")
    agc_plot(agc, points, arguments.run, output / "curve_agc.png")
    step_plot(model, transistors, arguments.run, output / "curve_step.png")
    for name in ("curve_sparam.png", "curve_agc.png", "curve_step.png"):
        print(f"curves: wrote {output / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
