#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# copiers.py  --  draws the copier core and its leaf cells
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

from netlist import Mim, Mos, NetlistError, read

# ----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ----------------------------------------------------------------------------

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
PSDM = (94, 20)
NSDM = (93, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_PIN = (70, 16)
VIA3 = (70, 44)
MET4 = (71, 20)
MET4_PIN = (71, 16)
CAPM = (89, 44)
SUBCUT = (81, 53)

# ----------------------------------------------------------------------------
# Placement and wiring rules, in nm
# ----------------------------------------------------------------------------

PITCH = 480           # riser grid; every pin rises in met2 on its own grid line
TRACK = 560           # met1 track pitch in a channel
WIRE = 320            # via pads on met1 and met2
LINE = 200            # met1 track and met2 riser width between the pads
CHANNEL_MARGIN = 480  # first and last track to the rows around a channel
SPINE = 800           # met3 spine pitch
SPINE_WIDTH = 400
SPINE_GAP = 2000      # last block to the first spine; MIM plates need 1.2 um
PLANE_GAP = 600       # last block to the shield plane under the spines
LEFT_GAP = 1000       # first block to the first spine of the left field
BLOCK_GAP = 4         # grid lines between two blocks (1.7 um of implant gap)
END_GAP = 600         # free end to end on one track
CONTACT_TO_GATE = 140 # contact centre to gate edge: 85 + 55 (licon.11)
GATE_HEAD = 400       # diffusion edge to gate contact centre (licon.14 0.19)
CAP_PAD = 300         # stack pad of the column and gate contacts
RING = 410            # tap ring width; licon.7 wants 0.12 beside a contact
IMPLANT = 125         # implant enclosure of diffusion and tap
NWELL_OVER = 55       # past the ring implant, so 180 past the tap
MARGIN = 150          # content to the ring implant
FINGER_MAX = 4000     # finger width for short devices
FINGER_LONG = 10000   # finger width limit for long devices and MOS capacitors
ROW_ASPECT = 1.3      # row width over the square root of the drawn area


def snap(value):
    return int(round(value / 5.0)) * 5


class Shapes:
    """Rectangles in nm, moved as one block."""

    def __init__(self):
        self.rects = []
        self.polygons = []
        self.labels = []

    def rect(self, layer, x0, y0, x1, y1):
        if x1 < x0:
            x0, x1 = x1, x0
        if y1 < y0:
            y0, y1 = y1, y0
        self.rects.append((layer, x0, y0, x1, y1))

    def box(self, layer, x, y, width, height):
        self.rect(layer, x - width // 2, y - height // 2, x + width // 2, y + height // 2)

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, x, y))

    def add(self, other, dx, dy):
        for layer, x0, y0, x1, y1 in other.rects:
            self.rects.append((layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy))
        for layer, points in other.polygons:
            self.polygons.append((layer, [(x + dx, y + dy) for x, y in points]))
        for layer, text, x, y in other.labels:
            self.labels.append((layer, text, x + dx, y + dy))

    def cell(self, name):
        cell = gdstk.Cell(name)
        merged = {}
        for layer, x0, y0, x1, y1 in self.rects:
            merged.setdefault(layer, []).append(
                gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000)))
        for layer, points in self.polygons:
            merged.setdefault(layer, []).append(gdstk.Polygon([(x / 1000, y / 1000) for x, y in points]))
        for layer, polygons in sorted(merged.items()):
            for polygon in gdstk.boolean(polygons, [], "or", layer=layer[0], datatype=layer[1]):
                cell.add(polygon)
        for layer, text, x, y in self.labels:
            cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=layer[0], texttype=layer[1]))
        return cell


# ----------------------------------------------------------------------------
# Contacts and stacks
# ----------------------------------------------------------------------------

def stack_to_met2(shapes, x, y):
    """li pad up to a via1; the met2 riser starts here."""
    shapes.box(LI, x, y, 330, 330)
    shapes.box(MCON, x, y, 170, 170)
    shapes.box(MET1, x, y, WIRE, WIRE)
    shapes.box(VIA1, x, y, 150, 150)


