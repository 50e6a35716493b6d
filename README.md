# MELSI

MELSI is a 10-bit, 250 kS/s switched-current cyclic analog-to-digital converter for SKY130
(nfet_01v8 and pfet_01v8). It digitises the 0 to 10 uA output of the current-sense channel of a
motor-drive chip, from 1.62 to 1.98 V and -40 to 125 C, with an 8 MHz clock and 32 periods a
conversion. It carries the switched-current RSD converter of Macq and Jespers ("A 10-Bit
Pipelined Switched-Current A/D Converter") onto SKY130: two comparison levels with subtraction
of 0, Ir or 2Ir, linear-region regulated-cascode copiers, a reference made of a static mirror
and a copier refreshed once per conversion, and strobed cross-coupled-inverter comparators. One
cell is reused for every digit, so no reference has to match a second stage.

## 1 Block diagram

```
          IIN                                  IREF
           |                                    |
   +---------------+   IN   +---------------------------------+   SUM   +-------------+
   | conveyor      |------->|  core                           |<--------| reference   |
   | common gate,  |        |  CN1, CN2 (n-copiers)           |         | Ir1, Ir2:   |
   | 1:3 mirror    |        |  CP1 (p-copier, terminal SUM)   |         | mirror plus |
   +---------------+        |  routing switches               |         | adjust copy |
                            +---------------------------------+         +-------------+
                                   | CMP                 ^ switch drives        ^
                                   v                     |                      |
                            +-------------+       +-------------+        +-------------+
                            | comparator  | P, Q  | phases      | CLKD,  | bias        |
                            | thermometer |------>| delay line, |<------>| IBIAS into  |
                            | two latches |   |   | drivers     |  CLKM  | 12 lines    |
                            +-------------+   |   +-------------+        +-------------+
                                              v          ^
                                        +---------------------+
                                        | melsi_control (RTL) |--> DOUT[11:0], DRDY, ERR
                                        +---------------------+
```

The conveyor holds IIN near V_IO and feeds 3(IIN + IOS) to the core in period 0. CN2 samples it,
CP1 copies it, and ten cycles of three phases double the residue and subtract P Ir1 + Q Ir2. An
eleventh digit is taken in periods 0 and 1 of the next conversion, and the control adds the
digits into S = 2S + P + Q. The architecture, the review table and the failure notes are in
doc/.

## 2 Results

The table gives every row of the specification with the run that made its figure. "Schematic"
means the transistor netlist with estimated wire loads; no block is drawn yet, so no figure
comes from an extracted layout, and the model is not built yet. Rows that are not met stand in
signoff/pending with their figure.

The full run is `signoff run signoff/melsi.toml` at commit 1f5656a (2026-12-22), 27 minutes of
wall time and 202 CPU minutes on 8 cores; it ended in SIGNOFF FAIL before signoff/pending was
written, with 4 of 18 rows met and the planted fault caught. Figures in bold miss their limit.

| Row | Limit | Figure | Corner | Source | Run |
|---|---|---|---|---|---|
| dc_codes_tt | at most 2 LSB | 0.67 LSB | tt | schematic | full run |
| dc_codes | at most 2 LSB | 0.67, 1.90, 0.50, **26.6** LSB | tt, ss_hot, ff_cold, ss_cold | schematic | full run |
| power | at most 0.4 mW | **0.405 mW** | tt | schematic | full run |
| dc_codes_500k (stretch) | at most 2 LSB | 102.5 LSB | tt, 16 MHz | schematic | full run |
| transfer | at most 0.5 LSB | 0.44, **3.23**, 0.28, **59.3** LSB | tt, ss_hot, ff_cold, ss_cold | schematic | full run |
| zout | at least 30 MOhm | **3.98, 4.21, 3.62, 4.21** MOhm | each corner at 125 C | schematic | full run |
| copier_pm | at least 45 deg | 51.7, 51.8, **42.5**, **22.3** deg | tt, ss_hot, ff_cold, ss_cold | schematic | full run |
| conveyor_pm | at least 45 deg | 56.5, 56.6, 56.1, 57.8 deg | tt, ss_hot, ff_cold, ss_cold | schematic | full run |
| level1 | within 0.125 FS at 3 sigma | -0.046..+0.090, -0.050..+0.060, -0.046..+0.110, -0.040..+0.110 FS | tt, ss_hot, ff_cold, ss_cold, 20 samples | schematic | full run |
| level2 | within 0.125 FS at 3 sigma | -0.077..**+0.133**, -0.081..+0.087, -0.080..**+0.168**, -0.025..**+0.224** FS | tt, ss_hot, ff_cold, ss_cold, 20 samples | schematic | full run |
| reference | at most 0.25 LSB | 0.165, 0.143, 0.209, 0.143 LSB | each corner at 125 C | schematic | full run |
| sndr, sndr_55 (stretch) | at least 52 dB, 55 dB | not built | | model | |
| agreement | at most 1 LSB | not built | | model | |
| logic_bench, logic_checks, logic_reset | 0 failures, 100 checks, 0 unknowns | not built | | | |
| flow_setup, flow_hold, flow_drc | 0 ns, 0 ns, 0 violations | not built | | | |

## 3 Review runs

The design review's own runs are make targets. Each figure below comes from that target, run on
the schematic of commit 1f5656a (the circuits of the full run), except the CPU time, which is
from an earlier run as noted. ngspice's .noise is a continuous-time analysis, so the
noise figures are estimates of the sampled noise of one copy, inside the cell, not sampled
figures.

| Run | Corner | Figure |
|---|---|---|
| make review-noise | ss_hot | n-copier 154 nA rms (M1, switch and J 22.7; amplifier and Vds1 reference 147; rest 39.7); p-copier 109 nA (39.3; 85.4; 55.9) |
| make review-noise | ss_cold | n-copier 190 nA rms (26.1; 184; 38.7); p-copier 99.6 nA (39.4; 75.2; 51.9) |
| make review-headroom | ss_cold | smallest Vgs - Vth - Vds of M1: n-copier +25 mV, p-copier -59 mV (out of the linear region) |
| make review-headroom | ss_hot | M1: n-copier +80 mV, p-copier -73 mV; p-copier's H cascode -3 mV; n-copier's J cascode +40 mV |
| make review-headroom | tt | M1: n-copier +55 mV, p-copier +10 mV |
| make review-switch | ss_cold | bootstrapped switch Ron 1.65 to 1.97 kOhm over 0.6 to 1.4 V; charge into the gate 0.075 to 0.088 fC |
| make review-switch | ff_cold | Ron 0.88 to 0.95 kOhm; charge -0.082 to +0.011 fC |
| make review-rails | ss_cold | closest amplifier output to a rail: the p-copier's F at 99 mV (the rule is 100 mV); the n-copier's Vds1 reference sits at 133 mV by design |
| make review-cputime | ss_hot | adc_dc: 1459 s of CPU for its 8 MHz run and the 16 MHz point together, 757 s of wall time (run before the Vds1 follower change) |

In holding, the n-copier's sensing device reads -35 to -69 mV of headroom; that is intended,
because a switch joins its drain to the terminal while the copier holds.

## 4 Use

Two commands cover normal work:

    make sim     # converts the eight DC levels at typical and prints the codes
    make test    # what CI runs: pytest, then signoff run signoff/melsi.toml, then signoff/pending

`make bench BENCH=name CORNER=corner` runs one bench at one corner. The review's own runs are
`make review-headroom`, `review-switch`, `review-rails`, `review-noise` and `review-cputime`.

The project needs these tools: `signoff`, the sign-off tool that judges every row (`signoff
help`); ngspice 45 with the Icarus Verilog co-simulation bridge (d_cosim, ivlng); Icarus Verilog;
Python 3 with NumPy and pytest; GNU make; and the sky130A PDK under $PDK_ROOT. The tool is the
project's sign-off: only a run whose last line is SIGNOFF PASS is signed off. A run that ends in
SIGNOFF OPEN has failures that all stand in signoff/pending.

## 5 Files

| Folder | Contents |
|---|---|
| spice/ | one block a file: bias, phases, conveyor, ncopier, pcopier, reference, comparator; the levels above them, core and melsi |
| rtl/ | melsi_control.sv, the conversion control |
| benches/ | the ngspice decks of every row, the control's co-simulation wrapper, the review runs |
| melsi/ | measurement code (decoding, fits, post scripts), with tests in tests/ |
| signoff/ | melsi.toml, the locked limits and the pending list |
| doc/ | the design review table and the design failure notes |
