# ----------------------------------------------------------------------------
# test_loops.py  --  Tian probe, margins and loop breaking
# ----------------------------------------------------------------------------
import math
import shutil
import textwrap
from pathlib import Path

import numpy as np
import pytest

from melsi import loops, netlist, tian

CASES = Path(__file__).parent / "cases"

# two-pole loop with a 50 degree margin at 10 MHz
POLE1 = 2 * math.pi * 10e3
CROSSOVER = 2 * math.pi * 10e6
POLE2 = CROSSOVER / math.tan(math.radians(130 - math.degrees(math.atan(CROSSOVER / POLE1))))
DC_GAIN = math.sqrt((1 + (CROSSOVER / POLE1) ** 2) * (1 + (CROSSOVER / POLE2) ** 2))
FREQUENCY = np.logspace(2, 10, 321)


def two_pole(s):
    return DC_GAIN / ((1 + s / POLE1) * (1 + s / POLE2))


def probe_readings(y11, y12, y21, y22):
    """The probe's v and i in both runs, for a two-port broken between its ports.

    Port a drives the loop (current into it y11 va + y12 vb), port b is the
    loaded side (y21 va + y22 vb); the probe's source is from a to b and the
    current source injects into b.
    """
    readings = []
    for vi, ii in ((1, 0), (0, 1)):
        v = np.empty_like(y11)
        i = np.empty_like(y11)
        for k in range(len(y11)):
            # unknowns va, vb, i
            matrix = np.array([[y11[k], y12[k], 1], [y21[k], y22[k], -1], [-1, 1, 0]])
            va, vb, ik = np.linalg.solve(matrix, np.array([0, ii, vi], dtype=complex))
            v[k], i[k] = vb, ik
        readings.append((v, i))
    return readings[0][0], readings[0][1], readings[1][0], readings[1][1]


def two_port(share, reverse):
    """A loop whose return ratio is two_pole(s), however its node is split."""
    s = 2j * math.pi * FREQUENCY
    node = 1e-4 * (1 + s / POLE1)
    forward = 1e-4 * DC_GAIN / (1 + s / POLE2)
    back = reverse * s * 1e-15
    return share * node, forward - back, back, (1 - share) * node


# ----------------------------------------------------------------------------
# Tian formula and margin
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("share", [0.5, 0.02, 0.98])
@pytest.mark.parametrize("reverse", [0.0, 20.0])
def test_tian_recovers_known_margin(share, reverse):
    gain = tian.loop_gain(*probe_readings(*two_port(share, reverse)))
    assert np.allclose(gain, two_pole(2j * math.pi * FREQUENCY), rtol=1e-9)
    pm, crossover = tian.margin(FREQUENCY, gain)
    assert pm == pytest.approx(50.0, abs=0.2)
    assert crossover == pytest.approx(10e6, rel=0.01)


def test_doubled_or_inverted_gain_is_seen():
    pm, _ = tian.margin(FREQUENCY, two_pole(2j * math.pi * FREQUENCY))
    doubled, _ = tian.margin(FREQUENCY, 2 * two_pole(2j * math.pi * FREQUENCY))
    assert pm - doubled > 5
    for sign in (-0.5, -1):
        with pytest.raises(tian.LoopError):
            tian.margin(FREQUENCY, sign * two_pole(2j * math.pi * FREQUENCY))


def crossing_pair(first_phase, second_phase):
    """Gain that crosses unity downwards near 40 kHz and again near 4 MHz."""
    frequency = np.logspace(3, 9, 601)
    logf = np.log10(frequency)
    logm = np.interp(logf, [3, 5, 6, 9], [2, -0.5, 0.5, -2])
    phase = np.interp(logf, [3, 5.4, 6.0, 9], [first_phase, first_phase, second_phase, second_phase])
    return frequency, 10 ** logm * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("phases, expected_pm, expected_fc", [
    ((-100, -150), 30, 3.98e6),
    ((-130, -100), 50, 3.98e4),
])
def test_worst_of_two_crossings(phases, expected_pm, expected_fc):
    frequency, gain = crossing_pair(*phases)
    pm, crossover = tian.margin(frequency, gain)
    assert pm == pytest.approx(expected_pm, abs=0.1)
    assert crossover == pytest.approx(expected_fc, rel=0.02)


def test_gain_that_never_crosses_fails():
    s = 2j * math.pi * FREQUENCY
    with pytest.raises(tian.LoopError):
        tian.margin(FREQUENCY, 0.5 / (1 + s / POLE1))
    with pytest.raises(tian.LoopError):
        tian.margin(FREQUENCY, 1e9 / (1 + s / POLE1))


def test_worst_loop_in_both_orders():
    a = (loops.Loop("a", "copier", "a"), 61.0, 1e6)
    b = (loops.Loop("b", "copier", "b"), 47.0, 2e6)
    c = (loops.Loop("c", "conveyor", "c"), 30.0, 3e6)
    assert loops.worst([a, b, c], "copier") is b
    assert loops.worst([c, b, a], "copier") is b
    assert loops.worst([a, b, c], "conveyor") is c
    with pytest.raises(loops.BenchError):
        loops.worst([a, b], "conveyor")


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