def licon_column(shapes, x, y0, y1):
    """Contacts up a diffusion column from y0 to y1 (diffusion edges)."""
    count = max(1, (y1 - y0 - 120 - 170) // 340 + 1)
    if count == 1:
        centres = [snap((y0 + y1) / 2)]
    else:
        step = (y1 - y0 - 120 - 170) / (count - 1)
        centres = [snap(y0 + 145 + i * step) for i in range(count)]
    for yc in centres:
        shapes.box(LICON, x, yc, 170, 170)
    return centres[0] - 85 - 80


# ----------------------------------------------------------------------------
# Fingers and strips
# ----------------------------------------------------------------------------

class Finger:
    def __init__(self, device, gate, left, right, length):
        self.device = device
        self.gate = gate
        self.left = left
        self.right = right
        self.length = length


class Strip:
    """Fingers of one width on one diffusion, columns shared where nets agree."""

    def __init__(self, kind, body, width, fingers, order, section=0):
        self.kind = kind
        self.body = body
        self.width = width
        self.fingers = fingers
        self.order = order
        self.section = section
        self.beside = None
        self.pair = None
        for a, b in zip(fingers, fingers[1:]):
            if a.right != b.left:
                raise ValueError("strip columns disagree")

    def steps(self, finger):
        half = math.ceil((finger.length + 2 * CONTACT_TO_GATE) / (2 * PITCH))
        return 2 * max(1, half)

    def span(self):
        return sum(self.steps(finger) for finger in self.fingers)

    def draw(self, shapes, k0, y0):
        """Columns from grid line k0, diffusion from y0. Returns the pins."""
        pins = []
        y1 = y0 + self.width
        implant = NSDM if self.kind == "n" else PSDM
        columns = [(k0, self.fingers[0].left)]
        k = k0
        for finger in self.fingers:
            k += self.steps(finger)
            columns.append((k, finger.right))
        x_first = columns[0][0] * PITCH
        x_last = columns[-1][0] * PITCH
        shapes.rect(DIFF, x_first - 145, y0, x_last + 145, y1)
        shapes.rect(implant, x_first - 145 - IMPLANT, y0 - IMPLANT, x_last + 145 + IMPLANT, y1 + IMPLANT)

        stack_y = y1 + 300
        for kc, net in columns:
            x = kc * PITCH
            bottom = licon_column(shapes, x, y0, y1)
            shapes.rect(LI, x - 85, bottom, x + 85, stack_y)
            stack_to_met2(shapes, x, stack_y)
            pins.append((kc, stack_y, net))

        gate_y = y0 - GATE_HEAD
        heads = []
        for (kc, _), finger in zip(columns, self.fingers):
            kg = kc + self.steps(finger) // 2
            x = kg * PITCH
            left = x - finger.length // 2
            shapes.rect(POLY, left, gate_y, left + finger.length, y1 + 130)
            shapes.box(POLY, x, gate_y, 330, 330)
            shapes.box(LICON, x, gate_y, 170, 170)
            stack_to_met2(shapes, x, gate_y)
            pins.append((kg, gate_y, finger.gate))
            heads.append(x)
        shapes.rect(NPC, heads[0] - 185, gate_y - 185, heads[-1] + 185, gate_y + 185)
        return pins, stack_y + 165, gate_y - 165


@dataclass
class Pair:
    node: str
    switch_gates: set
    dummy_gate: str
    outer: set


def fingers_of(device, width):
    count = device.w // width
    fingers = []
    left, right = device.source, device.drain
    for _ in range(count):
        fingers.append(Finger(device.name, device.gate, left, right, device.l))
        left, right = right, left
    return fingers


def finger_width(device, limit=None):
    """Widest finger on the 5 nm grid under the limit for this length."""
    if limit is None:
        limit = FINGER_MAX if device.l < 2000 else min(FINGER_LONG, max(FINGER_MAX, device.l))
    for count in range(1, device.w // 420 + 1):
        if device.w % count == 0 and (device.w // count) % 5 == 0 and device.w // count <= limit:
            return device.w // count
    return device.w


def chain(groups):
    """Join finger lists so that each starts with the net the last one ended on."""
    fingers = []
    for group in groups:
        if fingers and group[0].left != fingers[-1].right:
            group = [Finger(f.device, f.gate, f.right, f.left, f.length) for f in reversed(group)]
        fingers.extend(group)
    return fingers


def memory_pair(devices):
    """The memory switch and its dummy, drawn mirror-symmetric about the stored node.

    The dummy has both ends on the stored node. The switch fingers are split
    into two equal halves, one on each side, so that every gate line couples
    to the stored node from both sides alike.
    """
    dummies = [d for d in devices if d.drain == d.source != d.body
               and any(d.drain == other.gate for other in devices if other is not d)]
    strips = []
    for dummy in dummies:
        node = dummy.drain
        switches = [d for d in devices if d is not dummy and d.kind == dummy.kind
                    and d.l == dummy.l and d.gate != node and d.drain != d.source
                    and node in (d.drain, d.source)]
        width = dummy.w
        total = sum(d.w for d in switches)
        if not switches or any(d.w % width for d in switches) or (total // width) % 2:
            print(f"note: {dummy.name} not drawn as a symmetric pair", file=sys.stderr)
            continue
        units = []
        for device in switches:
            outer = device.source if device.drain == node else device.drain
            units += [(device, outer)] * (device.w // width)
        half = len(units) // 2
        right = []
        for index, (device, outer) in enumerate(units[half:]):
            a, b = (node, outer) if index % 2 == 0 else (outer, node)
            right.append(Finger(device.name, device.gate, a, b, device.l))
        left = []
        for index, (device, outer) in enumerate(units[:half]):
            a, b = (outer, node) if index % 2 == 0 else (node, outer)
            left.insert(0, Finger(device.name, device.gate, a, b, device.l))
        centre = Finger(dummy.name, dummy.gate, node, node, dummy.l)
        fingers = left + [centre] + right
        order = min(devices.index(d) for d in switches + [dummy])
        strip = Strip(dummy.kind, dummy.body, width, fingers, order, devices[order].section)
        strip.pair = Pair(node, {d.gate for d in switches}, dummy.gate,
                          {d.source if d.drain == node else d.drain for d in switches})
        strips.append((strip, switches + [dummy], node, dummy.body))
    return strips


def build_strips(devices):
    """Strips of one subcircuit: the memory pair, unit arrays, single devices."""
    strips = []
    used = set()
    pairs = {}
    for strip, members, node, _ in memory_pair(devices):
        strips.append(strip)
        used.update(d.name for d in members)
        pairs[node] = strip

    arrays = {}
    for index, device in enumerate(devices):
        if device.name in used:
            continue
        key = (device.kind, device.drain, device.gate, device.source, device.body, device.w, device.l)
        arrays.setdefault(key, []).append((index, device))

    for units in arrays.values():
        order, first = units[0]
        copying = first.gate in pairs and first.source == first.body

        # The copying transistor keeps the width of its netlist units, since
        # a narrower finger shifts its threshold and so the stored current.
        width = finger_width(first, FINGER_LONG if copying else None)
        fingers = chain([fingers_of(device, width) for _, device in units])

        # An off dummy at each end of the copying array. An array that ends
        # on its drain gets that dummy on a diffusion of its own.
        dummy = Finger(None, first.source, first.source, first.source, first.l)
        ends_on_drain = copying and fingers[-1].right != first.source
        if copying:
            fingers = [dummy] + fingers + ([] if ends_on_drain else [dummy])
        strip = Strip(first.kind, first.body, width, fingers, order, first.section)
        group = [strip]
        if ends_on_drain:
            group.append(Strip(first.kind, first.body, width, [dummy], order, first.section))

        # The copying array is drawn in the memory pair's section, just ahead
        # of the pair, so that the stored gate stays inside one row.
        for part in group:
            if copying:
                part.beside = pairs[first.gate]
                part.section = part.beside.section
            strips.append(part)
    return sorted(strips, key=lambda strip: strip.order)


# ----------------------------------------------------------------------------
# Blocks: a ringed group of strips, or a MIM capacitor
# ----------------------------------------------------------------------------

class Block:
    def __init__(self, shapes, span, height, pins, name, devices=()):
        self.shapes = shapes
        self.span = span        # grid lines it takes, gap not included
        self.height = height
        self.pins = pins        # (grid line, y, net)
        self.name = name
        self.devices = list(devices)


def ring(shapes, kind, x0, y0, x1, y1):
    """Tap ring whose implant runs from the box (x0, y0, x1, y1) outwards."""
    outer = (x0 - 2 * IMPLANT - RING, y0 - 2 * IMPLANT - RING, x1 + 2 * IMPLANT + RING, y1 + 2 * IMPLANT + RING)
    implant = PSDM if kind == "n" else NSDM
    ox0, oy0, ox1, oy1 = outer
    for layer, grow in ((implant, 0), (TAP, -IMPLANT), (LI, -IMPLANT - 40)):
        a0, b0, a1, b1 = ox0 - grow, oy0 - grow, ox1 + grow, oy1 + grow
        c0, d0, c1, d1 = x0 + grow, y0 + grow, x1 - grow, y1 - grow
        shapes.rect(layer, a0, b0, a1, d0)
        shapes.rect(layer, a0, d1, a1, b1)
        shapes.rect(layer, a0, d0, c0, d1)
        shapes.rect(layer, c1, d0, a1, d1)
    mid = IMPLANT + RING // 2
    xs = range(ox0 + mid, ox1 - mid + 1, 510)
    ys = range(oy0 + mid + 510, oy1 - mid - 509, 510)
    for x in xs:
        shapes.box(LICON, x, oy0 + mid, 170, 170)
        shapes.box(LICON, x, oy1 - mid, 170, 170)
    for y in ys:
        shapes.box(LICON, ox0 + mid, y, 170, 170)
        shapes.box(LICON, ox1 - mid, y, 170, 170)
    return outer


def device_block(kind, body, strips, name, drops=False):
    """Strips side by side in one ring of their body net. The body pin sits
    on the bottom of the ring when the body net leaves downwards."""
    shapes = Shapes()
    pins = []
    ring_width = 2 * IMPLANT + RING
    floor = ring_width + MARGIN + 585
    diff_y = floor + GATE_HEAD
    top = 0
    k = 3
    for strip in strips:
        strip_pins, strip_top, _ = strip.draw(shapes, k, diff_y)
        pins += strip_pins
        top = max(top, strip_top)
        k += strip.span() + 2
    k_last = k - 2

    inner = (PITCH + RING // 2 + IMPLANT, ring_width, (k_last + 2) * PITCH - RING // 2 - IMPLANT, top + MARGIN)
    implant = NSDM if kind == "n" else PSDM
    shapes.rect(implant, *inner)
    outer = ring(shapes, kind, *inner)

    ring_y = outer[1] + IMPLANT + RING // 2 if drops else outer[3] - IMPLANT - RING // 2
    x = PITCH
    shapes.box(MCON, x, ring_y, 170, 170)
    shapes.box(MET1, x, ring_y, WIRE, WIRE)
    shapes.box(VIA1, x, ring_y, 150, 150)
    pins.append((1, ring_y, body))

    if kind == "p":
        shapes.rect(NWELL, outer[0] - NWELL_OVER, outer[1] - NWELL_OVER, outer[2] + NWELL_OVER, outer[3] + NWELL_OVER)
    elif body != "VSSA":
        # an nfet body off VSSA sits on its own cut of the substrate
        shapes.rect(SUBCUT, outer[0] - 500, outer[1] - 500, outer[2] + 500, outer[3] + 500)
    devices = dict.fromkeys(f.device for strip in strips for f in strip.fingers if f.device)
    return Block(shapes, k_last + 2, outer[3], pins, name, devices)


def mim_block(device):
    """MIM capacitor; bottom plate on met3, top plate brought out on met4."""
    shapes = Shapes()
    x0, y0 = 440, 440
    x1, y1 = x0 + device.w, y0 + device.l
    shapes.rect(CAPM, x0, y0, x1, y1)
    shapes.rect(MET3, x0 - 140, y0 - 140, x1 + 140, y1 + 140)
    shapes.rect(MET4, x0, y0, x1, y1)
    for x in range(x0 + 140 + 100, x1 - 140 - 99, 400):
        for y in range(y0 + 140 + 100, y1 - 140 - 99, 400):
            shapes.box(VIA3, x, y, 200, 200)

    # bottom plate tab
    k_bottom = 2
    xb = k_bottom * PITCH
    plate_top = y1 + 140
    shapes.rect(MET3, xb - 200, plate_top - 10, xb + 200, plate_top + 700)
    yb = plate_top + 450
    shapes.box(VIA2, xb, yb, 200, 200)
    shapes.box(MET2, xb, yb, 400, 400)

    # top plate, through met4 to a met3 island 1.2 um clear of the bottom plate
    k_top = max(k_bottom + 2, (x1 - 250) // PITCH)
    xt = k_top * PITCH
    if xt + 250 > x1:
        raise ValueError(f"{device.name}: too narrow to bring out its top plate")
    yi = plate_top + 1300 + 400
    shapes.rect(MET3, xt - 250, yi - 400, xt + 250, yi + 400)
    shapes.rect(MET4, xt - 250, y1 - 10, xt + 250, yi + 400)
    shapes.box(VIA3, xt, yi + 180, 200, 200)
    shapes.box(VIA2, xt, yi - 180, 200, 200)
    shapes.box(MET2, xt, yi - 180, 400, 400)

    span = math.ceil((x1 + 140 + 300) / PITCH)
    pins = [(k_bottom, yb, device.bottom), (k_top, yi - 180, device.top)]
    return Block(shapes, span, yi + 400, pins, device.name, [device.name])


# ----------------------------------------------------------------------------
# Leaf cell: clusters, rows, channels, spines
# ----------------------------------------------------------------------------

def terminals(device):
    if isinstance(device, Mim):
        return {device.top, device.bottom}
    return {device.drain, device.gate, device.source, device.body}


def is_capacitor(device):
    return device.drain == device.source == device.body


def pair_sides(subckt, pair, section):
    """Side of each device in the memory pair's section: -1 when it is
    reached from the switch's gate line in fewer steps than from the
    dummy's, +1 otherwise. Ports, the stored node and the switch's outer
    net are not followed."""
    devices = [d for d in subckt.devices if d.section == section]
    blocked = set(subckt.ports) | {pair.node} | pair.outer

    def steps(start):
        found = {}
        frontier = set(start)
        seen = set(start)
        level = 0
        while frontier:
            level += 1
            reached = set()
            for device in devices:
                if device.name not in found and terminals(device) & frontier:
                    found[device.name] = level
                    reached |= terminals(device) - blocked - seen
            seen |= reached
            frontier = reached
        return found

    switch = steps(pair.switch_gates)
    dummy = steps({pair.dummy_gate})
    return {d.name: -1 if switch.get(d.name, math.inf) < dummy.get(d.name, math.inf) else 1
            for d in devices}


def sections(subckt, apart=frozenset()):
    """Each ruled section of the netlist, as clusters of one device type and
    body, and MIM capacitors, in the order they first appear.

    In the memory pair's section the copying array comes first, then what
    serves the switch, the pair, and what serves the dummy in mirror order,
    so that both gate lines run alike from the middle of the row.

    In the sections listed in `apart` the MOS capacitors go after the rest
    of the section."""
    mos = [d for d in subckt.devices if isinstance(d, Mos)]
    by_name = {d.name: d for d in mos}
    strips = build_strips(mos)
    sides = {}
    for strip in strips:
        if strip.pair is not None:
            sides.update(pair_sides(subckt, strip.pair, strip.section))

    items = []
    for strip in strips:
        position = subckt.devices.index(mos[strip.order])
        device = next((f.device for f in strip.fingers if f.device), None)
        if strip.beside is not None:
            rank = (-2, 0 if device else 1)
        elif strip.pair is not None:
            rank = (0, 0)
        elif strip.section in apart and device not in sides and is_capacitor(by_name[device]):
            rank = (2, 0)
        else:
            side = sides.get(device, 0)
            rank = (side, -position * side)
        tag = "copy" if strip.beside is not None else ""
        if rank[0] == 2:
            tag = "capacitor"
        items.append((strip.section, rank, position, (strip.kind, strip.body, tag), strip))
    for cap in subckt.devices:
        if isinstance(cap, Mim):
            position = subckt.devices.index(cap)
            side = sides.get(cap.name, 0)
            items.append((cap.section, (side, -position * side), position, ("mim", cap.name, ""), cap))
    result = {}
    for section, rank, position, key, item in sorted(items, key=lambda entry: entry[:3]):
        result.setdefault(section, {}).setdefault(key, []).append(item)
    return [list(groups.items()) for _, groups in sorted(result.items())]


def cluster_span(key, items):
    if key[0] == "mim":
        return math.ceil((items[0].w + 580 + 300) / PITCH) + BLOCK_GAP
    return sum(strip.span() + 2 for strip in items) + 6 + BLOCK_GAP


def rows_of(subckt, quiet=frozenset()):
    """Sections in netlist order, a section kept in one row where it fits."""
    groups = sections(subckt)
    area = 0
    widest = 0
    for section in groups:
        for key, items in section:
            span = cluster_span(key, items)
            if key[0] == "mim":
                area += span * PITCH * (items[0].l + 4000)
                widest = max(widest, span)
            else:
                area += sum(s.span() * PITCH * (s.width + 6000) for s in items)
                widest = max([widest] + [s.span() + 12 for s in items])

        # the memory pair's section sets the shortest row, so that it is
        # never split
        if any(key[0] != "mim" and any(s.pair for s in items) for key, items in section):
            widest = max(widest, sum(cluster_span(key, items) for key, items in section))
    limit = max(widest, int(ROW_ASPECT * math.sqrt(area) / PITCH))

    # A section that fits in one row only without its MOS capacitors gets
    # them at its end, so that a large decoupling gate never splits an
    # amplifier over two rows.
    def need(section):
        return sum(cluster_span(key, items) for key, items in section)

    apart = set()
    for section in sections(subckt, {d.section for d in subckt.devices}):
        kept = [(key, items) for key, items in section if key[2] != "capacitor"]
        if need(section) > limit >= need(kept) and len(kept) < len(section):
            apart.add(section[0][1][0].section)
    groups = sections(subckt, apart)

    rows = [[]]
    used = 0
    for section in groups:
        need = sum(cluster_span(key, items) for key, items in section)
        if used and used + need > limit:
            rows.append([])
            used = 0
        for (kind, body, _), items in section:
            if kind == "mim":
                block = mim_block(items[0])
                if used and used + block.span > limit:
                    rows.append([])
                    used = 0
                rows[-1].append(block)
                used += block.span + BLOCK_GAP
                continue
            pending = []
            for strip in items:
                need = strip.span() + 2 + (6 if not pending else 0)
                if used + need > limit and (pending or rows[-1]):
                    if pending:
                        rows[-1].append(device_block(kind, body, pending, f"{kind}_{body}", body in quiet))
                        pending = []
                    rows.append([])
                    used = 0
                    need = strip.span() + 8
                pending.append(strip)
                used += need
            rows[-1].append(device_block(kind, body, pending, f"{kind}_{body}", body in quiet))
            used += BLOCK_GAP
    return [row for row in rows if row]


def pack(intervals):
    """Left-edge channel assignment of (left, right, key, tracks) items:
    key -> index of its lowest track."""
    ends = []
    result = {}
    for left, right, key, count in sorted(intervals):
        index = 0
        while True:
            free = all(i >= len(ends) or left - ends[i] >= END_GAP + WIRE for i in range(index, index + count))
            if free:
                break
            index += 1
        while len(ends) < index + count:
            ends.append(-10 ** 9)
        for i in range(index, index + count):
            ends[i] = right
        result[key] = index
    return result, len(ends)


class Roles:
    """Nets of a leaf cell by what they do, found by connection.

    A quiet net holds a voltage that sets a current or a charge while the
    copier holds: the stored gate, a bias line (a diode on a port or fed
    from bias lines alone), a line decoupled to a rail by a MOS or MIM
    capacitor, and every inner net of
    the memory pair's section (the bootstrap plates and the held copy of the
    sensing node). Quiet nets are shielded.
    """

    def __init__(self, subckt):
        mos = [d for d in subckt.devices if isinstance(d, Mos)]
        self.rails = {port for port in subckt.ports if any(d.body == port for d in mos)}
        self.ports = set(subckt.ports)
        pairs = memory_pair(mos)
        self.stored = {node: shield for _, _, node, shield in pairs}

        quiet = set(self.stored)
        for device in mos:
            if device.drain == device.source and device.drain in self.rails:
                quiet.add(device.gate)
        for cap in subckt.devices:
            if isinstance(cap, Mim) and {cap.top, cap.bottom} & self.rails:
                quiet.update((cap.top, cap.bottom))
        for strip, members, node, _ in pairs:
            section = [d for d in subckt.devices if d.section == strip.section]
            inner = set().union(*(terminals(d) for d in section))
            quiet |= inner - set(subckt.ports) - {node} - strip.pair.outer - {d.gate for d in members}
        quiet |= self.bias_lines(mos, quiet)
        self.quiet = quiet - self.rails

        shields = list(self.stored.values())
        if not shields:
            bodies = [d.body for d in mos if d.kind == "n" and d.body in self.rails]
            shields = sorted(bodies, key=bodies.count, reverse=True)
        self.shield = shields[0] if shields else None

    def bias_lines(self, mos, quiet):
        """Diode nets that carry a bias line, found by what feeds them.

        A diode on a port is a bias input. Any other diode is a bias line
        when every device that feeds its current has its gate and its other
        channel end on a rail or on a bias line; a diode fed from a signal
        node (the mirror load of an amplifier, a diode behind a switch) is
        part of a fast loop, and a shield would add a pole to it.
        """
        fixed = set(self.rails) | quiet
        diodes = {d.gate for d in mos if d.drain == d.gate}
        lines = {net for net in diodes if net in self.ports}
        grew = True
        while grew:
            grew = False
            for net in sorted(diodes - lines):
                known = fixed | lines
                feeders = [d for d in mos if net in (d.drain, d.source) and not d.drain == d.gate == net]
                ends = [d.source if d.drain == net else d.drain for d in feeders]
                if all(d.gate in known and end in known for d, end in zip(feeders, ends)):
                    lines.add(net)
                    grew = True
        return lines


def stack_to_met3(shapes, x, y):
    shapes.box(MET1, x, y, 400, 400)
    shapes.box(VIA1, x, y, 150, 150)
    shapes.box(MET2, x, y, 400, 400)
    shapes.box(VIA2, x, y, 200, 200)


class Channel:
    """Tracks between two rows. Pins of the row below rise into it, quiet
    pins of the row above drop into it.

    Rising nets are packed at the bottom. The quiet nets sit above them,
    each level between two shield tracks, with the stored gates on the
    lowest level, so that no riser of another net crosses a stored gate.
    """

    def __init__(self, pins, roles, spine_x):
        self.pins = pins
        spans = {}
        for x, _, _, net in pins:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net in spans:
            if net in spine_x:
                spans[net] = (min(spans[net][0], spine_x[net]), max(spans[net][1], spine_x[net]))
        for net, (low, high) in spans.items():
            spans[net] = (low, max(high, low + 600))
        self.spans = spans

        def items(keep):
            return [(low, high, net, 1) for net, (low, high) in spans.items() if keep(net)]

        self.index, count = pack(items(lambda net: net not in roles.quiet))
        levels = {}
        level_count = 0
        for group in (roles.stored, roles.quiet - set(roles.stored)):
            group_levels, group_count = pack(items(lambda net: net in group))
            levels.update({net: level_count + level for net, level in group_levels.items()})
            level_count += group_count
        for net, level in levels.items():
            self.index[net] = count + 2 * level + 1
        self.shields = [count + 2 * level for level in range(level_count + 1)] if level_count else []
        self.count = count + (2 * level_count + 1 if level_count else 0)
        if level_count:
            lows = [spans[net][0] for net in levels]
            highs = [spans[net][1] for net in levels]
            self.shield_span = (min(lows) - 300, max(highs) + 300)

    def height(self):
        return 2 * CHANNEL_MARGIN + (self.count - 1) * TRACK if self.count else 0


def draw_leaf(subckt):
    if subckt.loads:
        names = ", ".join(load[1] for load in subckt.loads)
        raise NetlistError(f"{subckt.name}: ideal capacitors ({names}) can't be drawn")
    if subckt.instances:
        raise NetlistError(f"{subckt.name}: a leaf cell holds devices only")

    roles = Roles(subckt)
    rows = rows_of(subckt, roles.quiet)

    # blocks along each row, on the grid
    placed = []
    right_edge = 0
    for row in rows:
        k = 0
        line = []
        for block in row:
            line.append((k, block))
            k += block.span + BLOCK_GAP
        placed.append(line)
        right_edge = max(right_edge, (k - BLOCK_GAP) * PITCH)

    # channel r lies under row r; quiet pins drop into it, the rest rise
    # into the channel above their own row
    pins = [[] for _ in range(len(placed) + 1)]
    for r, line in enumerate(placed):
        for k, block in line:
            for kp, yp, net in block.pins:
                channel = r if net in roles.quiet else r + 1
                pins[channel].append(((k + kp) * PITCH, r, yp, net))
    channels_of = {}
    for index, channel_pins in enumerate(pins):
        for _, _, _, net in channel_pins:
            channels_of.setdefault(net, set()).add(index)

    # Quiet spines stand to the right of the rows, each between two shield
    # spines and over a met2 shield plane, so that no track couples into a
    # spine that it passes under. A signal spine stands to the left where
    # that is shorter, so that its tracks stay off the plane, or else to
    # the right of the quiet spines.
    multi = sorted(net for net, where in channels_of.items() if len(where) > 1)
    ports = list(subckt.ports)
    quiet_spines = [net for group in (roles.stored, roles.quiet)
                    for net in ports + multi if net in group]
    quiet_spines = list(dict.fromkeys(quiet_spines))
    other_spines = [net for net in dict.fromkeys(ports + multi) if net not in roles.quiet]
    keys = []
    if roles.quiet:
        if roles.shield is None:
            raise NetlistError(f"{subckt.name}: quiet nets but no rail to shield them")
        keys.append(roles.shield)
        for net in quiet_spines:
            keys += [net, ("shield", len(keys))]
    # each of the others on the side that gives it the shorter tracks
    field_x = right_edge + SPINE_GAP
    field_far = field_x + len(keys) * SPINE
    extent = {}
    for channel_pins in pins:
        reach = {}
        for x, _, _, net in channel_pins:
            low, high = reach.get(net, (x, x))
            reach[net] = (min(low, x), max(high, x))
        for net, (low, high) in reach.items():
            left, right = extent.get(net, (0, 0))
            extent[net] = (left + high + LEFT_GAP, right + field_far - low)
    left_keys = []
    for net in other_spines:
        if net in keys:
            continue
        left, right = extent.get(net, (0, 1))
        if left <= right:
            left_keys.append(net)
        else:
            keys.append(net)
    spine_x = {key: field_x + i * SPINE for i, key in enumerate(keys)}
    spine_x.update({key: -LEFT_GAP - i * SPINE for i, key in enumerate(left_keys)})
    net_spine = {key: x for key, x in spine_x.items() if isinstance(key, str)}

    channels = [Channel(channel_pins, roles, net_spine) for channel_pins in pins]

    # rows and channels upwards from the bottom
    channel_y = []
    row_y = []
    y = 0
    for index, channel in enumerate(channels):
        channel_y.append(y)
        y += channel.height()
        if index < len(placed):
            row_y.append(y)
            y += max(block.height for _, block in placed[index])
    top = y

    shapes = Shapes()
    stacks = {}
    for r, line in enumerate(placed):
        for k, block in line:
            shapes.add(block.shapes, k * PITCH, row_y[r])

    field_end = field_x + (len(keys) - 1) * SPINE + SPINE_WIDTH // 2 + 400
    holes = []
    for index, channel in enumerate(channels):
        base = channel_y[index] + CHANNEL_MARGIN
        track_y = {net: base + i * TRACK for net, i in channel.index.items()}

        for x, r, yp, net in channel.pins:
            y0 = row_y[r] + yp
            ty = track_y[net]
            shapes.rect(MET2, x - LINE // 2, y0, x + LINE // 2, ty)
            shapes.box(MET2, x, y0, 260, WIRE)
            shapes.box(MET2, x, ty, 260, WIRE)
            shapes.box(MET1, x, ty, WIRE, 260)
            shapes.box(VIA1, x, ty, 150, 150)
        for net, (low, high) in channel.spans.items():
            ty = track_y[net]
            shapes.rect(MET1, low, ty - LINE // 2, high, ty + LINE // 2)
            if net in net_spine:
                stack_to_met3(shapes, net_spine[net], ty)
                stacks.setdefault(net, []).append(ty)
                if net in roles.quiet:
                    holes.append((net_spine[net], ty))

        # shield tracks end on the plane, short of the first spine's openings
        if channel.shields:
            low, high = channel.shield_span
            tie = right_edge + PLANE_GAP + 400
            for i in channel.shields:
                ty = base + i * TRACK
                shapes.rect(MET1, low, ty - LINE // 2, max(high, tie), ty + LINE // 2)
                shapes.box(MET1, tie, ty, WIRE, WIRE)
                shapes.box(VIA1, tie, ty, 150, 150)

    for key, xs in spine_x.items():
        if isinstance(key, tuple):
            # shield spine, tied to the plane along its length
            shapes.rect(MET3, xs - SPINE_WIDTH // 2, 0, xs + SPINE_WIDTH // 2, top)
            for yv in range(1000, top - 500, 5000):
                shapes.box(VIA2, xs, yv, 200, 200)
            continue
        net = key
        ys = stacks.get(net)
        if not ys:
            # a port with no device still needs its labelled pin
            print(f"note: {subckt.name} port {net} reaches no device", file=sys.stderr)
            ys = [top - 1200]
            shapes.box(VIA2, xs, ys[0], 200, 200)
            shapes.box(MET2, xs, ys[0], 400, 400)
        high = top if net in subckt.ports else max(ys) + 200
        shapes.rect(MET3, xs - SPINE_WIDTH // 2, min(ys) - 200, xs + SPINE_WIDTH // 2, high)
        if net in subckt.ports:
            shapes.rect(MET3_PIN, xs - SPINE_WIDTH // 2, top - 800, xs + SPINE_WIDTH // 2, top)
            shapes.label(MET3_PIN, net, xs, top - 400)

    # Shield plane under the quiet spines, open around their own stacks.
    # Every other track passes under it on its way to its spine.
    if any(channel.shields for channel in channels):
        shield_keys = [key for key in keys if isinstance(key, tuple)] or [roles.shield]
        plane_end = spine_x[shield_keys[-1]] + 300
        plane = [gdstk.rectangle((right_edge + PLANE_GAP, 0), (plane_end, top))]
        clear = 200 + 280
        openings = [gdstk.rectangle((x - clear, y - clear), (x + clear, y + clear)) for x, y in holes]
        for polygon in gdstk.boolean(plane, openings, "not"):
            shapes.polygons.append((MET2, [(int(round(x)), int(round(y))) for x, y in polygon.points]))

    # the left spine field starts the cell at x = 0
    offset = LEFT_GAP + max(0, len(left_keys) - 1) * SPINE + SPINE_WIDTH // 2 + 400 if left_keys else 0
    cell = Shapes()
    cell.add(shapes, offset, 0)
    width = field_end + offset
    ports = {net: spine_x[net] + offset for net in subckt.ports}
    return cell, width, top, ports


# ----------------------------------------------------------------------------
# Core: leaf cells side by side, wired in met4 above them
# ----------------------------------------------------------------------------

CORE_GAP = 6000
CORE_TRACK = 800


def draw_core(core, leaves, library):
    shapes = Shapes()
    references = []
    x = 0
    pins = []
    tops = []
    for instance in core.instances:
        if instance.cell not in leaves:
            raise NetlistError(f"core: {instance.name} is a {instance.cell}, which is not drawn")
        cell, width, height, ports, port_order = leaves[instance.cell]
        if len(instance.nets) != len(port_order):
            raise NetlistError(f"core: {instance.name} has {len(instance.nets)} nets for {len(port_order)} ports")
        references.append(gdstk.Reference(library[instance.cell], (x / 1000, 0)))
        for port, net in zip(port_order, instance.nets):
            pins.append((x + ports[port], height, net))
        tops.append(height)
        x += width + CORE_GAP

    spans = {}
    for xp, _, net in pins:
        low, high = spans.get(net, (xp, xp))
        spans[net] = (min(low, xp), max(high, xp))
    for net in core.ports:
        if net not in spans:
            raise NetlistError(f"core: port {net} reaches no block")
    track, count = pack([(low, high, net, 1) for net, (low, high) in spans.items()])
    base = max(tops) + 2000
    for xp, yp, net in pins:
        ty = base + track[net] * CORE_TRACK
        shapes.rect(MET3, xp - SPINE_WIDTH // 2, yp, xp + SPINE_WIDTH // 2, ty + 250)
        shapes.box(VIA3, xp, ty, 200, 200)
    for net, (low, high) in spans.items():
        ty = base + track[net] * CORE_TRACK
        shapes.rect(MET4, low - 250, ty - 200, high + 250, ty + 200)
        if net in core.ports:
            shapes.rect(MET4_PIN, low - 250, ty - 200, low + 250, ty + 200)
            shapes.label(MET4_PIN, net, low, ty)
    cell = shapes.cell("core")
    for reference in references:
        cell.add(reference)
    return cell


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

LEAVES = ("ncopier", "pcopier", "routing")


def picture(gds, png):
    import os
    import klayout.lay

    view = klayout.lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(str(gds))
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1400, 700)


def main():
    parser = argparse.ArgumentParser(description="Draw the copier core from its netlists.")
    parser.add_argument("--spice", default="spice", help="folder of the block netlists")
    parser.add_argument("--out", default="build/layout", help="folder for the GDS files")
    parser.add_argument("--png", help="also draw the core into this picture (needs KLayout's module)")
    args = parser.parse_args()

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    leaves = {}
    library = {}
    try:
        for name in LEAVES:
            subckt = read(Path(args.spice) / f"{name}.spice", name)
            shapes, width, height, ports = draw_leaf(subckt)
            cell = shapes.cell(name)
            gds = gdstk.Library(name, unit=1e-6, precision=1e-9)
            gds.add(cell)
            gds.write_gds(out / f"{name}.gds")
            leaves[name] = (cell, width, height, ports, subckt.ports)
            library[name] = cell
            count = len(subckt.devices)
            print(f"{name}: {width / 1000:.2f} x {height / 1000:.2f} um, {count} devices")

        core = read(Path(args.spice) / "core.spice", "core")
        top = draw_core(core, leaves, library)
        gds = gdstk.Library("core", unit=1e-6, precision=1e-9)
        gds.add(top, *library.values())
        gds.write_gds(out / "core.gds")
        box = top.bounding_box()
        print(f"core: {box[1][0] - box[0][0]:.2f} x {box[1][1] - box[0][1]:.2f} um")
        if args.png:
            picture(out / "core.gds", args.png)
    except (NetlistError, ValueError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
