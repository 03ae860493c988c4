#!/usr/bin/env python3
# ============================================================================
# extraction.py   The channel on both core extractions, compared
# ============================================================================

import argparse
import heapq
import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np
from scipy import sparse
from scipy.sparse import linalg

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fingers  # noqa: E402
import results  # noqa: E402

# figure, bench, printed name, unit, bound on the difference and its unit
FIGURES = (
    ("Trim code", "trim", "trim_code", "", None, ""),
    ("Iq after trim", "trim", "iq_ma", "mA", 1.0, "%"),
    ("Iq at code 11", "trim", "iq_untrimmed_ma", "mA", 1.0, "%"),
    ("S21", "sparam", "s21_db", "dB", 0.3, "dB"),
    ("NF", "sparam", "nf_db", "dB", None, "dB"),
    ("Back-off", "closedloop", "backoff_db", "dB", 0.3, "dB"),
    ("Gain at -50 dBm", "closedloop", "gain_weak_db", "dB", None, "dB"),
    ("Gain at -20 dBm", "closedloop", "gain_strong_db", "dB", None, "dB"),
)
TRIMMED = "Iq after trim"


class ExtractionError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Resistor network reduction
# ----------------------------------------------------------------------------
# Magic's resistance extraction splits every net into pieces joined by
# resistors. A piece that only resistors touch carries no charge, so it is
# removed by the star-mesh transform, which is exact at DC and at every
# frequency. Only pieces with three neighbours or fewer go, so no net gains
# resistors.
def resistance(text, line):
    try:
        value = float(text)
    except ValueError as error:
        raise ExtractionError(f"a resistor value that is not a number: {line}") from error
    if not value > 0:
        raise ExtractionError(f"a resistor that is not positive: {line}")
    return value


def reduce_network(text):
    """The netlist with resistor-only pieces removed; returns it and the resistor counts before and after."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    header = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(header) != 1:
        raise ExtractionError("the netlist must hold one .subckt")
    ports = set(lines[header[0]].split()[2:])

    graph = defaultdict(lambda: defaultdict(float))
    kept = set(ports)
    body = []
    before = 0
    for line in lines:
        words = line.split()
        if words and words[0][0] in "rR" and not line.startswith("*"):
            if len(words) < 4:
                raise ExtractionError(f"a resistor without two nodes and a value: {line}")
            before += 1
            a, b = words[1], words[2]
            if a != b:
                g = 1 / resistance(words[3], line)
                graph[a][b] += g
                graph[b][a] += g
            continue
        body.append(line)
        if words and words[0][0] in "xXcCvViImM":
            kept.update(word for word in words[1:] if "=" not in word)

    # a net keeps its own node, which the benches probe by name
    kept.update(node for node in graph if "__" not in node)
    queue = [(len(graph[node]), node) for node in graph if node not in kept]
    heapq.heapify(queue)
    while queue:
        degree, node = heapq.heappop(queue)
        if node not in graph or degree != len(graph[node]) or degree > 3:
            continue
        neighbours = graph.pop(node)
        total = sum(neighbours.values())
        for other in neighbours:
            del graph[other][node]
        names = list(neighbours)
        for i, a in enumerate(names):
            for b in names[i + 1:]:
                g = neighbours[a] * neighbours[b] / total
                graph[a][b] += g
                graph[b][a] += g
        for other in names:
            if other not in kept:
                heapq.heappush(queue, (len(graph[other]), other))

    resistors = []
    for a in sorted(graph):
        for b, g in sorted(graph[a].items()):
            if a < b and g > 0:
                resistors.append(f"Rr{len(resistors)} {a} {b} {1 / g:.6g}")
    end = max(i for i, line in enumerate(body) if line.lower().startswith(".ends"))
    return "\n".join(body[:end] + resistors + body[end:]) + "\n", before, len(resistors)


# ----------------------------------------------------------------------------
# Fingers
# ----------------------------------------------------------------------------
# Each finger of a device ends on pieces of its own, so tools/fingers.py
# cannot merge them, and a closed-loop transient on the 444 fingers advanced
# about six hundred times slower than on the merged capacitance-only core.
# The pieces that the fingers of one device reach on the same net are joined
# into one node, which takes the fingers as equal, and the fingers are then
# merged. The wiring from those nodes to the ports is kept.
def base(node):
    return node.partition("__")[0]


def collapse_fingers(text):
    """The netlist with the fingers of each device on shared nodes; returns it and the nodes joined."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    groups = defaultdict(list)
    for line in lines:
        match = fingers.TRANSISTOR.match(line)
        if match:
            _, drain, gate, source, body, model, rest = match.groups()
            values = fingers.parameters(rest, line)
            key = (model.lower(), base(gate), base(body), frozenset((base(drain), base(source))),
                   values["w"], values["l"])
            groups[key].append((drain, gate, source, body))

    joined = {}
    for members in groups.values():
        if len(members) < 2:
            continue
        first = {}
        for finger in members:
            for role, node in zip(("d", "g", "s", "b"), finger):
                role = "g" if role == "g" else "b" if role == "b" else base(node)
                # a piece that two devices share stays with the first
                joined.setdefault(node, first.setdefault(role, node))
    if not joined:
        raise ExtractionError("the netlist holds no device of several fingers")

    kept = []
    for line in lines:
        words = line.split()
        if not words or line.startswith("*") or words[0].lower().startswith((".subckt", ".ends")):
            kept.append(line)
            continue
        words = [joined.get(word, word) for word in words]
        if words[0][0] in "rR" and words[1] == words[2]:
            continue
        kept.append(" ".join(words))
    return "\n".join(kept) + "\n", sum(1 for node, to in joined.items() if node != to)