def write_table(path, rows, header="frequency v(x) v(x) i(vp) i(vp)"):
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    return path


GOOD_ROWS = [f"{f:.6e} 1.0 0.0 -1e-6 0.0" for f in (1e3, 1e4, 1e5, 1e6)]


def test_table_reads_complex_columns(tmp_path):
    columns = tian.read_ac_table(write_table(tmp_path / "t.txt", GOOD_ROWS), ["v(x)", "i(vp)"])
    assert columns["v(x)"][0] == 1.0
    assert columns["i(vp)"][2] == -1e-6


def test_missing_table_fails(tmp_path):
    with pytest.raises(tian.LoopError):
        tian.read_ac_table(tmp_path / "absent.txt", ["v(x)"])


@pytest.mark.parametrize("case", ["truncated.txt", "garbled.txt"])
def test_broken_tables_fail(case):
    with pytest.raises(tian.LoopError):
        tian.read_ac_table(CASES / case, ["v(x)"])


def test_short_row_and_text_fail(tmp_path):
    with pytest.raises(tian.LoopError):
        tian.read_ac_table(write_table(tmp_path / "a.txt", GOOD_ROWS + ["1e7 1.0 0.0"]), ["v(x)"])
    with pytest.raises(tian.LoopError):
        tian.read_ac_table(write_table(tmp_path / "b.txt", GOOD_ROWS + ["1e7 nan 0 0 0"]), ["v(x)"])
    with pytest.raises(tian.LoopError):
        tian.read_ac_table(write_table(tmp_path / "c.txt", GOOD_ROWS), ["v(y)"])


