# ----------------------------------------------------------------------------
# test_tables.py  --  device tables from known laws, and broken ones
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from melsi import tables

# id = I0 (W/L) exp(vgs/A) exp(vds/B), which the log interpolation reproduces exactly
I0 = 1e-8
A = 0.1
B = 0.4
WIDTHS = (1.0, 4.0)
LENGTHS = (0.5, 2.0)
VDS = (0.1, 0.2, 0.5)
VGS = tuple(round(0.1 * k, 3) for k in range(11))


def law(w, l, vgs, vds):
    return I0 * (w / l) * math.exp(vgs / A) * math.exp(vds / B)


def device_row(w, l, vds, vgs):
    current = law(w, l, vgs, vds)
    cgg = 8e-15 * w * l
    return (w, l, vds, vgs, current, current / A, current / B, 1 / A, 0.5, cgg, 0.7 * cgg, 0.2 * cgg,
            current / A / (2 * math.pi * cgg), 3e-20 * current, 1e-21 * current)


def write_device_table(path, rows=None, kind="device", corner="tt"):
    rows = rows if rows is not None else [device_row(w, l, vds, vgs) for w in WIDTHS for l in LENGTHS
                                          for vds in VDS for vgs in VGS]
    tables.write_table(path, tables.metadata(corner, 27, 1.8, kind), tables.DEVICE_COLUMNS, rows)
    return path


@pytest.fixture
def table_file(tmp_path):
    return write_device_table(tmp_path / "nfet_01v8.csv")


# ----------------------------------------------------------------------------
# Reading back
# ----------------------------------------------------------------------------

def test_grid_point_reads_back(table_file):
    table = tables.read_device_table(table_file)
    point = table.point(4.0, 2.0, 0.3, 0.2)
    assert point["id_a"] == pytest.approx(law(4, 2, 0.3, 0.2), rel=1e-6)
    assert point["gm_s"] == pytest.approx(law(4, 2, 0.3, 0.2) / A, rel=1e-6)
    assert point["gds_s"] == pytest.approx(law(4, 2, 0.3, 0.2) / B, rel=1e-6)
    assert point["cgg_f"] == pytest.approx(8e-15 * 8, rel=1e-6)
    assert point["vth_v"] == pytest.approx(0.5)
    assert table.meta.corner == "tt" and table.meta.vdd == 1.8 and table.meta.temp == 27


def test_between_grid_points(table_file):
    table = tables.read_device_table(table_file)
    point = table.point(2.0, 1.0, 0.35, 0.3)
    assert point["id_a"] == pytest.approx(law(2, 1, 0.35, 0.3), rel=1e-5)
    assert point["cgg_f"] == pytest.approx(8e-15 * 2, rel=1e-5)
    assert point["ft_hz"] == pytest.approx(law(2, 1, 0.35, 0.3) / A / (2 * math.pi * 16e-15), rel=1e-5)


def test_bias_for_a_current(table_file):
    curves = tables.read_device_table(table_file).device(2.0, 1.0)
    current = 3e-6
    vgs = curves.vgs_for(current, 0.2)
    assert vgs == pytest.approx(A * math.log(current / (I0 * 2 * math.exp(0.2 / B))), abs=1e-6)
    vds = curves.vds_for(current, 0.45)
    assert vds == pytest.approx(B * math.log(current / (I0 * 2 * math.exp(0.45 / A))), abs=1e-6)


def test_outside_the_grid_fails(table_file):
    table = tables.read_device_table(table_file)
    with pytest.raises(tables.TableError, match="w = 8"):
        table.point(8.0, 1.0, 0.3, 0.2)
    with pytest.raises(tables.TableError, match="outside"):
        table.device(2.0, 1.0).vgs_for(1.0, 0.2)


