# ----------------------------------------------------------------------------
# weighting.py  --  the noise weighting of one copy shown in a transient
# ----------------------------------------------------------------------------
"""Review run: the two largest noise sources of the n-copier, injected as
seeded random currents into a transient of repeated sampling and holding,
against the estimate from .noise that the noise bench makes.

The estimate weights noise that acts alike in sampling and holding by
4 sin^2(pi f dt). Here each of the two sources is a current across its
device's drain and source with the white density of that device's channel
noise, taken from .noise and an AC run of the same injection. The
transient delivers the held current into V_IO, where a first-order filter
with the copier's own sampling bandwidth stands for the next stage, read
dt after the switch opened. The rms difference from the same run without
the sources is the measured error of one copy.

Run by signoff in $SIGNOFF_DIR (review/review.toml, not in CI).
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from melsi import netlist, noise, rawfile, waveforms
from melsi.loops import BenchError, copier_front, environment, run_ngspice

RESIDUE_UA = 18
PERIOD = 125e-9
CLKD = 4e-9
CLKM = 5e-9
CYCLES = 120
SETTLE_CYCLES = 4
DELAY = 2 * PERIOD
STEP = 0.25e-9
WHITE_HZ = (1e6, 1e7)
SOURCES = 2
SEED = 7
FIXED = {"VDDA", "VSSA", "VDDD", "VSSD", "IBN", "IBP"}


# ----------------------------------------------------------------------------
# Sources and their estimate
# ----------------------------------------------------------------------------

def largest_sources(plot, parts, dut, gain):
    """Element names of the largest weighted sources that are not the switch."""
    frequency = plot["frequency"]
    ranked = []
    for (instance, element), density in noise.device_totals(plot).items():
        if instance == dut and parts.get(element) not in (None, "switch"):
            ranked.append((noise.integrate_weighted(frequency, (density / gain) ** 2, DELAY), element))
    ranked.sort(reverse=True)
    if len(ranked) < SOURCES:
        raise BenchError("fewer noise sources than asked for")
    return [element for _, element in ranked[:SOURCES]]


def channel_component(plot, dut, element):
    """Output density of one device's drain-current noise (its .id part)."""
    start = f"onoise.m.{dut}.{element}."
    found = [name for name in plot if name.startswith(start) and name.endswith(".id")]
    if len(found) != 1:
        raise BenchError(f"no single channel-noise spectrum for {element}")
    return plot[found[0]]


def bandwidth(plot):
    """Frequency where the terminal-to-G gain has fallen by 3 dB."""
    frequency = plot["frequency"]
    gain = plot["onoise_spectrum"] / plot["inoise_spectrum"]
    below = np.nonzero(gain < gain[0] / math.sqrt(2))[0]
    if not below.size:
        raise BenchError("the sampling gain never falls by 3 dB")
    return float(frequency[below[0]])


def white_density(frequency, output, transfer):
    """Mean drain-current density over the white band, in A^2/Hz."""
    band = (frequency >= WHITE_HZ[0]) & (frequency <= WHITE_HZ[1])
    if band.sum() < 3:
        raise BenchError("too few points in the white band")
    return float(np.mean((output[band] / transfer[band]) ** 2))


def estimate(frequency, density, transfer, gain):
    """Copy error power of one source: weighted, and counted once."""
    stored = density * (transfer / gain) ** 2
    return noise.integrate_weighted(frequency, stored, DELAY), noise.integrate(frequency, stored)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def injected(block, elements):
    """(drain, source) nets of each chosen device."""
    nets = []
    for element in elements:
        found = [e for e in block.elements if e.name.lower() == element]
        if len(found) != 1:
            raise BenchError(f"{element} is not a device of the n-copier")
        nets.append((found[0].nodes[0], found[0].nodes[2]))
    return nets


