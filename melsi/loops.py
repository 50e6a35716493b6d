# ----------------------------------------------------------------------------
# loops.py  --  phase margins of the copier, reference and conveyor loops
# ----------------------------------------------------------------------------
"""Command bench: every feedback loop of the copiers, the reference and the
conveyor, each broken at a gate and measured with a Tian probe.

Each loop is measured on its own copy of the block, with its own bias block
and bench sources, so that one pair of AC runs serves every probe of a deck.
Copies are joined only by the ideal supplies. The held and bootstrapped
gates of the copiers come from a transient through the phases block's
drivers, the reference's idle gates from the operating points of the periods
that drive them. Each is fed to the AC operating point through an inductor,
which holds it exactly at DC, whatever the leakage at 125 C, and leaves it
floating at the loops' frequencies.

Run by signoff once for each corner in $SIGNOFF_DIR, with $SIGNOFF_HEADER
and $SIGNOFF_NETLIST.
"""

import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from melsi import netlist, tian, waveforms

RESIDUES_UA = (0, 18, 36)
CONVEYOR_UA = (0, 5, 10)
SWEEP = "dec 40 1e3 1e10"
PIN_HENRY = "1k"

# bench sources
# A copier's residue source has the capacitance of SUM as its driver leaves
# it: CP1's drains and the wiring for an n-copier (PH1, PH2), and both
# n-copiers and the references for CP1 (PH3). IREF has 1 pF beside it, its
# source device and line, as in adc_dc and refdroop.
BIAS_LINE = "5u"
SOURCE_OHMS = "10meg"
COPIER_SOURCE_FARADS = {"ncopier": "100f", "pcopier": "200f"}
IREF_FARADS = "1p"
IIN_OHMS = "5meg"
IIN_FARADS = "2p"

# operating-point checks; a copier's transfer error is the transfer bench's,
# so the held current need only show a copier that holds its residue
TERMINAL_VOLTS = 0.06
REGULATION_VOLTS = 0.02
HELD_AMPS = 5e-6
HELD_MATCH_AMPS = 0.2e-6
OUTPUT_SHARE = 0.2
IOS = 1.25e-6

# copier transient (s): hold, sample from one CLK edge to another, hold
CLKD = 4e-9
CLKM = 5e-9
SAMPLE_FROM = 60e-9
SAMPLE_TO = 310e-9
HOLD_TO = 460e-9
SETTLED = 5e-9

# routing switches as the core's, V_IO diode as the blocks' own
NFET = "sky130_fd_pr__nfet_01v8"
ROUTE = f"{NFET} w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58"
VIO_DIODE = f"{NFET} w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"


class BenchError(RuntimeError):
    """A simulation that failed, or an operating point that is not the one intended."""


@dataclass
class Loop:
    name: str
    group: str
    prefix: str


@dataclass
class Deck:
    """Lines of one AC deck, its probes and the checks on its operating point."""
    title: str
    variants: dict = field(default_factory=dict)
    lines: list = field(default_factory=list)
    loops: list = field(default_factory=list)
    checks: list = field(default_factory=list)

    def add_variant(self, name, text):
        if name not in self.variants:
            self.variants[name] = text


# ----------------------------------------------------------------------------
# Running ngspice
# ----------------------------------------------------------------------------

