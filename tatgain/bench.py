# ============================================================================
# bench.py   Shared steps of the channel benches
# ============================================================================

import math
import os
import sys
from pathlib import Path

import numpy

from tatgain import channel, measure, netlist, trim
from tatgain.ngspice import Session

BAND = (2.40e9, 2.48e9)
WIDE = (0.1e9, 10e9)
EDGE_HZ = 1.0
CARRIER_HZ = 1e3


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", "build/bench"))


def set_params(session, **values):
    for name, value in values.items():
        session.command(f"alterparam {name}={value}")
    session.command("reset")


def carrier_ac(session, source, node=None):
    """A unit drive of one source at the carrier, and one node's response if named."""
    session.command(f"alter {source} acmag=1")
    session.command(f"ac lin 1 {channel.FREQUENCY} {channel.FREQUENCY}")
    session.command(f"alter {source} acmag=0")
    return complex(session.vector(f"v({node})")[0]) if node else None


def carrier_gain_db(session):
    """Transducer gain at the carrier, port 1 driven from its 50 ohm source."""
    return float(measure.db(2 * carrier_ac(session, "vport1", "rf_out")))


def filter_inputs(cells):
    """The nodes on the far side of the filter resistors from vctl and vref."""
    circuits = netlist.channel_circuits(cells, [channel.ROOT / level for level in channel.LEVELS])
    found = []
    for output in (channel.FILTER, channel.REPLICA):
        resistor = netlist.one(circuits, "detector", lambda device, pins: "res_" in device.model
                               and output in pins[:2], f"resistors on {output}")
        found.append(next(pin for pin in resistor.pins[:2] if pin != output))
    return found


def start(title, extra="", name="tt"):
    """Load the channel at the bench's corner (the named one outside sign-off), with both ports at rest."""
    corner = channel.corner(name)
    deck = channel.deck(corner, title, channel.SUPPLIES + channel.PORTS + extra)
    return corner, Session(deck, folder())


def trimmed(session, corner):
    """Trim at the tester's conditions, then hold the code at the corner."""
    code, found = trim.search(session)
    trim.at_corner(session, corner)
    trim.set_code(session, code)
    session.command("reset")
    report("trim_code", code, "%d")
    report("trim_iq_ma", found[code] * 1e3)
    return code


def report(name, value, form="%.4f"):
    if isinstance(value, float) and not math.isfinite(value):
        raise measure.MeasureError(f"{name} is not finite")
    print(f"{name} = {form % value}")
    sys.stdout.flush()


def two_port(session, sweep):
    """S at each frequency of one sweep, each port driven in turn."""
    columns = []
    for driven, quiet in (("vport1", "vport2"), ("vport2", "vport1")):
        session.command(f"alter {driven} acmag=1")
        session.command(f"alter {quiet} acmag=0")
        session.command(f"ac {sweep}")
        columns.append((session.vector("frequency").real, session.vector("v(rf_in)"), session.vector("v(rf_out)")))

    # both ports quiet again, so that a later analysis sees port 2 as a plain 50 ohm load
    for port in ("vport1", "vport2"):
        session.command(f"alter {port} acmag=0")
    (frequency, v1_drive1, v2_drive1), (_, v1_drive2, v2_drive2) = columns
    return frequency, measure.s_matrix(v1_drive1, v2_drive1, v1_drive2, v2_drive2)