def test_noise_gap_is_kept_and_current_gap_fails(tmp_path):
    rows = [list(device_row(w, l, vds, vgs)) for w in WIDTHS for l in LENGTHS for vds in VDS for vgs in VGS]
    rows[5][13] = float("nan")
    table = tables.read_device_table(write_device_table(tmp_path / "gap.csv", rows))
    assert np.isnan(table.values["sid_a2_per_hz"]).sum() == 1
    rows[5][4] = float("nan")
    with pytest.raises(tables.TableError, match="id_a is not finite"):
        tables.read_device_table(write_device_table(tmp_path / "bad.csv", rows))


# ----------------------------------------------------------------------------
# Broken tables
# ----------------------------------------------------------------------------

def test_truncated_table_fails(table_file):
    lines = table_file.read_text().splitlines()
    table_file.write_text("\n".join(lines[:-7]) + "\n")
    with pytest.raises(tables.TableError, match="rows for a grid"):
        tables.read_device_table(table_file)


def test_line_cut_short_fails(table_file):
    text = table_file.read_text()
    table_file.write_text(text[:-40])
    with pytest.raises(tables.TableError, match="fields"):
        tables.read_device_table(table_file)


def test_garbled_number_fails(table_file):
    lines = table_file.read_text().splitlines()
    fields = lines[20].split(",")
    fields[5] = "4.1e-0S"
    lines[20] = ",".join(fields)
    table_file.write_text("\n".join(lines) + "\n")
    with pytest.raises(tables.TableError, match="gm_s"):
        tables.read_device_table(table_file)


def test_repeated_point_fails(table_file):
    lines = table_file.read_text().splitlines()
    lines[-1] = lines[-2]
    table_file.write_text("\n".join(lines) + "\n")
    with pytest.raises(tables.TableError, match="twice"):
        tables.read_device_table(table_file)


def test_header_is_checked(tmp_path, table_file):
    lines = table_file.read_text().splitlines()
    (tmp_path / "nocorner.csv").write_text("\n".join(line for line in lines if "corner" not in line) + "\n")
    with pytest.raises(tables.TableError, match="corner"):
        tables.read_device_table(tmp_path / "nocorner.csv")
    switch = write_device_table(tmp_path / "switch.csv", kind="switch")
    with pytest.raises(tables.TableError, match="switch table"):
        tables.read_device_table(switch)
    with pytest.raises(tables.TableError, match="missing"):
        tables.read_device_table(tmp_path / "absent.csv")


# ----------------------------------------------------------------------------
# ngspice columns
# ----------------------------------------------------------------------------

def write_columns(path, rows, values, cell="1.0e-3"):
    path.write_text("".join(" 0.0" + f" {cell}" * values + "\n" for _ in range(rows)))
    return path


def test_columns_read(tmp_path):
    data = tables.read_columns(write_columns(tmp_path / "a.txt", 4, 3), 4, 3)
    assert data.shape == (4, 4) and data[0, 1] == 1e-3


def test_short_or_garbled_columns_fail(tmp_path):
    with pytest.raises(tables.TableError, match="3 rows, 4 expected"):
        tables.read_columns(write_columns(tmp_path / "a.txt", 3, 3), 4, 3)
    with pytest.raises(tables.TableError, match="columns"):
        tables.read_columns(write_columns(tmp_path / "b.txt", 4, 2), 4, 3)
    with pytest.raises(tables.TableError, match="not a number"):
        tables.read_columns(write_columns(tmp_path / "c.txt", 4, 3, cell="1.0e-3x"), 4, 3)
    with pytest.raises(tables.TableError, match="not finite"):
        tables.read_columns(write_columns(tmp_path / "d.txt", 4, 3, cell="nan"), 4, 3)
    assert np.isnan(tables.read_columns(write_columns(tmp_path / "e.txt", 4, 3, cell="-nan"), 4, 3, gaps=True)[0, 1])
    with pytest.raises(tables.TableError, match="not finite"):
        tables.read_columns(write_columns(tmp_path / "f.txt", 4, 3, cell="inf"), 4, 3, gaps=True)