def transfer_deck(header, cells_path, cells, nets):
    """AC runs of a unit current across each chosen device, to G."""
    extra = sorted({net for pair in nets for net in pair} - FIXED)
    block, made = noise.copier_variant(cells, "ncopier", extra)
    lines = ["weighting_transfer  --  injected current to the stored gate",
             f".include {header}", f".include {cells_path}", made.text,
             "VDDA vdda 0 {vdd}", "VDDD vddd 0 {vddd}",
             f"In_in 0 n_src dc {RESIDUE_UA}u", f"Rn_in n_src 0 {noise.SOURCE_OHMS}",
             f"Cn_in n_src 0 {noise.COPIER_SOURCE_FARADS['ncopier']}"]
    lines += noise.copier_lines("n", cells, "ncopier", made, "n_src")
    for index, (drain, source) in enumerate(nets):
        lines.append(f"Ik{index} {node('n', drain)} {node('n', source)} dc 0 ac 0")
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for index in range(len(nets)):
        lines += [f"alter ik{index} acmag = 1", f"ac {noise.SWEEP}",
                  "let gain = mag(v(n_g))", f"wrdata transfer_{index}.txt gain",
                  f"alter ik{index} acmag = 0", "destroy all"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def node(p, net):
    fixed = {"VDDA": "vdda", "VSSA": "0", "VDDD": "vddd", "VSSD": "0",
             "IBN": f"{p}_ibn1", "IBP": f"{p}_ibp1"}
    return fixed.get(net.upper(), f"{p}_{net.lower()}")


def schedule():
    """Memory and routing lines of every cycle: sample one period, hold two."""
    edges = []
    for cycle in range(CYCLES):
        start = 3 * cycle * PERIOD
        edges += [(start + CLKD, "smp", 1), (start + CLKD, "smpb", 0), (start + CLKD, "rin", 1),
                  (start + CLKM, "rout", 0), (start + CLKM, "rdmp", 0),
                  (start + PERIOD, "smp", 0), (start + PERIOD, "smpb", 1),
                  (start + PERIOD + CLKD, "rout", 1), (start + PERIOD + CLKD, "rdmp", 1),
                  (start + PERIOD + CLKM, "rin", 0)]
    first = {"smp": 0, "smpb": 1, "rin": 0, "rout": 1, "rdmp": 1}
    lines = []
    for name, value in first.items():
        points = [(0.0, value)]
        for time, line, level in sorted(edges):
            if line == name:
                points += [(time, points[-1][1]), (time + 0.2e-9, level)]
        pwl = " ".join(f"{time:.6g} {{{level}*vddd}}" for time, level in points)
        lines.append(f"V{name}_l {name}_l 0 pwl({pwl})")
    return lines


def transient_deck(header, cells_path, cells, nets, sigmas, name):
    """Repeated sampling and holding through the phases block's drivers."""
    extra = sorted({net for pair in nets for net in pair} - FIXED)
    block = netlist.cell(cells, "ncopier")
    made = netlist.variant(block, "ncopier_weighting", expose=extra)
    phases = netlist.cell(cells, "phases")
    p = "w"
    lines = [f"{name}  --  sampling and holding with injected noise",
             f".include {header}", f".include {cells_path}", made.text,
             f".options seed={SEED}", "VDDA vdda 0 {vdd}", "VDDD vddd 0 {vddd}"]
    lines += schedule()
    lines += environment(p, cells)
    drive = {"MN1L": "smp_l", "MN1BL": "smpb_l", "T1SL": "rin_l", "T1CL": "rout_l", "T2SL": "rdmp_l"}
    taken = {"MN1": "smp", "MN1B": "smpb", "T1S": "rin", "T1C": "rout", "T2S": "rdmp"}
    connections = {}
    for port in phases.ports:
        if port == "VDDD":
            connections[port] = "vddd"
        elif port in ("VSSD", "CLK"):
            connections[port] = "0"
        elif port in drive:
            connections[port] = drive[port]
        elif port.endswith("L") and port[:-1] in phases.ports:
            connections[port] = "0"
        elif port in taken:
            connections[port] = f"{p}_{taken[port]}"
        else:
            connections[port] = f"{p}_ph_{port.lower()}"
    lines.append(netlist.instance(f"X{p}_ph", phases.ports, connections, "phases"))
    lines += copier_front(p, "ncopier", RESIDUE_UA, (f"{p}_rin", f"{p}_rdmp", f"{p}_rout"))
    ports = {port: f"{p}_{port.lower()}" for port in made.ports}
    ports.update({"VDDA": "vdda", "VSSA": "0", "VDDD": "vddd", "VSSD": "0",
                  "SMP": f"{p}_smp", "SMPB": f"{p}_smpb", "IBN": f"{p}_ibn1", "IBP": f"{p}_ibp1"})
    lines.append(netlist.instance(f"X{p}_dut", made.ports, ports, "ncopier_weighting"))
    for index, ((drain, source), sigma) in enumerate(zip(nets, sigmas)):
        if sigma > 0:
            lines.append(f"Ik{index} {node(p, drain)} {node(p, source)} dc 0 "
                         f"trrandom(2 {STEP:.4g} 0 {sigma:.6g} 0)")
    stop = 3 * CYCLES * PERIOD
    lines += [f".save i(v{p}_am)", ".control", f"tran {STEP / 2:.4g} {stop:.6g} 0 {STEP:.4g}",
              "set wr_singlescale", "set wr_vecnames", f"linearize i(v{p}_am)",
              f"wrdata {name}.txt i(v{p}_am)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def next_stage(time, current, corner_hz):
    """The held current through a first-order filter at the sampling bandwidth."""
    tau = 1 / (2 * math.pi * corner_hz)
    filtered = np.empty_like(current)
    filtered[0] = current[0]
    for index in range(1, len(current)):
        alpha = 1 - math.exp(-(time[index] - time[index - 1]) / tau)
        filtered[index] = filtered[index - 1] + alpha * (current[index] - filtered[index - 1])
    return filtered


def readings(time, filtered):
    """The filtered held current dt after each sampling instant."""
    values = []
    for cycle in range(SETTLE_CYCLES, CYCLES):
        instant = 3 * cycle * PERIOD + PERIOD + DELAY - 1e-9
        values.append(waveforms.level_at(time, filtered, instant))
    return np.array(values)


def measured_error(folder, corner_hz):
    column = "i(vw_am)"
    runs = []
    for name in ("weighting_noisy", "weighting_clean"):
        table = waveforms.read_table(Path(folder) / f"{name}.txt", [column])
        runs.append(readings(table["time"], next_stage(table["time"], table[column], corner_hz)))
    return float(np.sqrt(np.mean((runs[0] - runs[1]) ** 2)))


def main(folder, header, cells_path):
    folder = Path(folder)
    cells = netlist.read_cells(Path(cells_path).read_text())
    text, parts, dut, _ = noise.copier_deck(header, cells_path, cells, "ncopier", residues=(RESIDUE_UA,))
    run_ngspice(folder, "weighting_noise", text)
    plot = rawfile.read(folder / f"ncopier_{RESIDUE_UA}.raw")
    gain = noise.gain_at(plot, noise.GAIN_AT_HZ)
    elements = largest_sources(plot, parts, dut, gain)
    nets = injected(netlist.cell(cells, "ncopier"), elements)

    run_ngspice(folder, "weighting_transfer", transfer_deck(header, cells_path, cells, nets))
    frequency = plot["frequency"]
    sigmas, weighted, once = [], 0.0, 0.0
    for index, element in enumerate(elements):
        transfer = waveforms.read_table(folder / f"transfer_{index}.txt", ["gain"])
        if len(transfer["time"]) != len(frequency) or not np.allclose(transfer["time"], frequency):
            raise BenchError("the AC and noise sweeps differ")
        density = white_density(frequency, channel_component(plot, dut, element), transfer["gain"])
        power = estimate(frequency, density, transfer["gain"], gain)
        weighted, once = weighted + power[0], once + power[1]
        sigmas.append(math.sqrt(density / (2 * STEP)))
        print(f"source {index}: {element}")
        print(f"source_{index}_density_pa_rthz = {math.sqrt(density) * 1e12:.4g}")

    for name, scale in (("weighting_noisy", 1.0), ("weighting_clean", 0.0)):
        run_ngspice(folder, name, transient_deck(header, cells_path, cells, nets,
                                                 [sigma * scale for sigma in sigmas], name))
    corner = bandwidth(plot)
    measured = measured_error(folder, corner)
    print(f"sampling_bandwidth_mhz = {corner / 1e6:.4g}")
    print(f"estimate_weighted_na = {math.sqrt(weighted) * 1e9:.4g}")
    print(f"estimate_once_na = {math.sqrt(once) * 1e9:.4g}")
    print(f"measured_na = {measured * 1e9:.4g}")
    print(f"measured_over_weighted = {measured / math.sqrt(weighted):.4g}")


if __name__ == "__main__":
    try:
        main(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        sys.exit(f"weighting: {error} is not set")
    except (BenchError, netlist.NetlistError, rawfile.RawError, waveforms.WaveformError) as error:
        sys.exit(f"weighting: {error}")
