# ----------------------------------------------------------------------------
# test_layout.py  --  netlist reader and strips of the layout script
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import copiers  # noqa: E402
from netlist import Mim, Mos, NetlistError, read  # noqa: E402

CASE = ROOT / "tests" / "cases" / "layout_block.spice"


def write(tmp_path, body):
    path = tmp_path / "bad.spice"
    path.write_text(".subckt bad A B\n" + body + "\n.ends bad\n")
    return path


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def test_sizes_terminals_and_sections():
    block = read(CASE, "block")
    assert block.ports == ["VDD", "VSS", "IN", "OUT", "CK", "CKB"]
    names = [d.name for d in block.devices]
    assert names == ["XM1A", "XM1B", "XP", "XSW", "XSD", "XC"]

    pmos = block.devices[2]
    assert isinstance(pmos, Mos)
    assert (pmos.kind, pmos.drain, pmos.gate, pmos.source, pmos.body) == ("p", "OUT", "IN", "VDD", "VDD")
    assert (pmos.w, pmos.l) == (4200, 500)

    switch = block.devices[3]
    assert (switch.kind, switch.w, switch.l) == ("n", 840, 150)

    cap = block.devices[5]
    assert isinstance(cap, Mim)
    assert (cap.top, cap.bottom, cap.w, cap.l) == ("G", "VSS", 5000, 4000)

    sections = [d.section for d in block.devices]
    assert sections[0] == sections[1] == sections[2] < sections[3] == sections[5]


def test_other_subcircuit_is_left_alone():
    other = read(CASE, "other")
    assert [d.name for d in other.devices] == ["XR"]


@pytest.mark.parametrize("body, words", [
    ("XM A B A A sky130_fd_pr__nfet_01v8 w=1 l=1 m=2", "m="),
    ("XM A B A sky130_fd_pr__nfet_01v8 w=1 l=1", "d g s b"),
    ("XM A B A A sky130_fd_pr__nfet_01v8 w=0.4213 l=1", "grid"),
    ("XM A B A A sky130_fd_pr__nfet_01v8 w=x l=1", "not a number"),
    ("XM A B A A sky130_fd_pr__nfet_01v8 l=1", "w and l"),
    ("XM A B A A sky130_fd_pr__nfet_01v8 w=1 l=1 nf=2", "nf="),
    ("XR A B sky130_fd_pr__res_xhigh_po w=1 l=1", "not drawn"),
    ("R1 A B 1k", "not expected"),
    ("XC A B sky130_fd_pr__cap_mim_m3_1 w=2", "two plates"),
])
def test_garbled_lines_fail(tmp_path, body, words):
    with pytest.raises(NetlistError, match=words):
        read(write(tmp_path, body), "bad")


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(NetlistError, match="No such file"):
        read(tmp_path / "none.spice", "bad")
    with pytest.raises(NetlistError, match="no .subckt"):
        read(CASE, "absent")
    truncated = tmp_path / "cut.spice"
    truncated.write_text(".subckt cut A\nXM A A A A sky130_fd_pr__nfet_01v8 w=1 l=1\n")
    with pytest.raises(NetlistError, match="no .ends"):
        read(truncated, "cut")


def test_ideal_capacitor_is_refused_by_the_drawing(tmp_path):
    path = write(tmp_path, "XM A B A A sky130_fd_pr__nfet_01v8 w=1 l=1\nCW A B 10f")
    block = read(path, "bad")
    assert [load[1] for load in block.loads] == ["CW"]
    with pytest.raises(NetlistError, match="ideal capacitors"):
        copiers.draw_leaf(block)


# ----------------------------------------------------------------------------
# Strips
# ----------------------------------------------------------------------------

def strips_by_device():
    block = read(CASE, "block")
    mos = [d for d in block.devices if isinstance(d, Mos)]
    return block, copiers.build_strips(mos)


