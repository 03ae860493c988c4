# ============================================================================
# variant.py   The channel at one corner with its netlists changed by substitution
# ============================================================================
# A design tool, outside sign-off: it loads the cells that the benches load
# (the core's merged extraction and the other leaves' schematics), applies
# regular-expression substitutions to a cell's body or to the channel level,
# and prints the figures of the sparam bench, optionally with the held-control
# sweep, the -50 to -20 dBm step and the two-tone runs of both states. It is
# how the attempts of Tatgain design failures, section 3, were run, so that
# each can be run again from its command.
#
#   PYTHONPATH=. python3 tools/variant.py --corner tt --two \
#       --sub 'stage2|^XR4 (.*) L=2.2|XR4 \1 L=1.2'

import argparse
import re
import sys
from pathlib import Path

import numpy

from tatgain import bench, channel, measure, step, twotone
from tatgain.ngspice import Session

SWEEP_MV = (0, 2, 4, 6, 8, 10, 12, 14, 16, 20, 24, 28, 32, 36, 40, 50)


class SubstitutionError(ValueError):
    pass


def split(text, parts):
    """A substitution written as fields joined by '|', the last field holding any further '|'."""
    fields = text.split("|", parts - 1)
    if len(fields) != parts or not all(fields[:-1]):
        raise SubstitutionError(f"'{text}' is not {parts} fields joined by '|'")
    return fields


def substitute(text, pattern, replacement, where):
    """The text with every match of pattern replaced; a pattern that matches nothing is an error."""
    try:
        changed, count = re.subn(pattern, replacement.replace("\\n", "\n"), text, flags=re.MULTILINE)
    except re.error as error:
        raise SubstitutionError(f"{where}: {error}") from error
    if count == 0:
        raise SubstitutionError(f"{where}: '{pattern}' matches nothing")
    return changed


def substitute_cell(cells, cell, pattern, replacement):
    """One subcircuit's body changed, the rest of the cells as they were."""
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*?^\.ends\b", cells, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if found is None:
        raise SubstitutionError(f"the cells define no subcircuit {cell}")
    body = substitute(found[0], pattern, replacement, cell)
    return cells[:found.start()] + body + cells[found.end():]


def variant_cells(cells, top, substitutions, top_substitutions):
    for text in substitutions:
        cells = substitute_cell(cells, *split(text, 3))
    for text in top_substitutions:
        top = substitute(top, *split(text, 2), "tatgain")
    return cells + "\n" + top


def main(argv=None):
    parser = argparse.ArgumentParser(description="The channel at one corner with its netlists changed.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--sub", action="append", default=[], metavar="CELL|REGEX|REPLACEMENT")
    parser.add_argument("--top", action="append", default=[], metavar="REGEX|REPLACEMENT",
                        help="a substitution in netlist/tatgain.spice")
    parser.add_argument("--sweep", action="store_true", help="gain against the held control")
    parser.add_argument("--low", action="store_true", help="the -50 to -20 dBm step and the low state's two tones")
    parser.add_argument("--two", action="store_true", help="the high-gain two tones")
    parser.add_argument("--out", type=Path, default=Path("build/variant"))
    arguments = parser.parse_args(argv)

    corner = channel.corner(arguments.corner)
    top = (channel.ROOT / "netlist/tatgain.spice").read_text()
    corner.cells = variant_cells(corner.cells, top, arguments.sub, arguments.top)
    deck = channel.deck(corner, "Tatgain variant", channel.SUPPLIES + twotone.PORTS + step.HOLD)
    session = Session(deck, arguments.out)
    bench.trimmed(session, corner)

    bench.operating_point(session, corner)
    bench.report("idd_ma", -1e3 * session.scalar("i(vsupply)"))
    bench.report("iddlna_ma", -1e3 * session.scalar("i(vsupply_lna)"))
    bench.report("p_mw", -1e3 * (corner.vdd * session.scalar("i(vsupply)")
                                 + corner.vddlna * session.scalar("i(vsupply_lna)")))
    rest = session.scalar(f"v({channel.FILTER})"), session.scalar(f"v({channel.REPLICA})")

    frequency, s = bench.two_port(session, "lin 91 2.0e9 2.9e9")
    centre = int(numpy.argmin(numpy.abs(frequency - channel.FREQUENCY)))
    band = (frequency >= bench.BAND[0] - 1) & (frequency <= bench.BAND[1] + 1)
    bench.report("s21_db", float(measure.db(s[centre, 1, 0])))
    bench.report("s11_db", measure.worst(measure.db(s[band, 0, 0]), largest=True))
    bench.report("s21_peak_ghz", measure.extreme_frequency(frequency, measure.db(s[:, 1, 0]), largest=True) / 1e9)
    bench.report("s11_min_ghz", measure.extreme_frequency(frequency, measure.db(s[:, 0, 0]), largest=False) / 1e9)
    bench.stage_gains(session)
    session.command(f"noise v(rf_out) vport1 lin 1 {channel.FREQUENCY} {channel.FREQUENCY}")
    bench.report("nf_db", float(measure.noise_figure_db(session.noise_spectrum())[0]))
    bench.stability(session)

    if arguments.sweep:
        for control_mv in SWEEP_MV:
            bench.set_params(session, vfilt=rest[0] + control_mv * 1e-3, vreplica=rest[1], rhold="1m")
            session.command("op")
            bench.report(f"sweep_{control_mv}mv_vg_shunt", session.scalar("v(xdut.vg_shunt)"))
            bench.report(f"sweep_{control_mv}mv_iq_ma", -1e3 * session.scalar("i(vsupply_lna)"))
            bench.report(f"sweep_{control_mv}mv_gain_db", bench.carrier_gain_db(session))
        bench.set_params(session, rhold=1e12)
    if arguments.low:
        settled = step.run(session)
        step.require_settled(settled)
        bench.report("settle_us", settled.settle_us)
        bench.report("gain_settled_strong_db", settled.final_db)
        step.hold(session, settled)
        twotone.state_reading(session, "low")
    if arguments.two:
        step.hold_at(session, *rest)
        twotone.state_reading(session, "high")
    return 0


if __name__ == "__main__":
    sys.exit(main())
