#!/usr/bin/env python3
# ============================================================================
# crossings.py   Block bench headers and the crossings table
# ============================================================================
# Generator of doc/crossings.rst, from the block bench logs that
# `make crossings` leaves under build/blocks.

import argparse
import datetime
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from tatgain import loop, measure  # noqa: E402
from tatgain.document import list_table  # noqa: E402
from tatgain.ngspice import COMPATIBILITY, ERROR  # noqa: E402

CELLS = ("lna_input", "gain_shunt", "trim_mirror", "stage2", "detector", "agc_driver")
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
# a failed meas, which only the block decks print
FAILED_MEAS = re.compile(r"\bmeas(ure)?\b.*\bfailed", re.IGNORECASE)


class CrossingError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    res: str
    cap: str
    temp: float
    vdd: float

    def describe(self):
        passives = ("typical resistors and capacitors" if self.res == self.cap == "typical"
                    else f"{self.res} resistors, {self.cap} capacitors")
        return f"{self.process} devices, {passives}, {self.temp:g} C, {self.vdd:g} V"


#        name              process  res        cap        temp   vdd
CORNERS = (
    Corner("tt",             "tt",  "typical", "typical",  27,   1.80),
    Corner("ss_cold_nom",    "ss",  "typical", "typical", -40,   1.71),
    Corner("ff_hot_nom",     "ff",  "typical", "typical",  85,   1.71),
    Corner("ss_hot_rclow",   "ss",  "low",     "low",      85,   1.71),
    Corner("ff_cold_rchigh", "ff",  "high",    "high",    -40,   1.89),
)
BY_NAME = {corner.name: corner for corner in CORNERS}
PARAMETER_FILE = {"typical": "nom", "low": "low", "high": "high"}


def header(corner, kit, root=ROOT):
    """Model header of a corner, laid out like the sign-off's own, then the leaf cells."""
    combined = Path(kit) / "libs.tech" / "combined"
    process, res, cap = corner.process, corner.res, corner.cap
    includes = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{PARAMETER_FILE[res]}.spice",
        f"continuous/parameters_cap_{PARAMETER_FILE[cap]}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/res_{res}__cap_{cap}.spice",
        f"rescap/res_{res}__cap_{cap}__lin.spice",
    ]
    missing = [name for name in includes if not (combined / name).is_file()]
    if missing:
        raise CrossingError(f"{combined}: missing {', '.join(missing)}")
    cells = [root / "build" / f"{cell}.spice" for cell in CELLS] + [root / "netlist" / "ind_q10.spice"]
    absent = [str(path) for path in cells if not path.is_file()]
    if absent:
        raise CrossingError(f"missing netlists (run make netlists): {', '.join(absent)}")
    lines = [f"* {corner.name}: {corner.describe()}",
             "* written by tools/crossings.py header",
             ".param MC_MM_SWITCH=0",
             ".param MC_PR_SWITCH=0",
             ".param corner_factor=1",
             ".param process_mc_factor=1",
             ".param mismatch_factor=1"]
    lines += [f".include {combined / name}" for name in includes]
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", ""]
    lines += [f".include {path}" for path in cells]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------
# ngspice's own meas reports also look like assignments, so they are told
# apart by their from=, at=, targ= or trig= fields and skipped.
ASSIGNMENT = re.compile(r'^\s*"?[A-Za-z_]\w*\s*=')
MEAS_REPORT = re.compile(r"\b(from|at|targ|trig)=")
WINDOW = re.compile(r"\bfrom=\s*(\S+)\s+to=\s*(\S+)")


