# ----------------------------------------------------------------------------
# test_stress.py  --  device nodes and terminal voltages of the stress bench
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from melsi import netlist, stress

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
TOP = ["vdd", "0", "iin", "clk"]


def hierarchy():
    return netlist.read_cells((CASES / "stress_hierarchy.spice").read_text())


def by_name(devices):
    return {device.name: device for device in devices}


def raw_bytes(names, rows, points=None):
    header = ["Title: * test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}",
              "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    return ("\n".join(header) + "\nBinary:\n").encode() + np.asarray(rows, dtype="<f8").tobytes()


# ----------------------------------------------------------------------------
# Devices and nodes
# ----------------------------------------------------------------------------

def test_core_devices_follow_the_ports_up():
    devices = by_name(stress.core_devices(hierarchy(), TOP))
    assert set(devices) == {"xdut.xcore.xc1.x1", "xdut.xcore.xc1.x2", "xdut.xcore.xc1.x3", "xdut.xcore.xsw"}
    first = devices["xdut.xcore.xc1.x1"]
    assert (first.drain, first.gate, first.source) == ("xdut.xcore.xc1.top", "xdut.mn", "iin")
    assert first.cell == "copier"
    # a finger written the other way round keeps its own order
    second = devices["xdut.xcore.xc1.x2"]
    assert (second.drain, second.source) == ("iin", "xdut.xcore.xc1.top")
    assert devices["xdut.xcore.xc1.x3"].source == "vdd"
    assert devices["xdut.xcore.xsw"].source == "xdut.xcore.mid"


def test_ground_is_not_saved():
    devices = stress.core_devices(hierarchy(), TOP)
    nodes = stress.saved_nodes(devices)
    assert "0" not in nodes
    assert "xdut.mn" in nodes


def test_unknown_instance_is_refused():
    text = (CASES / "stress_hierarchy.spice").read_text().replace("XC1 VDD VSS IN MN copier",
                                                                 "XC1 VDD VSS IN MN absent_copier")
    with pytest.raises((stress.BenchError, netlist.NetlistError)):
        stress.core_devices(netlist.read_cells(text), TOP)


def test_wrong_node_count_is_refused():
    with pytest.raises(stress.BenchError):
        stress.core_devices(hierarchy(), TOP[:3])


def test_schematic_memory_switch_driver():
    """The bench's own deck reaches CN1's top-plate switch through the hierarchy."""
    text = "\n".join(path.read_text() for path in sorted((ROOT / "spice").glob("*.spice")))
    deck = (ROOT / "benches" / "stress.sp").read_text()
    devices = by_name(stress.core_devices(netlist.read_cells(text), stress.top_nodes(deck)))
    switch = devices["xdut.xcore.xcn1.xbm3"]
    assert (switch.drain, switch.gate, switch.source) == ("xdut.xcore.xcn1.gsm", "xdut.mn1b",
                                                         "xdut.xcore.xcn1.ctm")
    assert devices["xdut.xcore.xrt.xs1s"].source == "xdut.sum"


def test_deck_includes_are_found():
    deck = (ROOT / "benches" / "stress.sp").read_text()
    paths = stress.included(stress.fill(deck, "/h.spice", "/c.spice", "/root", []))
    assert paths == ["/h.spice", "/c.spice", "/root/spice/core.spice", "/root/spice/melsi.spice"]


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def test_worst_pair_and_instant():
    device = stress.Device("x1", "copier", "d", "g", "0")
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    vectors = {"time": time, "d": np.array([5.0, 0.5, 1.0, 1.2, 0.2]),
               "g": np.array([0.0, 2.0, -1.5, 0.3, 1.0])}
    worst = stress.worst_stress([device], vectors, start=1.0)[0]
    # the 5 V at t = 0 comes before the start and does not count
    assert worst.pair == "gd"
    assert worst.volts == pytest.approx(2.5)
    assert worst.instant == 2.0


def test_results_are_sorted():
    devices = [stress.Device("x1", "c", "a", "b", "0"), stress.Device("x2", "c", "a", "a", "b")]
    vectors = {"time": np.array([0.0, 1.0]), "a": np.array([0.1, 0.2]), "b": np.array([1.0, 3.0])}
    results = stress.worst_stress(devices, vectors, start=0.0)
    assert [result.device.name for result in results] == ["x1", "x2"]
    assert results[0].volts == pytest.approx(3.0)
    assert results[1].volts == pytest.approx(2.8)


def test_missing_node_is_refused():
    device = stress.Device("x1", "copier", "d", "g", "s")
    vectors = {"time": np.array([0.0, 1.0]), "d": np.zeros(2), "g": np.zeros(2)}
    with pytest.raises(stress.BenchError, match="no node s"):
        stress.worst_stress([device], vectors, start=0.0)


def test_empty_window_is_refused():
    device = stress.Device("x1", "copier", "d", "g", "0")
    vectors = {"time": np.array([0.0, 1.0]), "d": np.zeros(2), "g": np.zeros(2)}
    with pytest.raises(stress.BenchError):
        stress.worst_stress([device], vectors, start=2.0)


def test_no_devices_is_refused():
    with pytest.raises(stress.BenchError):
        stress.worst_stress([], {"time": np.array([0.0, 1.0])}, start=0.0)


def test_binary_raw(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(raw_bytes(["time", "v(a)", "v(xdut.b)"], [[0.0, 1.0, 2.0], [1e-9, 1.5, -0.5]]))
    vectors = stress.read_binary_raw(path)
    assert list(vectors) == ["time", "a", "xdut.b"]
    assert vectors["xdut.b"][1] == -0.5


def test_truncated_raw_is_refused(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(raw_bytes(["time", "v(a)"], [[0.0, 1.0], [1e-9, 1.5]], points=3))
    with pytest.raises(stress.BenchError):
        stress.read_binary_raw(path)


def test_missing_raw_is_refused(tmp_path):
    with pytest.raises(stress.BenchError):
        stress.read_binary_raw(tmp_path / "none.raw")


# ----------------------------------------------------------------------------
# A converter at work
# ----------------------------------------------------------------------------

def switching(rises):
    time = np.linspace(0, 10e-6, 2001)
    vectors = {"time": time}
    for line in stress.SWITCH_LINES:
        vectors[line] = 1.8 * (np.sin(2 * np.pi * rises * time / 10e-6) > 0)
    return vectors


def test_switching_lines_pass():
    stress.check_switching(switching(stress.CONVERSIONS + 1), 0.0, 1.8)


def test_stuck_line_is_refused():
    vectors = switching(stress.CONVERSIONS + 1)
    vectors["xdut.mn2"] = np.zeros_like(vectors["time"])
    with pytest.raises(stress.BenchError, match="did not run"):
        stress.check_switching(vectors, 0.0, 1.8)
