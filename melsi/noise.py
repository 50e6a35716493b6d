# ----------------------------------------------------------------------------
# noise.py  --  sampled noise of one copy, estimated from .noise
# ----------------------------------------------------------------------------
"""Command bench: the rms error of the current that one copy delivers, for
each copier type, and the conveyor's noise referred to IIN.

ngspice's .noise is a continuous-time analysis and its devices are silent
in transient, so every figure here is an estimate. Each copier is solved in
its sampling configuration and the noise on its stored gate G is taken
device by device and turned into a current by the low-frequency gain from
the terminal to G. Noise that acts alike while the copier samples and while
it holds (M1, J, the amplifiers and their references, the sensing loop and
the bias block) returns in the hold and cancels below 1/dt, so its spectrum
is weighted by 4 sin^2(pi f dt), with dt the time from the sampling instant
to the next stage's sampling instant (125 or 250 ns, the worse is taken).
The memory switch and its dummy count once. The conveyor's noise is
sampled once by CN2 and is referred to IIN by the gain from IIN to G.

Run by signoff once for each corner in $SIGNOFF_DIR, with $SIGNOFF_HEADER
and $SIGNOFF_NETLIST.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from melsi import netlist, rawfile
from melsi.loops import BenchError, environment, run_ngspice

RESIDUES_UA = (0, 9, 18, 27, 36)
IIN_UA = (0, 5, 10)
DELAYS_S = (125e-9, 250e-9)
SWEEP = "dec 20 100 1e10"
GAIN_AT_HZ = 1e3

SOURCE_OHMS = "10meg"
COPIER_SOURCE_FARADS = {"ncopier": "100f", "pcopier": "200f"}
IIN_OHMS = "5meg"
IIN_FARADS = "2p"
NFET = "sky130_fd_pr__nfet_01v8"
ROUTE = f"{NFET} w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58"

# nets that identify a copier's J source (a device with drain or source on one)
J_NETS = {"ncopier": {"JS"}, "pcopier": {"KX"}}
BIAS_LINES = {"ncopier": ("IBN1", "IBP1"), "pcopier": ("IBN3", "IBP3")}

# converter budget (Section 5.2 of the architecture): -1 dBFS at IIN, conveyor gain
SIGNAL_RMS_A = 3.15e-6
CONVEYOR_GAIN = 3.0
QUANTISATION_A = 0.85e-9
DISTORTION_A = 3.5e-9

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"


# ----------------------------------------------------------------------------
# Device classes
# ----------------------------------------------------------------------------

def classify(block, copier):
    """{element name (lower case): part} for the transistors of a copier.

    Parts: m1 (gate on G), switch (drain or source on G), j (on a J net),
    amplifier (every other transistor of the block). Found by connection,
    because an extracted netlist renumbers devices.
    """
    gate = netlist.require_net(block, "G").upper()
    j_nets = {net.upper() for net in J_NETS[copier]}
    parts = {}
    for kind in netlist.MOSFETS:
        for device in netlist.transistors(block, kind):
            drain, source = device.drain.upper(), device.source.upper()
            name = device.element.name.lower()
            if device.gate.upper() == gate and drain != source:
                parts[name] = "m1"
            elif gate in (drain, source):
                parts[name] = "switch"
            elif drain in j_nets or source in j_nets:
                parts[name] = "j"
            else:
                parts[name] = "amplifier"
    if "m1" not in parts.values() or "switch" not in parts.values():
        raise BenchError(f"{copier}: no M1 or no memory switch found on G")
    return parts


def device_totals(plot):
    """{(instance, element): density} of every device's total output noise."""
    names = set(plot)
    totals = {}
    for name in names:
        if not name.startswith("onoise.") or name.rsplit(".", 1)[0] in names:
            continue
        tokens = name.split(".")
        if len(tokens) < 4:
            continue
        totals[(tokens[2], tokens[3])] = plot[name]
    if not totals:
        raise BenchError("the noise plot holds no device spectra")
    return totals


# ----------------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------------

def integrate(frequency, power):
    """Trapezoidal integral of a density over frequency."""
    return float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency)))


def weighting(frequency, delay):
    """4 sin^2(pi f dt): a source seen at sampling and again dt later."""
    return 4.0 * np.sin(np.pi * frequency * delay) ** 2


def integrate_weighted(frequency, power, delay):
    """Integral of a density weighted by 4 sin^2(pi f dt).

    The weight is integrated exactly over each interval, with the density
    taken as its interval mean, because a logarithmic sweep is far coarser
    than 1/dt at high frequency and sampling the weight there aliases.
    """
    low, high = frequency[:-1], frequency[1:]
    weight = 2.0 * (high - low) - (np.sin(2 * np.pi * high * delay) -
                                   np.sin(2 * np.pi * low * delay)) / (np.pi * delay)
    return float(np.sum(0.5 * (power[1:] + power[:-1]) * weight))


