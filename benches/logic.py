#!/usr/bin/env python3
# ============================================================================
# logic.py   Logic block testbenches in Icarus
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_DESIGN = "trim_reg"

# each design's RTL, then its benches as figure, top module, testbench sources
DESIGNS = {
    "trim_reg": (
        ["rtl/reset_release.sv", "rtl/trim_reg.sv"],
        (
            ("failures",        "trim_reg_tb",       ["tb/trim_reg_model.sv", "tb/trim_reg_tb.sv"]),
            ("unknown_outputs", "trim_reg_reset_tb", ["tb/trim_reg_reset_tb.sv"]),
        ),
    ),
    "gain_seq": (
        ["rtl/reset_release.sv", "rtl/gain_seq.sv"],
        (
            ("failures",        "gain_seq_tb",       ["tb/gain_seq_model.sv", "tb/gain_seq_tb.sv"]),
            ("unknown_outputs", "gain_seq_reset_tb", ["tb/gain_seq_reset_tb.sv"]),
        ),
    ),
}


class LogicError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Summary line
# ----------------------------------------------------------------------------
def summary(text, name):
    """The count that a testbench prints once as 'NAME = N'."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
    if not lines:
        raise LogicError(f"the testbench printed no '{name} = N' line")
    if len(lines) > 1:
        raise LogicError(f"the testbench printed '{name}' {len(lines)} times")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if match is None:
        raise LogicError(f"unreadable summary line: {lines[0]!r}")
    return int(match.group(1))


# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
def design(arguments):
    """The design named on the command line, trim_reg when none is."""
    if len(arguments) > 1:
        raise LogicError(f"one design at most, not {' '.join(arguments)}")
    name = arguments[0] if arguments else DEFAULT_DESIGN
    if name not in DESIGNS:
        raise LogicError(f"unknown design {name!r} (known: {', '.join(DESIGNS)})")
    return name


def benches(name):
    """Figure, top module and every source of each bench of the design."""
    rtl, table = DESIGNS[name]
    found = [(figure, top, rtl + sources) for figure, top, sources in table]
    missing = sorted({source for _, _, sources in found for source in sources if not (ROOT / source).is_file()})
    if missing:
        raise LogicError(f"missing sources of {name}: {', '.join(missing)}")
    return found


# ----------------------------------------------------------------------------
# Compile and run
# ----------------------------------------------------------------------------
def simulate(name, top, sources, folder):
    """Compiles the sources, runs the top module and reads its count."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not installed")

    image = folder / f"{top}.vvp"
    files = [str(ROOT / source) for source in sources]
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", top, *files],
                           capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0 or not image.is_file():
        raise LogicError(f"iverilog could not build {top}:\n{built.stderr.strip()}")

    ran = subprocess.run(["vvp", "-n", image.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{top}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise LogicError(f"vvp stopped with status {ran.returncode} in {top}:\n{ran.stderr.strip()}")

    count = summary(ran.stdout, name)
    if count:
        details = [line for line in ran.stdout.splitlines() if line.startswith(("mismatch", "unknown "))]
        print("\n".join(details[:10]), file=sys.stderr)
    return count


def main(arguments=()):
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    try:
        found = benches(design(arguments))
        folder.mkdir(parents=True, exist_ok=True)
        counts = {name: simulate(name, top, sources, folder) for name, top, sources in found}
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name, count in counts.items():
        print(f"{name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