# The tap lines and supply meshes come out as dense webs of resistors up to
# 1e15 ohm, which still kept the transient a hundred times slower. A
# resistor is dropped where a path of lower resistors joins its ends with
# less than a hundredth of its value, so that the conductance lost between
# them is under 1%. The path is the one through the spanning tree of lowest
# resistors.
def sparsify(text, ratio=100.0):
    """The netlist without resistors shunted by a path of under 1/ratio of their value."""
    lines = text.splitlines()
    found = []
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0][0] in "rR" and not line.startswith("*"):
            if len(words) < 4:
                raise ExtractionError(f"a resistor without two nodes and a value: {line}")
            found.append((resistance(words[3], line), index, words[1], words[2]))
    found.sort()

    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    tree = defaultdict(list)
    spanning = set()
    for value, index, a, b in found:
        if root(a) != root(b):
            parent[root(a)] = root(b)
            spanning.add(index)
            tree[a].append((b, value))
            tree[b].append((a, value))

    distance, depth, up = {}, {}, {}
    for start in tree:
        if start in distance:
            continue
        distance[start], depth[start], up[start] = 0.0, 0, None
        stack = [start]
        while stack:
            node = stack.pop()
            for other, value in tree[node]:
                if other not in distance:
                    distance[other] = distance[node] + value
                    depth[other] = depth[node] + 1
                    up[other] = node
                    stack.append(other)

    def path(a, b):
        total = distance[a] + distance[b]
        while depth[a] > depth[b]:
            a = up[a]
        while depth[b] > depth[a]:
            b = up[b]
        while a != b:
            a, b = up[a], up[b]
        return total - 2 * distance[a]

    dropped = {index for value, index, a, b in found
               if index not in spanning and a != b and value > ratio * path(a, b)}
    return "\n".join(line for index, line in enumerate(lines) if index not in dropped) + "\n", len(dropped)


def merged_core(text):
    """The resistance extraction with fingers merged, shunted resistors dropped and resistor-only pieces removed."""
    collapsed, _ = collapse_fingers(text)
    merged, devices, count = fingers.merge(collapsed)
    sparse, _ = sparsify(merged)
    reduced, before, after = reduce_network(sparse)
    resistors = sum(1 for line in merged.splitlines() if line[:1] in "rR")
    return reduced, (count, devices, resistors, after)


# ----------------------------------------------------------------------------
# Series resistance at the RF devices
# ----------------------------------------------------------------------------
# Read on Magic's netlist before the fingers are joined. Each path runs from
# a plate or port to every finger's terminal on that net, all fingers taken
# together.
MIM = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_\d", re.IGNORECASE)


