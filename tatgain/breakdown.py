# ============================================================================
# breakdown.py   Sources of the held -20 dBm state's IM3
# ============================================================================

import dataclasses
from dataclasses import dataclass

from tatgain import bench, channel, measure, netlist, step, trim, twotone
from tatgain.measure import MeasureError

NFET        = netlist.KIT_PREFIX + "nfet_01v8"
MIM         = netlist.KIT_PREFIX + "cap_mim_m3_1"
SHUNT_CELLS = ("lna_core", "gain_shunt")
PARAMETERS  = ("id", "gm", "gmbs", "gds", "vth", "cgs", "cgd", "cgb", "cgso", "cgdo", "cgbo", "capbd", "capbs")
GATE_VOLTS  = 1e-3
IQ_SHARE    = 0.01
FORMS = {
    "drawn":         "As drawn",
    "shunt_linear":  "Msh linear",
    "stage2_linear": "M3 linear",
    "gate_held":     "Msh's gate held",
}


# ----------------------------------------------------------------------------
# Devices, found by their nets
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Placed:
    """A kit device with the cell that holds it, its name and nodes there, and its flattened path and pins."""
    cell: str
    name: str
    nodes: tuple
    path: str
    pins: tuple


def placed(circuits, cells, predicate, what):
    """The one device that the predicate accepts, in the first of the cells that holds any."""
    for cell in cells:
        found = netlist.find(circuits, cell, predicate) if cell in circuits else []
        if len(found) > 1:
            raise netlist.NetlistError(f"{len(found)} devices in {cell} are {what}, where exactly one was expected")
        if found:
            name = found[0].path.rsplit(".", 1)[1]
            element = next(device for device in circuits[cell].devices if device.name == name)
            return Placed(cell, name, tuple(element.nodes[:4]), found[0].path, tuple(found[0].pins[:4]))
    raise netlist.NetlistError(f"no device in {' or '.join(cells)} is {what}")


def shunt_device(circuits):
    """Msh, the nfet whose gate is vg_shunt, in the drawn core or in the shunt's schematic."""
    return placed(circuits, SHUNT_CELLS, lambda device, pins: device.model == NFET and pins[1] == "xdut.vg_shunt",
                  "an nfet_01v8 whose gate is vg_shunt")


def stage2_device(circuits):
    """M3, the nfet of stage 2 whose drain drives rf_out through the output capacitor."""
    coupling = netlist.one(circuits, "stage2", lambda device, pins: device.model == MIM and "rf_out" in pins[:2],
                           "capacitors on rf_out")
    drain = next(pin for pin in coupling.pins[:2] if pin != "rf_out")
    return placed(circuits, ("stage2",), lambda device, pins: device.model == NFET and pins[0] == drain,
                  f"an nfet_01v8 whose drain is {drain}")


# ----------------------------------------------------------------------------
# Linear equivalents at the held operating point
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Bias:
    """A transistor's held operating point, in A, S, V and F, voltages in its own terminal order."""
    current: float
    gm: float
    gmb: float
    gds: float
    threshold: float
    vgs: float
    vds: float
    vbs: float
    gate_source: float
    gate_drain: float
    gate_bulk: float
    drain_bulk: float
    source_bulk: float

    def __post_init__(self):
        measure.require_finite(self)
        if not self.gds > 0:
            raise MeasureError(f"gds is {self.gds:g} S, so the channel has no resistance to stand for it")
        capacitances = ("gate_source", "gate_drain", "gate_bulk", "drain_bulk", "source_bulk")
        if any(getattr(self, name) < 0 for name in capacitances):
            raise MeasureError("a capacitance of the held operating point is negative")


def bias_of(values, volts):
    """A Bias from ngspice's operating-point values of a BSIM4 device and its drain, gate, source and bulk voltages.

    ngspice gives the gate's intrinsic capacitances as derivatives of the gate charge
    against the other terminal, negative where they couple, and the overlaps apart.
    """
    missing = [name for name in PARAMETERS if name not in values]
    if missing or len(volts) != 4:
        raise MeasureError(f"the operating point lacks {', '.join(missing) or 'a terminal voltage'}")
    drain, gate, source, bulk = volts
    return Bias(values["id"], values["gm"], values["gmbs"], values["gds"], values["vth"],
                gate - source, drain - source, bulk - source,
                values["cgso"] - values["cgs"], values["cgdo"] - values["cgd"], values["cgbo"] - values["cgb"],
                values["capbd"], values["capbs"])


def held_bias(session, device):
    """The device's Bias from the operating point that the session last ran."""
    values = {name: session.scalar(f"@m.{device.path}.m{NFET}[{name}]") for name in PARAMETERS}
    volts = [0.0 if pin == "0" else session.scalar(f"v({pin})") for pin in device.pins]
    return bias_of(values, volts)


def capacitors(prefix, nodes, bias):
    drain, gate, source, bulk = nodes
    pairs = (("gs", gate, source, bias.gate_source), ("gd", gate, drain, bias.gate_drain),
             ("gb", gate, bulk, bias.gate_bulk), ("db", drain, bulk, bias.drain_bulk),
             ("sb", source, bulk, bias.source_bulk))
    return [f"c{prefix}_{name} {first} {second} {value:.6g}" for name, first, second, value in pairs
            if first != second and value > 0]