def test_memory_pair_is_mirror_symmetric_about_the_stored_node():
    _, strips = strips_by_device()
    pair = [s for s in strips if any(f.device == "XSD" for f in s.fingers)]
    assert len(pair) == 1
    fingers = pair[0].fingers
    gates = [f.gate for f in fingers]
    assert gates == ["CK", "CKB", "CK"]
    columns = [fingers[0].left] + [f.right for f in fingers]
    assert columns == ["IN", "G", "G", "IN"]
    assert pair[0].width == 420


def test_drawn_width_of_every_device_equals_its_netlist_width():
    block, strips = strips_by_device()
    drawn = {}
    for strip in strips:
        for finger in strip.fingers:
            if finger.device:
                drawn[finger.device] = drawn.get(finger.device, 0) + strip.width
    wanted = {d.name: d.w for d in block.devices if isinstance(d, Mos)}
    assert drawn == wanted


def test_copying_array_has_off_dummies_at_both_ends():
    _, strips = strips_by_device()
    array = [s for s in strips if any(f.device == "XM1A" for f in s.fingers)][0]
    ends = (array.fingers[0], array.fingers[-1])
    for end in ends:
        assert end.device is None
        assert end.gate == end.left == end.right == "VSS"
    inner = array.fingers[1:-1]
    assert [f.gate for f in inner] == ["G"] * len(inner)
    assert {f.left for f in inner} | {f.right for f in inner} == {"VSS", "OUT"}


def test_leaf_labels_every_port():
    block = read(CASE, "block")
    shapes, width, height, ports = copiers.draw_leaf(block)
    labels = {text for _, text, _, _ in shapes.labels}
    assert labels == set(block.ports)
    assert width > 0 and height > 0


# ----------------------------------------------------------------------------
# Net roles and placement
# ----------------------------------------------------------------------------

ROLES = ROOT / "tests" / "cases" / "layout_roles.spice"


def roles_block():
    block = read(ROLES, "roles")
    return block, copiers.Roles(block)


def test_quiet_nets_are_found_by_connection():
    _, roles = roles_block()
    assert roles.rails == {"VDD", "VSS"}
    assert roles.stored == {"G": "VSS"}
    assert roles.shield == "VSS"
    # bias diode on a port, a decoupled mirror line, the stored gate and the
    # plates of the bootstrap capacitor
    assert roles.quiet == {"IB", "PB", "G", "CB", "CT"}


def test_amplifier_nodes_and_switch_lines_are_not_quiet():
    _, roles = roles_block()
    for net in ("Z", "TL", "OUT", "GS", "GD", "CK", "CKB", "VDDD"):
        assert net not in roles.quiet


MIRRORS = ROOT / "tests" / "cases" / "layout_mirrors.spice"


def test_diode_fed_from_a_bias_line_is_quiet_and_an_amplifier_load_is_not():
    roles = copiers.Roles(read(MIRRORS, "mirrors"))
    # IB on the port, VP fed from IB, VQ under the stacked diode on VP; the mirror
    # load NL is fed by a cascode from the amplifier node N1
    assert {"IB", "VP", "VQ"} <= roles.quiet
    assert not {"NL", "N1", "TL", "IN"} & roles.quiet


def test_bootstrap_devices_sit_on_the_side_of_their_gate_line():
    block, _ = roles_block()
    mos = [d for d in block.devices if isinstance(d, Mos)]
    strip = next(s for s in copiers.build_strips(mos) if s.pair)
    sides = copiers.pair_sides(block, strip.pair, strip.section)
    assert [sides[name] for name in ("XCB", "XS1", "XS2", "XS3")] == [-1, -1, -1, -1]
    assert sides["XD1"] == 1


def test_memory_row_runs_copying_array_switch_side_pair_dummy_side():
    block, _ = roles_block()
    section = copiers.sections(block)[-1]
    keys = [key for key, _ in section]
    assert keys[0] == ("n", "VSS", "copy")
    assert keys.index(("mim", "XCB", "")) < keys.index(("n", "VSS", ""))
    assert keys.index(("p", "CT", "")) < keys.index(("n", "VSS", ""))
    assert keys.index(("n", "VSS", "")) < keys.index(("p", "VDD", ""))
    strips = dict(section)[("n", "VSS", "")]
    names = [[f.device for f in s.fingers] for s in strips]
    assert names.index(["XS3"]) < names.index(["XSWA", "XSD", "XSWB"])