def test_ngspice_failure_is_raised(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.skip("ngspice is not installed")
    unknown = "broken\nR1 a 0 1k\nXM1 a a 0 0 nosuchdevice w=1 l=1\n.control\nop\n.endc\n.end\n"
    missing = "broken\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nprint v(nowhere)\n.endc\n.end\n"
    for deck in (unknown, missing):
        with pytest.raises(loops.BenchError):
            loops.run_ngspice(tmp_path, "broken", deck)


def test_printed_value_missing_fails():
    with pytest.raises(loops.BenchError):
        loops.printed_values("v(a) = 1.0\n", ["v(a)", "v(b)"])
    assert loops.printed_values("v(a) = 1.0\ni(vx) = -2.5e-06\n", ["i(vx)"])["i(vx)"] == -2.5e-6


def test_probe_in_ngspice_gives_known_margin(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.skip("ngspice is not installed")
    # inverting transconductor into R1 C1, then a second one into R2 C2,
    # broken at the input gate with its own load capacitance
    r1, r2 = 1e6, 1e5
    c1 = 1 / (POLE1 * r1)
    c_load = 20e-15
    c2 = 1 / (POLE2 * r2) - c_load
    gm2 = 1e-4
    gm1 = DC_GAIN / (r1 * r2 * gm2)
    deck = textwrap.dedent(f"""\
        tian probe
        G1 n1 0 x_load 0 {gm1}
        R1 n1 0 {r1}
        C1 n1 0 {c1}
        G2 0 x_drive n1 0 {gm2}
        R2 x_drive 0 {r2}
        C2 x_drive 0 {c2}
        CL x_load 0 {c_load}
        """)
    deck += "\n".join(loops.probe("x"))
    deck += textwrap.dedent(f"""
        .control
        alter vx_prb acmag = 1
        set wr_singlescale
        set wr_vecnames
        ac dec 40 1e2 1e10
        wrdata probe_voltage.txt v(x_load) i(vx_prb)
        alter vx_prb acmag = 0
        alter ix_prb acmag = 1
        ac dec 40 1e2 1e10
        wrdata probe_current.txt v(x_load) i(vx_prb)
        .endc
        .end
        """)
    loops.run_ngspice(tmp_path, "probe", deck)
    deck_spec = loops.Deck("probe", loops=[loops.Loop("test", "copier", "x")])
    [(loop, pm, crossover)] = loops.margins(deck_spec, tmp_path)
    assert pm == pytest.approx(50.0, abs=0.5)
    assert crossover == pytest.approx(10e6, rel=0.02)


# ----------------------------------------------------------------------------
# Breaking a loop in a netlist
# ----------------------------------------------------------------------------

CELL = textwrap.dedent("""\
    * amplifier
    .subckt amp VDD VSS IN OUT
    XM1 OUT GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
    + ad=0.29 as=0.29 pd=2.58 ps=2.58
    XM2 OUT GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 $ second unit
    XM3 GATE IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1
    C1 GATE VSS 5f
    .ends amp
    """)


def test_break_moves_every_matching_gate():
    cell = netlist.read_cells(CELL)["amp"]
    made = netlist.variant(cell, "amp_loop", expose=["GATE"], probe=netlist.Break("nfet", gate="GATE", source="VSS"))
    assert sorted(made.broken) == ["XM1", "XM2"]
    assert made.ports[-2:] == ["GATE", netlist.LOAD]
    text = made.text.splitlines()
    assert any(line.startswith("XM1 OUT LOOP_LOAD VSS VSS") and "ad=0.29" in line for line in text)
    assert any(line.startswith("XM3 GATE IN VDD VDD") for line in text)
    assert any(line.startswith("C1 GATE VSS") for line in text)


EXTRACTED = Path(__file__).parent / "cases" / "loops_fingers.spice"


def test_break_takes_fingers_in_either_orientation():
    cell = netlist.read_cells(EXTRACTED.read_text())["m1"]
    made = netlist.variant(cell, "m1_loop", probe=netlist.Break("nfet", gate="GC", drain="D", source="T"))
    assert sorted(made.broken) == ["X1", "X2"]
    with pytest.raises(netlist.NetlistError):
        netlist.variant(cell, "x", probe=netlist.Break("nfet", gate="GC", drain="D", source="VSS"))


def test_break_without_device_fails():
    cell = netlist.read_cells(CELL)["amp"]
    with pytest.raises(netlist.NetlistError):
        netlist.variant(cell, "x", probe=netlist.Break("pfet", gate="GATE", source="VSS"))
    with pytest.raises(netlist.NetlistError):
        netlist.variant(cell, "x", probe=netlist.Break("nfet", gate="NOWHERE"))
    with pytest.raises(netlist.NetlistError):
        netlist.variant(cell, "x", expose=["NOWHERE"])


def test_break_leaving_no_driver_fails():
    lonely = ".subckt one A B\nXM1 A G B B sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends one\n"
    with pytest.raises(netlist.NetlistError):
        netlist.variant(netlist.read_cells(lonely)["one"], "x", probe=netlist.Break("nfet", gate="G"))


def test_ideal_source_in_a_block_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.read_cells(".subckt bad A B\nE1 A 0 B 0 10\n.ends bad\n")
    with pytest.raises(netlist.NetlistError):
        netlist.cell(netlist.read_cells(".subckt odd A\nX1 A 0 mystery\n.ends odd\n"), "odd")


def test_instance_needs_every_port():
    with pytest.raises(netlist.NetlistError):
        netlist.instance("X1", ["A", "B"], {"A": "n1"}, "cell")
    with pytest.raises(netlist.NetlistError):
        netlist.instance("X1", ["A"], {"A": "n1", "C": "n2"}, "cell")
    assert netlist.instance("X1", ["A", "B"], {"a": "n1", "B": "n2"}, "cell") == "X1 n1 n2 cell"


SPICE = Path(__file__).parent.parent / "spice"
BLOCKS = ("bias", "ncopier", "pcopier", "reference", "conveyor")


def project_cells(replace=None):
    text = "\n".join((SPICE / f"{block}.spice").read_text() for block in BLOCKS)
    if replace:
        text = text.replace(*replace)
    return netlist.read_cells(text)


def held_states():
    states = {}
    for residue in loops.RESIDUES_UA:
        states[(residue, "sample")] = {"GSM": 2.5}
        states[(residue, "hold")] = {"G": 0.8, "HS": 0.8, "GSD": 2.5, "H": 1.0}
        states[(residue, "held")] = residue * 1e-6
    return states


def test_every_loop_of_the_blocks_is_found():
    cells = project_cells()
    ncopier = loops.copier_deck(cells, "ncopier", held_states())
    pcopier = loops.copier_deck(cells, "pcopier", held_states())
    reference = loops.reference_deck(cells, {"G1": 0.8, "G2": 0.8, "GD": 0.8})
    conveyor = loops.conveyor_deck(cells)
    assert len(ncopier.loops) == 15
    assert len(pcopier.loops) == 9
    assert len(reference.loops) == 3
    assert len(conveyor.loops) == 12
    broken = "\n".join(ncopier.lines)
    assert "regulation_0u: break at XM2A, XM2B" in broken
    assert "sensing_0u: break at XM1A, XM1B, XM1C" in broken


def test_a_block_without_the_device_fails():
    cells = project_cells(("XM2B   T    GC   D", "XM2B   T    GC   DX"))
    with pytest.raises(netlist.NetlistError):
        loops.copier_deck(cells, "ncopier", held_states())
    cells = project_cells(("GC   D    VSSA sky130_fd_pr__nfet_01v8 w=16", "GCX  D    VSSA sky130_fd_pr__nfet_01v8 w=16"))
    with pytest.raises(netlist.NetlistError):
        loops.copier_deck(cells, "ncopier", held_states())
    cells = project_cells(("XMSF   VDDA  A     GM", "XMSF   VDDA  AX    GM"))
    with pytest.raises(netlist.NetlistError):
        loops.conveyor_deck(cells)
