# ============================================================================
# twotone.py   Two-tone IIP3 of the channel in both gain states
# ============================================================================

import argparse
import datetime
import subprocess
import sys
import textwrap
import time as clock
from pathlib import Path

from tatgain import bench, breakdown, channel, measure, step, twotone
from tatgain.document import list_table
from tatgain.ngspice import Session

TONES = twotone.TONES
NAMES = {"high": "high gain", "low": "low gain (-20 dBm)"}
GATE_EFFECT_DB = 0.1


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def commit():
    """The checked-out commit, and whether the tree held changes."""
    def git(*arguments):
        done = subprocess.run(["git", "-C", str(channel.ROOT), *arguments], capture_output=True, text=True)
        if done.returncode != 0:
            raise SystemExit(f"twotone: git {' '.join(arguments)} failed: {done.stderr.strip()}")
        return done.stdout.strip()
    head = git("rev-parse", "--short=12", "HEAD")
    return head + (" (with uncommitted changes)" if git("status", "--porcelain") else "")


def paragraph(lines, text):
    lines += textwrap.wrap(text, 78) + [""]


def sources(lines, record, band):
    """The held -20 dBm state in its four forms, section 3 of the record."""
    held, forms = record["held"], {found.name: found for found in record["forms"]}
    shunt, stage2 = held.shunt_bias, held.stage2_bias
    lower, higher = twotone.LEVELS_DBM["low"]
    title = "3. Sources of the -20 dBm state's IM3"
    lines += [title, "=" * len(title), ""]
    paragraph(lines, "The held low-gain state of section 2 is run in four forms, each trimmed to code "
                     f"{record['code']} and held at the filter and replica voltages that the step settles them "
                     f"to, {record['hold'][0]:.4f} and {record['hold'][1]:.4f} V. As drawn, Msh's gate sits at "
                     f"{held.vg_shunt:.3f} V, {shunt.vgs - shunt.threshold:.3f} V over its threshold, with a "
                     f"channel conductance of {shunt.gds * 1e3:.2f} mS, and stage 2's M3 carries "
                     f"{stage2.current * 1e3:.2f} mA with a gm of {stage2.gm * 1e3:.1f} mS.")
    paragraph(lines, "Each of the other forms changes one part of the drawn state. In Msh linear, Msh is "
                     f"replaced by a resistor of {1 / shunt.gds:.1f} ohm, its channel resistance at the held "
                     "point, with its gate and junction capacitances there as linear capacitors. Its drain sits "
                     "at 0 V DC through Rdc, so the resistor carries no DC. In M3 linear, M3 is replaced by a "
                     "current source holding its current, with linear gm, gmb and gds and its capacitances at the "
                     "held bias, so stage 2 makes no IM3. In Msh's gate held, a voltage source at "
                     f"{held.vg_shunt:.3f} V on vg_shunt holds the gate at its DC value and shorts the part of "
                     "the drain's swing that Cgd and Cgs put on it. Msh is found by its gate on vg_shunt and M3 "
                     "by its drain on stage 2's output capacitor, so the forms follow a change of either device.")
    paragraph(lines, f"The forms gave the figures below, in the run named in section 4. The gain is the "
                     f"transducer gain at {TONES.low / 1e9:.3f} GHz at {lower:g} dBm per tone, each IIP3 is read "
                     "on the worse side at its power, and the slope is IM3's rise between the two powers on the "
                     "side farther from 3.")
    body = [[breakdown.FORMS[name], f"{found.gain_db:.2f}", f"{found.iip3_dbm[0]:.2f}", f"{found.iip3_dbm[1]:.2f}",
             f"{found.found.slope:.2f}"] for name, found in forms.items()]
    list_table(lines, ["Form", "Gain (dB)", f"IIP3 at {lower:g} dBm (dBm)", f"IIP3 at {higher:g} dBm (dBm)",
                       "IM3 slope (dB/dB)"], body, [24, 10, 12, 12, 10])
    drawn = forms["drawn"].found.iip3_dbm
    moves = {name: found.found.iip3_dbm - drawn for name, found in forms.items() if name != "drawn"}
    paragraph(lines, "Against the state as drawn, the worse of the two intercepts moves by "
                     f"{moves['shunt_linear']:+.2f} dB with Msh linear, {moves['stage2_linear']:+.2f} dB with "
                     f"M3 linear and {moves['gate_held']:+.2f} dB with Msh's gate held.")
    if moves["gate_held"] > GATE_EFFECT_DB:
        paragraph(lines, "Holding the gate raises the intercept, so the swing that the gate carries adds to "
                         "the state's IM3 rather than cancelling part of it.")
    elif moves["gate_held"] < -GATE_EFFECT_DB:
        paragraph(lines, "Holding the gate lowers the intercept, so the swing that the gate carries cancels "
                         "part of the state's IM3.")
    else:
        paragraph(lines, f"Holding the gate moves the intercept by less than {GATE_EFFECT_DB:g} dB, so the swing "
                         "that the gate carries neither cancels nor adds IM3 to any extent that matters.")
    misses = [breakdown.FORMS[name] for name, found in forms.items() if found.found.slope_missed]
    if misses:
        paragraph(lines, f"The IM3 slope misses {band} in {len(misses)} of the four forms ({', '.join(misses)}), "
                         "so the intercepts there hold only at the powers named.")