def range_rms(points, powers):
    """rms over a uniform spread of the swept quantity, from its end points."""
    points = np.asarray(points, dtype=float)
    powers = np.asarray(powers, dtype=float)
    span = points[-1] - points[0]
    if span <= 0:
        raise BenchError("the swept range is empty")
    return math.sqrt(integrate(points, powers) / span)


def copy_parts(plot, parts, dut, bias):
    """Sampled power (A^2) of each part of one copy, for each delay.

    The gate noise becomes a current by the low-frequency gain from the
    terminal source to G, so it is the current stored in M1.
    """
    frequency = plot["frequency"]
    gain = gain_at(plot, GAIN_AT_HZ)
    powers = {delay: {} for delay in DELAYS_S}
    for (instance, element), density in device_totals(plot).items():
        if instance == dut and element in parts:
            part = parts[element]
        elif instance == bias:
            part = "bias"
        else:
            continue
        current = (density / gain) ** 2
        for delay in DELAYS_S:
            if part == "switch":
                value = integrate(frequency, current)
            else:
                value = integrate_weighted(frequency, current, delay)
            powers[delay][part] = powers[delay].get(part, 0.0) + value
    return powers, 1.0 / gain


def gain_at(plot, hertz):
    """|v(G)/I| at one frequency, from the output and input-referred spectra."""
    frequency = plot["frequency"]
    output = np.interp(hertz, frequency, plot["onoise_spectrum"])
    referred = np.interp(hertz, frequency, plot["inoise_spectrum"])
    if not referred > 0:
        raise BenchError("the input-referred spectrum is zero")
    return output / referred


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def copier_lines(p, cells, copier, made, source, gsm=True):
    """One sampling copier with its bias block, fed through a routing switch."""
    ibn, ibp = BIAS_LINES[copier]
    lines = environment(p, cells)
    lines += [f"X{p}_swi {source} vddd {p}_t 0 {ROUTE}"]
    ports = {port: f"{p}_{port.lower()}" for port in made.ports}
    ports.update({"VDDA": "vdda", "VSSA": "0", "VDDD": "vddd", "VSSD": "0", "T": f"{p}_t",
                  "SMP": "vddd", "SMPB": "0", "IBN": f"{p}_{ibn.lower()}", "IBP": f"{p}_{ibp.lower()}"})
    lines.append(netlist.instance(f"X{p}_dut", made.ports, ports, made_name(copier)))
    if gsm:
        # The bootstrap capacitor has no DC state while it samples, so the
        # switch's gate is held at H + VDDD, as the bootstrap holds it.
        lines += [f"B{p}_gsm {p}_gsm 0 V = v({p}_h) + {{vddd}}", f"B{p}_gsd {p}_gsd 0 V = 0"]
    return lines


def made_name(copier):
    return f"{copier}_noise"


def copier_variant(cells, copier, extra=()):
    block = netlist.cell(cells, copier)
    expose = ("G", "H", "GSM", "GSD") if copier == "ncopier" else ("G", "H")
    return block, netlist.variant(block, made_name(copier), expose=tuple(expose) + tuple(extra))


def control(points, source, output, prefix):
    lines = [".control", "set filetype=ascii"]
    for value in points:
        lines += [f"alter {source} dc = {value}u",
                  f"noise v({output}) {source} {SWEEP} 1",
                  "setplot noise1", f"write {prefix}_{value}.raw", "destroy all"]
    return lines + [".endc", ".end"]


def copier_deck(header, cells_path, cells, copier, residues=RESIDUES_UA):
    block, made = copier_variant(cells, copier)
    p = copier[0]
    into = f"0 {p}_src" if copier == "ncopier" else f"{p}_src 0"
    lines = [f"noise_{copier}  --  sampled noise of one copy", f".include {header}",
             f".include {cells_path}", made.text, "VDDA vdda 0 {vdd}", "VDDD vddd 0 {vddd}",
             f"I{p}_in {into} dc 0 ac 1", f"R{p}_in {p}_src 0 {SOURCE_OHMS}",
             f"C{p}_in {p}_src 0 {COPIER_SOURCE_FARADS[copier]}"]
    lines += copier_lines(p, cells, copier, made, f"{p}_src", gsm=copier == "ncopier")
    lines += control(residues, f"i{p}_in", f"{p}_g", copier)
    return "\n".join(lines) + "\n", classify(block, copier), f"x{p}_dut", f"x{p}_bias"


