# ============================================================================
# netlist.py   Devices and their node names in the flattened channel
# ============================================================================

import re
from dataclasses import dataclass, field
from pathlib import Path

KIT_PREFIX = "sky130_fd_pr__"
TOP = ("xdut", "tatgain", ["rf_in", "rf_out", "iref", "trim4", "trim3", "trim2", "trim1", "trim0", "vdd",
                           "vddlna", "0"])


class NetlistError(ValueError):
    pass


@dataclass
class Element:
    name: str
    nodes: list
    model: str
    params: dict


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)


@dataclass
class Device:
    """A kit device with the flattened name of each of its pins."""
    path: str
    model: str
    pins: list
    params: dict

    def line(self, name, nodes):
        """The same device on other nodes, for a deck of its own."""
        values = " ".join(f"{key}={value}" for key, value in self.params.items())
        return f"{name} {' '.join(nodes)} {self.model} {values}"


def _tokens(line):
    return re.findall(r"[^\s=]+\s*=\s*'[^']*'|[^\s=]+\s*=\s*\S+|\S+", line)


def parse(text):
    """Every subcircuit of a netlist, with its kit devices and its instances."""
    text = re.sub(r"\n\+", " ", text)
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = Subcircuit(words[1].lower(), [word.lower() for word in words[2:] if "=" not in word])
            found[current.name] = current
        elif head == ".ends":
            current = None
        elif current is not None and head[0] == "x":
            tokens = _tokens(line)
            positional = [token for token in tokens[1:] if "=" not in token]
            params = {}
            for token in tokens[1:]:
                if "=" in token:
                    key, value = token.split("=", 1)
                    params[key.strip().lower()] = value.strip()
            if not positional:
                raise NetlistError(f"{current.name}: {words[0]} has no nodes")
            element = Element(head, [node.lower() for node in positional[:-1]], positional[-1].lower(), params)
            if element.model.startswith(KIT_PREFIX):
                current.devices.append(element)
            else:
                current.instances.append(element)
    return found


def channel_circuits(cells, levels):
    """Subcircuits of the cells, with the hand-written levels that the cells do not define."""
    circuits = parse(cells)
    for level in levels:
        for name, circuit in parse(Path(level).read_text()).items():
            circuits.setdefault(name, circuit)
    return circuits


def find(circuits, cell, predicate):
    """Every device of a cell, wherever it sits below the channel, that the predicate accepts."""
    matches = []

    def walk(subcircuit, prefix, nets):
        def node(net):
            if net in ("0", "gnd"):
                return "0"
            if net in nets:
                return nets[net]
            return f"{prefix}.{net}"

        if subcircuit.name == cell:
            for device in subcircuit.devices:
                pins = [node(net) for net in device.nodes]
                if predicate(device, pins):
                    matches.append(Device(f"{prefix}.{device.name}", device.model, pins, device.params))
        for instance in subcircuit.instances:
            child = circuits.get(instance.model)
            if child is None:
                raise NetlistError(f"{subcircuit.name}: {instance.name} is an instance of {instance.model}, "
                                   f"which no netlist defines")
            if len(child.ports) != len(instance.nodes):
                raise NetlistError(f"{subcircuit.name}: {instance.name} has {len(instance.nodes)} nodes for "
                                   f"{len(child.ports)} ports of {child.name}")
            walk(child, f"{prefix}.{instance.name}",
                 {port: node(net) for port, net in zip(child.ports, instance.nodes)})

    name, top, nets = TOP
    if top not in circuits:
        raise NetlistError(f"no netlist defines {top}")
    walk(circuits[top], name, dict(zip(circuits[top].ports, nets)))
    return matches


def one(circuits, cell, predicate, what):
    matches = find(circuits, cell, predicate)
    if len(matches) != 1:
        raise NetlistError(f"{len(matches)} devices in {cell} are {what}, where exactly one was expected")
    return matches[0]


def width(device):
    try:
        return float(device.params["w"])
    except (KeyError, ValueError) as error:
        raise NetlistError(f"{device.path} has no plain width") from error


def replace_device(text, cell, name, lines):
    """The netlist with one device of a subcircuit, its continuation lines too, replaced by other lines."""
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*?^\.ends\b", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if found is None:
        raise NetlistError(f"the netlist defines no subcircuit {cell}")
    body, count = re.subn(rf"^{re.escape(name)}[ \t].*(?:\n\+.*)*", lambda _: "\n".join(lines), found[0],
                          flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise NetlistError(f"{cell} holds {count} devices named {name}, where exactly one was expected")
    return text[:found.start()] + body + text[found.end():]
