# ----------------------------------------------------------------------------
# stress.py  --  largest terminal voltages of the copier core's devices
# ----------------------------------------------------------------------------
"""Command bench: the whole converter from power-up through three conversions,
with the largest |Vgs|, |Vgd| and |Vds| of every MOS device of the copier core.

As an oxide rating is read, the row's figure is the largest voltage that a
device holds for HOLD_S or longer in the conversions after the start-up one.
Beside it, without a limit, the bench prints the largest instantaneous value
from reset release (edges included) and the largest held value in the
start-up conversion.

The devices and the nodes of their terminals are read from the very files
that the deck includes, because an extracted netlist renumbers devices and
names its inner nets in its own way.

Run by signoff once for each corner in $SIGNOFF_DIR, with $SIGNOFF_HEADER
and $SIGNOFF_NETLIST.
"""

import os
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from melsi import netlist
from melsi.loops import BenchError, printed_values, run_ngspice

DECK = Path("benches/stress.sp")
CONTROL = Path("build/rtl/melsi_control.vvp")
TOP = "XDUT"
TOP_CELL = "melsi"
CORE_CELL = "core"
GROUND = "0"
PAIRS = (("gs", "gate", "source"), ("gd", "gate", "drain"), ("ds", "drain", "source"))
SHOWN = 12

# a voltage counts when a device holds it this long; waveforms are taken as
# straight lines between the simulator's points and read on a fine grid
HOLD_S = 10e-9
GRID_STEPS = 100

# the copiers' memory-switch lines, which must switch in every conversion
# for the run to show a converter at work
SWITCH_LINES = ("xdut.mn1", "xdut.mn1b", "xdut.mn2", "xdut.mn2b", "xdut.mp3", "xdut.mp3b")
CONVERSIONS = 3


@dataclass
class Device:
    name: str
    cell: str
    drain: str
    gate: str
    source: str


@dataclass
class Stress:
    device: Device
    pair: str
    volts: float
    instant: float


# ----------------------------------------------------------------------------
# Devices and their nodes
# ----------------------------------------------------------------------------

def is_mos(model):
    return model.startswith(netlist.KIT_PREFIX) and "fet" in model


def node_name(path, net, ports):
    """The simulator's name of a net seen inside the instance at `path`."""
    if net.upper() in ports:
        return ports[net.upper()]
    if net == GROUND:
        return GROUND
    return f"{path}.{net}".lower()


def flatten(cells, subckt, path, ports):
    """Every MOS device below one instance, with the nodes of its terminals.

    `ports` maps each port of `subckt` (upper case) to the node outside.
    """
    found = []
    for element in subckt.elements:
        if not element.model:
            continue
        name = f"{path}.{element.name}".lower()
        if is_mos(element.model):
            if len(element.nodes) != 4:
                raise BenchError(f"{name} has {len(element.nodes)} nodes, 4 expected")
            drain, gate, source = (node_name(path, net, ports) for net in element.nodes[:3])
            found.append(Device(name, subckt.name, drain, gate, source))
        elif element.model in cells:
            child = cells[element.model]
            if len(element.nodes) != len(child.ports):
                raise BenchError(f"{name} has {len(element.nodes)} nodes, {child.name} has "
                                 f"{len(child.ports)} ports")
            inner = {port.upper(): node_name(path, net, ports)
                     for port, net in zip(child.ports, element.nodes)}
            found += flatten(cells, child, name, inner)
        elif not element.model.startswith(netlist.KIT_PREFIX):
            raise BenchError(f"{name} is an instance of unknown {element.model}")
    return found


def core_devices(cells, top_nodes):
    """MOS devices of the copier core, reached from the deck's instance of the top."""
    top = netlist.cell(cells, TOP_CELL)
    if len(top_nodes) != len(top.ports):
        raise BenchError(f"{TOP} has {len(top_nodes)} nodes, {TOP_CELL} has {len(top.ports)} ports")
    ports = {port.upper(): node.lower() for port, node in zip(top.ports, top_nodes)}
    cores = [element for element in top.elements if element.model == CORE_CELL]
    if len(cores) != 1:
        raise BenchError(f"{TOP_CELL} holds {len(cores)} instances of {CORE_CELL}, one expected")
    core = cores[0]
    block = netlist.cell(cells, CORE_CELL)
    path = f"{TOP}.{core.name}".lower()
    inner = {port.upper(): node_name(TOP.lower(), net, ports)
             for port, net in zip(block.ports, core.nodes)}
    devices = flatten(cells, block, path, inner)
    if not devices:
        raise BenchError(f"{CORE_CELL} holds no MOS device")
    return devices


