# ----------------------------------------------------------------------------
# adc_dc.py  --  codes of the whole-converter bench
# ----------------------------------------------------------------------------
"""Decodes the P/Q stream of the adc_dc bench, checks it against DOUT and the
capture timing, and prints the DC code error.

Run by signoff after each run of the deck, in the run's folder ($SIGNOFF_DIR).
"""

import os
import sys
from pathlib import Path

from melsi import fit, rsd, waveforms

# the bench's levels, in the order of its conversions; the code error is
# fitted over conversions DISCARDED to FITTED - 1, and the last one, at the
# top of the input range, is there for the power figure (the deck's)
LEVELS_UA = [5.0, 5.0, 0.35, 1.62, 2.91, 4.18, 5.47, 6.73, 8.02, 9.31, 10.0]
DISCARDED = 2
FITTED = 10
LSB = 10e-6 / 1024
STABLE = 10e-9
WORD_BITS = 12
COLUMNS = ["v(clk)", "v(p)", "v(q)", "v(drdy)", "v(err)"] + [f"v(d{bit})" for bit in range(WORD_BITS)]


class BenchError(RuntimeError):
    """The run does not show a working converter, so no figure can be taken."""


def capture_edges(edge_times, drdy_rise):
    """Capture times of d1 .. d11 of the conversion that DRDY presents.

    DRDY rises just after the edge that starts period 2; d11 was captured at
    that edge and d1 .. d10 at the edges that started periods 4, 7 .. 31 of
    the conversion before.
    """
    before = [index for index, time in enumerate(edge_times) if time <= drdy_rise]
    if not before:
        raise BenchError(f"no clock edge before DRDY at {drdy_rise:.4g} s")
    last = before[-1]
    indices = [last - 33 + 3 * k for k in range(1, 11)] + [last]
    if indices[0] < 0:
        raise BenchError(f"DRDY at {drdy_rise:.4g} s comes before a whole conversion")
    return [edge_times[index] for index in indices]


def bit_at(time, signal, instant, threshold, swing):
    """The logic value at `instant`, which must hold within STABLE either side."""
    window = (time >= instant - STABLE) & (time <= instant + STABLE)
    samples = signal[window]
    value = waveforms.level_at(time, signal, instant) > threshold
    low, high = 0.3 * swing, 0.7 * swing
    held = samples > high if value else samples < low
    if samples.size == 0 or not held.all():
        raise BenchError(f"bit not stable within 10 ns of the capture at {instant:.6g} s")
    return int(value)


def conversions(columns, vddd):
    """(decoded word, DOUT) of every conversion that DRDY presents."""
    time = columns["time"]
    threshold = vddd / 2
    edges = list(waveforms.rising_edges(time, columns["v(clk)"], threshold))
    drdy = waveforms.rising_edges(time, columns["v(drdy)"], threshold)

    words = []
    for rise in drdy:
        pairs = []
        for instant in capture_edges(edges, rise):
            p = bit_at(time, columns["v(p)"], instant, threshold, vddd)
            q = bit_at(time, columns["v(q)"], instant, threshold, vddd)
            pairs.append((p, q))
        read = rise + 20e-9
        dout = sum(int(waveforms.level_at(time, columns[f"v(d{bit})"], read) > threshold) << bit
                   for bit in range(WORD_BITS))
        words.append((rsd.decode(pairs), dout))
    return words


def main(folder):
    vddd = float(os.environ["SIGNOFF_VDDD"])
    columns = waveforms.read_table(Path(folder) / "adc_dc.txt", COLUMNS)
    words = conversions(columns, vddd)

    if len(words) != len(LEVELS_UA):
        raise BenchError(f"{len(words)} conversions presented, {len(LEVELS_UA)} expected")
    for number, (decoded, dout) in enumerate(words):
        if decoded != dout:
            raise BenchError(f"conversion {number}: P/Q stream gives {decoded}, DOUT {dout}")

    inputs = [level * 1e-6 for level in LEVELS_UA[DISCARDED:FITTED]]
    codes = [dout for _, dout in words[DISCARDED:FITTED]]
    error, gain = fit.code_error(inputs, codes, LSB)

    for level, code in zip(LEVELS_UA[DISCARDED:FITTED], codes):
        print(f"IIN {level:5.2f} uA: code {code}")
    for level, (_, code) in zip(LEVELS_UA[FITTED:], words[FITTED:]):
        print(f"IIN {level:5.2f} uA: code {code} (for power, not fitted)")
    print(f"code_error_lsb = {abs(error):.4f}")
    print(f"code_gain_per_ua = {gain * 1e-6:.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    except (BenchError, waveforms.WaveformError, rsd.ThermometerError, KeyError, ValueError) as error:
        sys.exit(f"adc_dc: {error}")