def test_odd_copying_array_keeps_unit_width_and_both_dummies():
    block, _ = roles_block()
    mos = [d for d in block.devices if isinstance(d, Mos)]
    copy = [s for s in copiers.build_strips(mos) if s.beside is not None]
    assert len(copy) == 2
    array, spare = copy
    assert array.width == spare.width == 2000
    assert [f.device for f in array.fingers] == [None, "XM1A", "XM1B", "XM1C"]
    assert array.fingers[0].left == array.fingers[0].right == "VSS"
    assert array.fingers[-1].right == "OUT"
    assert [(f.gate, f.left, f.right) for f in spare.fingers] == [("VSS", "VSS", "VSS")]


class FakeRoles:
    stored = {"G": "VSS"}
    quiet = {"G", "Q"}


def test_channel_puts_stored_gate_lowest_among_shields_above_rising_nets():
    pins = [(0, 0, 0, "A"), (4000, 0, 0, "A"), (1000, 0, 0, "B"), (3000, 0, 0, "B"),
            (500, 1, 0, "G"), (3500, 1, 0, "G"), (800, 1, 0, "Q"), (2500, 1, 0, "Q")]
    channel = copiers.Channel(pins, FakeRoles(), {})
    rising = [channel.index[net] for net in ("A", "B")]
    assert max(rising) < min(channel.shields)
    assert channel.index["G"] - 1 in channel.shields and channel.index["G"] + 1 in channel.shields
    assert channel.index["Q"] - 1 in channel.shields and channel.index["Q"] + 1 in channel.shields
    assert channel.index["G"] < channel.index["Q"]
    assert channel.count == max(channel.shields) + 1


def test_quiet_block_gets_a_shield_plane_and_a_bare_block_none():
    block, _ = roles_block()
    shapes, _, _, _ = copiers.draw_leaf(block)
    assert any(layer == copiers.MET2 for layer, _ in shapes.polygons)
    routing = read(ROOT / "spice" / "routing.spice", "routing")
    shapes, _, _, _ = copiers.draw_leaf(routing)
    assert shapes.polygons == []


# ----------------------------------------------------------------------------
# Capacitors and signal spines
# ----------------------------------------------------------------------------

SPLIT = ROOT / "tests" / "cases" / "layout_split.spice"


def test_capacitor_goes_last_where_that_keeps_its_section_in_one_row():
    block = read(SPLIT, "split")
    rows = copiers.rows_of(block, copiers.Roles(block).quiet)
    where = {name: index for index, row in enumerate(rows) for b in row for name in b.devices}
    amplifier = ["XA1", "XA2", "XA3", "XA4", "XA5", "XB", "XR"]
    assert {where[name] for name in amplifier} == {0}
    assert where["XRC"] == 1


def test_without_the_split_a_capacitor_keeps_its_netlist_place(tmp_path):
    path = tmp_path / "split.spice"
    path.write_text(SPLIT.read_text().replace("w=96 l=1", "w=8 l=1").replace("w=15 l=15", "w=4 l=4"))
    block = read(path, "split")
    rows = copiers.rows_of(block, copiers.Roles(block).quiet)
    names = next(b.devices for b in rows[0] if "XRC" in b.devices)
    assert names.index("XA2") < names.index("XRC") < names.index("XA3")


def test_signal_spines_stand_on_the_side_of_their_pins():
    # The p-copier's switch lines reach the rows at the left, the
    # n-copier's at the right, and both keep the bias lines on the right.
    for name, side in (("pcopier", -1), ("ncopier", 1)):
        block = read(ROOT / "spice" / f"{name}.spice", name)
        _, _, _, ports = copiers.draw_leaf(block)
        assert side * (ports["SMP"] - ports["IBN"]) > 0
        assert ports["T"] < ports["IBN"]
