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
    assert (switch.drain, switch.gate, switch.source) == ("xdut.xcore.xcn1.gsm", "xdut.xcore.xcn1.gtm",
                                                         "xdut.xcore.xcn1.ctm")
    # its gate is driven from CN1's own phase line, low side on the bottom plate
    drive = devices["xdut.xcore.xcn1.xbm8"]
    assert (drive.drain, drive.gate, drive.source) == ("xdut.xcore.xcn1.gtm", "xdut.mn1",
                                                       "xdut.xcore.xcn1.cbm")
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


def test_held_value_of_a_plateau():
    """A plateau of 3 V for 5 ns and of 2 V for 20 ns: 2 V is held for 10 ns."""
    time = np.array([0.0, 1e-9, 6e-9, 7e-9, 27e-9, 28e-9, 40e-9])
    values = np.array([0.0, 3.0, 3.0, 2.0, 2.0, 0.0, 0.0])
    _, held = stress.held_values(time, values, 10e-9)
    # the fastest edge moves 2 V/ns, so one grid step of 0.1 ns adds at most 0.2 V
    assert 2.0 <= held.max() <= 2.2


def test_held_value_is_never_below_the_one_held():
    """A ramp up at 0.6 V/ns and down at 1/14 V/ns holds 2.4255 V for 10 ns,
    the value where both ends of a 10 ns interval meet (by hand)."""
    time = np.array([0.0, 5e-9, 6e-9, 20e-9, 40e-9, 41e-9, 60e-9])
    values = np.array([0.0, 3.0, 3.0, 2.0, 2.0, 0.5, 0.5])
    _, held = stress.held_values(time, values, 10e-9)
    assert 2.4255 <= held.max() <= 2.4255 + 0.6 * 0.1


def test_short_spike_is_not_held():
    time = np.linspace(0, 100e-9, 1001)
    values = np.where((time > 40e-9) & (time < 45e-9), 3.0, 1.0)
    _, held = stress.held_values(time, values, 10e-9)
    assert held.max() == pytest.approx(1.0)


def test_window_shorter_than_the_hold_is_refused():
    time = np.array([0.0, 5e-9])
    with pytest.raises(stress.BenchError, match="shorter"):
        stress.held_values(time, np.ones(2), 10e-9)


def test_worst_stress_in_a_window_with_hold():
    device = stress.Device("x1", "copier", "d", "g", "0")
    time = np.linspace(0, 100e-9, 101)
    drain = np.where(time < 50e-9, 2.5, 1.0)
    drain[70] = 4.0
    vectors = {"time": time, "d": drain, "g": np.zeros_like(time)}
    # the 4 V point lasts 1 ns, the 2.5 V plateau ends at 49 ns
    assert stress.worst_stress([device], vectors, 0.0, hold=10e-9)[0].volts == pytest.approx(2.5)
    assert stress.worst_stress([device], vectors, 55e-9, 100e-9, 10e-9)[0].volts == pytest.approx(1.0)
    assert stress.worst_stress([device], vectors, 55e-9, 100e-9)[0].volts == pytest.approx(4.0)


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
