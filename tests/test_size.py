# ----------------------------------------------------------------------------
# test_size.py  --  copier blocks against the sizing, and the sizing figures
# ----------------------------------------------------------------------------
import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from melsi import size, tables

ROOT = Path(__file__).resolve().parents[1]


def block(cell):
    return (ROOT / "spice" / f"{cell}.spice").read_text()


# ----------------------------------------------------------------------------
# The blocks agree with the sizing
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", sorted(size.COPIERS))
def test_block_agrees_with_the_sizing(cell):
    problems = size.disagreements(size.COPIERS[cell], block(cell))
    assert not problems, f"spice/{cell}.spice differs from make size:\n  " + "\n  ".join(problems)


@pytest.mark.parametrize("cell", sorted(size.COPIERS))
def test_fragment_lines_read_back_as_the_sizing(cell):
    copier = size.COPIERS[cell]
    text = f".subckt {cell} A\n{size.fragment(copier)}.ends {cell}\n"
    assert size.disagreements(copier, text) == []
    assert len(size.sized_devices(copier)) == text.count("sky130_fd_pr__")


def test_changed_width_is_named():
    text = block("ncopier").replace(
        "XM1B   D    G    VSSA VSSA sky130_fd_pr__nfet_01v8 w=7 l=7",
        "XM1B   D    G    VSSA VSSA sky130_fd_pr__nfet_01v8 w=6 l=7")
    problems = size.disagreements(size.NCOPIER, text)
    assert problems == ["XM1B: w=6 in the block, w=7 sized"]


def test_extra_and_missing_units_are_named():
    text = block("pcopier")
    extra = "XK9  KX   IBN  VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58\n"
    problems = size.disagreements(size.PCOPIER, text.replace("XKC1 ", extra + "XKC1 ", 1))
    assert problems == ["XK9: the block has this J unit, the sizing does not"]

    lines = [line for line in block("ncopier").splitlines() if not line.startswith("XSWB")]
    problems = size.disagreements(size.NCOPIER, "\n".join(lines))
    assert problems == ["XSWB: the sizing has this memory switch, the block does not"]


def test_changed_parameter_is_caught_in_the_block():
    larger = dataclasses.replace(size.NCOPIER, j_amps=16.25e-6)
    assert size.disagreements(larger, block("ncopier")) == [
        "XJ13: the sizing has this J unit, the block does not"]
    longer = dataclasses.replace(size.PCOPIER,
                                 amplifier=dataclasses.replace(size.PCOPIER.amplifier, pair=size.Shape(4, 1)))
    problems = size.disagreements(longer, block("pcopier"))
    assert problems == ["XA1: l=0.5 in the block, l=1 sized", "XA2: l=0.5 in the block, l=1 sized"]


def test_rewired_device_is_named():
    text = block("pcopier").replace("XA2  N2   VR   TL", "XA2  N2   D1   TL")
    assert size.disagreements(size.PCOPIER, text) == ["XA2: nodes N2 D1 TL VSSA in the block, N2 VR TL VSSA sized"]


# ----------------------------------------------------------------------------
# Design equations
# ----------------------------------------------------------------------------

def test_unit_counts_follow_the_currents():
    counts = size.unit_counts(size.NCOPIER)
    assert counts == {"j": 12, "switch": 2, "tail": 3, "fold": 1}
    assert size.dummy_shape(size.NCOPIER) == (1, size.Shape(0.42, 0.15))
    assert size.dummy_shape(size.PCOPIER) == (1, size.Shape(0.42, 0.15))
    with pytest.raises(size.SizeError, match="J is 12.4"):
        size.unit_counts(dataclasses.replace(size.NCOPIER, j_amps=15.5e-6))
    with pytest.raises(size.SizeError, match="switch width"):
        size.unit_counts(dataclasses.replace(size.NCOPIER, switch_width=1.0))


def test_sampled_white_noise_counts_twice_the_loop_bandwidth():
    density, tau = 2e-24, 10e-9
    assert size.sampled(density, tau) == pytest.approx(density / (2 * tau), rel=1e-5)
    assert size.sampled(density, tau, hold=10e-9) == pytest.approx(
        density / (2 * tau) * (1 - math.exp(-1)), rel=1e-9)