def net_resistance(text, starts, ends):
    """Resistance between two sets of nodes, each set joined, over the resistors of the netlist."""
    starts, ends = set(starts), set(ends)
    if not starts or not ends or starts & ends:
        raise ExtractionError("a path needs two separate, non-empty sets of nodes")
    group = {node: "start" for node in starts} | {node: "end" for node in ends}
    graph = defaultdict(lambda: defaultdict(float))
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if not words or words[0][0] not in "rR" or line.startswith("*"):
            continue
        if len(words) < 4:
            raise ExtractionError(f"a resistor without two nodes and a value: {line}")
        a, b = (group.get(node, node) for node in words[1:3])
        if a != b:
            g = 1 / resistance(words[3], line)
            graph[a][b] += g
            graph[b][a] += g

    # the piece of the netlist that the end reaches
    reached = {"end"}
    stack = ["end"]
    while stack:
        for other in graph[stack.pop()]:
            if other not in reached:
                reached.add(other)
                stack.append(other)
    if "start" not in reached:
        raise ExtractionError("no resistive path between the two sets of nodes")

    # end held at zero, one ampere into start
    index = {node: i for i, node in enumerate(sorted(reached - {"end"}))}
    rows, cols, values = [], [], []
    for a in index:
        for b, g in graph[a].items():
            rows.append(index[a])
            cols.append(index[a])
            values.append(g)
            if b in index:
                rows.append(index[a])
                cols.append(index[b])
                values.append(-g)
    laplacian = sparse.csc_matrix((values, (rows, cols)), shape=(len(index), len(index)))
    current = np.zeros(len(index))
    current[index["start"]] = 1.0
    value = float(np.atleast_1d(linalg.spsolve(laplacian, current))[index["start"]])
    if not np.isfinite(value) or value <= 0:
        raise ExtractionError("the resistance between the two sets of nodes is not a positive number")
    return value


# Rlin's body is a device of its own in the extraction, so the gain shunt's
# path is read in legs on either side of it. The poly from the body out to
# each end's contact row is wiring to Magic and falls in the legs, while the
# kit's model counts the drawn body only. At tt the model is 48.2 ohm per
# square over the width less its dw of 0.028 um at each edge, with no
# temperature term at 27 C.
POLY = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+sky130_fd_pr__res_generic_po\s+(.*)$", re.IGNORECASE)
POLY_SHEET = 48.2
POLY_DW = 0.028


def poly_resistance(width, length):
    """The kit's generic poly resistor at tt, W and L in um."""
    if not (length > 0 and width > 2 * POLY_DW):
        raise ExtractionError(f"a poly resistor of W {width:g} and L {length:g} um")
    return POLY_SHEET * length / (width - 2 * POLY_DW)


def poly_size(text, line):
    values = dict(word.lower().partition("=")[::2] for word in text.split())
    try:
        return fingers.number(values["w"]), fingers.number(values["l"])
    except (KeyError, ValueError) as error:
        raise ExtractionError(f"a poly resistor without a numeric w and l: {line}") from error


def shunt_resistor(lines, plate, drain):
    """Rlin's terminal on the plate's net, its terminal on the drain's net, its W and L."""
    plate_nets, drain_nets = {base(node) for node in plate}, {base(node) for node in drain}
    found = []
    for match in filter(None, map(POLY.match, lines)):
        a, b, rest = match.groups()
        if base(a) in drain_nets and base(b) in plate_nets:
            a, b = b, a
        if base(a) in plate_nets and base(b) in drain_nets:
            found.append((a, b, *poly_size(rest, match[0])))
    if len(found) != 1:
        raise ExtractionError(f"{len(found)} generic poly resistors between Cblk's plate and Msh's drain, one expected")
    return found[0]