def band_figures(band, curve=None):
    """S21 at the carrier and the worst S11 over the band, and where S21 peaks and S11 dips.

    band and curve are (frequency, S) of two sweeps. The peak and the dip come from the
    wider curve, or from band where no curve is given.
    """
    frequency, s = (numpy.asarray(values) for values in band)
    if frequency.ndim != 1 or s.shape != (frequency.size, 2, 2) or not numpy.all(numpy.isfinite(frequency)):
        raise measure.MeasureError("the band sweep needs a 2 by 2 S matrix at each frequency")
    centre = int(numpy.argmin(numpy.abs(frequency - channel.FREQUENCY)))
    if abs(frequency[centre] - channel.FREQUENCY) > CARRIER_HZ:
        raise measure.MeasureError(f"the band sweep holds no point at the carrier, {channel.FREQUENCY / 1e9:g} GHz")
    inside = (frequency >= BAND[0] - EDGE_HZ) & (frequency <= BAND[1] + EDGE_HZ)
    if numpy.count_nonzero(inside) < 2:
        raise measure.MeasureError("the band sweep holds fewer than two points in the band")
    curve_frequency, curve_s = (numpy.asarray(values) for values in (band if curve is None else curve))
    if curve_frequency.ndim != 1 or curve_s.shape != (curve_frequency.size, 2, 2):
        raise measure.MeasureError("the curve sweep needs a 2 by 2 S matrix at each frequency")
    figures = {
        "s21_db":       float(measure.db(s[centre, 1, 0])),
        "s11_db":       measure.worst(measure.db(s[inside, 0, 0]), largest=True),
        "s21_peak_ghz": measure.extreme_frequency(curve_frequency, measure.db(curve_s[:, 1, 0]), largest=True) / 1e9,
        "s11_min_ghz":  measure.extreme_frequency(curve_frequency, measure.db(curve_s[:, 0, 0]), largest=False) / 1e9,
    }
    for name, value in figures.items():
        report(name, value)
    return figures


def stage_gains(session):
    """Voltage gain of each stage at the carrier, port 1 driven."""
    session.command("alter vport1 acmag=1")
    session.command(f"ac lin 1 {channel.FREQUENCY} {channel.FREQUENCY}")
    session.command("alter vport1 acmag=0")
    gate, first, out = (session.vector(f"v({name})")[0] for name in ("rf_in", "xdut.d1", "rf_out"))
    report("stage1_voltage_gain_db", float(measure.db(first / gate)))
    report("stage2_voltage_gain_db", float(measure.db(out / first)))


def stability(session, suffix=""):
    frequency, s = two_port(session, f"dec 20 {WIDE[0]} {WIDE[1]}")
    k, delta = measure.rollett(s)
    report(f"k_min{suffix}", measure.worst(k, largest=False))
    report(f"delta_max{suffix}", measure.worst(delta, largest=True))
    report(f"k_min_frequency_ghz{suffix}", float(frequency[numpy.argmin(k)]) / 1e9, "%.3f")


def operating_point(session, corner, suffix=""):
    """The voltages that a failing row would need to be read."""
    session.command("op")
    report(f"vdd_minus_vcas{suffix}", corner.vdd - session.scalar("v(xdut.xcore.vcas)"))
    report(f"vg_shunt{suffix}", session.scalar("v(xdut.vg_shunt)"))
    report(f"vg_shunt_minus_vth{suffix}", session.scalar(f"v(xdut.vg_shunt) - {channel.shunt_threshold(corner)}"))
    # Msh's depth under its threshold and its channel conductance: at rest it must add no conductance
    # that the drain's swing could modulate
    report(f"shunt_depth_v{suffix}", session.scalar(f"{channel.shunt_threshold(corner)} - v(xdut.vg_shunt)"))
    report(f"shunt_gds_us{suffix}", 1e6 * session.scalar(channel.shunt_parameter(corner, "gds")), "%.6f")
    report(f"vctl_minus_vref_mv{suffix}", 1e3 * session.scalar("v(xdut.vctl) - v(xdut.vref)"))

    # stage 2's headroom, and the current that the state draws from both supplies
    m3 = "@m.xdut.xstage2.xm3.msky130_fd_pr__nfet_01v8"
    report(f"stage2_headroom_v{suffix}", session.scalar(f"{m3}[vds] - {m3}[vdsat]"))
    report(f"stage2_current_ma{suffix}", 1e3 * session.scalar(f"{m3}[id]"))
    report(f"supply_current_ma{suffix}", -1e3 * session.scalar("i(vsupply) + i(vsupply_lna)"))


def shunt_overdrive(session, corner):
    """Msh's gate less its threshold, from an operating point of the state that the session holds."""
    session.command("op")
    return session.scalar(f"v(xdut.vg_shunt) - {channel.shunt_threshold(corner)}")


def node(session, name):
    """A node's voltage from a short transient's last point."""
    return float(session.vector(f"v({name})")[-1])