def test_slow_source_mostly_cancels():
    density, corner = 1e-14, 1e6
    expected = density * math.pi * corner * (1 - math.exp(-2 * math.pi * corner * size.HOLD_SECONDS))
    assert size.sampled(density, 10e-9, corner) == pytest.approx(expected, rel=1e-12)
    assert size.sampled(density, 10e-9, corner) < 0.05 * size.sampled(density, 10e-9)


def test_rms_and_span():
    assert size.rms([1.0, 3.0]) == pytest.approx(math.sqrt(2.0))
    assert size.span([1.0, 3.0]) == (1.0, 3.0) and size.span([3.0, 1.0]) == (1.0, 3.0)
    with pytest.raises(size.SizeError):
        size.rms([1.0, float("nan")])
    with pytest.raises(size.SizeError):
        size.rms([])


# ----------------------------------------------------------------------------
# Figures from a known law
# ----------------------------------------------------------------------------

# id = I0 (W/L) exp(vgs/A) exp(vds/B), cgg = C W L, white density K id, threshold VT
I0, A, B, C, K, VT = 1e-9, 0.1, 0.5, 8e-15, 3e-20, 0.5
Q, COV = 2e-16, 3e-16


def law_table(kind):
    widths = np.array([0.42, 16.0])
    lengths = np.array([0.15, 15.0])
    vds = np.round(np.arange(1, 41) * 0.05, 6)
    vgs = np.round(np.arange(0, 41) * 0.05, 6)
    w, l, d, g = np.meshgrid(widths, lengths, vds, vgs, indexing="ij")
    current = I0 * (w / l) * np.exp(g / A) * np.exp(d / B)
    values = {"id_a": current, "gm_s": current / A, "gds_s": current / B, "gm_id_per_v": current * 0 + 1 / A,
              "vth_v": current * 0 + VT, "cgg_f": C * w * l, "cgs_f": 0.7 * C * w * l, "cgd_f": 0.2 * C * w * l,
              "ft_hz": current / A / (2 * math.pi * C * w * l), "sid_a2_per_hz": K * current,
              "sfl_a2_per_hz": 0 * current}
    meta = tables.Meta("device", "tt", 27.0, 1.8)
    return tables.DeviceTable(meta, widths, lengths, vds, vgs, values, f"{kind} law")


def law_switches():
    widths = np.array([0.42, 2.0])
    lengths = np.array([0.15, 1.0])
    nodes = np.round(np.arange(0, 33) * 0.05, 6)
    w, _, node = np.meshgrid(widths, lengths, nodes, indexing="ij")
    values = {"vgs_v": 0 * node + 1.8, "q_channel_c": Q * w, "c_channel_f": 1e-15 * w,
              "c_overlap_f": COV * w, "vth_v": 0 * node + VT}
    meta = tables.Meta("switch", "tt", 27.0, 1.8)
    return {drive: tables.SwitchTable(meta, drive, widths, lengths, nodes, values, "switch law")
            for drive in tables.DRIVES}


@pytest.fixture
def kit():
    return size.Kit("tt", 1.8, 27.0, law_table("nfet"), law_table("pfet"), law_switches())


def test_vds1_of_the_triode_replica(kit):
    reference = size.NCOPIER.reference
    ratio = reference.diode.w / reference.diode.l
    gate = math.log(size.LINE_AMPS / (I0 * ratio)) / (1 / A + 1 / B)
    expected = B * math.log(size.LINE_AMPS / 2 / (I0 * ratio * math.exp(gate / A)))
    assert reference.vds1(kit) == pytest.approx(expected, abs=1e-5)