FAILURE = re.compile(r"error|abort|singular|too small|not converge|no such|not available", re.IGNORECASE)
VALUE = re.compile(r"^\s*(\S+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


def run_ngspice(folder, name, text):
    """Run one deck in batch mode and return its log; any failure raises."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                              text=True, timeout=1200)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{name}: ngspice did not run: {error}") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {done.returncode}, see {log}")
    bad = [line for line in output.splitlines() if FAILURE.search(line)]
    if bad:
        raise BenchError(f"{name}: {bad[0].strip()} (see {log})")
    return output


def printed_values(output, names):
    """Values printed as `name = number` by ngspice, for every name asked for."""
    found = {}
    for line in output.splitlines():
        match = VALUE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise BenchError(f"ngspice printed no value for {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


# ----------------------------------------------------------------------------
# Bench pieces
# ----------------------------------------------------------------------------

def environment(p, cells):
    """Bias block from a 5 uA IBIAS sink, and the V_IO node of copy `p`.

    The V_IO node is a replica diode on a spare line, buffered by an ideal
    follower: it stands for the low-impedance input of the next stage.
    """
    ports = netlist.cell(cells, "bias").ports
    nodes = ["vdda", "0", f"{p}_ibias"] + [f"{p}_{port.lower()}" for port in ports[3:]]
    return [
        f"X{p}_bias {' '.join(nodes)} bias",
        f"I{p}_bias {p}_ibias 0 {BIAS_LINE}",
        f"R{p}_bias {p}_ibias 0 {SOURCE_OHMS}",
        f"X{p}_vio {p}_ibn5 {p}_ibn5 0 0 {VIO_DIODE}",
        f"E{p}_vio {p}_vio 0 {p}_ibn5 0 1",
    ]


def probe(p):
    return [
        f"V{p}_prb {p}_load {p}_drive dc 0 ac 0",
        f"I{p}_prb 0 {p}_load dc 0 ac 0",
    ]


def pin(p, net, volts):
    """A node that only capacitance holds, set at DC through an inductor."""
    node = f"{p}_{net.lower()}"
    return [
        f"V{p}_pin_{net.lower()} {node}_pin 0 {volts:.6g}",
        f"L{p}_pin_{net.lower()} {node} {node}_pin {PIN_HENRY}",
    ]


def level(on):
    return "vddd" if on else "0"


def ac_control(deck):
    probes = [loop.prefix for loop in deck.loops]
    vectors = " ".join(f"v({p}_load) i(v{p}_prb)" for p in probes)
    checks = " ".join(expression for expression, _ in deck.checks)
    lines = [".control", "op"]
    if checks:
        lines.append(f"print {checks}")
    lines += [f"alter v{p}_prb acmag = 1" for p in probes]
    lines += ["set wr_singlescale", "set wr_vecnames"]
    lines += [f"ac {SWEEP}", f"wrdata {deck.title}_voltage.txt {vectors}"]
    lines += [f"alter v{p}_prb acmag = 0" for p in probes]
    lines += [f"alter i{p}_prb acmag = 1" for p in probes]
    lines += [f"ac {SWEEP}", f"wrdata {deck.title}_current.txt {vectors}", ".endc"]
    return lines


def deck_text(deck, header, cells_path):
    lines = [f"{deck.title}  --  loop gains by Tian probe",
             f".include {header}", f".include {cells_path}"]
    lines += [text for text in deck.variants.values()]
    lines += ["VDDA vdda 0 {vdd}", "VDDD vddd 0 {vddd}"]
    lines += deck.lines + ac_control(deck) + [".end"]
    return "\n".join(lines) + "\n"


def margins(deck, folder):
    """Phase margin and crossover of every loop of a deck that has run."""
    names = [f"v({loop.prefix}_load)" for loop in deck.loops]
    names += [f"i(v{loop.prefix}_prb)" for loop in deck.loops]
    voltage = tian.read_ac_table(Path(folder) / f"{deck.title}_voltage.txt", names)
    current = tian.read_ac_table(Path(folder) / f"{deck.title}_current.txt", names)
    if len(voltage["frequency"]) != len(current["frequency"]) or \
            (voltage["frequency"] != current["frequency"]).any():
        raise BenchError(f"{deck.title}: the two AC runs have different frequencies")

    results = []
    for loop in deck.loops:
        v1 = voltage[f"v({loop.prefix}_load)"]
        v2 = current[f"v({loop.prefix}_load)"]
        # ngspice's branch current runs from load to drive inside the source
        i1 = -voltage[f"i(v{loop.prefix}_prb)"]
        i2 = -current[f"i(v{loop.prefix}_prb)"]
        gain = tian.loop_gain(v1, i1, v2, i2)
        try:
            pm, crossover = tian.margin(voltage["frequency"], gain)
        except tian.LoopError as error:
            raise BenchError(f"{loop.name}: {error}") from None
        results.append((loop, pm, crossover))
    return results


def check(deck, output):
    values = printed_values(output, [expression for expression, _ in deck.checks])
    for expression, test in deck.checks:
        problem = test(values)
        if problem:
            raise BenchError(f"{deck.title}: {problem}")


# ----------------------------------------------------------------------------
# Copiers
# ----------------------------------------------------------------------------

COPIERS = {
    "ncopier": {
        "memory": ("MN1L", "MN1BL"),
        "sense_sign": 1,
        "regulation": netlist.Break("nfet", gate="GC", source="D"),
        "sensing": netlist.Break("nfet", gate="G", drain="D", source="VSSA"),
        "vds1_buffer": netlist.Break("nfet", gate="VRY", drain="VREF"),
        "drain": ("D", "VREF"),
        "sample_pins": ("GSM",),
        "hold_pins": ("G", "HS", "GSD"),
    },
    "pcopier": {
        "memory": ("MP3L", "MP3BL"),
        "sense_sign": -1,
        "regulation": netlist.Break("pfet", gate="GC", source="D1"),
        "sensing": netlist.Break("pfet", gate="G", drain="D1", source="VDDA"),
        "vds1_buffer": None,
        "drain": ("D1", "VR"),
        "sample_pins": (),
        # H is parked on the local node while holding and only XCH holds it
        "hold_pins": ("G", "H"),
    },
}


def copier_front(p, copier, residue_ua, gates):
    """Residue source, its routing and dump switches, and the hold ammeter.

    The residue comes from a current source with the resistance and the
    capacitance of the stage that drives it. While the copier holds, the
    source is steered to a dump at V_IO and the terminal is routed to the
    V_IO node through the ammeter.
    """
    rin, rdmp, rout = gates
    into = f"0 {p}_src" if copier == "ncopier" else f"{p}_src 0"
    return [
        f"I{p}_in {into} {residue_ua}u",
        f"R{p}_in {p}_src 0 {SOURCE_OHMS}",
        f"C{p}_in {p}_src 0 {COPIER_SOURCE_FARADS[copier]}",
        f"X{p}_swi {p}_src {rin} {p}_t 0 {ROUTE}",
        f"X{p}_swd {p}_src {rdmp} {p}_dmp 0 {ROUTE}",
        f"X{p}_swo {p}_t {rout} {p}_out 0 {ROUTE}",
        f"V{p}_am {p}_vio {p}_out 0",
        f"V{p}_dm {p}_vio {p}_dmp 0",
    ]


def copier_states(folder, header, cells_path, cells, copier):
    """Node voltages at the end of sampling and of holding, for each residue."""
    spec = COPIERS[copier]
    block = netlist.cell(cells, copier)
    phases = netlist.cell(cells, "phases")
    nets = sorted(set(spec["sample_pins"]) | set(spec["hold_pins"]) | {"G", "H"})
    state = netlist.variant(block, f"{copier}_state", expose=nets)

    edges = [(SAMPLE_FROM + CLKD, "smp", 1), (SAMPLE_FROM + CLKD, "smpb", 0),
             (SAMPLE_FROM + CLKD, "rin", 1), (SAMPLE_FROM + CLKM, "rout", 0),
             (SAMPLE_FROM + CLKM, "rdmp", 0), (SAMPLE_TO, "smp", 0), (SAMPLE_TO, "smpb", 1),
             (SAMPLE_TO + CLKD, "rout", 1), (SAMPLE_TO + CLKD, "rdmp", 1),
             (SAMPLE_TO + CLKM, "rin", 0)]
    start = {"smp": 0, "smpb": 1, "rin": 0, "rout": 1, "rdmp": 1}
    lines = [f"{copier}_state  --  sampled and held gates for the loop bench",
             f".include {header}", f".include {cells_path}", state.text,
             "VDDA vdda 0 {vdd}", "VDDD vddd 0 {vddd}"]
    for line_name, first in start.items():
        points = [(0.0, first)]
        for time, name, value in edges:
            if name == line_name:
                points += [(time, points[-1][1]), (time + 0.2e-9, value)]
        pwl = " ".join(f"{time:.4g} {{{value}*vddd}}" for time, value in points)
        lines.append(f"V{line_name}_l {line_name}_l 0 pwl({pwl})")

    memory, memory_b = spec["memory"]
    drive = {memory: "smp_l", memory_b: "smpb_l", "T1SL": "rin_l", "T1CL": "rout_l", "T2SL": "rdmp_l"}
    taken = {memory[:-1]: "smp", memory_b[:-1]: "smpb", "T1S": "rin", "T1C": "rout", "T2S": "rdmp"}
    saved = []
    for residue in RESIDUES_UA:
        p = f"s{residue}"
        lines += environment(p, cells)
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
        lines += copier_front(p, copier, residue, (f"{p}_rin", f"{p}_rdmp", f"{p}_rout"))
        ports = {port: f"{p}_{port.lower()}" for port in state.ports}
        ports.update({"VDDA": "vdda", "VSSA": "0", "VDDD": "vddd", "VSSD": "0",
                      "IBN": f"{p}_ibn1", "IBP": f"{p}_ibp1"})
        lines.append(netlist.instance(f"X{p}_dut", state.ports, ports, f"{copier}_state"))
        saved += [f"v({p}_{net.lower()})" for net in nets] + [f"i(v{p}_am)"]

    lines += [f".save {' '.join(saved)}", ".control", f"tran 0.1n {HOLD_TO:.4g}",
              "set wr_singlescale", "set wr_vecnames",
              f"linearize {' '.join(saved)}",
              f"wrdata {copier}_state.txt {' '.join(saved)}", ".endc", ".end"]
    run_ngspice(folder, f"{copier}_state", "\n".join(lines) + "\n")

    columns = waveforms.read_table(Path(folder) / f"{copier}_state.txt", saved)
    states = {}
    for residue in RESIDUES_UA:
        for config, instant, pins in (("sample", SAMPLE_TO - SETTLED, spec["sample_pins"]),
                                      ("hold", HOLD_TO - SETTLED, spec["hold_pins"])):
            states[(residue, config)] = {
                net: waveforms.level_at(columns["time"], columns[f"v(s{residue}_{net.lower()})"], instant)
                for net in pins}
        states[(residue, "held")] = waveforms.level_at(columns["time"], columns[f"i(vs{residue}_am)"],
                                                       HOLD_TO - SETTLED)
    return states


def copier_deck(cells, copier, states):
    spec = COPIERS[copier]
    block = netlist.cell(cells, copier)
    deck = Deck(f"loops_{copier}")
    drain, reference = spec["drain"]

    for residue in RESIDUES_UA:
        for config in ("sample", "hold"):
            sampling = config == "sample"
            loops = ["regulation", "sensing", "vds1_buffer"] if sampling else ["regulation", "vds1_buffer"]
            for loop in loops:
                if spec[loop] is None:
                    continue
                p = f"{copier[0]}{residue}{config[0]}{loop[0]}"
                name = f"{copier}_{config}_{loop}_{residue}u"
                pins = spec["sample_pins"] if sampling else spec["hold_pins"]
                expose = sorted(set(pins) | {drain, reference})
                variant_name = f"{copier}_{config}_{loop}"
                made = netlist.variant(block, variant_name, expose=expose, probe=spec[loop])
                deck.add_variant(variant_name, made.text)

                deck.lines.append(f"* {name}: break at {', '.join(made.broken)}")
                deck.lines += environment(p, cells)
                deck.lines += copier_front(p, copier, residue,
                                           (level(sampling), level(not sampling), level(not sampling)))
                for net in pins:
                    deck.lines += pin(p, net, states[(residue, config)][net])
                deck.lines += probe(p)
                ports = {port: f"{p}_{port.lower()}" for port in made.ports}
                ports.update({"VDDA": "vdda", "VSSA": "0", "VDDD": "vddd", "VSSD": "0",
                              "SMP": level(sampling), "SMPB": level(not sampling),
                              "IBN": f"{p}_ibn1", "IBP": f"{p}_ibp1",
                              spec[loop].gate: f"{p}_drive", netlist.LOAD: f"{p}_load"})
                deck.lines.append(netlist.instance(f"X{p}_dut", made.ports, ports, variant_name))
                deck.loops.append(Loop(name, "copier", p))
                deck.checks += copier_checks(p, name, spec, sampling, residue, states[(residue, "held")])
    return deck


def copier_checks(p, name, spec, sampling, residue, held_in_transient):
    drain, reference = (f"v({p}_{net.lower()})" for net in spec["drain"])
    checks = [(drain, lambda v: None), (reference, lambda v, d=drain, r=reference, n=name:
               None if abs(v[d] - v[r]) < REGULATION_VOLTS else
               f"{n}: drain {v[d]:.3f} V against its reference {v[r]:.3f} V, not regulated")]
    if sampling:
        terminal, vio = f"v({p}_t)", f"v({p}_vio)"
        checks += [(vio, lambda v: None), (terminal, lambda v, t=terminal, o=vio, n=name:
                    None if abs(v[t] - v[o]) < TERMINAL_VOLTS else
                    f"{n}: terminal at {v[t]:.3f} V, V_IO {v[o]:.3f} V, not sensing")]
    else:
        held = f"i(v{p}_am)"
        sign = spec["sense_sign"]
        checks.append((held, lambda v, h=held, s=sign, n=name, r=residue:
                       None if abs(s * v[h] - r * 1e-6) < HELD_AMPS else
                       f"{n}: holds {s * v[h] * 1e6:.2f} uA, {r} uA sampled"))
        checks.append((held, lambda v, h=held, t=held_in_transient, n=name:
                       None if abs(v[h] - t) < HELD_MATCH_AMPS else
                       f"{n}: holds {v[h] * 1e6:.3f} uA at DC, {t * 1e6:.3f} uA in the transient"))
    return checks


# ----------------------------------------------------------------------------
# Reference
# ----------------------------------------------------------------------------

REFERENCE_CONFIGS = {
    # period 1: Ir1 refreshed against IREF
    "refresh1": {"on": {"MA1", "MA2B", "R1R", "R2D"}, "loop": "G1", "drain": "D1", "idle": ("G2", "GD")},
    # period 2: Ir2 refreshed
    "refresh2": {"on": {"MA2", "MA1B", "R2R", "R1D"}, "loop": "G2", "drain": "D2", "idle": ("G1", "GD")},
    # every other period: the loop regulates the IREF dump
    "dump": {"on": {"MA1B", "MA2B", "R1D", "R2D", "RID"}, "loop": "GD", "drain": "DD", "idle": ("G1", "G2")},
}
REFERENCE_CONTROLS = ("MA1", "MA1B", "MA2", "MA2B", "R1S", "R1R", "R1D", "R2S", "R2R", "R2D", "RID")


def reference_lines(p, cells, made, variant_name, config, extra):
    lines = environment(p, cells)
    lines += [f"I{p}_ref {p}_iref 0 18u", f"R{p}_ref {p}_iref 0 {SOURCE_OHMS}",
              f"C{p}_ref {p}_iref 0 {IREF_FARADS}"]
    ports = {port: f"{p}_{port.lower()}" for port in made.ports}
    ports.update({"VDDA": "vdda", "VSSA": "0", "VDDD": "vddd", "VSSD": "0", "SUM": f"{p}_vio",
                  "IBN": f"{p}_ibn4", "IBP": f"{p}_ibp4"})
    ports.update({control: level(control in REFERENCE_CONFIGS[config]["on"]) for control in REFERENCE_CONTROLS})
    ports.update(extra)
    lines.append(netlist.instance(f"X{p}_dut", made.ports, ports, variant_name))
    return lines


def reference_states(folder, header, cells_path, cells):
    """Gate voltages that each period's loop settles to, for the idle gates."""
    block = netlist.cell(cells, "reference")
    made = netlist.variant(block, "reference_state", expose=("G1", "G2", "GD"))
    lines = ["reference_state  --  settled gates for the loop bench",
             f".include {header}", f".include {cells_path}", made.text,
             "VDDA vdda 0 {vdd}", "VDDD vddd 0 {vddd}"]
    wanted = []
    for config, spec in REFERENCE_CONFIGS.items():
        p = f"q{config}"
        lines += reference_lines(p, cells, made, "reference_state", config, {})
        for net in spec["idle"]:
            lines += pin(p, net, 0.8)
        wanted.append(f"v({p}_{spec['loop'].lower()})")
    lines += [".control", "op", f"print {' '.join(wanted)}", ".endc", ".end"]
    output = run_ngspice(folder, "reference_state", "\n".join(lines) + "\n")
    values = printed_values(output, wanted)
    return {spec["loop"]: values[f"v(q{config}_{spec['loop'].lower()})"]
            for config, spec in REFERENCE_CONFIGS.items()}


def reference_deck(cells, gates):
    block = netlist.cell(cells, "reference")
    deck = Deck("loops_reference")
    for config, spec in REFERENCE_CONFIGS.items():
        p = f"r{config}"
        name = f"reference_{config}"
        variant_name = f"reference_{config}"
        made = netlist.variant(block, variant_name, expose=("F", "IS") + spec["idle"],
                               probe=netlist.Break("pfet", gate=spec["loop"], drain=spec["drain"]))
        deck.add_variant(variant_name, made.text)
        deck.lines.append(f"* {name}: break at {', '.join(made.broken)}")
        deck.lines += reference_lines(p, cells, made, variant_name, config,
                                      {spec["loop"]: f"{p}_drive", netlist.LOAD: f"{p}_load"})
        for net in spec["idle"]:
            deck.lines += pin(p, net, gates[net])
        deck.lines += probe(p)
        deck.loops.append(Loop(name, "copier", p))
        sense, vio, node = f"v({p}_is)", f"v({p}_vio)", f"v({p}_f)"
        deck.checks += [
            (vio, lambda v: None),
            (sense, lambda v, a=sense, b=vio, n=name: None if abs(v[a] - v[b]) < TERMINAL_VOLTS else
             f"{n}: sensing node IS at {v[a]:.3f} V, V_IO {v[b]:.3f} V, not sensing"),
            ("v(vdda)", lambda v: None),
            (node, lambda v, f=node, n=name: None if 0.1 < v[f] < v["v(vdda)"] - 0.1 else
             f"{n}: F at {v[f]:.3f} V, railed"),
        ]
    return deck


# ----------------------------------------------------------------------------
# Conveyor
# ----------------------------------------------------------------------------

CONVEYOR_STATES = {
    # period 0: output on and steered to OUT
    "out": {"CVON": True, "CVO": True, "CVD": False},
    # periods 1 to 29: output off
    "off": {"CVON": False, "CVO": False, "CVD": False},
}
CONVEYOR_LOOPS = {
    "input": netlist.Break("nfet", gate="GC", drain="A", source="IIN"),
    "mirror": netlist.Break("nfet", gate="A", drain="VDDA", source="GM"),
}


def conveyor_deck(cells):
    block = netlist.cell(cells, "conveyor")
    deck = Deck("loops_conveyor")
    for iin in CONVEYOR_UA:
        for state, controls in CONVEYOR_STATES.items():
            for loop, cut in CONVEYOR_LOOPS.items():
                p = f"c{iin}{state}{loop[0]}"
                name = f"conveyor_{loop}_{state}_{iin}u"
                variant_name = f"conveyor_{loop}"
                made = netlist.variant(block, variant_name, probe=cut)
                deck.add_variant(variant_name, made.text)
                deck.lines.append(f"* {name}: break at {', '.join(made.broken)}")
                deck.lines += environment(p, cells)
                deck.lines += [f"I{p}_in {p}_iin 0 {iin}u", f"R{p}_in {p}_iin 0 {IIN_OHMS}",
                               f"C{p}_in {p}_iin 0 {IIN_FARADS}", f"V{p}_am {p}_vio {p}_out 0"]
                deck.lines += probe(p)
                ports = {port: f"{p}_{port.lower()}" for port in made.ports}
                ports.update({"VDDA": "vdda", "VSSA": "0", "VDDD": "vddd", "VSSD": "0",
                              "IBN": f"{p}_ibn6", "IBP": f"{p}_ibp6",
                              cut.gate: f"{p}_drive", netlist.LOAD: f"{p}_load"})
                ports.update({control: level(on) for control, on in controls.items()})
                deck.lines.append(netlist.instance(f"X{p}_dut", made.ports, ports, variant_name))
                deck.loops.append(Loop(name, "conveyor", p))

                pin_node, vio, out = f"v({p}_iin)", f"v({p}_vio)", f"i(v{p}_am)"
                expected = 3 * (iin * 1e-6 + IOS) if controls["CVO"] else 0.0
                deck.checks += [
                    (vio, lambda v: None),
                    (pin_node, lambda v, a=pin_node, b=vio, n=name: None if abs(v[a] - v[b]) < TERMINAL_VOLTS
                     else f"{n}: IIN pin at {v[a]:.3f} V, V_IO {v[b]:.3f} V, not regulated"),
                    (out, lambda v, o=out, e=expected, n=name:
                     None if abs(-v[o] - e) <= OUTPUT_SHARE * e + 0.1e-6 else
                     f"{n}: output {-v[o] * 1e6:.2f} uA, {e * 1e6:.2f} uA expected"),
                ]
    return deck


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def worst(results, group):
    """The loop of a group with the smallest margin."""
    chosen = [result for result in results if result[0].group == group]
    if not chosen:
        raise BenchError(f"no {group} loop was measured")
    return min(chosen, key=lambda result: result[1])


def run_deck(folder, header, cells_path, deck):
    output = run_ngspice(folder, deck.title, deck_text(deck, header, cells_path))
    check(deck, output)
    return margins(deck, folder)


def main(folder, header, cells_path):
    cells = netlist.read_cells(Path(cells_path).read_text())
    results = []
    for copier in COPIERS:
        states = copier_states(folder, header, cells_path, cells, copier)
        results += run_deck(folder, header, cells_path, copier_deck(cells, copier, states))
    gates = reference_states(folder, header, cells_path, cells)
    results += run_deck(folder, header, cells_path, reference_deck(cells, gates))
    results += run_deck(folder, header, cells_path, conveyor_deck(cells))

    copier_loop = worst(results, "copier")
    conveyor_loop = worst(results, "conveyor")
    for loop, pm, crossover in results:
        print(f"{loop.name}_pm_deg = {pm:.2f}")
        print(f"{loop.name}_fc_mhz = {crossover / 1e6:.3f}")
    print(f"worst copier loop: {copier_loop[0].name}")
    print(f"worst conveyor loop: {conveyor_loop[0].name}")
    print(f"copier_pm_deg = {copier_loop[1]:.2f}")
    print(f"conveyor_pm_deg = {conveyor_loop[1]:.2f}")


if __name__ == "__main__":
    try:
        main(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        sys.exit(f"loops: {error} is not set")
    except (BenchError, netlist.NetlistError, tian.LoopError, waveforms.WaveformError) as error:
        sys.exit(f"loops: {error}")