def synthetic_runs(device):
    """DC and noise columns in which every value names its point, device and quantity."""
    sign = -1 if device.startswith("p") else 1
    count = len(tables.WIDTHS) * len(tables.LENGTHS)
    points = len(tables.VDS) * tables.VGS_POINTS
    p = np.arange(points)[:, None, None]
    k = np.arange(count)[None, :, None]
    q = np.arange(len(tables.OPERATING))[None, None, :]
    values = (1 + p) * 1e-6 + (1 + k) * 1e-9 + (1 + q) * 1e-12
    scale = np.tile(sign * tables.vgs_grid(), len(tables.VDS))[:, None]
    sweep = np.hstack([scale, values.reshape(points, -1)])
    sources = len(tables.WHITE_SOURCES) + 1
    noise = np.full((points, count * sources), 1e-10)
    noise[:, 3::sources] = 2e-10
    return sweep, np.hstack([np.zeros((points, 1)), noise])


def test_device_rows_take_each_quantity_from_its_own_column():
    sweep, noise = synthetic_runs("nfet_01v8")
    rows = tables.device_rows(sweep, noise, "nfet_01v8")
    points = len(tables.VDS) * tables.VGS_POINTS
    device, point = len(tables.LENGTHS) + 3, 100
    column = dict(zip(tables.DEVICE_COLUMNS, rows[device * points + point]))
    assert column["w_um"] == tables.WIDTHS[1] and column["l_um"] == tables.LENGTHS[3]
    assert column["vds_v"] == tables.VDS[100 // tables.VGS_POINTS]
    assert column["vgs_v"] == pytest.approx(tables.vgs_grid()[100 % tables.VGS_POINTS])

    def value(q):
        return (1 + point) * 1e-6 + (1 + device) * 1e-9 + (1 + q) * 1e-12

    index = {name: i for i, name in enumerate(tables.OPERATING)}
    assert column["id_a"] == pytest.approx(value(index["id"]))
    assert column["gds_s"] == pytest.approx(value(index["gds"]))
    assert column["cgg_f"] == pytest.approx(sum(value(index[n]) for n in ("cgg", "cgso", "cgdo", "cgbo")))
    assert column["cgs_f"] == pytest.approx(value(index["cgso"]) - value(index["cgs"]))
    assert column["sid_a2_per_hz"] == pytest.approx(3e-20 / (tables.NOISE_HIGH - tables.NOISE_LOW))
    assert column["sfl_a2_per_hz"] == pytest.approx(
        4e-20 / (tables.NOISE_LOW * math.log(tables.NOISE_HIGH / tables.NOISE_LOW)))


def test_pmos_run_needs_its_negative_sweep():
    sweep, noise = synthetic_runs("pfet_01v8")
    rows = tables.device_rows(sweep, noise, "pfet_01v8")
    assert rows[5][3] == pytest.approx(5 * tables.VGS_STEP)
    with pytest.raises(tables.TableError, match="grid"):
        tables.device_rows(sweep, noise, "nfet_01v8")


def test_switch_rows_keep_the_drives_apart():
    count = len(tables.SWITCH_WIDTHS) * len(tables.SWITCH_LENGTHS)
    values = np.zeros((tables.NODE_POINTS, count, len(tables.DRIVES), len(tables.SWITCH_OPERATING)))
    qd = tables.SWITCH_OPERATING.index("qd")
    qs = tables.SWITCH_OPERATING.index("qs")
    values[:, :, 0, qd] = values[:, :, 0, qs] = -1e-16
    values[:, :, 1, qd] = values[:, :, 1, qs] = -3e-16
    columns = np.hstack([tables.node_grid()[:, None], values.reshape(tables.NODE_POINTS, -1)])
    rows = tables.switch_rows(columns, 1.62)
    plain = [row for row in rows if row[2] == "plain"]
    boot = [row for row in rows if row[2] == "bootstrapped"]
    assert plain[10][5] == pytest.approx(2e-16) and boot[10][5] == pytest.approx(6e-16)
    assert plain[10][4] == pytest.approx(1.62 - plain[10][3]) and boot[10][4] == pytest.approx(1.62)