def series_paths(text):
    """Rows of path, finger count and resistance for M1's gate and the gain shunt from Cblk to vss."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    devices = [match.groups()[1:5] for match in map(fingers.TRANSISTOR.match, lines) if match]
    plates = [match.groups() for match in map(MIM.match, lines) if match]

    m1 = [device for device in devices if "src" in (base(device[0]), base(device[2]))]
    shunt = [device for device in devices if base(device[1]) == "vg_shunt"]
    if not m1 or not shunt:
        raise ExtractionError("the netlist holds no M1 (source on src) or no Msh (gate on vg_shunt)")
    gate = {device[1] for device in m1}
    cdc = {a if base(b) == "g" else b for a, b in plates if "g" in (base(a), base(b))} - {"g"}
    drain = {node for device in shunt for node in (device[0], device[2]) if base(node) != "vss"}
    cblk = {a if base(b) == "lsh" else b for a, b in plates if "lsh" in (base(a), base(b))} - {"lsh"}
    source = {node for device in shunt for node in (device[0], device[2]) if base(node) == "vss"}
    upper, lower, width, length = shunt_resistor(lines, cblk, drain)
    rows = [
        ("M1 gate from Cdc", len(m1), net_resistance(text, cdc, gate)),
        ("Rlin from Cblk's plate", None, net_resistance(text, cblk, {upper})),
        (f"Rlin, kit model (W {width:g}, L {length:g} um)", None, poly_resistance(width, length)),
        ("Msh drain from Rlin", len(shunt), net_resistance(text, {lower}, drain)),
        ("Msh source to the vss pin", len(shunt), net_resistance(text, {"vss"}, source)),
    ]
    return rows + [("Cblk's plate to vss, less Msh", None, sum(row[2] for row in rows[1:]))]


# ----------------------------------------------------------------------------
# Figures and the document
# ----------------------------------------------------------------------------
def printed(log):
    """The figures that a bench printed as name = number."""
    try:
        return results.figures(log)
    except ValueError as error:
        raise ExtractionError(f"a figure that is not a number: {error}") from error


def bench_figures(run):
    """Each bench's figures from the one run of each bench under a signoff sim folder."""
    figures = {}
    for bench in sorted({bench for _, bench, _, _, _, _ in FIGURES}):
        logs = sorted(Path(run).glob(f"spec/{bench}/*/command.log"))
        if len(logs) != 1:
            raise ExtractionError(f"{run}: {len(logs)} runs of {bench}, one expected")
        figures[bench] = printed(logs[0].read_text())
    return figures


# One trim code moves Iq by about 2%, so where the two trims settle on
# different codes, Iq after trim is not judged and Iq at the reset code
# carries the comparison.
def compare(capacitive, resistive):
    """Rows of figure, unit, both values, difference, bound and verdict."""
    rows = []
    for title, bench, name, unit, bound, unit_of_bound in FIGURES:
        try:
            c, rc = capacitive[bench][name], resistive[bench][name]
        except KeyError as error:
            raise ExtractionError(f"{bench} printed no {name}") from error
        difference = 100 * (rc / c - 1) if unit_of_bound == "%" else rc - c
        verdict = "" if bound is None else ("within" if abs(difference) <= bound else "outside")
        if title == TRIMMED and capacitive["trim"]["trim_code"] != resistive["trim"]["trim_code"]:
            verdict = "other code"
        rows.append((title, unit, c, rc, difference, unit_of_bound, bound, verdict))
    return rows


def number(value):
    return f"{value:.0f}" if value == int(value) and abs(value) >= 1 else f"{value:.3f}"