def figures(path):
    """Figures of one block bench log, as name to value.

    A log fails when it lacks the hsa banner, holds an error line, prints a
    figure twice, prints one that is not a single number, or prints none.
    """
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path}: no log")
    lines = path.read_text(errors="replace").splitlines()
    if not any(COMPATIBILITY.search(line) for line in lines):
        raise CrossingError(f"{path}: ngspice did not start in hsa mode")
    errors = [line.strip() for line in lines if ERROR.search(line) or FAILED_MEAS.search(line)]
    # a window past the end of the run is averaged to zero with no error
    errors += [line.strip() for line in lines
               if (window := WINDOW.search(line)) and float(window[1]) > float(window[2])]
    if errors:
        raise CrossingError(f"{path}: {errors[0]}")
    found = {}
    for line in lines:
        if not ASSIGNMENT.match(line) or MEAS_REPORT.search(line):
            continue
        match = VALUE.match(line)
        if not match:
            raise CrossingError(f"{path}: unparsed figure line {line.strip()[:60]!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise CrossingError(f"{path}: {name} is {text!r}, not a number") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise CrossingError(f"{path}: {name} is {text}")
        if name in found:
            raise CrossingError(f"{path}: {name} is printed twice")
        found[name] = value
    if not found:
        raise CrossingError(f"{path}: no figures")
    return found


# ----------------------------------------------------------------------------
# Figures and budgets
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Budget:
    """A bound of the plan (low, high, or both on the magnitude), or a nominal value."""
    low: float = None
    high: float = None
    magnitude: bool = False
    nominal: float = None

    def misses(self, value):
        value = abs(value) if self.magnitude else value
        return (self.low is not None and value < self.low) or (self.high is not None and value > self.high)

    def text(self):
        bounded = self.low is not None or self.high is not None
        if self.nominal is not None:
            return f"about {self.nominal:g}, " + self._bounds() if bounded else f"{self.nominal:g} nominal"
        return self._bounds()

    def _bounds(self):
        name = "\\|x\\|" if self.magnitude else "x"
        if self.low is not None and self.high is not None:
            return f"{self.low:g} ≤ {name} ≤ {self.high:g}"
        if self.low is not None:
            return f"≥ {self.low:g}" if not self.magnitude else f"{name} ≥ {self.low:g}"
        if self.high is not None:
            return f"≤ {self.high:g}" if not self.magnitude else f"{name} ≤ {self.high:g}"
        return ""


@dataclass(frozen=True)
class Row:
    bench: str
    figure: str
    unit: str
    about: str
    budget: Budget = Budget()


NONE = Budget()

#   bench          figure                  unit   about                                              budget
ROWS = (
    Row("lna_input",   "id_ma",                "mA",  "M1 drain current, vb fixed at its tt value",      Budget(nominal=5.0)),
    Row("lna_input",   "gm_ms",                "mS",  "M1 transconductance"),
    Row("lna_input",   "vdsat_margin_m1_v",    "V",   "M1 drain-source voltage less vdsat"),
    Row("lna_input",   "gain_db",              "dB",  "g to d1 at 2.44 GHz, fixed stage-2 load"),
    Row("lna_input",   "f_peak_ghz",           "GHz", "d1 tank peak, fixed stage-2 load"),
    Row("lna_input",   "rin_ohm",              "ohm", "real part of the impedance at g"),
    Row("gain_shunt",  "vth_msh_v",            "V",   "Msh threshold at 1 uA/um"),
    Row("gain_shunt",  "r_rest_ohm",           "ohm", "resistance at lsh, gate 0.1 V under threshold"),
    Row("gain_shunt",  "r_on_ohm",             "ohm", "resistance at lsh, gate at 1.5 V"),
    Row("gain_shunt",  "cgate_rest_ff",        "fF",  "gate capacitance at rest"),
    Row("gain_shunt",  "cgate_on_ff",          "fF",  "gate capacitance at 1.5 V"),
    Row("trim_mirror", "k_code0",              "",    "DAC ratio, code 0 to code 11, at 27 C",           Budget(nominal=0.766)),
    Row("trim_mirror", "k_code31",             "",    "DAC ratio, code 31 to code 11, at 27 C",          Budget(nominal=1.426)),
    Row("trim_mirror", "iq_code0_iref12_ma",   "mA",  "first-stage current, code 0, iref x1.2, 27 C",    Budget(high=5.0)),
    Row("trim_mirror", "iq_code31_iref08_ma",  "mA",  "first-stage current, code 31, iref x0.8, 27 C",   Budget(low=5.0)),
    Row("trim_mirror", "code_trimmed",         "",    "nearest code to 5.0 mA at 27 C and 1.8 V",        Budget(nominal=11)),
    Row("trim_mirror", "iq_trim_error_pct",    "%",   "trimmed current less 5.0 mA"),
    Row("trim_mirror", "iq_drift_pct",         "%",   "trimmed code held, at the corner",                Budget(high=2.0, magnitude=True)),
    Row("trim_mirror", "iq_drift_supply_pct",  "%",   "trimmed code held, worst of 1.71, 1.8, 1.89 V",   Budget(high=2.0, magnitude=True)),
    Row("trim_mirror", "vdd_minus_vcas",       "V",   "cascode headroom, no adaptive current",           Budget(low=0.35)),
    Row("trim_mirror", "iq_adapt_ma",          "mA",  "first-stage current, 500 uA adaptive current"),
    Row("trim_mirror", "ibias2_ua",            "uA",  "stage-2 bias copy",                               Budget(nominal=50)),
    Row("trim_mirror", "ibias_det_ua",         "uA",  "detector bias copy",                              Budget(nominal=10)),
    Row("trim_mirror", "ibias_agc_ua",         "uA",  "driver bias copy",                                Budget(nominal=25)),
    Row("trim_mirror", "idd_cell_ma",          "mA",  "bias chain supply current, copies included"),
    Row("stage2",      "idd_ma",               "mA",  "supply current",                                  Budget(nominal=5.0)),
    Row("stage2",      "vdsat_margin",         "V",   "M3 drain-source voltage less vdsat"),
    Row("stage2",      "rin_ohm",              "ohm", "input resistance at 2.44 GHz"),
    Row("stage2",      "gain_db",              "dB",  "in to out at 2.44 GHz, 50 ohm load"),
    Row("stage2",      "nf_db",                "dB",  "noise figure from 180 ohm"),
    Row("stage2",      "loop_gain_peak",       "",    "largest magnitude of the return ratio"),
    Row("stage2",      "pm_deg",               "deg", "loop phase margin, 180 with no unity crossing", Budget(low=45)),
    Row("detector",    "vdiff_rest_mv",        "mV",  "no-signal vctl less vref",                        Budget(high=7.9, magnitude=True)),
    Row("detector",    "tau_ns",               "ns",  "63% time of a -22 dBm step"),
    Row("detector",    "cin_ff",               "fF",  "input capacitance at 2.44 GHz"),
    Row("detector",    "vdiff_m22dbm_mv",      "mV",  "settled vctl less vref at -22 dBm"),
    Row("detector",    "vdiff_m14dbm_mv",      "mV",  "settled vctl less vref at -14 dBm"),
    Row("detector",    "idd_ua",               "uA",  "supply current, 10 uA bias included"),
    Row("agc_driver",  "vg_rest_margin_v",     "V",   "no-signal shunt gate less Msh threshold",         Budget(high=0.0, nominal=-0.1)),
    Row("agc_driver",  "i_rgate_nosignal_na",  "nA",  "no-signal current into the gate resistor",        Budget(high=100, magnitude=True)),
    Row("agc_driver",  "i_adapt_nosignal_na",  "nA",  "no-signal adaptive current"),
    Row("agc_driver",  "vg_margin_m18dbm_v",   "V",   "shunt gate less threshold at -18 dBm"),
    Row("agc_driver",  "vg_margin_m14dbm_v",   "V",   "shunt gate less threshold at -14 dBm"),
    Row("agc_driver",  "i_adapt_m14dbm_ua",    "uA",  "adaptive current at -14 dBm"),
    Row("agc_driver",  "i_adapt_0dbm_ua",      "uA",  "adaptive current at 0 dBm"),
    Row("agc_driver",  "adapt_path_f3db_mhz",  "MHz", "vctl to i_adapt -3 dB, at the -14 dBm level",     Budget(low=20)),
    Row("agc_driver",  "shunt_path_f3db_mhz",  "MHz", "vctl to shunt gate -3 dB, at the -14 dBm level"),
    Row("agc_driver",  "gate_pole_mhz",        "MHz", "shunt gate node pole, at the -14 dBm level",      Budget(low=30)),
    Row("agc_driver",  "idd_ua",               "uA",  "supply current, 35 uA of bias included"),
)

# The bench sources stand for the trim cell's copies, so they are counted once.
BIAS_SUM = Row("trim_mirror, agc_driver", "idd_bias_chain_ma", "mA",
               "bias chain, detector and driver, no signal", Budget(high=1.2))


def bias_sum(found):
    return found["trim_mirror"]["idd_cell_ma"] + (found["agc_driver"]["idd_ua"] - 35) / 1000


LOOP_FIGURES = ("pm_deg", "loop_gain_peak")


def loop_figures(path):
    """Stage 2's phase margin and largest |T|, by the project's own measure."""
    if not Path(path).is_file():
        raise CrossingError(f"{path}: no return ratio")
    try:
        margin, peak = measure.phase_margin(*loop.read(path))
    except measure.MeasureError as error:
        raise CrossingError(str(error)) from error
    return {"pm_deg": margin, "loop_gain_peak": peak}


def conditions(corner, bench, found):
    """The temperature and supply a log reports must be the corner's."""
    expected = {"temp_c": corner.temp}
    if bench == "trim_mirror":
        expected.update(vdd_v=corner.vdd, temp_tester_c=27, temp_held_c=corner.temp)
    for name, value in expected.items():
        if name not in found:
            raise CrossingError(f"{corner.name}/{bench}: {name} is missing")
        if abs(found[name] - value) > 1e-3:
            raise CrossingError(f"{corner.name}/{bench}: {name} is {found[name]:g}, not {value:g}")


def collect(folder, corners=CORNERS, rows=ROWS):
    """Every listed figure at every corner, from folder/CORNER/BENCH/ngspice.log."""
    values = {}
    for corner in corners:
        logs = {}
        for bench in sorted({row.bench for row in rows}):
            logs[bench] = figures(Path(folder) / corner.name / bench / "ngspice.log")
            conditions(corner, bench, logs[bench])
            if any(row.bench == bench and row.figure in LOOP_FIGURES for row in rows):
                logs[bench].update(loop_figures(Path(folder) / corner.name / bench / "loop_gain.txt"))
        for row in rows:
            if row.figure not in logs[row.bench]:
                raise CrossingError(f"{corner.name}/{row.bench}: {row.figure} is missing")
            values[row, corner.name] = logs[row.bench][row.figure]
        if rows is ROWS:
            values[BIAS_SUM, corner.name] = bias_sum(logs)
    return values


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------
def cell(value, budget):
    shown = f"{value:.3g}"
    return f"**{shown}** (miss)" if budget.misses(value) else shown


def document(values, run, date, corners=CORNERS, rows=ROWS):
    names = [corner.name for corner in corners]
    misses = sum(1 for (row, _), value in values.items() if row.budget.misses(value))
    lines = [
        ".. " + "=" * 76,
        ".. crossings.rst   Block benches at the crossing corners",
        ".. " + "=" * 76,
        ".. Generated by tools/crossings.py from the logs of make crossings. Edit the",
        ".. generator, not this file.",
        "",
        "=" * 23,
        "Tatgain crossing runs",
        "=" * 23,
        "",
        "1. Corners",
        "==========",
        "",
        "Each block bench is run at the typical corner and at four crossings of the",
        "device corner with temperature, supply and the passive corners, which the",
        "sign-off corners do not combine. The corners are listed below.",
        "",
    ]
    list_table(lines, ["Corner", "Devices", "Resistors", "Capacitors", "Temperature (C)", "Supply (V)"],
               [[c.name, c.process, c.res, c.cap, f"{c.temp:g}", f"{c.vdd:g}"] for c in corners],
               [16, 10, 10, 10, 12, 10])
    lines += [
        "2. Results",
        "==========",
        "",
        f"The table below holds the figures of ``{run}``, run on {date}. Each",
        "bench runs in its own ngspice session on one thread, in hsa compatibility mode. A",
        "bound from the plan is judged, and a figure outside it is marked as a miss.",
        "A single value is a nominal allocation or design value and is not judged.",
        f"The run has {misses} {'miss' if misses == 1 else 'misses'}.",
        "",
    ]
    body = []
    for row in list(rows) + ([BIAS_SUM] if rows is ROWS else []):
        body.append([f"{row.bench}", f"``{row.figure}``", row.about, row.unit, row.budget.text()]
                    + [cell(values[row, name], row.budget) for name in names])
    list_table(lines, ["Bench", "Figure", "Condition", "Unit", "Budget"] + names, body,
               [10, 18, 28, 5, 10] + [8] * len(names))
    return "\n".join(lines).rstrip() + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Block bench headers and the crossings table.")
    commands = parser.add_subparsers(dest="command", required=True)
    make_header = commands.add_parser("header", help="print the model header of a corner")
    make_header.add_argument("corner", choices=sorted(BY_NAME))
    check = commands.add_parser("check", help="print the figures of a log, failing on any error in it")
    check.add_argument("log")
    write = commands.add_parser("table", help="write the crossings table from the logs under a folder")
    write.add_argument("folder")
    write.add_argument("--run", required=True, help="the command that made the logs")
    write.add_argument("--date", default=datetime.date.today().isoformat())
    write.add_argument("--output", required=True)
    arguments = parser.parse_args(argv)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    if arguments.command == "header":
        sys.stdout.write(header(BY_NAME[arguments.corner], kit))
    elif arguments.command == "check":
        for name, value in figures(arguments.log).items():
            print(f"{name} = {value:.6g}")
    elif arguments.command == "table":
        text = document(collect(arguments.folder), arguments.run, arguments.date)
        Path(arguments.output).write_text(text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CrossingError as error:
        sys.exit(f"crossings.py: {error}")