def linear_resistor(device, bias):
    """The device as a resistor of its held channel conductance, with its held capacitances."""
    drain, _, source, _ = device.nodes
    prefix = f"linear_{device.name}"
    return [f"r{prefix} {drain} {source} {1 / bias.gds:.9g}"] + capacitors(prefix, device.nodes, bias)


def linear_transistor(device, bias):
    """The device as its held current with linear gm, gmb and gds, and its held capacitances."""
    drain, gate, source, bulk = device.nodes
    prefix = f"linear_{device.name}"
    # the current source carries what the linear terms leave of the held current at the held bias
    rest = bias.current - bias.gm * bias.vgs - bias.gmb * bias.vbs - bias.gds * bias.vds
    return [f"i{prefix} {drain} {source} dc {rest:.9g}",
            f"g{prefix}_gm {drain} {source} {gate} {source} {bias.gm:.9g}",
            f"g{prefix}_gmb {drain} {source} {bulk} {source} {bias.gmb:.9g}",
            f"r{prefix} {drain} {source} {1 / bias.gds:.9g}"] + capacitors(prefix, device.nodes, bias)


# ----------------------------------------------------------------------------
# The held state and its forms
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Held:
    """The held -20 dBm state as drawn: Msh and M3, their bias, the shunt gate and the first stage's current."""
    shunt: Placed
    stage2: Placed
    shunt_bias: Bias
    stage2_bias: Bias
    vg_shunt: float
    iq_ma: float


@dataclass(frozen=True)
class Form:
    """One form of the held state: gain at the lower level, IIP3 at each level on its worse side, the reading."""
    name: str
    gain_db: float
    iip3_dbm: tuple
    found: twotone.Reading
    short_steps_pct: float = 0.0


def form(name, results, short_steps_pct=0.0):
    """A Form from the two Intermodulation results of its levels, in either order."""
    lower, higher = sorted(results, key=lambda result: result.input_dbm)
    return Form(name, lower.fundamental_low_dbm - lower.input_dbm, (lower.worst[1], higher.worst[1]),
                twotone.reading(lower, higher, worse_level=True), short_steps_pct)


def state_point(session):
    session.command("op")
    return session.scalar("v(xdut.vg_shunt)"), -1e3 * session.scalar("i(vsupply_lna)")


def held_point(session, corner):
    """Msh and M3 at an operating point of the state that the session holds."""
    circuits = netlist.channel_circuits(corner.cells, [channel.ROOT / level for level in channel.LEVELS])
    shunt, stage2 = shunt_device(circuits), stage2_device(circuits)
    vg_shunt, iq_ma = state_point(session)
    return Held(shunt, stage2, held_bias(session, shunt), held_bias(session, stage2), vg_shunt, iq_ma)


def same_state(name, held, vg_shunt, iq_ma):
    """A form must hold the drawn state's shunt gate and first-stage current."""
    if not abs(vg_shunt - held.vg_shunt) <= GATE_VOLTS or not abs(iq_ma - held.iq_ma) <= IQ_SHARE * held.iq_ma:
        raise MeasureError(f"{FORMS[name]}: the shunt gate sits at {vg_shunt:.4f} V and the first stage draws "
                           f"{iq_ma:.3f} mA, against {held.vg_shunt:.4f} V and {held.iq_ma:.3f} mA as drawn")


def variants(corner, held):
    """The cells and the bench's extra lines of each form but the drawn one."""
    shunt, stage2 = held.shunt, held.stage2
    return {
        "shunt_linear":  (netlist.replace_device(corner.cells, shunt.cell, shunt.name,
                                                 linear_resistor(shunt, held.shunt_bias)), ""),
        "stage2_linear": (netlist.replace_device(corner.cells, stage2.cell, stage2.name,
                                                 linear_transistor(stage2, held.stage2_bias)), ""),
        "gate_held":     (corner.cells, f"vgate_held xdut.vg_shunt 0 dc {held.vg_shunt:.9g}\n"),
    }


def run_forms(session, corner, fixture, code, hold, held, drawn_runs):
    """Every form of the held -20 dBm state, the drawn one from its runs, each other loaded as a circuit of its own.

    Each is trimmed to the drawn state's code and held at its filter and replica voltages.
    """
    forms = [form("drawn", [run.result for run in drawn_runs], max(run.short_steps_pct for run in drawn_runs))]
    for name, (cells, extra) in variants(corner, held).items():
        deck = channel.deck(dataclasses.replace(corner, cells=cells),
                            f"Tatgain held -20 dBm state, {FORMS[name]}", fixture + extra)
        session.load(deck, f"breakdown_{name}")
        trim.at_corner(session, corner)
        trim.set_code(session, code)
        step.hold_at(session, *hold)
        same_state(name, held, *state_point(session))
        runs = [twotone.two_tones(session, "low", power, prefix=f"breakdown_{name}_")
                for power in twotone.LEVELS_DBM["low"]]
        forms.append(form(name, [run.result for run in runs], max(run.short_steps_pct for run in runs)))
    for found in forms:
        bench.report(f"breakdown_{found.name}_gain_db", found.gain_db)
        bench.report(f"breakdown_{found.name}_iip3_dbm", found.found.iip3_dbm)
        bench.report(f"breakdown_{found.name}_im3_slope", found.found.slope)
    return forms