# How Magic lumps the gate of a finger, and what the drawn gate amounts to
DISCUSSION = """5. Discussion
=============

Magic joins the gate terminal of each finger to the middle of the finger,
so the poly over the channel enters from each contacted end as one resistor
of half the finger's end-to-end value. The kit's poly has 48.2 ohm per
square, which gives a finger of 5 by 0.15 um 1607 ohm from end to end. At a
finger pitch of 0.48 um the device generator contacts the fingers
alternately at the top and at the bottom, one end each.

In the first layout M1 had 40 fingers of 5 um, each contacted at one end.
Magic gave each finger about 1025 ohm, 25.6 ohm for the 40 together, and
30.3 ohm from Cdc's plates. Of a finger's 1025 ohm, 803 ohm is poly over the
channel up to its middle, 152 ohm the single poly contact and about 70 ohm
the poly neck, the li pad and the mcon. About 20 ohm of the 25.6 ohm is thus
the gate itself and 5.5 ohm real series resistance outside the active area.
The other 4.7 ohm lay in the wiring from Cdc's plates along the gate
strips. A gate fed from one end acts as a third of its end-to-end value,
536 ohm a finger or 13.4 ohm for 40, so the lumped figure overstated it by
about 7 ohm. Fed from both ends it acts as a twelfth.

Every finger of M1, M2, MB and MBc is now contacted at both ends, through a
poly bar with a contact on each finger under the gate strips. Magic then
gives each of M1's fingers about 440 ohm, 11.0 ohm for the 40, and 17.2 ohm
from Cdc's plates. Acting as a twelfth, the poly over the channel is
134 ohm a finger and the two contacts in parallel about 110 ohm, about
6.1 ohm for the 40 fingers, so about 5 ohm of the extracted path is still
the lumping. M1 and M2 as 80 fingers of 2.5 um with both ends contacted
brought the extracted path to 8.7 ohm, but cost 0.76 dB of S21 and 1.9 dB
of S11 on the capacitance-only core, and were not kept.

With the resistors of one net at a time set to 1 mohm in the resistance
extraction of the run named below, the sparam bench puts 0.31 dB of the
0.65 dB S21 difference in M1's gate and 0.15 dB in the wiring of M1's
sources, and 0.42 dB of the 0.56 dB NF difference in M1's gate. With the
nets g, src, M1's gate, mid and d1 all shorted, S21 is 0.02 dB under the
capacitance-only core, and with every resistor shorted 0.01 dB, so the
reduction of the network itself moves S21 by no more than that. The trim
settled on codes 11 to 16 in these runs, about 2% of Iq a code, so each
share holds to about 0.1 dB.

Back-off is the gain at -50 dBm less the gain at -20 dBm. The first falls
with S21. In the -20 dBm state the loop holds the output near the level that
the detector sets, so the second moves little.

Msh's source path, and the last 3.9 ohm of its drain path, are mostly its
diffusion contacts, 185 ohm each, one every 0.34 um along each diffusion
column. The count grows only with the device's width, so they were left as
drawn.

Rlin's legs are mostly the poly from its body out to each end's contact
row, which the device generator places 1.9 um out, and the row of poly
contacts. Magic gives each end about 14 ohm, the lower one as a single
resistor of 14.2 ohm, so the drawn shunt holds about 28 ohm in series with
Msh beside Rlin's 15 ohm model value. The capacitance-only core, which the
channel benches simulate, holds the model value only.

"""