def top_nodes(deck_text):
    """Nodes of the deck's instance of the top cell."""
    for line in netlist.logical_lines(deck_text):
        if line.split()[0].upper() == TOP:
            return netlist.parse_element(line).nodes
    raise BenchError(f"the deck has no instance {TOP}")


def included(deck_text):
    """Paths of the deck's .include lines."""
    return [line.split(None, 1)[1].strip().strip('"')
            for line in deck_text.splitlines() if line.lower().startswith(".include")]


def saved_nodes(devices):
    nodes = {node for device in devices for node in (device.drain, device.gate, device.source)}
    return sorted((nodes | set(SWITCH_LINES)) - {GROUND})


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def read_binary_raw(path):
    """{vector name: array} of the one real plot of a binary ngspice raw file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such raw file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BenchError(f"{path}: not a binary raw file")
    lines = data[:marker].decode("ascii", errors="replace").splitlines()
    header = {}
    names = []
    for number, line in enumerate(lines):
        if line.strip() == "Variables:":
            rows = [line.split() for line in lines[number + 1:] if line.strip()]
            if any(len(fields) < 3 for fields in rows):
                raise BenchError(f"{path}: garbled variable line")
            names = [fields[1].lower() for fields in rows]
            break
        key, _, value = line.partition(":")
        header[key.strip().lower()] = value.strip()
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise BenchError(f"{path}: no variable or point count") from None
    if header.get("flags", "").lower() != "real" or len(names) != count:
        raise BenchError(f"{path}: a real plot of {count} variables expected")
    values = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if values.size != count * points:
        raise BenchError(f"{path}: {values.size} values, {count * points} expected")
    table = values.reshape(points, count)
    return {name.removeprefix("v(").removesuffix(")"): table[:, column]
            for column, name in enumerate(names)}


def held_values(time, values, hold):
    """For start times t, the smallest of `values` over [t, t + hold], the
    waveform taken as straight lines between its points.

    The starts are the simulator's points and a grid of hold / GRID_STEPS,
    and each window ends on the last point at or before t + hold less one
    grid step. Any interval of `hold` then holds a whole window, so the value
    read is never below the one held, and above it by at most what the
    waveform moves in one grid step. Returns (starts, held); with hold = 0
    the points themselves.
    """
    if hold <= 0:
        return time, values
    if time[-1] - time[0] < hold:
        raise BenchError(f"the window of {(time[-1] - time[0]) * 1e9:.3g} ns is shorter than "
                         f"the {hold * 1e9:.3g} ns a voltage must be held")
    step = hold / GRID_STEPS
    fine = np.union1d(np.arange(time[0], time[-1], step), time)
    resampled = np.interp(fine, time, values)
    slack = hold * 1e-9
    first = np.flatnonzero(fine + hold <= time[-1] + slack)
    last = np.searchsorted(fine, fine[first] + hold - step + slack, side="right") - 1
    lengths = last - first + 1

    # smallest value over each [first, last], from a sparse table of minima
    # over runs of 1, 2, 4 ... points
    table = [resampled]
    while 2 ** len(table) <= lengths.max():
        span = 2 ** (len(table) - 1)
        table.append(np.minimum(table[-1][:-span], table[-1][span:]))
    level = np.floor(np.log2(lengths)).astype(int)
    held = np.empty(first.size)
    for k in np.unique(level):
        chosen = level == k
        lows = table[k]
        held[chosen] = np.minimum(lows[first[chosen]], lows[last[chosen] - 2 ** k + 1])
    return fine[first], held


def worst_stress(devices, vectors, start, stop=None, hold=0.0):
    """The largest |Vgs|, |Vgd| and |Vds| of each device between `start` and
    `stop`, held for `hold` seconds or longer (0: the instantaneous value)."""
    if not devices:
        raise BenchError("no device to judge")
    time = vectors.get("time")
    if time is None:
        raise BenchError("the run has no time vector")
    window = time >= start
    if stop is not None:
        window &= time <= stop
    if not window.any():
        raise BenchError(f"the run holds no point after {start:.4g} s")
    time = time[window]
    zero = np.zeros_like(time)

    def voltage(node):
        if node == GROUND:
            return zero
        if node not in vectors:
            raise BenchError(f"the run saved no node {node}")
        values = vectors[node][window]
        if not np.all(np.isfinite(values)):
            raise BenchError(f"node {node} has a value that is not finite")
        return values

    results = []
    for device in devices:
        worst = None
        for pair, first, second in PAIRS:
            difference = np.abs(voltage(getattr(device, first)) - voltage(getattr(device, second)))
            starts, held = held_values(time, difference, hold)
            index = int(np.argmax(held))
            if worst is None or held[index] > worst.volts:
                worst = Stress(device, pair, float(held[index]), float(starts[index]))
        results.append(worst)
    return sorted(results, key=lambda stress: stress.volts, reverse=True)


def check_switching(vectors, start, swing):
    """Each memory-switch line must rise through mid-supply in every conversion."""
    time = vectors["time"]
    window = time >= start
    for line in SWITCH_LINES:
        if line not in vectors:
            raise BenchError(f"the run saved no node {line}")
        high = vectors[line][window] > swing / 2
        rises = int(np.count_nonzero(high[1:] & ~high[:-1]))
        if rises < CONVERSIONS:
            raise BenchError(f"{line} rose {rises} times after reset release, fewer than the "
                             f"{CONVERSIONS} conversions: the converter did not run")


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def fill(template, header, cells_path, root, nodes):
    saves = [f"v({node})" for node in nodes]
    lines = [" ".join(saves[k:k + 6]) for k in range(0, len(saves), 6)]
    return (template.replace("$HEADER", header).replace("$CELLS", cells_path)
            .replace("$ROOT", root).replace("$SAVE", "\n+ ".join(lines)))


def terminals(stress):
    device = stress.device
    return {"gs": (device.gate, device.source), "gd": (device.gate, device.drain),
            "ds": (device.drain, device.source)}[stress.pair]


def table(results):
    """The worst devices, one row for the fingers that share their nets."""
    groups = {}
    for stress in results:
        device = stress.device
        key = (device.name.rsplit(".", 1)[0], device.gate, frozenset((device.drain, device.source)))
        groups.setdefault(key, []).append(stress)
    lines = [f"{'device':<24} {'fingers':>7} {'cell':<9} {'pair':<4} {'nodes':<44} {'volts':>6} {'at (us)':>8}"]
    for members in list(groups.values())[:SHOWN]:
        stress = members[0]
        nodes = " ".join(terminals(stress))
        lines.append(f"{stress.device.name:<24} {len(members):>7} {stress.device.cell:<9} {stress.pair:<4} "
                     f"{nodes:<44} {stress.volts:6.3f} {stress.instant * 1e6:8.4f}")
    return "\n".join(lines)


def main(folder, header, cells_path):
    root = str(Path.cwd())
    template = (Path(root) / DECK).read_text()
    sources = [path for path in included(fill(template, header, cells_path, root, [])) if path != header]
    cells = netlist.read_cells("\n".join(Path(path).read_text() for path in sources))
    devices = core_devices(cells, top_nodes(template))

    control = Path(root) / CONTROL
    if not control.is_file():
        raise BenchError(f"no compiled control at {control} (make rtl)")
    shutil.copy(control, Path(folder) / CONTROL.name)
    output = run_ngspice(folder, "stress", fill(template, header, cells_path, root, saved_nodes(devices)))
    times = printed_values(output, ["from_s", "steady_s", "end_s"])
    start, steady, end = times["from_s"], times["steady_s"], times["end_s"]
    vectors = read_binary_raw(Path(folder) / "stress.raw")
    check_switching(vectors, start, float(os.environ["SIGNOFF_VDD"]))
    held = worst_stress(devices, vectors, steady, end, HOLD_S)
    instant = worst_stress(devices, vectors, start)
    startup = worst_stress(devices, vectors, start, steady, HOLD_S)

    hold_ns = HOLD_S * 1e9
    print(f"held {hold_ns:g} ns or longer, conversions after the start-up one, "
          f"{steady * 1e6:.4f} to {end * 1e6:.4f} us (at: start of the hold)")
    print(table(held))
    print(f"\ninstantaneous, from reset release at {start * 1e6:.4f} us")
    print(table(instant))
    print(f"\nheld {hold_ns:g} ns or longer, start-up conversion, {start * 1e6:.4f} to {steady * 1e6:.4f} us")
    print(table(startup))
    print(f"devices = {len(devices)}")
    print(f"held_terminal_v = {held[0].volts:.4f}")
    print(f"instant_terminal_v = {instant[0].volts:.4f}")
    print(f"startup_held_v = {startup[0].volts:.4f}")


if __name__ == "__main__":
    try:
        main(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        sys.exit(f"stress: {error} is not set")
    except (BenchError, netlist.NetlistError) as error:
        sys.exit(f"stress: {error}")
