# ----------------------------------------------------------------------------
# test_refdroop.py  --  reference variation from a synthetic reference
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from melsi import refdroop, waveforms

VDDD = 1.8
PERIOD = 125e-9
STEP = 1e-9
FIRST = 13
LSB = refdroop.LSB

# periods of a conversion whose PH3 uses Ir1, and Ir2
USES1 = [4, 10, 13, 19, 25, 31]
USES2 = [4, 13, 19, 25, 31]
PH1 = [3 * k - 1 for k in range(1, 11)]
PH2 = [3 * k for k in range(1, 11)]


def run(ir1_ua=18.0, ir2_ua=18.0, droop1_lsb=0.0, step1_lsb=0.0, levels1_lsb=None,
        conversions=4, gap_at=None, startup=False, refresh=(1, 2)):
    """Columns of an ideal reference, as the deck writes them.

    Ir1 droops linearly by droop1_lsb over each conversion, every conversion
    after the first adds step1_lsb to it, and levels1_lsb[k], if given, is
    added to it in conversion k. Ir1 is refreshed in period refresh[0] and
    Ir2 in period refresh[1]; the start-up conversion also refreshes Ir1 in
    every PH2 and Ir2 in every PH1.
    """
    periods = FIRST + 32 * conversions + 4
    time = np.arange(0, periods * PERIOD + 2e-9, STEP)
    clock = np.where(time % PERIOD < PERIOD / 2, VDDD, 0.0)
    index = np.floor(time / PERIOD).astype(int)
    phase = index - FIRST
    within = phase % 32
    running = phase >= 0
    columns = {"time": time, "v(clk)": clock}

    for name, period, used, extra in (("1", refresh[0], USES1, PH2), ("2", refresh[1], USES2, PH1)):
        r = running & (within == period)
        if startup:
            r |= running & (phase < 32) & np.isin(within, extra)
        s = running & np.isin(within, used)
        columns[f"v(r{name}r)"] = VDDD * r
        columns[f"v(r{name}s)"] = VDDD * s
        columns[f"v(r{name}d)"] = VDDD * (running & ~r & ~s)

    conversion = np.where(running, phase // 32, 0)
    fraction = np.where(running, (time / PERIOD - FIRST) % 32 / 32, 0)
    ir1 = ir1_ua * 1e-6 - droop1_lsb * LSB * fraction + step1_lsb * LSB * conversion
    if levels1_lsb is not None:
        ir1 = ir1 + LSB * np.asarray(levels1_lsb)[np.minimum(conversion, len(levels1_lsb) - 1)]
    columns["ir1"] = ir1
    columns["ir2"] = np.full_like(time, ir2_ua * 1e-6)
    if gap_at is not None:
        gap = (time > gap_at) & (time < gap_at + 5e-9)
        for name in ("v(r1s)", "v(r1r)", "v(r1d)"):
            columns[name][gap] = 0.0
    return columns


def test_flat_references_unequal_both_ways():
    high2 = refdroop.figures(run(ir2_ua=18.0 + 2 * LSB * 1e6), VDDD)
    high1 = refdroop.figures(run(ir1_ua=18.0 + 2 * LSB * 1e6), VDDD)
    assert high2["ref_variation_lsb"] == pytest.approx(2.0, abs=1e-6)
    assert high1["ref_variation_lsb"] == pytest.approx(2.0, abs=1e-6)
    assert high2["ir2_minus_ir1_lsb_4"] == pytest.approx(2.0, abs=1e-6)
    assert high1["ir2_minus_ir1_lsb_4"] == pytest.approx(-2.0, abs=1e-6)


def test_droop_to_last_use():
    values = refdroop.figures(run(droop1_lsb=1.0), VDDD)
    # from the end of period 2 to the end of period 31 of a 32-period droop
    assert values["ir1_within_lsb"] == pytest.approx(29 / 32, abs=0.01)
    assert values["ir2_spread_lsb"] == pytest.approx(0.0, abs=1e-9)
    # pooled with the flat Ir2, which sits at Ir1's value at the start of period 0
    assert values["ref_variation_lsb"] == pytest.approx(1.0, abs=0.01)


def test_refresh_step():
    values = refdroop.figures(run(step1_lsb=0.5), VDDD)
    for number in (2, 3, 4):
        assert values[f"ir1_refresh_step_lsb_{number}"] == pytest.approx(0.5, abs=1e-6)
        assert values[f"ir2_refresh_step_lsb_{number}"] == pytest.approx(0.0, abs=1e-9)
    # conversions 2 to 4 sit 0.5, 1.0 and 1.5 LSB above the flat Ir2
    assert values["ref_variation_lsb"] == pytest.approx(1.5, abs=1e-6)


def test_level_that_alternates_between_conversions_counts():
    values = refdroop.figures(run(levels1_lsb=[0.0, 0.0, 1.0, 0.0]), VDDD)
    assert values["ir1_within_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert values["ir1_refresh_step_lsb_3"] == pytest.approx(1.0, abs=1e-6)
    assert values["ir1_refresh_step_lsb_4"] == pytest.approx(-1.0, abs=1e-6)
    assert values["ref_variation_lsb"] == pytest.approx(1.0, abs=1e-6)


def test_first_conversion_is_not_counted():
    values = refdroop.figures(run(levels1_lsb=[3.0, 0.0, 0.0, 0.0]), VDDD)
    assert values["ir1_refresh_step_lsb_2"] == pytest.approx(-3.0, abs=1e-6)
    assert values["ref_variation_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_refresh_in_periods_0_and_1():
    values = refdroop.figures(run(levels1_lsb=[0.0, 0.0, 1.0, 0.0], refresh=(0, 1)), VDDD)
    assert values["ref_variation_lsb"] == pytest.approx(1.0, abs=1e-6)


def test_open_steering_fails():
    with pytest.raises(refdroop.BenchError):
        refdroop.figures(run(gap_at=(FIRST + 40) * PERIOD + 50e-9), VDDD)


def test_short_run_fails():
    with pytest.raises(refdroop.BenchError):
        refdroop.figures(run(conversions=3), VDDD)


def test_wrong_sign_fails():
    columns = run()
    columns["ir1"] = -columns["ir1"]
    with pytest.raises(refdroop.BenchError):
        refdroop.figures(columns, VDDD)


def test_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    with pytest.raises(waveforms.WaveformError):
        refdroop.main(tmp_path)


def test_startup_refreshes_of_the_first_conversion():
    plain = refdroop.figures(run(ir2_ua=18.0 + LSB * 1e6), VDDD)
    early = refdroop.figures(run(ir2_ua=18.0 + LSB * 1e6, startup=True), VDDD)
    assert early == pytest.approx(plain)


def test_extra_refresh_after_the_first_conversion_fails():
    columns = run()
    extra = (columns["time"] > (FIRST + 40) * PERIOD) & (columns["time"] < (FIRST + 41) * PERIOD)
    columns["v(r1r)"][extra] = VDDD
    with pytest.raises(refdroop.BenchError):
        refdroop.figures(columns, VDDD)


def test_ir2_not_after_ir1_fails():
    with pytest.raises(refdroop.BenchError):
        refdroop.figures(run(refresh=(1, 3)), VDDD)