def document(rows, run, reduction, paths):
    count, devices, before, after = reduction
    table = []
    for title, unit, c, rc, difference, unit_of_bound, bound, verdict in rows:
        name = f"{title} ({unit})" if unit else title
        limit = "" if bound is None else f"{bound:g} {unit_of_bound}"
        shown = f"{difference:+.2f} {unit_of_bound}".strip() if unit_of_bound else f"{difference:+.0f}"
        cells = [f"   * - {name}", f"     - {number(c)}", f"     - {number(rc)}", f"     - {shown}",
                 f"     - {limit}", f"     - {verdict}"]
        table += [cell.rstrip() for cell in cells]
    outside = [row[0] for row in rows if row[7] == "outside"]
    verdict = ("Every bounded difference is within its bound." if not outside
               else f"Outside their bounds: {', '.join(outside)}.")
    series = []
    for path, count_of_fingers, value in paths:
        shown = "" if count_of_fingers is None else f" {count_of_fingers}"
        series += [f"   * - {path}", f"     -{shown}", f"     - {value:.2f}"]
    return f""".. ============================================================================
.. extraction.rst   Channel figures on the two core extractions
.. ============================================================================

==================================
Tatgain core extractions compared
==================================

This document is generated by ``make extraction`` (tools/extraction.py).

1. Design
=========

The drawn core is extracted twice from one layout. The channel benches use
the capacitance-only extraction with parallel fingers merged. The core's own
sign-off uses the extraction with wiring resistance, which shows the ground
returns of the bias devices. Both are simulated here in the same channel
benches at tt, so that a difference in the figures points at the resistance
of the wiring.

2. Method
=========

The trim, sparam and closedloop benches run once each at tt with the
reference at nominal, first on the capacitance-only core and then on the
resistance extraction. Iq should differ by no more than 1%, and S21 and
back-off by no more than 0.3 dB. One trim code moves Iq by about 2%, so
where the two trims settle on different codes, Iq at the reset code 11
carries the comparison of the current.

On the resistance extraction as Magic writes it, with every finger a device
of its own, the closed-loop transient advanced about six hundred times slower
than on the merged core. It is therefore prepared in three steps. The net
pieces that the fingers of one device reach are joined, so that the
{count} fingers merge into {devices} transistors, with the wiring from those
pieces to the ports kept. A piece that the fingers of two devices share
joins the first device's node only, so that the wiring between devices
stays, and a device can then come out in two parts. A resistor is
dropped where a path of lower resistors joins its ends with less than a
hundredth of its value. Net pieces that only resistors touch are then
removed by the star-mesh transform, which is exact at DC and at every
frequency. The core goes from {before} resistors to {after}.

3. Results
==========

The figures of both extractions are listed below, with their difference
(resistance less capacitance-only, Iq as a ratio).

.. list-table::
   :header-rows: 1
   :widths: 26 14 14 14 14 18

   * - Figure
     - Capacitance only
     - With resistance
     - Difference
     - Bound
     - Verdict
{chr(10).join(table)}

{verdict}

4. Series resistance at the RF devices
======================================

The paths that carry the signal current are read from the resistance
extraction before its fingers are joined. Each runs from a capacitor plate,
a terminal of Rlin or the vss pin to the terminals of all the device's
fingers, which are taken as one node. Rlin's body is a device of its own in
the extraction, so the gain shunt's path is given in legs on either side of
it, with the body at the kit's model at tt, 48.2 ohm per square over the
width less 0.028 um at each edge. The paths are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Path
     - Fingers
     - Resistance (ohm)
{chr(10).join(series)}

{DISCUSSION}Run: {run}.
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    core_parser = commands.add_parser("core", help="the resistance extraction made fit for the channel benches")
    core_parser.add_argument("netlist")
    core_parser.add_argument("output")
    table_parser = commands.add_parser("table")
    table_parser.add_argument("capacitive")
    table_parser.add_argument("resistive")
    table_parser.add_argument("--reduced", required=True, help="the reduced netlist, whose header holds the counts")
    table_parser.add_argument("--full", required=True, help="Magic's resistance extraction before reduction")
    table_parser.add_argument("--run", required=True)
    table_parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)

    try:
        if args.command == "core":
            text, (count, devices, before, after) = merged_core(Path(args.netlist).read_text())
            summary = f"{count} fingers into {devices} transistors, {before} resistors into {after}"
            Path(args.output).write_text(f"* {summary}\n" + text)
            print(f"{args.output}: {summary}")
            return 0
        counts = re.match(r"\* (\d+) fingers into (\d+) transistors, (\d+) resistors into (\d+)",
                          Path(args.reduced).read_text())
        if counts is None:
            raise ExtractionError(f"{args.reduced} is not a reduced netlist")
        rows = compare(bench_figures(args.capacitive), bench_figures(args.resistive))
        paths = series_paths(Path(args.full).read_text())
        Path(args.output).write_text(document(rows, args.run, tuple(int(value) for value in counts.groups()), paths))
        for row in rows:
            print(f"{row[0]:16s} {number(row[2]):>10s} {number(row[3]):>10s} {row[4]:+8.3f} {row[5]} {row[7]}")
        for path, count_of_fingers, value in paths:
            shown = "" if count_of_fingers is None else f"{count_of_fingers} fingers"
            print(f"{path:40s} {shown:>10s} {value:8.2f} ohm")
        return 1 if any(row[7] == "outside" for row in rows) else 0
    except (ExtractionError, OSError) as error:
        print(f"extraction: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
