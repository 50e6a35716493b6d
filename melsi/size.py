# ----------------------------------------------------------------------------
# size.py  --  copier sizes and their figures from the tables
# ----------------------------------------------------------------------------
"""The sizes come from the parameter sets alone, so the blocks can be
checked against them without a simulator; only the figures need the tables.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from melsi import netlist, tables

MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}

IR = 18e-6
RESIDUE_POINTS = 37
LINE_AMPS = 1.25e-6          # one bias-line unit, IBIAS over four master units
SATURATED_VDS = 0.5          # Vds of every saturated device that is looked up
HOLD_SECONDS = 250e-9        # sampling to the next stage's sampling, the longer case
BUDGET_AMPS = 11e-9
STRETCH_AMPS = 5e-9
TAU_CORNER = "ss_hot"


class SizeError(RuntimeError):
    """A parameter set that gives no whole number of units, or a corner out of the tables."""


def mirrored(curves, vds):
    """Current of a line unit whose drain sits at `vds`, against its diode at LINE_AMPS."""
    return curves.point(curves.diode(LINE_AMPS), vds)["id_a"]


# ----------------------------------------------------------------------------
# Parameter sets
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Shape:
    w: float
    l: float


@dataclass(frozen=True)
class Amplifier:
    """A pair with a tail, a mirror load and, when folded, one source per side.

    The p-copier's folding sources feed the pair's drains and its load
    carries what the pair leaves. The n-copier's sources feed the cascode
    branches from above, and its load sinks them together with the pair.
    """
    tail_amps: float
    tail: Shape
    pair: Shape
    load: Shape
    fold_amps: float = 0.0
    fold: Shape = None


@dataclass(frozen=True)
class TriodeReplica:
    """Vds1 from a triode pair biased by a saturated diode of the same shape.

    The level shift and the follower above the pair are equal devices at
    equal currents, so the reference is the pair's drain voltage.
    """
    diode: Shape
    triode: Shape
    triode_units: int
    shift: Shape
    source: Shape
    replica_farads: float
    line_units: int

    def vds1(self, kit):
        gate = kit.nfet.device(self.diode.w, self.diode.l).diode(LINE_AMPS)
        return kit.nfet.device(self.triode.w, self.triode.l).vds_for(LINE_AMPS / self.triode_units, gate)

    def noise(self, kit, vds1):
        """(density in V^2/Hz at the amplifier input, corner frequency or None)."""
        diode = kit.nfet.device(self.diode.w, self.diode.l)
        gate = diode.diode(LINE_AMPS)
        diode_point = diode.point(gate, min(gate, kit.nfet.vds[-1]))
        triode = kit.nfet.point(self.triode.w, self.triode.l, gate, vds1)
        source = kit.pfet.device(self.source.w, self.source.l).at_current(LINE_AMPS, SATURATED_VDS)
        shift = kit.nfet.device(self.shift.w, self.shift.l).at_current(LINE_AMPS, SATURATED_VDS)

        units = self.triode_units
        conductance = units * triode["gds_s"]
        drain = (source["sid_a2_per_hz"] + units * triode["sid_a2_per_hz"]) / conductance ** 2
        followers = 2 * shift["sid_a2_per_hz"] / shift["gm_s"] ** 2
        replica = ((source["sid_a2_per_hz"] + diode_point["sid_a2_per_hz"]) / diode_point["gm_s"] ** 2
                   * (units * triode["gm_s"] / conductance) ** 2)
        corner = diode_point["gm_s"] / (2 * math.pi * self.replica_farads)
        return [(drain + followers, None), (replica, corner)]

    def describe(self, kit):
        return f"Vds1 reference {self.line_units} x {LINE_AMPS * 1e6:.2f} uA"


@dataclass(frozen=True)
class GroundedTriode:
    """Vds1 across a PMOS with its gate on VSSA, filtered by a capacitor.

    The NMOS sink mirrors its line from a diode near 0.6 V into a drain near
    VDDA - Vds1, so it carries about a tenth more than the line, and Vds1 is
    solved together with that current.
    """
    device: Shape
    sink: Shape
    filter_farads: float
    line_units: int

    def solve(self, kit):
        device = kit.pfet.device(self.device.w, self.device.l)
        sink = kit.nfet.device(self.sink.w, self.sink.l)
        current = LINE_AMPS
        for _ in range(100):
            vds1 = device.vds_for(current, kit.vdd)
            update = mirrored(sink, kit.vdd - vds1)
            if abs(update - current) < 1e-7 * LINE_AMPS:
                return vds1, update
            current = (current + update) / 2
        raise SizeError("the Vds1 reference and its sink current do not settle")

    def vds1(self, kit):
        return self.solve(kit)[0]

    def noise(self, kit, vds1):
        _, current = self.solve(kit)
        device = kit.pfet.point(self.device.w, self.device.l, kit.vdd, vds1)
        sink = kit.nfet.device(self.sink.w, self.sink.l).at_current(current, kit.vdd - vds1)
        density = (device["sid_a2_per_hz"] + sink["sid_a2_per_hz"]) / device["gds_s"] ** 2
        return [(density, device["gds_s"] / (2 * math.pi * self.filter_farads))]

    def describe(self, kit):
        return f"Vds1 reference {self.solve(kit)[1] * 1e6:.2f} uA"


@dataclass(frozen=True)
class TriodeStack:
    """Vds1 across a PMOS triode whose gate hangs one diode below its drain.

    The triode and the diode share one line unit, so Vds1 follows the
    diode's overdrive across the corners, as M1's overdrive at J does. The
    diode's well is tied to its own source. The sink mirrors its line into
    the diode's gate, and its current is solved together with Vds1.
    """
    triode: Shape
    diode: Shape
    sink: Shape
    filter_farads: float
    line_units: int

    def stack(self, kit, current):
        triode = kit.pfet.device(self.triode.w, self.triode.l)
        diode = kit.pfet.device(self.diode.w, self.diode.l).diode(current)
        low, high = 0.0, kit.vdd - diode
        for _ in range(60):
            vds1 = (low + high) / 2
            if triode.point(vds1 + diode, vds1)["id_a"] > current:
                high = vds1
            else:
                low = vds1
        return (low + high) / 2, diode

    def solve(self, kit):
        sink = kit.nfet.device(self.sink.w, self.sink.l)
        current = LINE_AMPS
        for _ in range(100):
            vds1, diode = self.stack(kit, current)
            update = mirrored(sink, kit.vdd - vds1 - diode)
            if abs(update - current) < 1e-7 * LINE_AMPS:
                return vds1, update, diode
            current = (current + update) / 2
        raise SizeError("the Vds1 stack and its sink current do not settle")

    def vds1(self, kit):
        return self.solve(kit)[0]

    def noise(self, kit, vds1):
        _, current, gate = self.solve(kit)
        triode = kit.pfet.point(self.triode.w, self.triode.l, vds1 + gate, vds1)
        diode = kit.pfet.point(self.diode.w, self.diode.l, gate, gate)
        sink = kit.nfet.device(self.sink.w, self.sink.l).at_current(current, kit.vdd - vds1 - gate)
        conductance = triode["gm_s"] + triode["gds_s"]
        share = triode["gm_s"] / (diode["gm_s"] + diode["gds_s"])
        density = (triode["sid_a2_per_hz"] + diode["sid_a2_per_hz"] * share ** 2
                   + sink["sid_a2_per_hz"] * (1 - share) ** 2) / conductance ** 2
        return [(density, conductance / (2 * math.pi * self.filter_farads))]

    def describe(self, kit):
        return f"Vds1 stack {self.solve(kit)[1] * 1e6:.2f} uA"


@dataclass(frozen=True)
class Copier:
    cell: str
    m1_type: str
    m1_units: int
    m1: Shape
    m2_units: int
    m2: Shape
    j_amps: float
    j_unit: Shape
    j_vds: float
    j_cascode: Shape
    j_cascodes: int
    switch_width: float
    switch_unit: float
    switch_length: float
    bootstrapped: bool
    amplifier: Amplifier
    reference: object
    sense_farads: float
    gate_integrates: bool
    tau_limit: float = 10e-9


# The sampling loop of the n-copier charges M1's gate and, through the closed
# switch, H and its held copy HS (about 160 fF). The p-copier's loop
# integrates on C_H and the follower drives the gate. j_vds is the J units'
# drain voltage at ss_hot, read from the operating points of the
# review-headroom deck.
NCOPIER = Copier(
    cell="ncopier",
    m1_type="nfet",
    m1_units=3,
    m1=Shape(7, 7),
    m2_units=2,
    m2=Shape(16, 0.5),
    j_amps=15e-6,
    j_unit=Shape(4, 2),
    j_vds=0.32,
    j_cascode=Shape(32, 1.5),
    j_cascodes=1,
    switch_width=0.84,
    switch_unit=0.42,
    switch_length=0.15,
    bootstrapped=True,
    amplifier=Amplifier(tail_amps=3.75e-6, tail=Shape(4, 2), pair=Shape(4, 0.5), load=Shape(0.5, 2),
                        fold_amps=1.25e-6, fold=Shape(4, 2)),
    reference=TriodeReplica(diode=Shape(0.5, 14), triode=Shape(0.5, 14), triode_units=2,
                            shift=Shape(4, 0.5), source=Shape(4, 2), replica_farads=1e-12,
                            line_units=3),
    sense_farads=0.16e-12,
    gate_integrates=True,
)

PCOPIER = Copier(
    cell="pcopier",
    m1_type="pfet",
    m1_units=2,
    m1=Shape(5, 1),
    m2_units=3,
    m2=Shape(4, 0.35),
    j_amps=10e-6,
    j_unit=Shape(10, 1),
    j_vds=0.27,
    j_cascode=Shape(4, 1),
    j_cascodes=4,
    switch_width=0.84,
    switch_unit=0.84,
    switch_length=0.15,
    bootstrapped=False,
    amplifier=Amplifier(tail_amps=1.25e-6, tail=Shape(10, 1), pair=Shape(4, 0.5), load=Shape(2, 0.5),
                        fold_amps=1.25e-6, fold=Shape(4, 2)),
    reference=GroundedTriode(device=Shape(0.42, 2.5), sink=Shape(10, 1), filter_farads=2e-12,
                             line_units=1),
    sense_farads=1.07e-12,
    gate_integrates=False,
)

COPIERS = {copier.cell: copier for copier in (NCOPIER, PCOPIER)}


# ----------------------------------------------------------------------------
# Sized devices
# ----------------------------------------------------------------------------

@dataclass
class Device:
    role: str
    name: str
    kind: str
    nodes: tuple
    w: float
    l: float

    def geometry(self):
        area = self.w * 0.29
        perimeter = 2 * (self.w + 0.29)
        return {"ad": area, "as": area, "pd": perimeter, "ps": perimeter}

    def line(self):
        nodes = " ".join(f"{node:<4}" for node in self.nodes)
        sizes = " ".join(f"{key}={value:.6g}" for key, value in {"w": self.w, "l": self.l, **self.geometry()}.items())
        return f"{self.name:<6} {nodes} {MODELS[self.kind]} {sizes}"


@dataclass
class Role:
    label: str
    pattern: str
    devices: list = field(default_factory=list)


def whole(value, what):
    count = round(value)
    if count < 1 or abs(value - count) > 1e-6 * max(1.0, abs(value)):
        raise SizeError(f"{what} is {value:.6g} units, not a whole number")
    return count


def names(prefix, count, style, single=None):
    """Instance names of a bank, and the pattern that finds its members in a block."""
    if style == "single" and count != 1:
        raise SizeError(f"{single} is one device, {count} asked")
    if count == 1 and single:
        listed = [single]
    elif style == "letter":
        if count > 26:
            raise SizeError(f"{prefix}: {count} units do not fit letter suffixes")
        listed = [f"{prefix}{chr(ord('A') + i)}" for i in range(count)]
    else:
        listed = [f"{prefix}{i + 1}" for i in range(count)]
    if style == "single":
        return listed, f"^{re.escape(single)}$"
    suffix = "[A-Z]" if style == "letter" else r"\d+"
    pattern = f"{re.escape(prefix)}{suffix}"
    if single:
        pattern = f"{re.escape(single)}|{pattern}"
    return listed, f"^(?:{pattern})$"


def bank(roles, label, prefix, count, style, kind, nodes, shape, single=None):
    listed, pattern = names(prefix, count, style, single)
    role = Role(label, pattern, [Device(label, name, kind, tuple(nodes), shape.w, shape.l) for name in listed])
    roles.append(role)
    return role


def dummy_shape(copier):
    """Half the switch width, in switch units where they divide it."""
    width = copier.switch_width / 2
    units = width / copier.switch_unit
    if units >= 1 and abs(units - round(units)) < 1e-6:
        return round(units), Shape(copier.switch_unit, copier.switch_length)
    return 1, Shape(width, copier.switch_length)


def unit_counts(copier):
    amp = copier.amplifier
    j_units = whole(copier.j_amps / LINE_AMPS, f"{copier.cell}: J")
    counts = {
        "j": j_units,
        "switch": whole(copier.switch_width / copier.switch_unit, f"{copier.cell}: switch width"),
        "tail": whole(amp.tail_amps / LINE_AMPS, f"{copier.cell}: amplifier tail"),
    }
    if amp.fold is not None:
        counts["fold"] = whole(amp.fold_amps / LINE_AMPS, f"{copier.cell}: folding source")
    return counts


def ncopier_roles(copier):
    counts = unit_counts(copier)
    amp = copier.amplifier
    dummies, dummy = dummy_shape(copier)
    roles = []
    bank(roles, "M1", "XM1", copier.m1_units, "letter", "nfet", ("D", "G", "VSSA", "VSSA"), copier.m1)
    bank(roles, "cascode M2", "XM2", copier.m2_units, "letter", "nfet", ("T", "GC", "D", "VSSA"), copier.m2)
    bank(roles, "J unit", "XJ", counts["j"], "number", "pfet", ("JS", "IBP", "VDDA", "VDDA"), copier.j_unit)
    bank(roles, "J cascode", "XJC", copier.j_cascodes, "number", "pfet", ("H", "PC", "JS", "JS"),
         copier.j_cascode, single="XJC")
    bank(roles, "memory switch", "XSW", counts["switch"], "letter", "nfet", ("H", "GSM", "G", "VSSA"),
         Shape(copier.switch_unit, copier.switch_length))
    bank(roles, "dummy", "XDUM", dummies, "letter", "nfet", ("G", "GSD", "G", "VSSA"), dummy, single="XDUM")
    bank(roles, "amplifier tail", "XAT", counts["tail"], "number", "pfet", ("AS", "IBP", "VDDA", "VDDA"), amp.tail)
    bank(roles, "amplifier pair", "XA1", 1, "single", "pfet", ("FX", "VREF", "AS", "AS"), amp.pair, single="XA1")
    bank(roles, "amplifier pair", "XA2", 1, "single", "pfet", ("FY", "D", "AS", "AS"), amp.pair, single="XA2")
    bank(roles, "amplifier load", "XA3", 1, "single", "nfet", ("FX", "NX", "VSSA", "VSSA"), amp.load, single="XA3")
    bank(roles, "amplifier load", "XA4", 1, "single", "nfet", ("FY", "NX", "VSSA", "VSSA"), amp.load, single="XA4")
    if counts.get("fold") != 1:
        raise SizeError(f"{copier.cell}: each cascode branch is one line unit, {amp.fold_amps:g} A asked")
    bank(roles, "folding source", "XA7", 1, "single", "pfet", ("PX", "IBP", "VDDA", "VDDA"), amp.fold, single="XA7")
    bank(roles, "folding source", "XA8", 1, "single", "pfet", ("PY", "IBP", "VDDA", "VDDA"), amp.fold, single="XA8")
    return roles


def pcopier_roles(copier):
    counts = unit_counts(copier)
    amp = copier.amplifier
    dummies, dummy = dummy_shape(copier)
    roles = []
    bank(roles, "M1", "XM1", copier.m1_units, "letter", "pfet", ("D1", "G", "VDDA", "VDDA"), copier.m1)
    bank(roles, "cascode M2", "XM2", copier.m2_units, "letter", "pfet", ("T", "GC", "D1", "D1"), copier.m2)
    bank(roles, "J unit", "XK", counts["j"], "number", "nfet", ("KX", "IBN", "VSSA", "VSSA"), copier.j_unit)
    bank(roles, "J cascode", "XKC", copier.j_cascodes, "number", "nfet", ("T", "VC", "KX", "VSSA"),
         copier.j_cascode)
    bank(roles, "memory switch", "XSW", counts["switch"], "letter", "nfet", ("F", "SMP", "G", "VSSA"),
         Shape(copier.switch_unit, copier.switch_length), single="XSW")
    bank(roles, "dummy", "XSD", dummies, "letter", "nfet", ("G", "SMPB", "G", "VSSA"), dummy, single="XSD")
    bank(roles, "amplifier tail", "XAT", counts["tail"], "number", "nfet", ("TL", "IBN", "VSSA", "VSSA"),
         amp.tail, single="XA3")
    bank(roles, "amplifier pair", "XA1", 1, "single", "nfet", ("N1", "D1", "TL", "VSSA"), amp.pair, single="XA1")
    bank(roles, "amplifier pair", "XA2", 1, "single", "nfet", ("N2", "VR", "TL", "VSSA"), amp.pair, single="XA2")
    if counts.get("fold") != 1:
        raise SizeError(f"{copier.cell}: each folding source is one line unit, {amp.fold_amps:g} A asked")
    bank(roles, "folding source", "XA4", 1, "single", "pfet", ("N1", "IBP", "VDDA", "VDDA"), amp.fold, single="XA4")
    bank(roles, "folding source", "XA5", 1, "single", "pfet", ("N2", "IBP", "VDDA", "VDDA"), amp.fold, single="XA5")
    bank(roles, "amplifier load", "XA8", 1, "single", "nfet", ("NL", "NL", "VSSA", "VSSA"), amp.load, single="XA8")
    bank(roles, "amplifier load", "XA9", 1, "single", "nfet", ("Z", "NL", "VSSA", "VSSA"), amp.load, single="XA9")
    return roles


def sized_roles(copier):
    builders = {"nfet": ncopier_roles, "pfet": pcopier_roles}
    return builders[copier.m1_type](copier)


def sized_devices(copier):
    return [device for role in sized_roles(copier) for device in role.devices]


def fragment(copier):
    title = f"{copier.cell}.spice  --  sized devices of the {copier.cell}"
    rule = "* " + "-" * 76
    lines = [rule, f"* {title}", rule, f"* Written by melsi/size.py from its {copier.cell} parameters.", ""]
    seen = []
    for role in sized_roles(copier):
        if role.label not in seen:
            if seen:
                lines.append("")
            lines.append(f"* {role.label}")
            seen.append(role.label)
        lines += [device.line() for device in role.devices]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Agreement with a hand-written block
# ----------------------------------------------------------------------------

GEOMETRY_SHARE = 0.01


def element_sizes(element):
    sizes = {}
    for param in element.params:
        key, _, value = param.partition("=")
        try:
            sizes[key.lower()] = float(value)
        except ValueError:
            sizes[key.lower()] = None
    return sizes


def disagreements(copier, text):
    """Each sized device that the block lacks, has other than the sizing, or has in excess."""
    block = netlist.cell(netlist.read_cells(text), copier.cell)
    elements = {element.name.upper(): element for element in block.elements}
    problems = []
    for role in sized_roles(copier):
        wanted = {device.name.upper() for device in role.devices}
        members = [name for name in elements if re.match(role.pattern, name, re.IGNORECASE)]
        for name in sorted(set(members) - wanted):
            problems.append(f"{elements[name].name}: the block has this {role.label}, the sizing does not")

        for device in role.devices:
            element = elements.get(device.name.upper())
            if element is None:
                problems.append(f"{device.name}: the sizing has this {role.label}, the block does not")
                continue
            if element.model != MODELS[device.kind]:
                problems.append(f"{device.name}: {element.model} in the block, {MODELS[device.kind]} sized")
            if [node.upper() for node in element.nodes] != [node.upper() for node in device.nodes]:
                problems.append(f"{device.name}: nodes {' '.join(element.nodes)} in the block, "
                                f"{' '.join(device.nodes)} sized")
            sizes = element_sizes(element)
            wanted_sizes = {"w": device.w, "l": device.l, **device.geometry()}
            for key, value in wanted_sizes.items():
                found = sizes.get(key)
                share = 1e-9 if key in ("w", "l") else GEOMETRY_SHARE
                if found is None or abs(found - value) > share * value:
                    shown = "none" if found is None else f"{found:g}"
                    problems.append(f"{device.name}: {key}={shown} in the block, {key}={value:.6g} sized")
    return problems


# ----------------------------------------------------------------------------
# Figures at one corner
# ----------------------------------------------------------------------------

@dataclass
class Kit:
    corner: str
    vdd: float
    temp: float
    nfet: tables.DeviceTable
    pfet: tables.DeviceTable
    switches: dict

    def device_table(self, kind):
        return self.nfet if kind == "nfet" else self.pfet


def load_kit(folder, corner):
    folder = Path(folder) / corner
    nfet = tables.read_device_table(folder / "nfet_01v8.csv")
    pfet = tables.read_device_table(folder / "pfet_01v8.csv")
    switches = tables.read_switch_table(folder / "switch.csv")
    for table in (nfet, pfet, *switches.values()):
        if table.meta.corner != corner:
            raise SizeError(f"{table.source} is for corner {table.meta.corner}, not {corner}")
    if nfet.meta.vdd != pfet.meta.vdd or nfet.meta.temp != pfet.meta.temp:
        raise SizeError(f"{folder}: the nfet and pfet tables differ in supply or temperature")
    return Kit(corner, nfet.meta.vdd, nfet.meta.temp, nfet, pfet, switches)


def sampled(density, tau, corner_hz=None, hold=HOLD_SECONDS):
    """Power of a noise density stored by the sampling loop and returned in the hold.

    A density that sampling and holding share is weighted by 4 sin^2(pi f dt)
    after the loop's own pole (tau) or the source's, whichever is lower.
    """
    corner = 1 / (2 * math.pi * tau)
    if corner_hz is not None:
        corner = min(corner, corner_hz)
    return density * math.pi * corner * (1 - math.exp(-2 * math.pi * corner * hold))


def rms(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise SizeError("noise powers must be finite and not negative")
    return float(math.sqrt(values.mean()))


def span(values):
    return float(np.min(values)), float(np.max(values))


@dataclass
class Figures:
    corner: str
    vdd: float
    temp: float
    residues: np.ndarray
    currents: np.ndarray
    vds1: float
    j_amps: float
    gm1: np.ndarray
    gds1: np.ndarray
    cg: np.ndarray
    tau: np.ndarray
    loop_tau: np.ndarray
    margin: np.ndarray
    gate: np.ndarray
    floor: np.ndarray
    amplifier: np.ndarray
    reference: np.ndarray
    j_noise: np.ndarray
    alpha: np.ndarray
    injection: np.ndarray
    amplifier_density: float
    currents_note: str

    def total(self):
        return self.floor + self.amplifier + self.reference + self.j_noise


def amplifier_density(copier, kit):
    """White input-referred noise density of the regulation amplifier (V^2/Hz)."""
    amp = copier.amplifier
    pair_type = "pfet" if copier.m1_type == "nfet" else "nfet"
    half = amp.tail_amps / 2
    pair = kit.device_table(pair_type).device(amp.pair.w, amp.pair.l).at_current(half, SATURATED_VDS)
    if amp.fold is None:
        load_amps = half
    elif copier.m1_type == "nfet":
        load_amps = amp.fold_amps + half
    else:
        load_amps = amp.fold_amps - half
    load = kit.nfet.device(amp.load.w, amp.load.l).at_current(load_amps, SATURATED_VDS)
    sides = pair["sid_a2_per_hz"] + load["sid_a2_per_hz"]
    if amp.fold is not None:
        fold = kit.pfet.device(amp.fold.w, amp.fold.l).at_current(amp.fold_amps, SATURATED_VDS)
        sides += fold["sid_a2_per_hz"]
    return 2 * sides / pair["gm_s"] ** 2


def figures(copier, kit):
    counts = unit_counts(copier)
    m1 = kit.device_table(copier.m1_type).device(copier.m1.w, copier.m1.l)
    j_type = "pfet" if copier.m1_type == "nfet" else "nfet"
    j_curves = kit.device_table(j_type).device(copier.j_unit.w, copier.j_unit.l)
    j_unit = j_curves.point(j_curves.diode(LINE_AMPS), copier.j_vds)
    j_amps = counts["j"] * j_unit["id_a"]
    vds1 = copier.reference.vds1(kit)
    reference = copier.reference.noise(kit, vds1)
    amp_density = amplifier_density(copier, kit)
    drive = "bootstrapped" if copier.bootstrapped else "plain"
    switch = kit.switches[drive]
    switch_units = counts["switch"]

    residues = np.linspace(0, 2 * IR, RESIDUE_POINTS)
    rows = []
    for residue in residues:
        current = j_amps + residue
        point = m1.at_current(current / copier.m1_units, vds1)
        gm1 = copier.m1_units * point["gm_s"]
        gds1 = copier.m1_units * point["gds_s"]
        cg = copier.m1_units * point["cgg_f"]
        tau = cg / gm1
        loop_tau = ((cg if copier.gate_integrates else 0.0) + copier.sense_farads) / gm1
        gate = point["vgs_v"] if copier.m1_type == "nfet" else kit.vdd - point["vgs_v"]

        floor = sampled(copier.m1_units * point["sid_a2_per_hz"], loop_tau)
        amplifier = gds1 ** 2 * sampled(amp_density, loop_tau)
        vds1_noise = gds1 ** 2 * sum(sampled(density, loop_tau, corner) for density, corner in reference)
        j_noise = sampled(counts["j"] * j_unit["sid_a2_per_hz"], loop_tau)

        charge = switch.point(copier.switch_unit, copier.switch_length, gate)
        swing = kit.vdd + (gate if copier.bootstrapped else 0.0)
        into_gate = switch_units * (charge["q_channel_c"] / 2 + charge["c_overlap_f"] / 2 * swing)
        sign = 1 if copier.m1_type == "nfet" else -1
        injection = -sign * gm1 * into_gate / cg
        alpha = switch_units * charge["c_channel_f"] / (2 * cg)
        rows.append((current, gm1, gds1, cg, tau, loop_tau, point["vgs_v"] - point["vth_v"] - vds1, gate,
                     floor, amplifier, vds1_noise, j_noise, alpha, injection))

    columns = [np.array(column) for column in zip(*rows)]
    note = f"tail {copier.amplifier.tail_amps * 1e6:.2f} uA"
    if copier.amplifier.fold is not None:
        note += f", folding sources 2 x {copier.amplifier.fold_amps * 1e6:.2f} uA"
    note += ", " + copier.reference.describe(kit)
    return Figures(kit.corner, kit.vdd, kit.temp, residues, columns[0], vds1, j_amps, *columns[1:], amp_density,
                   note)


# ----------------------------------------------------------------------------
# Printout
# ----------------------------------------------------------------------------

def na(power):
    return math.sqrt(power) * 1e9


def report(copier, found):
    f = found
    tau_worst = float(np.max(f.tau))
    if f.corner == TAU_CORNER:
        verdict = "met" if tau_worst <= copier.tau_limit else "missed"
        tau_note = f"limit {copier.tau_limit * 1e9:g} ns: {verdict}"
    else:
        tau_note = f"limit applies at {TAU_CORNER}"
    margin_low, margin_high = span(f.margin)
    total = f.total()
    rows = [
        ("Vds1", f"{f.vds1:.3f} V"),
        ("J", f"{f.j_amps * 1e6:.2f} uA"),
        ("M1 current", f"{f.currents[0] * 1e6:.2f} to {f.currents[-1] * 1e6:.2f} uA"),
        ("gm1", f"{f.gm1[0] * 1e6:.1f} to {f.gm1[-1] * 1e6:.1f} uA/V (zero to full scale)"),
        ("gds1/gm1", f"{f.gds1[0] / f.gm1[0]:.2f} to {f.gds1[-1] / f.gm1[-1]:.2f}"),
        ("Cg", f"{f.cg[0] * 1e15:.0f} to {f.cg[-1] * 1e15:.0f} fF"),
        ("Cg/gm1 (tau)", f"{tau_worst * 1e9:.2f} ns at most, {tau_note}"),
        ("sampling loop time constant", f"{np.max(f.loop_tau) * 1e9:.2f} ns at most"),
        ("Vgs - Vth - Vds1", f"{margin_low * 1e3:+.0f} mV lowest, {margin_high * 1e3:+.0f} mV highest"),
        ("M1 gate", f"{f.gate[0]:.3f} to {f.gate[-1]:.3f} V"),
        ("alpha = Cs/2Cg", f"{np.min(f.alpha):.2e} to {np.max(f.alpha):.2e}"),
        ("injection, no dummy", f"{np.mean(f.injection) * 1e9:+.1f} nA mean, "
                                f"{(np.max(f.injection) - np.min(f.injection)) * 1e9:.2f} nA over the range"),
        ("amplifier input noise", f"{math.sqrt(f.amplifier_density) * 1e9:.1f} nV/rtHz (pair and loads, white)"),
        ("amplifier currents", f.currents_note),
    ]
    noise = [
        ("M1 floor", f.floor),
        ("amplifier pair and loads", f.amplifier),
        ("Vds1 reference", f.reference),
        ("J units", f.j_noise),
        ("sum", total),
    ]
    heading = f"{copier.cell} at {f.corner} ({f.vdd:g} V, {f.temp:g} C)"
    lines = [heading]
    lines += [f"  {label:<30}{value}" for label, value in rows]
    lines.append(f"  {'sampled noise of one copy':<30}{'rms over 0 to 2Ir':>18}{'full scale':>14}")
    for label, power in noise:
        lines.append(f"    {label:<28}{rms(power) * 1e9:>15.1f} nA{na(power[-1]):>11.1f} nA")
    lines.append(f"    {'budget (stretch)':<28}{BUDGET_AMPS * 1e9:>15.1f} nA   ({STRETCH_AMPS * 1e9:.0f} nA)")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="melsi.size")
    parser.add_argument("cell", choices=sorted(COPIERS))
    parser.add_argument("--tables", required=True)
    parser.add_argument("--corners", required=True)
    parser.add_argument("--spice")
    parser.add_argument("--report")
    args = parser.parse_args(argv)

    copier = COPIERS[args.cell]
    corners = args.corners.split()
    if not corners:
        raise SizeError("no corners given")
    text = fragment(copier)
    if args.spice:
        Path(args.spice).write_text(text)

    parts = []
    for corner in corners:
        parts.append(report(copier, figures(copier, load_kit(args.tables, corner))))
    printout = "\n\n".join(parts) + "\n"
    if args.spice:
        printout = f"sized devices: {args.spice}\n\n" + printout
    print(printout, end="")
    if args.report:
        Path(args.report).write_text(printout)


if __name__ == "__main__":
    try:
        main()
    except (SizeError, tables.TableError) as error:
        sys.exit(f"size: {error}")
