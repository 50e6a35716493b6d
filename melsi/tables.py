# ----------------------------------------------------------------------------
# tables.py  --  device and switch tables from the kit's models
# ----------------------------------------------------------------------------
"""Source and bulk are tied in every sweep, so the tables hold values at
Vsb = 0. PMOS values are magnitudes (Vsg, Vsd, the current, the threshold).
"""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MODELS = {"nfet_01v8": "sky130_fd_pr__nfet_01v8", "pfet_01v8": "sky130_fd_pr__pfet_01v8"}

# ----------------------------------------------------------------------------
# Grids
# ----------------------------------------------------------------------------

WIDTHS = (0.42, 1.0, 2.0, 4.0, 8.0, 16.0)
LENGTHS = (0.15, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 7.0, 10.0, 15.0)
VDS = (0.05, 0.075, 0.1, 0.125, 0.15, 0.175, 0.2, 0.225, 0.25, 0.3, 0.35, 0.4,
       0.5, 0.6, 0.8, 1.0, 1.2, 1.5, 2.0)
VGS_STEP = 0.025
VGS_POINTS = 81

SWITCH_WIDTHS = (0.42, 1.0, 2.0)
SWITCH_LENGTHS = (0.15, 0.25, 0.35, 0.5, 1.0)
NODE_STEP = 0.025
NODE_POINTS = 65
DRIVES = ("plain", "bootstrapped")

# The channel source alone (.id, with the series resistors) is flat in
# frequency, so a narrow band at 1 MHz gives its density. The body resistors'
# noise is left out, because it reaches the drain only above about 100 MHz.
NOISE_LOW = 1e6
NOISE_HIGH = 1.1e6
WHITE_SOURCES = ("id", "rd", "rs")
FLICKER_SOURCE = "1overf"

# The noise model can return nan at a few extreme biases (seen at Vgs = 2 V,
# Vds = 0.05 V on a short device at ff_cold). Such a point stays nan in the
# noise columns alone, and any figure interpolated from it fails.
GAP_COLUMNS = {"sid_a2_per_hz", "sfl_a2_per_hz"}

DEVICE_COLUMNS = ("w_um", "l_um", "vds_v", "vgs_v", "id_a", "gm_s", "gds_s", "gm_id_per_v",
                  "vth_v", "cgg_f", "cgs_f", "cgd_f", "ft_hz", "sid_a2_per_hz", "sfl_a2_per_hz")
SWITCH_COLUMNS = ("w_um", "l_um", "drive", "v_node", "vgs_v", "q_channel_c", "c_channel_f",
                  "c_overlap_f", "vth_v")
OPERATING = ("id", "gm", "gds", "vth", "cgg", "cgs", "cgd", "cgso", "cgdo", "cgbo")
SWITCH_OPERATING = ("qd", "qs", "cgg", "cgso", "cgdo", "vth")

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
FAILURE = re.compile(r"error|abort|singular|too small|not converge|no such|not available", re.IGNORECASE)


class TableError(RuntimeError):
    """A table or a simulator output that is missing, incomplete or garbled."""


def vgs_grid():
    return np.round(np.arange(VGS_POINTS) * VGS_STEP, 6)


def node_grid():
    return np.round(np.arange(NODE_POINTS) * NODE_STEP, 6)


def geometry(w):
    """Junction areas and perimeters of a plain device, as every block draws them."""
    area = w * 0.29
    perimeter = 2 * (w + 0.29)
    return f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}"


def devices(widths, lengths):
    return [(w, l) for w in widths for l in lengths]


