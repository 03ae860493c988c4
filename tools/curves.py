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


def agc_plot(curves, run, path):
    two_panels(curves, run, path, ("input_dbm", "Input power (dBm)"),
               (("gain_db", "Gain (dB)"), ("iip3_dbm", "IIP3 (dBm)")),
               ("Settled gain with the AGC (model)", "IIP3 with the AGC (model)"))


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
        model = gather(arguments.runs, corners, STEP_MODEL)
        transistors = gather(arguments.runs, corners, STEP_TRANSISTORS)
    except CurveError as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1

    output.mkdir(parents=True, exist_ok=True)
    sparam_plot(sparam, arguments.run, output / "curve_sparam.png")
    agc_plot(agc, arguments.run, output / "curve_agc.png")
    step_plot(model, transistors, arguments.run, output / "curve_step.png")
    for name in ("curve_sparam.png", "curve_agc.png", "curve_step.png"):
        print(f"curves: wrote {output / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
