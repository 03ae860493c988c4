# ============================================================================
# nonlinear.py   Quasi-static two-tone through tabulated device curves
# ============================================================================

import math
from dataclasses import dataclass, field

import numpy
from scipy.interpolate import RectBivariateSpline

from tatgain import netlist, twotone
from tatgain.measure import MeasureError

ORDER      = 5           # mixing products kept, |m| + |n| of m f1 + n f2
HARMONICS  = 3           # highest carrier harmonic kept
SAMPLES    = 16384       # points over one period of the spacing
DC_PROXY   = 1.0         # Hz at which the AC analysis stands for DC
TOLERANCE  = 1e-10
ITERATIONS = 400
QUANTITIES = ("current", "drain_charge", "gate_charge", "source_charge")


# ----------------------------------------------------------------------------
# Lines and waveforms
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Spectrum:
    """The lines that a two-tone drive fills, as harmonics of the tone spacing."""
    tones: twotone.Tones
    order: int = ORDER
    harmonics: int = HARMONICS
    samples: int = SAMPLES

    def __post_init__(self):
        if self.order < 3 or self.harmonics < 1:
            raise MeasureError("an intercept needs third-order products and the carrier")
        if self.bins[-1] >= self.samples // 4:
            raise MeasureError(f"{self.samples} points a period cannot hold harmonic {self.bins[-1]}")

    @property
    def bins(self):
        low = twotone.on_grid(self.tones.low, self.tones.base)
        found = set()
        for m in range(-self.order, self.order + 1):
            for n in range(-self.order, self.order + 1):
                if abs(m) + abs(n) <= self.order and 0 <= m + n <= self.harmonics:
                    found.add((m + n) * low + n)
        return numpy.array(sorted(line for line in found if line >= 0))

    @property
    def frequencies(self):
        return self.bins * self.tones.base

    @property
    def period(self):
        return 1 / self.tones.base

    def index(self, frequency):
        where = numpy.nonzero(self.bins == twotone.on_grid(frequency, self.tones.base))[0]
        if where.size != 1:
            raise MeasureError(f"{frequency:g} Hz is not a kept line")
        return int(where[0])

    def clusters(self):
        """Runs of neighbouring lines, each one AC sweep, with DC apart."""
        bins = [int(line) for line in self.bins if line > 0]
        runs = [[bins[0]]]
        for line in bins[1:]:
            if line == runs[-1][-1] + 1:
                runs[-1].append(line)
            else:
                runs.append([line])
        return runs

    def waveform(self, phasors):
        """Samples over one period of x(t) = Re sum X exp(j 2 pi f t), for phasors on the last axis."""
        phasors = numpy.asarray(phasors, dtype=complex)
        coefficients = numpy.zeros(phasors.shape[:-1] + (self.samples // 2 + 1,), dtype=complex)
        scale = numpy.where(self.bins == 0, self.samples, self.samples / 2)
        coefficients[..., self.bins] = phasors * scale
        if self.bins[0] == 0:
            coefficients[..., 0] = coefficients[..., 0].real
        return numpy.fft.irfft(coefficients, self.samples)

    def phasors(self, samples):
        """The kept lines of samples over one period, the inverse of waveform."""
        coefficients = numpy.fft.rfft(samples) / self.samples
        scale = numpy.where(self.bins == 0, 1.0, 2.0)
        return coefficients[..., self.bins] * scale

    def time(self):
        return numpy.arange(self.samples + 1) * (self.period / self.samples)


# ----------------------------------------------------------------------------
# Device curves
# ----------------------------------------------------------------------------

@dataclass
class Table:
    """Drain current (A) and terminal charges (C) against gate-source and drain-source voltage.

    The values stand on planes of bulk-source voltage, each plane a quintic spline through a
    two-dimensional DC sweep. Between planes they follow the polynomial through all of them,
    so a table of one plane serves only a device whose source sits on the bulk. charges
    holds the drain, gate and source charge tables, or None for a device of current alone.
    """
    gate: numpy.ndarray
    drain: numpy.ndarray
    bulk: numpy.ndarray
    current: numpy.ndarray
    charges: tuple = None
    splines: dict = field(init=False, repr=False)

    def __post_init__(self):
        self.gate = _axis(self.gate, "gate")
        self.drain = _axis(self.drain, "drain")
        self.bulk = numpy.atleast_1d(numpy.asarray(self.bulk, dtype=float))
        if self.bulk.size > 1:
            self.bulk = _axis(self.bulk, "bulk", least=2)
        values = {"current": self.current}
        if self.charges is not None:
            if len(self.charges) != 3:
                raise MeasureError("a table needs the drain, gate and source charges")
            values.update(zip(QUANTITIES[1:], self.charges))
        self.splines = {}
        for quantity, table in values.items():
            table = numpy.asarray(table, dtype=float)
            if table.shape != (self.bulk.size, self.gate.size, self.drain.size):
                raise MeasureError(f"the {quantity} table is {table.shape}, not "
                                   f"{(self.bulk.size, self.gate.size, self.drain.size)}")
            if not numpy.all(numpy.isfinite(table)):
                raise MeasureError(f"the {quantity} table holds a value that is not finite")
            self.splines[quantity] = [RectBivariateSpline(self.gate, self.drain, plane, kx=5, ky=5, s=0)
                                      for plane in table]
        self.current = numpy.asarray(self.current, dtype=float)

    @property
    def quantities(self):
        return list(self.splines)

    def _weights(self, vbs, slope=False):
        """Lagrange weights of the planes at vbs, or their slopes."""
        if self.bulk.size == 1:
            if numpy.any(numpy.abs(vbs - self.bulk[0]) > 1e-9):
                raise MeasureError("a table of one plane met a moving bulk-source voltage")
            return [numpy.zeros_like(vbs) if slope else numpy.ones_like(vbs)]
        weights = []
        for k, node in enumerate(self.bulk):
            others = [other for j, other in enumerate(self.bulk) if j != k]
            factors = [(vbs - other) / (node - other) for other in others]
            if not slope:
                weights.append(numpy.prod(factors, axis=0))
                continue
            total = numpy.zeros_like(vbs)
            for skip, other in enumerate(others):
                rest = [factor for j, factor in enumerate(factors) if j != skip]
                total = total + (numpy.prod(rest, axis=0) if rest else 1.0) / (node - other)
            weights.append(total)
        return weights

    def _inside(self, vgs, vds, vbs):
        for values, axis, name in ((vgs, self.gate, "gate-source"), (vds, self.drain, "drain-source"),
                                   (vbs, self.bulk, "bulk-source")):
            if axis.size == 1:
                continue
            if numpy.min(values) < axis[0] - 1e-9 or numpy.max(values) > axis[-1] + 1e-9:
                raise MeasureError(f"the {name} voltage swings from {numpy.min(values):.3f} to "
                                   f"{numpy.max(values):.3f} V, past the table's {axis[0]:.3f} to {axis[-1]:.3f} V")

    def __call__(self, vgs, vds, vbs, quantity="current"):
        vgs, vds, vbs = numpy.broadcast_arrays(*(numpy.asarray(value, dtype=float) for value in (vgs, vds, vbs)))
        self._inside(vgs, vds, vbs)
        weights = self._weights(vbs)
        return sum(weight * spline.ev(vgs, vds) for weight, spline in zip(weights, self.splines[quantity]))

    def gradient(self, vgs, vds, vbs, quantity="current"):
        """Slopes against vgs, vds and vbs at one point: gm, gds and gmb for the current."""
        point = [numpy.array([float(value)]) for value in (vgs, vds, vbs)]
        self._inside(*point)
        splines = self.splines[quantity]
        weights, slopes = self._weights(point[2]), self._weights(point[2], slope=True)
        gate = sum(w * s.ev(point[0], point[1], dx=1) for w, s in zip(weights, splines))
        drain = sum(w * s.ev(point[0], point[1], dy=1) for w, s in zip(weights, splines))
        bulk = sum(w * s.ev(point[0], point[1]) for w, s in zip(slopes, splines))
        return float(gate[0]), float(drain[0]), float(bulk[0])


def _axis(values, name, least=6):
    values = numpy.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least or not numpy.all(numpy.isfinite(values)):
        raise MeasureError(f"the {name} axis needs at least {least} finite points")
    if numpy.any(numpy.diff(values) <= 0):
        raise MeasureError(f"the {name} axis must rise")
    return values


@dataclass
class Transistor:
    """One tabulated device on the channel's nodes, its bulk on ground."""
    name: str
    drain: str
    gate: str
    source: str
    table: Table


# ----------------------------------------------------------------------------
# Linear network
# ----------------------------------------------------------------------------

@dataclass
class Network:
    """The channel linearised at one held state.

    transfer[node, source, line] is the phasor at a node for a unit phasor of port 1's
    open-circuit voltage (source 0) or of a current drawn from each injected node to ground
    (sources 1 on), at each kept line. bias holds each node's DC voltage.
    """
    nodes: list
    injected: list
    transfer: numpy.ndarray
    bias: dict

    def __post_init__(self):
        self.transfer = numpy.asarray(self.transfer, dtype=complex)
        if self.transfer.ndim != 3 or self.transfer.shape[:2] != (len(self.nodes), 1 + len(self.injected)):
            raise MeasureError("the transfer array does not match the nodes and injected nodes")
        if not numpy.all(numpy.isfinite(self.transfer)):
            raise MeasureError("the transfer array holds a value that is not finite")
        missing = [node for node in self.nodes if node not in self.bias]
        if missing:
            raise MeasureError(f"no bias for {', '.join(missing)}")
        strays = [node for node in self.injected if node not in self.nodes]
        if strays:
            raise MeasureError(f"the injected nodes {', '.join(strays)} are not observed")

    def level(self, node):
        return 0.0 if node == "0" else self.bias[node]


@dataclass
class Solution:
    time: numpy.ndarray
    voltages: dict          # node -> samples over one period, DC included, first sample repeated
    iterations: int


def solve(network, transistors, spectrum, source_amplitude, tolerance=TOLERANCE, limit=ITERATIONS):
    """Periodic steady state of two equal tones of an open-circuit amplitude at port 1.

    Each transistor is its linearised self inside the network plus current sources that
    carry the rest of its tabulated current and the time derivative of the rest of its
    charges. The node voltages are found by substitution: the lines that those currents
    give, through the network, are added to the linear response until they stop moving.
    """
    count = spectrum.bins.size
    if network.transfer.shape[2] != count:
        raise MeasureError(f"the network holds {network.transfer.shape[2]} lines, not {count}")
    for device in transistors:
        for node in (device.drain, device.gate, device.source):
            if node != "0" and node not in network.injected:
                raise MeasureError(f"{device.name} has a terminal on {node}, which the network does not inject")
    if not source_amplitude > 0:
        raise MeasureError("the tone amplitude must be positive")
    drive = numpy.zeros(count, dtype=complex)
    drive[spectrum.index(spectrum.tones.low)] = source_amplitude
    drive[spectrum.index(spectrum.tones.high)] = source_amplitude
    linear = network.transfer[:, 0, :] * drive
    scale = numpy.abs(linear).max()
    rows = {node: network.nodes.index(node) for node in network.nodes}
    columns = {node: index for index, node in enumerate(network.injected)}
    derivative = 2j * math.pi * spectrum.frequencies

    # each table's value and slopes at the bias point
    points = []
    for device in transistors:
        bias = numpy.array([network.level(device.gate) - network.level(device.source),
                            network.level(device.drain) - network.level(device.source),
                            -network.level(device.source)])
        points.append((bias, {quantity: (float(device.table(*bias, quantity)),
                                         numpy.array(device.table.gradient(*bias, quantity)))
                              for quantity in device.table.quantities}))

    voltages = linear.copy()
    for iteration in range(1, limit + 1):
        waveforms = spectrum.waveform(voltages)
        injected = numpy.zeros((len(network.injected), count), dtype=complex)
        for device, (bias, linearised) in zip(transistors, points):
            level = {node: (numpy.zeros(spectrum.samples) if node == "0"
                            else network.bias[node] + waveforms[rows[node]])
                     for node in (device.drain, device.gate, device.source)}
            swing = numpy.array([level[device.gate] - level[device.source], level[device.drain] - level[device.source],
                                 -level[device.source]])
            rest = {}
            for quantity, (value, slopes) in linearised.items():
                remainder = device.table(*swing, quantity) - value - numpy.tensordot(slopes, swing - bias[:, None], 1)
                rest[quantity] = spectrum.phasors(remainder)
            charge = {name: derivative * rest[f"{name}_charge"] if f"{name}_charge" in rest else 0.0
                      for name in ("drain", "gate", "source")}
            for node, current in ((device.drain, rest["current"] + charge["drain"]), (device.gate, charge["gate"]),
                                  (device.source, -rest["current"] + charge["source"])):
                if node != "0":
                    injected[columns[node]] += current
        updated = linear + numpy.einsum("nsl,sl->nl", network.transfer[:, 1:, :], injected)
        change = numpy.abs(updated - voltages).max() / scale
        voltages = updated
        if not math.isfinite(change):
            raise MeasureError("the substitution gave a value that is not finite")
        if change <= tolerance:
            break
    else:
        raise MeasureError(f"the substitution still moves {change:.1e} of the drive after {limit} steps")

    waveforms = spectrum.waveform(voltages)
    found = {}
    for row, node in enumerate(network.nodes):
        samples = network.bias[node] + waveforms[row]
        found[node] = numpy.append(samples, samples[0])
    return Solution(spectrum.time(), found, iteration)


def intermodulation(network, transistors, spectrum, power_dbm, output="rf_out"):
    """The two-tone result at the output, read by the transistor bench's own DFT."""
    amplitude = math.sqrt(8 * twotone.LOAD_OHMS * 1e-3 * 10 ** (power_dbm / 10))
    solution = solve(network, transistors, spectrum, amplitude)
    return twotone.intermodulation(solution.time, solution.voltages[output], spectrum.tones, power_dbm,
                                   0.0, spectrum.period), solution


def worse_error(model, transistors):
    """The larger magnitude of model less transistors over the states, and its state."""
    states = sorted(model)
    if not states or sorted(transistors) != states:
        raise MeasureError("model and transistors must cover the same states")
    errors = {}
    for state in states:
        values = (model[state], transistors[state])
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise MeasureError(f"the {state} intercept is missing or not finite")
        errors[state] = model[state] - transistors[state]
    state = max(states, key=lambda name: abs(errors[name]))
    return state, abs(errors[state])


# ----------------------------------------------------------------------------
# Devices of the channel
# ----------------------------------------------------------------------------
# The extraction names the terminals of a symmetric device as it finds them,
# so a device with one terminal on ground takes that terminal as its source.

def _single(circuits, cells, predicate, what):
    for cell in cells:
        found = netlist.find(circuits, cell, predicate)
        if len(found) == 1:
            return found[0]
    raise netlist.NetlistError(f"no single device is {what}")


def _model(name):
    return lambda device: device.model == f"sky130_fd_pr__{name}"


def channel_devices(circuits):
    """The transistors that the signal swings, as (name, kit device, drain, gate, source)."""
    nfet, lvt, mim = _model("nfet_01v8"), _model("nfet_01v8_lvt"), _model("cap_mim_m3_1")
    core = ("lna_core", "lna_input")
    m1 = _single(circuits, core, lambda d, p: nfet(d) and p[2] == "xdut.src", "M1, its source on src")
    m2 = _single(circuits, core, lambda d, p: nfet(d) and p[0] == "xdut.d1", "M2, its drain on d1")
    shunt = _single(circuits, ("lna_core", "gain_shunt"), lambda d, p: nfet(d) and p[1] == "xdut.vg_shunt",
                    "Msh, its gate on vg_shunt")
    m3 = max(netlist.find(circuits, "stage2", lambda d, p: nfet(d)), key=netlist.width)
    coupling = _single(circuits, ("detector",), lambda d, p: mim(d) and "rf_out" in p[:2],
                       "the detector's input capacitor")
    pump = next(pin for pin in coupling.pins[:2] if pin != "rf_out")
    m7 = _single(circuits, ("detector",), lambda d, p: lvt(d) and p[2] == pump, "the diode into the pump node")
    m8 = _single(circuits, ("detector",), lambda d, p: lvt(d) and p[0] == pump, "the diode out of the pump node")

    found = []
    for name, device in (("m1", m1), ("m2", m2), ("msh", shunt), ("m3", m3), ("m7", m7), ("m8", m8)):
        drain, gate, source, bulk = device.pins[:4]
        if bulk != "0":
            raise netlist.NetlistError(f"{device.path} has its bulk on {bulk}, not ground")
        if drain == "0" and source != "0":
            drain, source = source, drain
        found.append((name, device, drain, gate, source))
    return found


def injected_nodes(devices):
    """Every node that a terminal of a swinging device stands on, ground left out."""
    nodes = []
    for _, _, drain, gate, source in devices:
        nodes += [node for node in (drain, gate, source) if node != "0" and node not in nodes]
    return nodes


def injections(devices):
    """A zero current source from each injected node to ground, for the transfer runs."""
    return "".join(f"inl_{index} {node} 0 dc 0 ac 0\n" for index, node in enumerate(injected_nodes(devices)))


def network_nodes(devices, output="rf_out"):
    return [output] + [node for node in injected_nodes(devices) if node != output]


# ----------------------------------------------------------------------------
# Block simulations
# ----------------------------------------------------------------------------

def measure_network(session, devices, spectrum, port="vport1", output="rf_out"):
    """The channel linearised where it is held now: DC of each node, then one AC run a cluster a source."""
    nodes, injected = network_nodes(devices, output), injected_nodes(devices)
    session.command("delete all")
    session.command("op")
    bias = {node: session.scalar(f"v({node})") for node in nodes}
    sources = [port] + [f"inl_{index}" for index in range(len(injected))]
    transfer = numpy.zeros((len(nodes), len(sources), spectrum.bins.size), dtype=complex)
    for column, source in enumerate(sources):
        session.command(f"alter {source} acmag=1")
        # ngspice returns one point for "ac lin 2", so short runs go a line at a time
        runs = [[line] for line in spectrum.bins if line == 0]
        for cluster in spectrum.clusters():
            runs += [cluster] if len(cluster) > 2 else [[line] for line in cluster]
        for lines in runs:
            low, high = (line * spectrum.tones.base or DC_PROXY for line in (lines[0], lines[-1]))
            session.command(f"ac lin {len(lines)} {low} {high}")
            frequency = session.vector("frequency").real
            if frequency.size != len(lines) or numpy.abs(frequency - numpy.linspace(low, high, len(lines))).max() \
                    > 1e-6 * high:
                raise MeasureError(f"the AC run from {low:g} to {high:g} Hz gave other frequencies")
            where = numpy.searchsorted(spectrum.bins, lines)
            for row, node in enumerate(nodes):
                values = session.vector(f"v({node})")
                transfer[row, column, where] = values.real if lines == [0] else values
        session.command(f"alter {source} acmag=0")
    return Network(nodes, injected, transfer, bias)


# The detector's diodes clamp the pump node, whose mean moves by about its
# peak swing (0.14 V at -39 dBm in high gain at ff_cold), so the tables reach
# well beyond the bias in gate and bulk.
GATE_SPAN   = 0.45
GATE_STEP   = 0.005
DRAIN_SPAN  = 0.6
DRAIN_STEP  = 0.01
ZERO_STEP   = 0.002     # drain step of a device biased near zero drain-source voltage
ZERO_NEAR   = 0.1
BULK_STEP   = 0.1
BULK_PLANES = 9


def table_deck(devices, header):
    """Each device alone, its source on ground and its bulk at a parameter."""
    lines = ["* Tatgain devices for the two-tone tables", header]
    for name, device, drain, gate, source in devices:
        nodes = [f"t{name}_d", f"t{name}_g", "0", f"t{name}_b"]
        if device.pins[0] != drain:
            nodes[0], nodes[2] = nodes[2], nodes[0]
        lines += [f".param vbulk_{name}=0",
                  f"vd_{name} t{name}_d 0 0", f"vg_{name} t{name}_g 0 0", f"vb_{name} t{name}_b 0 {{vbulk_{name}}}",
                  device.line(f"x{name}", nodes)]
    return "\n".join(lines + [".end"]) + "\n"


def sweep_table(session, name, device, drain, bias, moving_bulk):
    """A table of one device of the loaded table deck about its bias (vgs, vds, vbs).

    BSIM4's charges come from the same sweep. Where the device was taken with its
    terminals swapped, its own source charge is the table's drain charge.
    """
    vgs, vds, vbs = bias
    planes = vbs + BULK_STEP * (numpy.arange(BULK_PLANES) - BULK_PLANES // 2) if moving_bulk else [vbs]
    step = ZERO_STEP if abs(vds) < ZERO_NEAR else DRAIN_STEP
    gate_count = int(round(2 * GATE_SPAN / GATE_STEP)) + 1
    instance = f"@m.x{name}.m{device.model}"
    terminals = ("qs", "qg", "qd") if device.pins[0] != drain else ("qd", "qg", "qs")
    currents, charges = [], []
    for plane in planes:
        session.command(f"alterparam vbulk_{name}={plane:.6f}")
        session.command("reset")
        session.command("save " + " ".join([f"v(t{name}_g)", f"v(t{name}_d)", f"i(vd_{name})"]
                                           + [f"{instance}[{terminal}]" for terminal in terminals]))
        session.command(f"dc vg_{name} {vgs - GATE_SPAN:.6f} {vgs + GATE_SPAN:.6f} {GATE_STEP} "
                        f"vd_{name} {vds - DRAIN_SPAN:.6f} {vds + DRAIN_SPAN:.6f} {step}")
        gate, drain_volts = session.vector(f"v(t{name}_g)"), session.vector(f"v(t{name}_d)")
        if gate.size % gate_count:
            raise MeasureError(f"the sweep of {name} gave {gate.size} points, not a multiple of {gate_count}")
        shape = (gate.size // gate_count, gate_count)
        found = [-session.vector(f"i(vd_{name})")] + [session.vector(f"{instance}[{terminal}]")
                                                      for terminal in terminals]
        if any(values.size != gate.size for values in [drain_volts] + found):
            raise MeasureError(f"the sweep of {name} gave vectors of unequal length")
        if numpy.ptp(drain_volts.reshape(shape), axis=1).max() > 1e-9:
            raise MeasureError(f"the sweep of {name} did not step the drain in the outer loop")
        currents.append(found[0].reshape(shape).T)
        charges.append([values.reshape(shape).T for values in found[1:]])
        session.command("delete all")
    session.command(f"alterparam vbulk_{name}=0")
    charges = numpy.array(charges)
    return Table(gate[:gate_count], drain_volts.reshape(shape)[:, 0], numpy.array(planes), numpy.array(currents),
                 tuple(charges[:, k] for k in range(3)))


def device_bias(network, drain, gate, source):
    level = {node: (0.0 if node == "0" else network.bias[node]) for node in (drain, gate, source)}
    return level[gate] - level[source], level[drain] - level[source], -level[source]
