# ----------------------------------------------------------------------------
# test_weighting.py  --  the transient check of the noise weighting
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from melsi import weighting


def test_first_order_filter_step():
    time = np.linspace(0, 100e-9, 100001)
    step = np.where(time > 0, 1.0, 0.0)
    corner = 1 / (2 * math.pi * 10e-9)
    filtered = weighting.next_stage(time, step, corner)
    # one time constant of 10 ns
    assert np.interp(10e-9, time, filtered) == pytest.approx(1 - math.exp(-1), abs=1e-3)
    assert filtered[-1] == pytest.approx(1.0, abs=1e-4)


def test_bandwidth_at_three_db():
    frequency = np.logspace(3, 10, 701)
    pole = 50e6
    gain = 1 / np.sqrt(1 + (frequency / pole) ** 2)
    plot = {"frequency": frequency, "onoise_spectrum": gain * 1e-6, "inoise_spectrum": np.full_like(frequency, 1e-6)}
    assert weighting.bandwidth(plot) == pytest.approx(pole, rel=0.03)


def test_white_density_divides_by_the_transfer():
    frequency = np.logspace(5, 8, 61)
    transfer = np.full_like(frequency, 2e4)
    output = np.full_like(frequency, 3e-12 * 2e4)
    assert weighting.white_density(frequency, output, transfer) == pytest.approx(9e-24)


def test_largest_sources_leave_the_switch_out():
    frequency = np.logspace(5, 9, 81)
    plot = {"frequency": frequency}
    for element, level in (("xsw", 9.0), ("xa", 1.0), ("xb", 3.0), ("xc", 2.0)):
        plot[f"onoise.m.xn_dut.{element}.msky130_fd_pr__nfet_01v8"] = np.full_like(frequency, level)
    parts = {"xsw": "switch", "xa": "amplifier", "xb": "m1", "xc": "j"}
    assert weighting.largest_sources(plot, parts, "xn_dut", 1.0) == ["xb", "xc"]
    plot["onoise.m.xn_dut.xa.msky130_fd_pr__nfet_01v8"] *= 10
    assert weighting.largest_sources(plot, parts, "xn_dut", 1.0) == ["xa", "xb"]


def test_readings_one_per_cycle_after_settling():
    time = np.linspace(0, 3 * weighting.CYCLES * weighting.PERIOD, 200001)
    values = weighting.readings(time, time * 0 + 2.0)
    assert len(values) == weighting.CYCLES - weighting.SETTLE_CYCLES
    assert np.all(values == 2.0)


def test_estimate_counts_white_noise_twice_when_weighted():
    frequency = np.logspace(8, 10, 2001)
    weighted, once = weighting.estimate(frequency, 1e-24, np.full_like(frequency, 1e4), 1e4)
    assert weighted / once == pytest.approx(2.0, rel=0.01)
