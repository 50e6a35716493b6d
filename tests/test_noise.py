# ----------------------------------------------------------------------------
# test_noise.py  --  sampled-noise estimate of one copy
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from melsi import netlist, noise

COPIER = """
.subckt ncopier VDDA VSSA VDDD VSSD T SMP SMPB IBN IBP
XM1A D G VSSA VSSA sky130_fd_pr__nfet_01v8 w=7 l=7
XM1B D G VSSA VSSA sky130_fd_pr__nfet_01v8 w=7 l=7
XSW  H GSM G VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XDUM G GSD G VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XJ1  JS IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2
XJC  H PC JS JS sky130_fd_pr__pfet_01v8 w=32 l=1.5
XA2  GC D AS AS sky130_fd_pr__pfet_01v8 w=4 l=0.5
XCAP VSSA G VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=4
.ends ncopier
"""


def block():
    return netlist.read_cells(COPIER)["ncopier"]


def test_parts_follow_connections():
    parts = noise.classify(block(), "ncopier")
    assert parts["xm1a"] == parts["xm1b"] == "m1"
    assert parts["xsw"] == parts["xdum"] == "switch"
    assert parts["xj1"] == parts["xjc"] == "j"
    assert parts["xa2"] == "amplifier"
    # a MOS capacitor on G is neither a copying device nor a switch
    assert parts["xcap"] == "amplifier"


def test_block_without_switch_fails():
    text = COPIER.replace("XSW  H GSM G", "XSW  H GSM H").replace("XDUM G GSD G", "XDUM H GSD H")
    with pytest.raises(noise.BenchError):
        noise.classify(netlist.read_cells(text)["ncopier"], "ncopier")


def test_white_noise_integral():
    frequency = np.linspace(0, 1e6, 1001)
    assert noise.integrate(frequency, np.full_like(frequency, 2e-20)) == pytest.approx(2e-14)


def test_weighting_cancels_slow_and_doubles_fast_noise():
    delay = 125e-9
    assert noise.weighting(np.array([1e3]), delay)[0] < 1e-5
    assert noise.weighting(np.array([1 / (2 * delay)]), delay)[0] == pytest.approx(4.0)
    fast = np.linspace(1e9, 2e9, 200001)
    assert np.mean(noise.weighting(fast, delay)) == pytest.approx(2.0, rel=1e-3)


def test_weighted_integral_of_white_noise():
    delay = 125e-9
    coarse = np.logspace(2, 10, 161)
    flat = np.full_like(coarse, 1e-20)
    # 2 over the band, less what cancels near zero
    expected = 1e-20 * (2 * (1e10 - 1e2) - math.sin(2 * math.pi * 1e10 * delay) / (math.pi * delay))
    assert noise.integrate_weighted(coarse, flat, delay) == pytest.approx(expected, rel=1e-9)
    slow = np.linspace(0, 1e4, 11)
    assert noise.integrate_weighted(slow, np.full_like(slow, 1.0), delay) < 1e-3 * 1e4


def test_range_rms_of_a_linear_power():
    # power rising linearly from 0 to 4: mean 2
    assert noise.range_rms([0, 18, 36], [0.0, 2.0, 4.0]) == pytest.approx(math.sqrt(2.0))
    assert noise.range_rms([0, 36], [4.0, 0.0]) == pytest.approx(math.sqrt(2.0))


def test_device_totals_skip_components():
    plot = {"frequency": np.array([1.0]), "onoise_spectrum": np.array([1.0]),
            "onoise.m.xn_dut.xm1a.msky130_fd_pr__nfet_01v8": np.array([2.0]),
            "onoise.m.xn_dut.xm1a.msky130_fd_pr__nfet_01v8.id": np.array([1.5]),
            "onoise.m.xn_bias.xmn0.msky130_fd_pr__nfet_01v8": np.array([3.0])}
    totals = noise.device_totals(plot)
    assert set(totals) == {("xn_dut", "xm1a"), ("xn_bias", "xmn0")}


def test_copy_parts_weights_all_but_the_switch():
    frequency = np.logspace(2, 10, 4001)
    gain = 1 / 100e-6            # 100 uA/V
    density = np.full_like(frequency, 1e-9 * gain)
    plot = {"frequency": frequency,
            "onoise_spectrum": np.full_like(frequency, 1e-6),
            "inoise_spectrum": np.full_like(frequency, 1e-6 / gain),
            "onoise.m.xn_dut.xm1a.msky130_fd_pr__nfet_01v8": density,
            "onoise.m.xn_dut.xsw.msky130_fd_pr__nfet_01v8": density,
            "onoise.m.xn_bench.xr.msky130_fd_pr__nfet_01v8": density}
    powers, gm = noise.copy_parts(plot, {"xm1a": "m1", "xsw": "switch"}, "xn_dut", "xn_bias")
    assert gm == pytest.approx(100e-6)
    once = noise.integrate(frequency, (density / gain) ** 2)
    for delay in noise.DELAYS_S:
        assert powers[delay]["switch"] == pytest.approx(once)
        # white noise far above 1/dt counts twice once weighted
        assert powers[delay]["m1"] == pytest.approx(2 * once, rel=0.02)
        assert "bias" not in powers[delay]


def test_budget_gives_52_db():
    assert noise.sndr_estimate(11e-9, 11e-9, 3e-9) == pytest.approx(52.0, abs=0.1)
    assert noise.sndr_estimate(22e-9, 11e-9, 3e-9) < noise.sndr_estimate(11e-9, 22e-9, 3e-9)