def conveyor_deck(header, cells_path, cells):
    block, made = copier_variant(cells, "ncopier")
    conveyor = netlist.cell(cells, "conveyor")
    lines = ["noise_conveyor  --  conveyor noise sampled by CN2", f".include {header}",
             f".include {cells_path}", made.text, "VDDA vdda 0 {vdd}", "VDDD vddd 0 {vddd}",
             f"Ic_in c_iin 0 dc 0 ac 1", f"Rc_in c_iin 0 {IIN_OHMS}", f"Cc_in c_iin 0 {IIN_FARADS}"]
    lines += copier_lines("c", cells, "ncopier", made, "c_out")
    ports = {port: f"c_{port.lower()}" for port in conveyor.ports}
    ports.update({"VDDA": "vdda", "VSSA": "0", "VDDD": "vddd", "VSSD": "0", "IIN": "c_iin",
                  "OUT": "c_out", "CVON": "vddd", "CVO": "vddd", "CVD": "0",
                  "IBN": "c_ibn6", "IBP": "c_ibp6"})
    lines.append(netlist.instance("Xc_cnv", conveyor.ports, ports, "conveyor"))
    lines += control(IIN_UA, "ic_in", "c_g", "conveyor")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def copier_figures(folder, copier, parts, dut, bias):
    """Per residue: {delay: {part: power}} and the stored current per volt."""
    results = []
    for residue in RESIDUES_UA:
        plot = rawfile.read(Path(folder) / f"{copier}_{residue}.raw")
        results.append(copy_parts(plot, parts, dut, bias))
    return results


def summarise(copier, results):
    delay = max(DELAYS_S, key=lambda d: sum(sum(r[0][d].values()) for r in results))
    names = sorted({part for r in results for part in r[0][delay]})
    figures = {}
    for part in names:
        powers = [r[0][delay].get(part, 0.0) for r in results]
        figures[f"{copier}_{part}_na"] = range_rms(RESIDUES_UA, powers) * 1e9
    totals = [sum(r[0][delay].values()) for r in results]
    figures[f"{copier}_copy_na"] = range_rms(RESIDUES_UA, totals) * 1e9
    figures[f"{copier}_copy_fs_na"] = math.sqrt(totals[-1]) * 1e9
    figures[f"{copier}_gm1_uapv"] = results[-1][1] * 1e6
    figures[f"{copier}_delay_ns"] = delay * 1e9
    return figures


def conveyor_figures(folder, cells):
    parts = {element.name.lower(): "conveyor" for element in netlist.cell(cells, "conveyor").elements}
    powers = []
    for iin in IIN_UA:
        plot = rawfile.read(Path(folder) / f"conveyor_{iin}.raw")
        frequency = plot["frequency"]
        gain = gain_at(plot, GAIN_AT_HZ)
        total = 0.0
        for (instance, element), density in device_totals(plot).items():
            if instance == "xc_cnv" and element in parts:
                total += integrate(frequency, (density / gain) ** 2)
        powers.append(total)
    return {"conveyor_na": range_rms(IIN_UA, powers) * 1e9,
            "conveyor_fs_na": math.sqrt(powers[-1]) * 1e9}


def sndr_estimate(n_copy, p_copy, conveyor):
    """SNDR (dB) that the noise implies, with the budget's quantisation and distortion.

    CN2 and CP1 copy the input at full weight, and the three copies of cycle
    k count with weight 2^-k, so the copies add to (5 n^2 + 4 p^2)/3 inside
    the cell, referred to IIN by the conveyor's gain.
    """
    copies = (5 * n_copy ** 2 + 4 * p_copy ** 2) / 3 / CONVEYOR_GAIN ** 2
    total = copies + conveyor ** 2 + QUANTISATION_A ** 2 + DISTORTION_A ** 2
    return 20 * math.log10(SIGNAL_RMS_A / math.sqrt(total))


def main(folder, header, cells_path):
    folder = Path(folder)
    cells = netlist.read_cells(Path(cells_path).read_text())
    figures = {}
    for copier in ("ncopier", "pcopier"):
        text, parts, dut, bias = copier_deck(header, cells_path, cells, copier)
        run_ngspice(folder, f"noise_{copier}", text)
        figures.update(summarise(copier, copier_figures(folder, copier, parts, dut, bias)))
    run_ngspice(folder, "noise_conveyor", conveyor_deck(header, cells_path, cells))
    figures.update(conveyor_figures(folder, cells))
    figures["sndr_estimate_db"] = sndr_estimate(figures["ncopier_copy_na"] * 1e-9,
                                                figures["pcopier_copy_na"] * 1e-9,
                                                figures["conveyor_na"] * 1e-9)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        sys.exit(f"noise: {error} is not set")
    except (BenchError, netlist.NetlistError, rawfile.RawError) as error:
        sys.exit(f"noise: {error}")