def document(record):
    sides = {"low": f"{TONES.im3_low / 1e9:.3f} GHz", "high": f"{TONES.im3_high / 1e9:.3f} GHz"}
    band = f"{twotone.IM3_SLOPE:g} ± {twotone.SLOPE_TOLERANCE:g}"
    lines = [
        ".. " + "=" * 76,
        ".. iip3.rst   Two-tone IIP3 of the channel at tt",
        ".. " + "=" * 76,
        ".. Generated by benches/twotone.py from the run named in section 4. Edit the",
        ".. bench, not this file.",
        "",
        "=" * 21,
        "Tatgain two-tone IIP3",
        "=" * 21,
        "",
        "1. Conditions",
        "=============",
        "",
    ]
    paragraph(lines, f"The whole channel is simulated on transistors at tt with the {record['core']}, "
                     f"after the production trim (code {record['code']}). Two equal tones at "
                     f"{TONES.low / 1e9:.3f} and {TONES.high / 1e9:.3f} GHz enter port 1 through its 50 ohm, "
                     f"so IM3 falls at {sides['low']} and {sides['high']}. In high gain the filter and "
                     "replica are held at their no-signal values, and in low gain at the values that the "
                     "-50 to -20 dBm step settles them to, so the tones do not move the loop.")
    paragraph(lines, f"Each transient runs {twotone.SETTLE * 1e9:.0f} ns for the bias nodes to settle, which "
                     "is over four time constants of M1's gate bias. The fundamentals and IM3 are then read "
                     f"by a DFT over {(twotone.STOP - twotone.SETTLE) * 1e9:.0f} ns, one period of the "
                     f"{TONES.base / 1e6:.0f} MHz spacing. The time step is limited to "
                     f"{twotone.TIME_STEP * 1e12:.2f} ps, below what the truncation-error control asks for, "
                     "because steps that the control shortens follow the envelope of the two tones and put "
                     "their error on the IM3 lines. In this run no transient had more than "
                     f"{record['short_steps_pct']:.2f}% of its steps shorter than the limit. IIP3 per tone "
                     "is the input power plus half the difference between the output fundamental and IM3, on "
                     "each side against the tone beside it. Each state is read on its worse side, high gain "
                     "at its lower power and low gain at the worse of its two powers, because IM3 that cancels "
                     "at one power gives no intercept there. An intercept is a small-signal figure only where "
                     f"IM3 rises {band} dB per dB between the two powers.")
    lines += ["2. Results", "==========", ""]
    paragraph(lines, "The runs are listed below, with powers per tone. The gain is the transducer gain "
                     f"at {TONES.low / 1e9:.3f} GHz.")
    body = []
    for run in record["runs"]:
        result = run.result
        body.append([NAMES[run.state], f"{result.input_dbm:g}", f"{result.fundamental_low_dbm - result.input_dbm:.2f}",
                     f"{result.im3_low_dbm:.2f}", f"{result.im3_high_dbm:.2f}", f"{result.iip3_low_dbm:.2f}",
                     f"{result.iip3_high_dbm:.2f}", f"{run.iq_ma:.2f}", f"{run.vg_shunt:.3f}"])
    list_table(lines, ["State", "Input (dBm)", "Gain (dB)", f"IM3 at {sides['low']} (dBm)",
                       f"IM3 at {sides['high']} (dBm)", f"IIP3 at {sides['low']} (dBm)",
                       f"IIP3 at {sides['high']} (dBm)", "First-stage current (mA)", "Shunt gate (V)"],
               body, [14, 8, 8, 10, 10, 10, 10, 10, 8])
    low = next(run for run in record["runs"] if run.state == "low")
    settled = record["settled"]
    paragraph(lines, f"The held low-gain state draws {low.iq_ma:.2f} mA in the first stage with the shunt "
                     f"gate at {low.vg_shunt:.3f} V. At the end of the step transient, with the -20 dBm tone "
                     f"present, the first stage draws {settled['iq_ma']:.2f} mA, the shunt gate sits at "
                     f"{settled['vg_shunt']:.3f} V and the gain settles to {settled['gain_db']:.2f} dB. The "
                     "held state carries no -20 dBm tone, so its gain holds none of that tone's compression.")
    paragraph(lines, "The figures of the two states are listed below.")
    summary = []
    for state in ("high", "low"):
        found = record["readings"][state]
        summary += [[f"IIP3, {NAMES[state]}, at {found.level_dbm:g} dBm", f"{found.iip3_dbm:.2f}", "dBm"],
                    [f"IM3 slope, {NAMES[state]}, {sides['low']}", f"{found.slope_low:.2f}", "dB/dB"],
                    [f"IM3 slope, {NAMES[state]}, {sides['high']}", f"{found.slope_high:.2f}", "dB/dB"]]
        lower, higher = sorted(twotone.LEVELS_DBM[state])
        summary.append([f"Gain compression, {NAMES[state]}, {lower:g} to {higher:g} dBm",
                        f"{record['compression'][state]:.2f}", "dB"])
    list_table(lines, ["Figure", "Value", "Unit"], summary, [40, 10, 8])
    misses = [NAMES[state] for state in ("high", "low") if record["readings"][state].slope_missed]
    if misses:
        paragraph(lines, f"The IM3 slope misses {band} in {' and '.join(misses)}, so the intercept read "
                         "there holds only at the power named and is not a small-signal figure.")
    else:
        paragraph(lines, f"Every IM3 slope lies within {band}.")
    sources(lines, record, band)
    lines += ["4. Run", "======", ""]
    paragraph(lines, f"The figures come from ``{record['command']}`` at commit {record['commit']}, run on "
                     f"{record['date']}. The bench ran in one ngspice session on one thread, in hsa "
                     "compatibility mode, with each form of section 3 loaded into it as a circuit of its own, "
                     f"and took {record['cpu_s']:.0f} s of CPU time, of which {record['tones_cpu_s']:.0f} s were "
                     f"the four two-tone transients of section 2 and {record['breakdown_cpu_s']:.0f} s the other "
                     "forms of section 3. The same bench is the twotone_high and twotone_low benches of the "
                     "channel's sign-off, which run it one state at a time at every corner.")
    return "\n".join(lines).rstrip() + "\n"


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Two-tone IIP3 of the channel in both gain states.")
    parser.add_argument("--document", type=Path, help="write the run's record to this file (tt only)")
    parser.add_argument("--run", default="make iip3", help="the command named in the record")
    parser.add_argument("--reltol", type=float, help="a tighter reltol for the whole run, to check IM3 against")
    parser.add_argument("--state", choices=("high", "low", "both"), default="both",
                        help="the gain state to run; sign-off runs each state as a bench of its own")
    arguments = parser.parse_args(argv)
    if arguments.document and arguments.state != "both":
        raise SystemExit("twotone: the record holds both states")

    started = clock.process_time()
    corner = channel.corner()
    if arguments.document and corner.name != "tt":
        raise SystemExit("twotone: the record is written at tt only")
    if arguments.document and arguments.reltol:
        raise SystemExit("twotone: the record is written at the bench's own reltol only")
    fixture = channel.SUPPLIES + twotone.PORTS + step.HOLD
    # a later .option line takes the place of the hold's reltol
    if arguments.reltol:
        fixture += f".option reltol={arguments.reltol:g}\n"
    deck = channel.deck(corner, "Tatgain two-tone IIP3", fixture)
    session = Session(deck, bench.folder())
    code = bench.trimmed(session, corner)

    # rest of the loop with no signal
    session.command("op")
    bench.report("temp_c", session.temperature(), "%.1f")
    rest = session.scalar(f"v({channel.FILTER})"), session.scalar(f"v({channel.REPLICA})")
    bench.report("filter_rest_v", rest[0])
    bench.report("replica_rest_v", rest[1])

    # high gain needs only the rest; the -20 dBm state needs the settled step
    if arguments.state == "high":
        twotone.hold_state(session, "high", rest)
        twotone.state_reading(session, "high")
        bench.report("cpu_s", clock.process_time() - started, "%.1f")
        return 0
    settled = step.run(session)
    end = settled.time[-1] - 10e-9
    iq_settled = measure.time_average(settled.time, settled.supply_lna, end) * 1e3
    bench.report("replica_settled_strong_v", settled.settled_replica)
    bench.report("gain_settled_strong_db", settled.final_db)
    bench.report("iq_settled_strong_ma", iq_settled)
    vg_shunt_settled = measure.time_average(settled.time, session.vector("v(xdut.vg_shunt)"), end)
    bench.report("vg_shunt_settled_strong", vg_shunt_settled)

    # Msh's overdrive in the held -20 dBm state, no RF
    twotone.hold_state(session, "low", rest, settled)
    bench.report("shunt_overdrive_v", bench.shunt_overdrive(session, corner))
    if arguments.state == "low":
        twotone.state_reading(session, "low")
        bench.report("cpu_s", clock.process_time() - started, "%.1f")
        return 0
    held = breakdown.held_point(session, corner) if arguments.document else None
    tones_started = clock.process_time()
    states = twotone.both_states(session, rest, settled)
    tones_cpu = clock.process_time() - tones_started
    forms, breakdown_cpu = None, 0.0
    if arguments.document:
        forms_started = clock.process_time()
        hold = (settled.settled_filter, settled.settled_replica)
        forms = breakdown.run_forms(session, corner, fixture, code, hold, held, states["low"][0])
        breakdown_cpu = clock.process_time() - forms_started
    cpu = clock.process_time() - started
    bench.report("cpu_s", cpu, "%.1f")

    if arguments.document:
        today = datetime.datetime.now(datetime.timezone.utc).date().isoformat()
        record = {"core": "extracted core" if channel.defines(corner.cells, "lna_core") else "schematic core",
                  "code": code, "runs": states["high"][0] + states["low"][0],
                  "readings": {state: found for state, (_, found) in states.items()},
                  "compression": {state: twotone.compression_db(*(run.result for run in runs))
                                  for state, (runs, _) in states.items()},
                  "settled": {"gain_db": settled.final_db, "iq_ma": iq_settled, "vg_shunt": vg_shunt_settled},
                  "short_steps_pct": max([run.short_steps_pct for _, (runs, _) in states.items() for run in runs]
                                         + [found.short_steps_pct for found in forms]),
                  "command": arguments.run, "commit": commit(), "date": today, "cpu_s": cpu,
                  "tones_cpu_s": tones_cpu, "held": held, "hold": hold, "forms": forms,
                  "breakdown_cpu_s": breakdown_cpu}
        arguments.document.write_text(document(record))
    return 0


if __name__ == "__main__":
    sys.exit(main())
