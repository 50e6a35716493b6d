# ----------------------------------------------------------------------------
# netlist.py  --  read block subcircuits and derive probed variants
# ----------------------------------------------------------------------------
"""Subcircuits of a flat SPICE netlist such as the one signoff supplies.

A variant is a copy of a block with some internal nets brought out as extra
ports and, where a loop is to be probed, the gates of chosen transistors moved
from their net onto a new one. Devices are found by their connections, never
by instance name, because an extracted netlist renumbers them.
"""

from dataclasses import dataclass, field

KIT_PREFIX = "sky130_fd_pr__"
MOSFETS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}


class NetlistError(RuntimeError):
    """A netlist that can't be read, or a device or net that isn't there."""


@dataclass
class Element:
    name: str
    nodes: list
    model: str = ""
    params: list = field(default_factory=list)

    def line(self):
        return " ".join([self.name, *self.nodes, *([self.model] if self.model else []), *self.params])


@dataclass
class Subckt:
    name: str
    ports: list
    elements: list

    def nets(self):
        found = set(self.ports)
        for element in self.elements:
            found.update(element.nodes)
        return found


@dataclass
class Transistor:
    element: Element
    kind: str

    @property
    def drain(self):
        return self.element.nodes[0]

    @property
    def gate(self):
        return self.element.nodes[1]

    @property
    def source(self):
        return self.element.nodes[2]


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def logical_lines(text):
    """Lines with comments removed and continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def parse_element(line):
    tokens = line.split()
    name = tokens[0]
    positional = [token for token in tokens[1:] if "=" not in token]
    params = [token for token in tokens[1:] if "=" in token]
    if name[0].upper() == "X":
        if len(positional) < 2:
            raise NetlistError(f"instance without nodes or model: {line}")
        return Element(name, positional[:-1], positional[-1], params)
    if name[0].upper() in "CR":
        if len(positional) < 3:
            raise NetlistError(f"two-terminal element without a value: {line}")
        return Element(name, positional[:2], "", positional[2:] + params)
    raise NetlistError(f"element {name} is no transistor-level device: {line}")


def read_cells(text):
    """{name: Subckt} for every subcircuit in `text`."""
    cells = {}
    current = None
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            if current is not None:
                raise NetlistError(f".subckt {line.split()[1]} inside {current.name}")
            tokens = line.split()
            if len(tokens) < 2:
                raise NetlistError(f"unnamed subcircuit: {line}")
            current = Subckt(tokens[1], [token for token in tokens[2:] if "=" not in token], [])
        elif word == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            if current.name in cells:
                raise NetlistError(f"subcircuit {current.name} defined twice")
            cells[current.name] = current
            current = None
        elif word.startswith("."):
            continue
        elif current is not None:
            current.elements.append(parse_element(line))
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    return cells


def cell(cells, name):
    if name not in cells:
        raise NetlistError(f"the netlist has no subcircuit {name}")
    found = cells[name]
    for element in found.elements:
        if element.model and not element.model.startswith(KIT_PREFIX) and element.model not in cells:
            raise NetlistError(f"{name}: {element.name} is an instance of unknown {element.model}")
    return found


# ----------------------------------------------------------------------------
# Finding devices
# ----------------------------------------------------------------------------

SWAPPED = {"drain": "source", "source": "drain"}


def transistors(subckt, kind, **pins):
    """Transistors of `kind` (nfet, pfet) whose named pins are on the given nets."""
    model = MOSFETS[kind]
    found = []
    for element in subckt.elements:
        if element.model != model:
            continue
        if len(element.nodes) != 4:
            raise NetlistError(f"{subckt.name}: {element.name} has {len(element.nodes)} nodes, 4 expected")
        device = Transistor(element, kind)
        if all(getattr(device, pin).upper() == net.upper() for pin, net in pins.items()):
            found.append(device)
        elif ("drain" in pins or "source" in pins) and all(
                getattr(device, SWAPPED.get(pin, pin)).upper() == net.upper() for pin, net in pins.items()):
            # drain and source are one and the same terminal pair of a MOS;
            # an extracted netlist names them in whichever order it finds
            found.append(device)
    return found


def require_net(subckt, net):
    nets = {name.upper(): name for name in subckt.nets()}
    if net.upper() not in nets:
        raise NetlistError(f"{subckt.name} has no net {net}")
    return nets[net.upper()]


# ----------------------------------------------------------------------------
# Variants
# ----------------------------------------------------------------------------

@dataclass
class Break:
    """Gates of every `kind` device with these pins move from `gate` to a new net."""
    kind: str
    gate: str
    drain: str = None
    source: str = None


@dataclass
class Variant:
    text: str
    ports: list
    broken: list


LOAD = "LOOP_LOAD"


def variant(subckt, name, expose=(), probe=None):
    """A copy of `subckt` called `name`.

    Every net in `expose` becomes an extra port. With a Break, the chosen
    gates go onto the new port LOOP_LOAD and the net they left becomes a port
    under its own name, so that a probe can be placed between the two. A
    break fails if it finds no device, if another transistor keeps its gate
    on the net (MOS capacitors apart), since the loop would be broken only in
    part, or if the driving side of the net is left with nothing on it.
    """
    ports = list(subckt.ports)
    for net in expose:
        real = require_net(subckt, net)
        if real.upper() not in {port.upper() for port in ports}:
            ports.append(real)

    elements = [Element(e.name, list(e.nodes), e.model, list(e.params)) for e in subckt.elements]
    broken = []

    if probe is not None:
        if LOAD in {net.upper() for net in subckt.nets()}:
            raise NetlistError(f"{subckt.name} already has a net {LOAD}")
        gate = require_net(subckt, probe.gate)
        pins = {"gate": gate}
        if probe.drain:
            pins["drain"] = require_net(subckt, probe.drain)
        if probe.source:
            pins["source"] = require_net(subckt, probe.source)
        chosen = transistors(Subckt(subckt.name, subckt.ports, elements), probe.kind, **pins)
        if not chosen:
            described = ", ".join(f"{pin} {net}" for pin, net in pins.items())
            raise NetlistError(f"{subckt.name}: no {probe.kind} with {described}, so the loop can't be broken")
        for device in chosen:
            device.element.nodes[1] = LOAD
            broken.append(device.element.name)
        for kind in MOSFETS:
            for device in transistors(Subckt(subckt.name, subckt.ports, elements), kind, gate=gate):
                if device.drain.upper() != device.source.upper():
                    raise NetlistError(f"{subckt.name}: {device.element.name} keeps its gate on {gate}, "
                                       "so the loop would be broken only in part")
        driver = [e for e in elements if any(node.upper() == gate.upper() for node in e.nodes)]
        if not driver:
            raise NetlistError(f"{subckt.name}: nothing is left on {gate} once its gates are moved")
        if gate.upper() not in {port.upper() for port in ports}:
            ports.append(gate)
        ports.append(LOAD)

    lines = [f".subckt {name} {' '.join(ports)}"]
    lines += [element.line() for element in elements]
    lines.append(f".ends {name}")
    return Variant("\n".join(lines) + "\n", ports, broken)


def instance(name, variant_ports, connections, cell_name):
    """An instance line that connects every port of a variant by name."""
    lookup = {key.upper(): value for key, value in connections.items()}
    missing = [port for port in variant_ports if port.upper() not in lookup]
    if missing:
        raise NetlistError(f"{name}: no connection for port {', '.join(missing)}")
    extra = set(lookup) - {port.upper() for port in variant_ports}
    if extra:
        raise NetlistError(f"{name}: {cell_name} has no port {', '.join(sorted(extra))}")
    return f"{name} {' '.join(lookup[port.upper()] for port in variant_ports)} {cell_name}"