def test_ncopier_figures_from_the_law(kit):
    found = size.figures(size.NCOPIER, kit)
    vds1 = size.NCOPIER.reference.vds1(kit)
    unit = size.NCOPIER.j_unit
    diode = math.log(size.LINE_AMPS / (I0 * unit.w / unit.l)) / (1 / A + 1 / B)
    j_unit = size.LINE_AMPS * math.exp((size.NCOPIER.j_vds - diode) / B)
    j_amps = 12 * j_unit
    current = j_amps + 2 * size.IR
    assert found.j_amps == pytest.approx(j_amps, rel=1e-5)
    assert found.currents[0] == pytest.approx(j_amps) and found.currents[-1] == pytest.approx(current)
    assert found.gm1[-1] == pytest.approx(current / A, rel=1e-5)
    assert found.gds1[-1] == pytest.approx(current / B, rel=1e-5)
    cg = 3 * C * 49
    assert found.cg[-1] == pytest.approx(cg, rel=1e-5)
    assert found.tau[0] == pytest.approx(cg * A / j_amps, rel=1e-5)
    assert np.argmax(found.tau) == 0

    gate = A * math.log(current / 3 / (I0 * math.exp(vds1 / B)))
    assert found.margin[-1] == pytest.approx(gate - VT - vds1, abs=1e-5)
    loop_tau = (cg + size.NCOPIER.sense_farads) / (current / A)
    assert found.loop_tau[-1] == pytest.approx(loop_tau, rel=1e-5)
    assert found.floor[-1] == pytest.approx(size.sampled(K * current, loop_tau), rel=1e-5)
    assert found.j_noise[-1] == pytest.approx(size.sampled(12 * K * j_unit, loop_tau), rel=1e-5)
    # pair at 1.875 uA, sinks at 3.125 uA and sources at 1.25 uA, both sides
    assert found.amplifier_density == pytest.approx(2 * K * A ** 2 * 6.25e-6 / 1.875e-6 ** 2, rel=1e-5)
    gds1 = current / B
    assert found.amplifier[-1] == pytest.approx(gds1 ** 2 * size.sampled(found.amplifier_density, loop_tau),
                                                rel=1e-5)
    parts = size.NCOPIER.reference.noise(kit, vds1)
    assert found.reference[-1] == pytest.approx(
        gds1 ** 2 * sum(size.sampled(density, loop_tau, corner) for density, corner in parts), rel=1e-5)
    assert found.total()[-1] == pytest.approx(
        found.floor[-1] + found.amplifier[-1] + found.reference[-1] + found.j_noise[-1])

    swing = 1.8 + gate
    into_gate = 2 * (Q * 0.42 / 2 + COV * 0.42 / 2 * swing)
    assert found.injection[-1] == pytest.approx(-(current / A) * into_gate / cg, rel=1e-5)
    assert found.alpha[-1] == pytest.approx(2 * 1e-15 * 0.42 / (2 * cg), rel=1e-5)


def test_grounded_triode_solves_vds1_with_its_sink_current():
    reference = size.GroundedTriode(device=size.Shape(4, 4), sink=size.Shape(16, 0.15), filter_farads=2e-12,
                                    line_units=1)
    vdd = 0.685
    kit = size.Kit("tt", vdd, 27.0, law_table("nfet"), law_table("pfet"), law_switches())
    vds1, current = reference.solve(kit)
    gate = math.log(size.LINE_AMPS / (I0 * 16 / 0.15)) / (1 / A + 1 / B)
    offset = math.log(size.LINE_AMPS / (I0 * math.exp(vdd / A)))
    expected = (vdd - gate + B * offset) / 2
    assert vds1 == pytest.approx(expected, abs=1e-5)
    assert current == pytest.approx(size.LINE_AMPS * math.exp((vdd - expected - gate) / B), rel=1e-4)
    assert current > 1.3 * size.LINE_AMPS


def test_triode_stack_carries_its_sink_current(kit):
    reference = size.TriodeStack(triode=size.Shape(1.5, 1.5), diode=size.Shape(2, 1), sink=size.Shape(10, 1),
                                 filter_farads=2e-12, line_units=1)
    vds1, current, gate = reference.solve(kit)
    triode = kit.pfet.point(1.5, 1.5, vds1 + gate, vds1)
    assert triode["id_a"] == pytest.approx(current, rel=1e-4)
    assert kit.pfet.point(2, 1, gate, gate)["id_a"] == pytest.approx(current, rel=1e-4)
    assert current == pytest.approx(size.mirrored(kit.nfet.device(10, 1), 1.8 - vds1 - gate), rel=1e-4)
    density, corner = reference.noise(kit, vds1)[0]
    assert density > 0 and corner == pytest.approx(
        (triode["gm_s"] + triode["gds_s"]) / (2 * math.pi * 2e-12), rel=1e-6)


def test_report_takes_the_longest_tau(kit):
    found = size.figures(size.NCOPIER, kit)
    text = size.report(size.NCOPIER, found)
    assert f"{np.max(found.tau) * 1e9:.2f} ns at most" in text
    found.tau = found.tau[::-1]
    assert f"{np.max(found.tau) * 1e9:.2f} ns at most" in size.report(size.NCOPIER, found)
    assert "limit applies at ss_hot" in text


def test_missing_tables_fail(tmp_path):
    with pytest.raises(tables.TableError, match="missing"):
        size.main(["ncopier", "--tables", str(tmp_path), "--corners", "tt"])
