# ----------------------------------------------------------------------------
# refdroop.py  --  reference variation over the refdroop bench's conversions
# ----------------------------------------------------------------------------
"""Reference variation of the refdroop bench, from Ir1 and Ir2 at period ends
over consecutive conversions.

Run by signoff after each run of the deck, in the run's folder ($SIGNOFF_DIR).
"""

import os
import sys
from pathlib import Path

import numpy as np

from melsi import waveforms

LSB = 29.3e-9
IR = 18e-6
PERIODS = 32
CONVERSIONS = 4
BEFORE_EDGE = 1e-9
COLUMNS = ["v(clk)", "v(r1s)", "v(r1r)", "v(r1d)", "v(r2s)", "v(r2r)", "v(r2d)", "ir1", "ir2"]


class BenchError(RuntimeError):
    """The run does not show a working reference, so no figure can be taken."""


def period_ends(columns, vddd):
    """Instants 1 ns before every rising clock edge after the first."""
    edges = waveforms.rising_edges(columns["time"], columns["v(clk)"], vddd / 2)
    return edges[1:] - BEFORE_EDGE


def high_at(columns, name, instants, vddd):
    """Whether a control line is high at each instant."""
    return np.array([waveforms.level_at(columns["time"], columns[name], instant) > vddd / 2
                     for instant in instants])


def never_open(columns, label, names, start, vddd):
    """Fail if every steering line of one reference is low at any sample after start."""
    time = columns["time"]
    after = time >= start
    made = np.zeros(np.count_nonzero(after), dtype=bool)
    for name in names:
        made |= columns[name][after] > vddd / 2
    if not made.all():
        instant = time[after][np.argmin(made)]
        raise BenchError(f"{label} steered nowhere at {instant:.6g} s")


def conversion_refreshes(label, refresh, count):
    """Period of the first refresh of a reference in each whole conversion.

    After reset the first conversion also refreshes in every PH1 or PH2, so
    the conversions are counted from the first refresh and then every
    PERIODS periods; a conversion is whole if the run reaches PERIODS periods
    past its refresh. Any other refresh fails the bench.
    """
    every = [int(index) for index in np.nonzero(refresh)[0]]
    if not every:
        raise BenchError(f"{label} is never refreshed")
    firsts = [every[0]] + [index for index in every if index >= every[0] + PERIODS]
    firsts = [index for index in firsts if index + PERIODS <= len(refresh)]
    if len(firsts) != count:
        raise BenchError(f"{len(firsts)} whole conversions refresh {label}, {count} expected")
    if any(b - a != PERIODS for a, b in zip(firsts, firsts[1:])):
        raise BenchError(f"refreshes of {label} are not {PERIODS} periods apart")
    return firsts


def last_use(label, steered, refresh):
    """Last period before the next refresh that ends with the reference on SUM."""
    used = [index for index in range(refresh + 1, refresh + PERIODS) if steered[index]]
    if not used:
        raise BenchError(f"{label} is never used in a conversion")
    return used[-1]


def spread_lsb(values):
    values = np.asarray(values, dtype=float)
    return (values.max() - values.min()) / LSB


def figures(columns, vddd):
    """{name: value} of every figure of the bench.

    A reference's span is its value at the end of every period from the one
    after its refresh to its last use on SUM. The figure pools both
    references over the spans of every conversion after the first, so each
    refresh step between them and the difference between Ir1 and Ir2 count.
    """
    ends = period_ends(columns, vddd)
    lines = {name: high_at(columns, f"v({name})", ends, vddd) for name in ("r1s", "r1r", "r2s", "r2r")}
    ir = {"1": np.array([waveforms.level_at(columns["time"], columns["ir1"], end) for end in ends]),
          "2": np.array([waveforms.level_at(columns["time"], columns["ir2"], end) for end in ends])}

    firsts = {name: conversion_refreshes(f"Ir{name}", lines[f"r{name}r"], CONVERSIONS)
              for name in ("1", "2")}
    if any(b - a != 1 for a, b in zip(firsts["1"], firsts["2"])):
        raise BenchError("Ir2 is not refreshed in the period after Ir1")
    start = min(firsts["1"][0], firsts["2"][0])
    never_open(columns, "Ir1", ("v(r1s)", "v(r1r)", "v(r1d)"), ends[start], vddd)
    never_open(columns, "Ir2", ("v(r2s)", "v(r2r)", "v(r2d)"), ends[start], vddd)

    values = {}
    spans = {"1": [], "2": []}
    used = {"1": [], "2": []}
    for name in ("1", "2"):
        for number, refresh in enumerate(firsts[name], start=1):
            last = last_use(f"Ir{name}", lines[f"r{name}s"], refresh)
            span = ir[name][refresh + 1:last + 1]
            if number > 1:
                values[f"ir{name}_refresh_step_lsb_{number}"] = (span[0] - previous) / LSB
                spans[name].append(span)
                steered = [index for index in range(refresh + 1, last + 1) if lines[f"r{name}s"][index]]
                used[name].append(ir[name][steered])
            previous = ir[name][last]
    for number, (one, two) in enumerate(zip(firsts["1"], firsts["2"]), start=1):
        both = max(one, two) + 1
        values[f"ir2_minus_ir1_lsb_{number}"] = (ir["2"][both] - ir["1"][both]) / LSB

    held = {name: np.concatenate(spans[name]) for name in ("1", "2")}
    if (min(held["1"].min(), held["2"].min()) < 0.5 * IR
            or max(held["1"].max(), held["2"].max()) > 1.5 * IR):
        raise BenchError("a reference lies outside 0.5 .. 1.5 Ir")
    for name in ("1", "2"):
        values[f"ir{name}_ua"] = held[name].mean() * 1e6
        values[f"ir{name}_spread_lsb"] = spread_lsb(held[name])
        values[f"ir{name}_within_lsb"] = max(spread_lsb(span) for span in spans[name])
    values["ref_used_spread_lsb"] = spread_lsb(np.concatenate(used["1"] + used["2"]))
    values["ref_variation_lsb"] = spread_lsb(np.concatenate([held["1"], held["2"]]))
    return values


def main(folder):
    vddd = float(os.environ["SIGNOFF_VDDD"])
    columns = waveforms.read_table(Path(folder) / "refdroop.txt", COLUMNS)
    for name, value in figures(columns, vddd).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    except (BenchError, waveforms.WaveformError, KeyError, ValueError) as error:
        sys.exit(f"refdroop: {error}")