def instance(k, model):
    return f"m.x{k}.m{model}"


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def sweep_deck(header, device, output):
    """DC run: every device on one gate and one drain, Vgs swept at each Vds."""
    model = MODELS[device]
    sign = -1 if device.startswith("p") else 1
    grid = devices(WIDTHS, LENGTHS)
    lines = [f"{device} operating points", f".include {header}", "Vg g 0 0", "Vd d 0 0"]
    lines += [f"X{k} d g 0 0 {model} w={w:g} l={l:g} {geometry(w)}" for k, (w, l) in enumerate(grid, 1)]
    vectors = [f"@{instance(k, model)}[{name}]" for k in range(1, len(grid) + 1) for name in OPERATING]
    stop = sign * VGS_STEP * (VGS_POINTS - 1)
    lines += [".control", "set wr_singlescale", "set appendwrite", "save " + " ".join(vectors),
              "foreach vds " + " ".join(f"{sign * v:g}" for v in VDS),
              "alter vd dc = $vds",
              f"dc vg 0 {stop:g} {sign * VGS_STEP:g}",
              f"wrdata {output} " + " ".join(vectors),
              "destroy all", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n", len(vectors)


def noise_names(count, model):
    sources = WHITE_SOURCES + (FLICKER_SOURCE,)
    return [f'"onoise_total.{instance(k, model)}.{source}"' for k in range(1, count + 1) for source in sources]


def noise_deck(header, device, width, output):
    """Noise run of one width: the drain current of every length into one sense source.

    One deck a width keeps each run's list of noise vectors short, because
    ngspice looks every written name up through the whole list.
    """
    model = MODELS[device]
    sign = -1 if device.startswith("p") else 1
    lines = [f"{device} channel noise, w = {width:g} um", f".include {header}", "Vg g 0 0 ac 1",
             "Vd d 0 0", "Hsense sense 0 Vd 1"]
    lines += [f"X{k} d g 0 0 {model} w={width:g} l={l:g} {geometry(width)}" for k, l in enumerate(LENGTHS, 1)]
    names = noise_names(len(LENGTHS), model)
    lines += [".control", "set wr_singlescale", "set appendwrite",
              "foreach vds " + " ".join(f"{sign * v:g}" for v in VDS),
              "alter vd dc = $vds",
              "foreach vgs " + " ".join(f"{sign * v:g}" for v in vgs_grid()),
              "alter vg dc = $vgs",
              f"noise v(sense) vg lin 2 {NOISE_LOW:g} {NOISE_HIGH:g} 1",
              f"wrdata {output} " + " ".join(names),
              "destroy all", "end", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n", len(names)


def switch_deck(header, output):
    """On switches with drain and source on one swept node, gate at VDDD or node + VDDD."""
    model = MODELS["nfet_01v8"]
    grid = devices(SWITCH_WIDTHS, SWITCH_LENGTHS)
    lines = ["switch channel charge", f".include {header}", "Vnode n 0 0", "Vplain gp 0 {vddd}",
             "Vboot gb n {vddd}"]
    k = 0
    for w, l in grid:
        for gate in ("gp", "gb"):
            k += 1
            lines.append(f"X{k} n {gate} n 0 {model} w={w:g} l={l:g} {geometry(w)}")
    vectors = [f"@{instance(j, model)}[{name}]" for j in range(1, k + 1) for name in SWITCH_OPERATING]
    stop = NODE_STEP * (NODE_POINTS - 1)
    lines += [".control", "set wr_singlescale", "save " + " ".join(vectors),
              f"dc vnode 0 {stop:g} {NODE_STEP:g}",
              f"wrdata {output} " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n", len(vectors)


# ----------------------------------------------------------------------------
# Running ngspice and reading its columns
# ----------------------------------------------------------------------------

def run_ngspice(folder, name, text):
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=3600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise TableError(f"{name}: ngspice did not run: {error}") from None
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode != 0:
        raise TableError(f"{name}: ngspice exited with {done.returncode}, see {name}.log")
    bad = [line for line in output.splitlines() if FAILURE.search(line)]
    if bad:
        raise TableError(f"{name}: {bad[0].strip()} (see {name}.log)")


def read_columns(path, rows, values, gaps=False):
    """A wrdata file of `rows` lines, each a scale column and `values` numbers.

    With gaps, a value that ngspice wrote as nan is kept as one.
    """
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    data = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != values + 1:
            raise TableError(f"{path}:{number}: {len(fields)} columns, {values + 1} expected")
        try:
            data.append([float(field) for field in fields])
        except ValueError:
            raise TableError(f"{path}:{number}: not a number in {line.strip()[:60]}") from None
    if len(data) != rows:
        raise TableError(f"{path}: {len(data)} rows, {rows} expected")
    array = np.array(data)
    if np.any(np.isinf(array)) or (not gaps and np.any(np.isnan(array))):
        raise TableError(f"{path}: a value is not finite")
    return array


# ----------------------------------------------------------------------------
# Tables from the runs
# ----------------------------------------------------------------------------

def device_rows(sweep, noise, device):
    """Rows of the device table from the DC and noise columns."""
    sign = -1 if device.startswith("p") else 1
    grid = devices(WIDTHS, LENGTHS)
    points = len(VDS) * VGS_POINTS
    expected = np.tile(sign * vgs_grid(), len(VDS))
    if not np.allclose(sweep[:, 0], expected, atol=1e-6):
        raise TableError(f"{device}: the DC run's Vgs column is not the table's grid")

    values = sweep[:, 1:].reshape(points, len(grid), len(OPERATING))
    sources = len(WHITE_SOURCES) + 1
    densities = noise[:, 1:].reshape(points, len(grid), sources) ** 2
    white = densities[:, :, :len(WHITE_SOURCES)].sum(axis=2) / (NOISE_HIGH - NOISE_LOW)
    flicker = densities[:, :, -1] / (NOISE_LOW * math.log(NOISE_HIGH / NOISE_LOW))

    column = {name: values[:, :, i] for i, name in enumerate(OPERATING)}
    current = np.abs(column["id"])
    cgg = column["cgg"] + column["cgso"] + column["cgdo"] + column["cgbo"]
    cgs = -column["cgs"] + column["cgso"]
    cgd = -column["cgd"] + column["cgdo"]
    gm = column["gm"]
    with np.errstate(divide="ignore", invalid="ignore"):
        gm_id = np.where(current > 0, gm / current, 0.0)
        ft = np.where(cgg > 0, gm / (2 * math.pi * cgg), 0.0)

    rows = []
    for k, (w, l) in enumerate(grid):
        for p in range(points):
            vds = VDS[p // VGS_POINTS]
            vgs = vgs_grid()[p % VGS_POINTS]
            rows.append((w, l, vds, vgs, current[p, k], gm[p, k], column["gds"][p, k], gm_id[p, k],
                         abs(column["vth"][p, k]), cgg[p, k], cgs[p, k], cgd[p, k], ft[p, k],
                         white[p, k], flicker[p, k]))
    return rows


def switch_rows(columns, vddd):
    grid = devices(SWITCH_WIDTHS, SWITCH_LENGTHS)
    if not np.allclose(columns[:, 0], node_grid(), atol=1e-6):
        raise TableError("switch: the DC run's node column is not the table's grid")
    values = columns[:, 1:].reshape(NODE_POINTS, len(grid), len(DRIVES), len(SWITCH_OPERATING))
    column = {name: values[..., i] for i, name in enumerate(SWITCH_OPERATING)}
    charge = -(column["qd"] + column["qs"])
    overlap = column["cgso"] + column["cgdo"]
    rows = []
    for k, (w, l) in enumerate(grid):
        for d, drive in enumerate(DRIVES):
            for p, node in enumerate(node_grid()):
                vgs = vddd if drive == "bootstrapped" else vddd - node
                rows.append((w, l, drive, node, vgs, charge[p, k, d], column["cgg"][p, k, d],
                             overlap[p, k, d], column["vth"][p, k, d]))
    return rows


def metadata(corner, temp, vdd, kind):
    return [f"# table = {kind}", f"# corner = {corner}", f"# temp = {temp:g}", f"# vdd = {vdd:g}",
            "# made by melsi/tables.py from the kit's models"]


def write_table(path, header, columns, rows):
    lines = list(header) + [",".join(columns)]
    for row in rows:
        lines.append(",".join(field if isinstance(field, str) else f"{field:.6e}" for field in row))
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Reading tables
# ----------------------------------------------------------------------------

@dataclass
class Meta:
    kind: str
    corner: str
    temp: float
    vdd: float


def read_meta(path, lines, kind):
    found = {}
    for line in lines:
        if not line.startswith("#"):
            break
        if "=" in line:
            key, value = line[1:].split("=", 1)
            found[key.strip()] = value.strip()
    for key in ("table", "corner", "temp", "vdd"):
        if key not in found:
            raise TableError(f"{path}: no '{key}' line in the header")
    if found["table"] != kind:
        raise TableError(f"{path}: a {found['table']} table, {kind} expected")
    try:
        return Meta(kind, found["corner"], float(found["temp"]), float(found["vdd"]))
    except ValueError:
        raise TableError(f"{path}: temperature or supply is not a number") from None


def read_rows(path, columns, kind, text_columns=()):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    lines = path.read_text().splitlines()
    meta = read_meta(path, lines, kind)
    body = [line for line in lines if line and not line.startswith("#")]
    if not body or tuple(body[0].split(",")) != tuple(columns):
        raise TableError(f"{path}: the column line is not {','.join(columns)}")
    data = {name: [] for name in columns}
    for number, line in enumerate(body[1:], 2):
        fields = line.split(",")
        if len(fields) != len(columns):
            raise TableError(f"{path}: data line {number} has {len(fields)} fields, {len(columns)} expected")
        for name, field in zip(columns, fields):
            if name in text_columns:
                data[name].append(field)
                continue
            try:
                value = float(field)
            except ValueError:
                raise TableError(f"{path}: data line {number}: {name} is '{field}'") from None
            if math.isinf(value) or (math.isnan(value) and name not in GAP_COLUMNS):
                raise TableError(f"{path}: data line {number}: {name} is not finite")
            data[name].append(value)
    return meta, {name: (np.array(values) if name not in text_columns else values)
                  for name, values in data.items()}


def grid_axis(path, values, name):
    axis = np.unique(values)
    if len(axis) < 2:
        raise TableError(f"{path}: fewer than two values of {name}")
    return axis


def read_device_table(path):
    """The table of one device type, checked to fill its grid exactly once."""
    meta, data = read_rows(path, DEVICE_COLUMNS, "device")
    axes = [grid_axis(path, data[name], name) for name in ("w_um", "l_um", "vds_v", "vgs_v")]
    shape = tuple(len(axis) for axis in axes)
    count = len(data["w_um"])
    if count != int(np.prod(shape)):
        raise TableError(f"{path}: {count} rows for a grid of {'x'.join(map(str, shape))}")
    index = [np.searchsorted(axis, data[name]) for axis, name in zip(axes, ("w_um", "l_um", "vds_v", "vgs_v"))]
    flat = np.ravel_multi_index(index, shape)
    if len(np.unique(flat)) != count:
        raise TableError(f"{path}: a grid point appears twice")
    order = np.argsort(flat)
    values = {name: data[name][order].reshape(shape) for name in DEVICE_COLUMNS[4:]}
    return DeviceTable(meta, *axes, values, str(path))


def read_switch_table(path):
    meta, data = read_rows(path, SWITCH_COLUMNS, "switch", text_columns=("drive",))
    tables = {}
    for drive in DRIVES:
        chosen = np.array([value == drive for value in data["drive"]])
        if not chosen.any():
            raise TableError(f"{path}: no rows for the {drive} drive")
        part = {name: data[name][chosen] for name in SWITCH_COLUMNS if name != "drive"}
        axes = [grid_axis(path, part[name], name) for name in ("w_um", "l_um", "v_node")]
        shape = tuple(len(axis) for axis in axes)
        if len(part["w_um"]) != int(np.prod(shape)):
            raise TableError(f"{path}: {len(part['w_um'])} {drive} rows for a grid of "
                             f"{'x'.join(map(str, shape))}")
        index = [np.searchsorted(axis, part[name]) for axis, name in zip(axes, ("w_um", "l_um", "v_node"))]
        flat = np.ravel_multi_index(index, shape)
        if len(np.unique(flat)) != len(flat):
            raise TableError(f"{path}: a {drive} grid point appears twice")
        order = np.argsort(flat)
        values = {name: part[name][order].reshape(shape) for name in SWITCH_COLUMNS[4:]}
        tables[drive] = SwitchTable(meta, drive, axes[0], axes[1], axes[2], values, str(path))
    return tables


# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------

# Per-width values scale with W, so they are interpolated per um; every
# positive quantity is interpolated on its logarithm, the threshold linearly.
PER_WIDTH = {"id_a", "gm_s", "gds_s", "cgg_f", "cgs_f", "cgd_f", "sid_a2_per_hz", "sfl_a2_per_hz",
             "q_channel_c", "c_channel_f", "c_overlap_f"}
LINEAR = {"vth_v", "vgs_v"}


def bracket(axis, value, name, source):
    """Lower index and weight of `value` on a sorted axis, on a log scale."""
    if value < axis[0] * (1 - 1e-9) or value > axis[-1] * (1 + 1e-9):
        raise TableError(f"{source}: {name} = {value:g} lies outside {axis[0]:g} to {axis[-1]:g}")
    i = int(np.clip(np.searchsorted(axis, value) - 1, 0, len(axis) - 2))
    weight = (math.log(value) - math.log(axis[i])) / (math.log(axis[i + 1]) - math.log(axis[i]))
    return i, min(max(weight, 0.0), 1.0)


def blend(values, weights, name):
    """Weighted mean of arrays, geometric where every one is positive."""
    if name not in LINEAR:
        stacked = np.stack(values)
        positive = np.all(stacked > 0, axis=0)
        with np.errstate(divide="ignore", invalid="ignore"):
            logs = sum(weight * np.log(np.where(positive, value, 1.0)) for weight, value in zip(weights, values))
        linear = sum(weight * value for weight, value in zip(weights, values))
        return np.where(positive, np.exp(logs), linear)
    return sum(weight * value for weight, value in zip(weights, values))


def shape_slice(widths, lengths, values, w, l, source):
    """Every quantity of a device of width w and length l, over the rest of the grid."""
    i, a = bracket(widths, w, "w", source)
    j, b = bracket(lengths, l, "l", source)
    corners = [((i, j), (1 - a) * (1 - b)), ((i + 1, j), a * (1 - b)),
               ((i, j + 1), (1 - a) * b), ((i + 1, j + 1), a * b)]
    result = {}
    for name, array in values.items():
        if name in PER_WIDTH:
            parts = [array[ij] / widths[ij[0]] for ij, _ in corners]
            result[name] = blend(parts, [weight for _, weight in corners], name) * w
        else:
            result[name] = blend([array[ij] for ij, _ in corners], [weight for _, weight in corners], name)
    return result


def along(axis, value, name, source):
    """Lower index and linear weight of `value` on a sorted axis."""
    if value < axis[0] - 1e-9 or value > axis[-1] + 1e-9:
        raise TableError(f"{source}: {name} = {value:g} lies outside {axis[0]:g} to {axis[-1]:g}")
    i = int(np.clip(np.searchsorted(axis, value) - 1, 0, len(axis) - 2))
    weight = (value - axis[i]) / (axis[i + 1] - axis[i])
    return i, min(max(weight, 0.0), 1.0)


@dataclass
class DeviceTable:
    meta: Meta
    widths: np.ndarray
    lengths: np.ndarray
    vds: np.ndarray
    vgs: np.ndarray
    values: dict
    source: str

    def device(self, w, l):
        return DeviceCurves(self, shape_slice(self.widths, self.lengths, self.values, w, l, self.source), w, l)

    def point(self, w, l, vgs, vds):
        return self.device(w, l).point(vgs, vds)


@dataclass
class DeviceCurves:
    """One device shape: every quantity over Vds and Vgs."""
    table: DeviceTable
    values: dict
    w: float
    l: float

    def column(self, vds):
        """Every quantity against Vgs at one Vds."""
        i, a = along(self.table.vds, vds, "vds", self.table.source)
        return {name: blend([array[i], array[i + 1]], [1 - a, a], name) for name, array in self.values.items()}

    def point(self, vgs, vds):
        column = self.column(vds)
        j, b = along(self.table.vgs, vgs, "vgs", self.table.source)
        found = {name: float(blend([array[j], array[j + 1]], [1 - b, b], name)) for name, array in column.items()}
        found["gm_id_per_v"] = found["gm_s"] / found["id_a"] if found["id_a"] > 0 else 0.0
        found["ft_hz"] = found["gm_s"] / (2 * math.pi * found["cgg_f"]) if found["cgg_f"] > 0 else 0.0
        found["vgs_v"] = vgs
        found["vds_v"] = vds
        return found

    def vgs_for(self, current, vds):
        """Vgs at which the device carries `current` with this Vds."""
        column = self.column(vds)
        return crossing(self.table.vgs, column["id_a"], current, "vgs", self.table.source,
                        f"{self.w:g}/{self.l:g} at Vds {vds:g} V")

    def at_current(self, current, vds):
        return self.point(self.vgs_for(current, vds), vds)

    def vds_for(self, current, vgs):
        """Vds at which the device carries `current` with this Vgs (linear region)."""
        j, b = along(self.table.vgs, vgs, "vgs", self.table.source)
        row = blend([self.values["id_a"][:, j], self.values["id_a"][:, j + 1]], [1 - b, b], "id_a")
        return crossing(self.table.vds, row, current, "vds", self.table.source,
                        f"{self.w:g}/{self.l:g} at Vgs {vgs:g} V")

    def diode(self, current):
        """Vgs of the device as a diode (Vds = Vgs) at `current`."""
        vgs = self.vgs_for(current, min(1.0, self.table.vds[-1]))
        for _ in range(50):
            vds = min(max(vgs, self.table.vds[0]), self.table.vds[-1])
            update = self.vgs_for(current, vds)
            if abs(update - vgs) < 1e-7:
                return update
            vgs = update
        raise TableError(f"{self.table.source}: diode {self.w:g}/{self.l:g} at {current:g} A does not settle")


def crossing(axis, values, target, name, source, what):
    """Where increasing `values` along `axis` reach `target`, on a log scale."""
    if target <= 0:
        raise TableError(f"{source}: {what}: the current must be positive")
    if not np.all(np.diff(values) > 0):
        raise TableError(f"{source}: {what}: the current does not rise along {name}")
    if target < values[0] or target > values[-1]:
        raise TableError(f"{source}: {what}: {target:g} A lies outside {values[0]:g} to {values[-1]:g} A")
    logs = np.log(values)
    k = int(np.clip(np.searchsorted(logs, math.log(target)) - 1, 0, len(axis) - 2))
    weight = (math.log(target) - logs[k]) / (logs[k + 1] - logs[k])
    return float(axis[k] + weight * (axis[k + 1] - axis[k]))


@dataclass
class SwitchTable:
    meta: Meta
    drive: str
    widths: np.ndarray
    lengths: np.ndarray
    nodes: np.ndarray
    values: dict
    source: str

    def point(self, w, l, node):
        curves = shape_slice(self.widths, self.lengths, self.values, w, l, self.source)
        k, c = along(self.nodes, node, "node voltage", self.source)
        found = {name: float(blend([array[k], array[k + 1]], [1 - c, c], name)) for name, array in curves.items()}
        found["v_node"] = node
        return found


# ----------------------------------------------------------------------------
# Command bench
# ----------------------------------------------------------------------------

def make_device_table(folder, header, device, meta):
    folder = Path(folder)
    points = len(VDS) * VGS_POINTS
    sweep_file = folder / f"{device}_sweep.txt"
    sweep_file.unlink(missing_ok=True)
    text, values = sweep_deck(header, device, sweep_file.name)
    run_ngspice(folder, f"{device}_sweep", text)
    sweep = read_columns(sweep_file, points, values)

    parts = []
    for i, width in enumerate(WIDTHS):
        noise_file = folder / f"{device}_noise_w{i}.txt"
        noise_file.unlink(missing_ok=True)
        text, values = noise_deck(header, device, width, noise_file.name)
        run_ngspice(folder, f"{device}_noise_w{i}", text)
        parts.append(read_columns(noise_file, points, values, gaps=True)[:, 1:])
    noise = np.hstack([np.zeros((points, 1))] + parts)

    path = folder / f"{device}.csv"
    write_table(path, metadata(meta.corner, meta.temp, meta.vdd, "device"), DEVICE_COLUMNS,
                device_rows(sweep, noise, device))
    return read_device_table(path)


def make_switch_table(folder, header, meta):
    folder = Path(folder)
    output = folder / "switch.txt"
    output.unlink(missing_ok=True)
    text, values = switch_deck(header, output.name)
    run_ngspice(folder, "switch", text)
    rows = switch_rows(read_columns(output, NODE_POINTS, values), meta.vdd)
    path = folder / "switch.csv"
    write_table(path, metadata(meta.corner, meta.temp, meta.vdd, "switch"), SWITCH_COLUMNS, rows)
    return read_switch_table(path)


def main(folder, header, corner, temp, vddd):
    meta = Meta("", corner, float(temp), float(vddd))
    for device in MODELS:
        table = make_device_table(folder, header, device, meta)
        print(f"{device}_rows = {table.values['id_a'].size}")
        print(f"{device}_noise_gaps = {int(np.isnan(table.values['sid_a2_per_hz']).sum())}")
    switches = make_switch_table(folder, header, meta)
    print(f"switch_rows = {sum(table.values['q_channel_c'].size for table in switches.values())}")


if __name__ == "__main__":
    try:
        main(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_CORNER"],
             os.environ["SIGNOFF_TEMP"], os.environ["SIGNOFF_VDDD"])
    except KeyError as error:
        sys.exit(f"tables: {error} is not set")
    except TableError as error:
        sys.exit(f"tables: {error}")
