# ----------------------------------------------------------------------------
# netlist.py  --  subcircuit reader for the layout script
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation

MOS_MODELS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p"}
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
MOS_KEYS = {"w", "l", "ad", "as", "pd", "ps", "nf"}
MIM_KEYS = {"w", "l"}


class NetlistError(Exception):
    pass


@dataclass
class Mos:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    w: int
    l: int
    section: int = 0


@dataclass
class Mim:
    name: str
    top: str
    bottom: str
    w: int
    l: int
    section: int = 0


@dataclass
class Instance:
    name: str
    cell: str
    nets: list


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    loads: list = field(default_factory=list)


def nanometres(text, where):
    """A size in um, as the kit's models take it, in whole nm on the 5 nm grid."""
    try:
        value = Decimal(text) * 1000
    except InvalidOperation:
        raise NetlistError(f"{where}: size '{text}' is not a number")
    if value != value.to_integral_value() or int(value) % 5 or value <= 0:
        raise NetlistError(f"{where}: size '{text}' is off the 5 nm grid")
    return int(value)


def is_rule(line):
    return line.startswith("*") and line[1:].strip().startswith("-" * 10)


def logical_lines(text):
    """Element lines with continuations joined; a ruled title gives the line
    ('section', title)."""
    lines = []
    raw_lines = text.splitlines()
    for number, raw in enumerate(raw_lines, 1):
        if is_rule(raw) and number + 1 < len(raw_lines) and is_rule(raw_lines[number + 1]):
            lines.append((number, "*section " + raw_lines[number][1:].strip()))
            continue
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def parse_element(number, line):
    words = line.split()
    name = words[0]
    nodes = [word for word in words[1:] if "=" not in word]
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
    where = f"line {number} ({name})"

    if name[0] in "Xx":
        if not nodes:
            raise NetlistError(f"{where}: no model or cell")
        model, nodes = nodes[-1], nodes[:-1]
        if "m" in params:
            raise NetlistError(f"{where}: m= is not drawn; repeat the instance")
        if model in MOS_MODELS:
            if len(nodes) != 4 or set(params) - MOS_KEYS:
                raise NetlistError(f"{where}: a MOSFET needs d g s b and w, l")
            if params.get("nf", "1") != "1":
                raise NetlistError(f"{where}: nf= is not drawn; give the fingers as units")
            if "w" not in params or "l" not in params:
                raise NetlistError(f"{where}: w and l are needed")
            return Mos(name, MOS_MODELS[model], *nodes,
                       nanometres(params["w"], where), nanometres(params["l"], where))
        if model == MIM_MODEL:
            if len(nodes) != 2 or set(params) != MIM_KEYS:
                raise NetlistError(f"{where}: a MIM capacitor needs two plates and w, l")
            return Mim(name, nodes[0], nodes[1],
                       nanometres(params["w"], where), nanometres(params["l"], where))
        if model.startswith("sky130"):
            raise NetlistError(f"{where}: kit device {model} is not drawn by this script")
        if params:
            raise NetlistError(f"{where}: parameters on a subcircuit instance")
        return Instance(name, model, nodes)

    if name[0] in "Cc":
        if len(nodes) != 3:
            raise NetlistError(f"{where}: a capacitor needs two nodes and a value")
        return ("load", name, nodes)
    raise NetlistError(f"{where}: element type '{name[0]}' is not expected in a block")


def read(path, name):
    """The subcircuit `name` of a SPICE file, with sizes in nm."""
    try:
        text = open(path).read()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}")

    found = None
    section = 0
    for number, line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == "*section":
            section += 1
            continue
        if head == ".subckt":
            if found is not None and not found[1]:
                raise NetlistError(f"{path} line {number}: nested .subckt")
            if len(words) < 2:
                raise NetlistError(f"{path} line {number}: .subckt with no name")
            if words[1] == name:
                found = (Subckt(name, words[2:]), False)
            continue
        if head == ".ends":
            if found is not None and not found[1]:
                found = (found[0], True)
            continue
        if found is None or found[1]:
            continue
        if head.startswith("."):
            raise NetlistError(f"{path} line {number}: '{words[0]}' inside a block")
        try:
            element = parse_element(number, line)
        except NetlistError as error:
            raise NetlistError(f"{path} {error}")
        subckt = found[0]
        if isinstance(element, (Mos, Mim)):
            element.section = section
            subckt.devices.append(element)
        elif isinstance(element, Instance):
            subckt.instances.append(element)
        else:
            subckt.loads.append(element)

    if found is None:
        raise NetlistError(f"{path}: no .subckt {name}")
    if not found[1]:
        raise NetlistError(f"{path}: .subckt {name} has no .ends")
    subckt = found[0]
    if not subckt.ports:
        raise NetlistError(f"{path}: .subckt {name} has no ports")
    names = [element.name for element in subckt.devices + subckt.instances]
    if len(names) != len(set(names)):
        raise NetlistError(f"{path}: repeated element names in {name}")
    return subckt
