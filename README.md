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

### Pins, and the sources the rows are taken with

| Pin | What it is | Source in the benches |
|---|---|---|
| IIN | input, a sink of 0 to 10 uA | 5 MOhm with 2 pF (adc_dc, loops, noise). The source may have at most 2 pF: conveyor_pm is taken with 2 pF, and with 5 pF the pin loop failed the 45 deg row at tt (a loops run outside the benches) |
| IREF | reference, an 18 uA sink (Ir): the residue range is 2 Ir = 36 uA, so IIN spans 0 to 10 uA. The pin reaches the reference through a common gate and sits 0.18 to 0.25 V below V_IO: 0.23 V at ff and 125 C to 0.43 V at ss and -40 C (runs by hand of refdroop's deck at commit 01275ca, failure note 4.11), where the source must still sink its current | 18 uA through 10 MOhm with 1 pF beside it, for the source device and its line (adc_dc, refdroop, loops, stress): the reference row holds with that source. 18 uA through 10 MOhm alone (transfer) |
| IBIAS | bias, a 5 uA sink | 5 uA through 10 MOhm (every bench) |
| CLK | 8 MHz clock, 32 periods a conversion | 50 Ohm, 1 ns edges |
| RST_N | reset, active low | released 24.5 clock periods (3.06 us) after both supplies start a 1 us ramp from 0 V (adc_dc) |
| VDDA, VDDD | 1.62 to 1.98 V | 1 Ohm |
| DOUT[11:0], DRDY, ERR | the word, its strobe, and the control's error flag | |

The words of the first two conversions after reset are not valid, although DRDY is asserted
for them, and must be discarded, as adc_dc does. The start-up conversion refreshes the
references in every PH1 and PH2. In whole-converter runs outside the benches (copiers extracted,
the sources and control of adc_dc at commit 3f62d79 otherwise, so IREF without capacitance and the
refresh in periods 0 and 1), with the supplies already up its word read 8.7 to 75 LSB off the next
word across the corners, and 702 LSB off after a 20 ns supply ramp; after a 20 ns ramp with RST_N
released 0.3 us later, the second word was also 83 LSB off.

## 2 Results

The table gives every row of the specification with the run that made its figure. The run is
.ci/run in a fresh clone at commit e800167 (2026-12-24), which ran `make test`: pytest, then
signoff/copiers.toml and signoff/melsi.toml. Both configurations ended in SIGNOFF OPEN, so every
row that fails stands in signoff/pending; neither is signed off. "Extracted" means that the
copier core (CN1, CN2, CP1 and the routing switches) is simulated from its drawn layout and the
other blocks from their netlists; "schematic" means every block from its netlist. Figures in
bold miss their limit. The model, the control's bench and the flow are not built yet. adc_dc,
refdroop, loops and stress take IREF through 10 MOhm with 1 pF beside it; the figures before that
capacitance and the reference's present input are in doc/failures.rst, note 4.11.

| Row | Limit | Figure | Corner | Source | Run | Verdict |
|---|---|---|---|---|---|---|
| dc_codes_tt | at most 2 LSB | **2.43** LSB | tt | extracted | CI run | missed |
| dc_codes | at most 2 LSB | **2.43**, **6.05**, **3.51**, no figure | tt, ss_hot, ff_cold, ss_cold | extracted | CI run. At ss_cold the post refuses the run: the comparator gives P = 0 with Q = 1. At ss_hot the top levels' codes moved by up to 28 codes with changes to the reference alone (failure note 4.11) | missed |
| power | at most 0.4 mW | **0.4039** mW from VDDA, the largest of the conversions after the two discarded ones, among them one at 10 uA (0.4017 mW); VDDD of the analog top (switch drivers, comparator latches, bootstrap drivers) is not included. Trims that met the row were left out (failure note 6.1) | tt | extracted | CI run | missed |
| dc_codes_500k (stretch) | at most 2 LSB | 59.9 LSB | tt, 16 MHz | extracted | CI run | missed |
| transfer | at most 0.5 LSB | **8.64**, **15.8**, **6.19**, **577** LSB | tt, ss_hot, ff_cold, ss_cold | extracted | CI run | missed |
| zout | at least 30 MOhm | **21.6**, **15.6**, **18.7**, **15.6** MOhm | each corner at 125 C | extracted | CI run | missed |
| zout_drawn | at least 30 MOhm | **21.6**, **15.6**, **18.7**, **15.6** MOhm | each corner at 125 C | extracted | CI run (copiers) | missed |
| drc, lvs (copier core) | clean, match | clean, match | | drawn | CI run (copiers) | met |
| copier_pm | at least 45 deg | 47.6, **43.8**, **43.0**, **40.6** deg | tt, ss_hot, ff_cold, ss_cold | extracted | CI run | missed |
| conveyor_pm | at least 45 deg | 56.3, 56.4, 56.0, 57.4 deg | tt, ss_hot, ff_cold, ss_cold | extracted | CI run | met |
| terminal_volts (own) | at most 1.98 V held for 10 ns, conversions after the start-up one | **1.997**, **1.984** V (the p-copier's G below ground after the start-up conversion, failure note 5.7); beside it, without a limit: 2.24 and 2.38 V instantaneous from reset release, 2.06 and 2.06 V held in the start-up conversion | ff_cold at -40 C and 125 C | extracted | CI run | missed |
| level1 | within 0.125 FS at 3 sigma | -0.064..+0.072, -0.069..+0.045, -0.062..+0.097, -0.091..+0.055 FS | tt, ss_hot, ff_cold, ss_cold, 20 samples | schematic | CI run | met |
| level2 | within 0.125 FS at 3 sigma | -0.106..+0.091, -0.105..+0.048, -0.106..**+0.133**, **-0.136**..+0.080 FS | tt, ss_hot, ff_cold, ss_cold, 20 samples | schematic | CI run | missed |
| reference | at most 0.25 LSB | 0.137, 0.140, 0.136, 0.140 LSB | each corner at 125 C | schematic | CI run | met |
| noise_ncopier (own) | at most 11 nA | **142.6**, **122.6**, **164.8**, **146.4** nA | tt, ss_hot, ff_cold, ss_cold | extracted | CI run | missed |
| noise_pcopier (own) | at most 11 nA | **131.1**, **103.2**, **164.6**, **95.2** nA | tt, ss_hot, ff_cold, ss_cold | extracted | CI run | missed |
| noise_conveyor (own) | at most 3 nA | **4.40**, **4.14**, **4.68**, **4.48** nA | tt, ss_hot, ff_cold, ss_cold | extracted CN2 | CI run | missed |
| sndr, sndr_55 (stretch) | at least 52 dB, 55 dB | not built | | model | | open |
| agreement | at most 1 LSB | not built | | model | | open |
| logic_bench, logic_checks, logic_reset | 0 failures, 100 checks, 0 unknowns | not built | | | | open |
| flow_setup, flow_hold, flow_drc | 0 ns, 0 ns, 0 violations | not built | | | | open |

In zout, the n-copier reads 24.4, 15.6, 24.6 and 15.6 MOhm and the p-copier 21.6, 18.6, 18.7 and
18.6 MOhm. Both planted faults were caught in the CI run: the grounded conveyor compensation by
the converter's configuration, and the dummy's gate on the switch line by LVS of the copiers.

On the schematic the converter does better at typical, and the gap is the drawn copiers'
signal-dependent held current (doc/failures.rst, note 5.6). The next table gives those runs, each
one bench at one corner, at the commits named (the first two before the n-copier's folded
regulation amplifier).

| Figure | Corner | Source | Run |
|---|---|---|---|
| dc_codes 0.48 LSB (0.4007 mW) | tt | schematic | `make bench-review BENCH=adc_dc CORNER=tt`, commit 28f85c4 |
| transfer 0.84 LSB | tt | schematic | `make bench-review BENCH=transfer CORNER=tt`, commit 1cba047 |
| power 0.4062 mW (225.7 uA) at IIN = 10 uA, conversion 2 | tt | schematic | `make bench-review BENCH=review_power CORNER=tt`, commit fc5575e |

The noise and power table, with each part per copier and the SNDR that the parts imply, is in
doc/noise.rst. The crossings of the ranges are recorded in doc/design_review.rst, Section 4.

## 3 Review runs

The design review's own runs are make targets, run on the schematic of commit 1f5656a (the first
cut), except where a later commit is named. They are kept as the runs that located the first
cut's faults; the copiers have changed since.

| Run | Corner | Figure |
|---|---|---|
| make review-headroom | ss_cold | smallest Vgs - Vth - Vds of M1: n-copier +25 mV, p-copier -59 mV (out of the linear region) |
| make review-headroom | ss_hot | M1: n-copier +80 mV, p-copier -73 mV; p-copier's H cascode -3 mV; n-copier's J cascode +40 mV |
| make review-headroom | tt | M1: n-copier +55 mV, p-copier +10 mV |
| make review-switch | ss_cold | bootstrapped switch Ron 1.65 to 1.97 kOhm over 0.6 to 1.4 V; charge into the gate 0.075 to 0.088 fC |
| make review-switch | ff_cold | Ron 0.88 to 0.95 kOhm; charge -0.082 to +0.011 fC |
| make review-rails | ss_cold | closest amplifier output to a rail: the p-copier's F at 99 mV (the rule is 100 mV); the n-copier's Vds1 reference sits at 133 mV by design |
| make bench-review BENCH=review_weighting CORNER=tt | tt | the 4 sin^2 weighting against a transient of the two largest n-copier sources: 93.7 nA estimated, 116 nA simulated (commit e1993db) |

In holding, the n-copier's sensing device reads -35 to -69 mV of headroom; that is intended,
because a switch joins its drain to the terminal while the copier holds.

## 4 Use

Two commands cover normal work:

    make sim     # converts the eight DC levels and one at 10 uA at typical, and prints the codes
    make test    # what CI runs: pytest, make signoff (both configurations), then signoff/pending

| Command | What it does |
|---|---|
| `make bench BENCH=name CORNER=corner` | one bench of signoff/melsi.toml at one corner, copiers extracted |
| `make bench-review BENCH=name CORNER=corner` | one bench of review/review.toml, every block from its netlist, also at the crossing corners |
| `make layout` | draws the copier core into build/layout/ with gdstk (under a second) |
| `make doc/core_layout.png` | the picture of the core in doc/ |
| `make tables CORNERS=all` | gm/ID, fT, Cgs and switch charge tables of both devices at every corner |
| `make size CELL=ncopier` | sizes a copier from the tables and prints Cg/gm, the linear-region margin, the noise with its floor, and alpha at each corner |
| `make signoff` | signoff run of signoff/copiers.toml, then of signoff/melsi.toml |
| `make review-headroom`, `review-switch`, `review-rails`, `review-noise`, `review-cputime` | the design review's runs |

The project needs these tools: `signoff`, the sign-off tool that judges every row (`signoff
help`); ngspice 45 with the Icarus Verilog co-simulation bridge (d_cosim, ivlng); Icarus Verilog;
Magic, netgen and KLayout for DRC, LVS and extraction of the drawn core; Python 3 with NumPy,
gdstk and pytest; GNU make; and the sky130A PDK under $PDK_ROOT. The tool is the project's
sign-off: only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF
OPEN has failures that all stand in signoff/pending.

## 5 CI

.ci/run installs make and the Python packages, checks that every tool above is present, and runs
`make test`. Every bench of a configuration runs at once on 8 cores. At commit 2a62280 .ci/run took
1769 s (29.5 minutes) of wall time in a fresh clone with an empty HOME, and exited 0 with SIGNOFF
OPEN for both configurations. The converter's configuration took 1489 s of it. A second run on
the commit that took its figures into this file and the pending list took 1677 s (28.0 minutes)
and ended the same way. At commit 3f62d79, with the stress bench added, .ci/run took 1768 s (29.5
minutes), exited 0 and ended in SIGNOFF OPEN for both configurations. At commit 26d8cfa, with IREF
taken through 1 pF and refdroop running four conversions, .ci/run took 1695 s (28.3 minutes),
exited 0 and ended in SIGNOFF OPEN for both configurations. At commit 01275ca, with IREF entering
through a common gate, it took 1753 s (29.2 minutes), exited 0 and ended in SIGNOFF OPEN for both.
On commit c29bea4, which took those figures into this file and the pending list, it took 1752 s,
gave the same figures and ended the same way, and on commit 6b04899 (refdroop's refresh-order
check restored) 1755 s, with the same figures and end.

At commit 2cc0cd3 (the n-copier's bootstrap drive and the held reading of terminal_volts),
.ci/run took 3465 s (57.8 minutes) in a fresh clone with an empty HOME, exited 0 and ended in
SIGNOFF OPEN for both configurations. On commit 0062fb0, which took those figures into this file,
the pending list and the documents and lengthened the time-outs, it took 3997 s (66.6 minutes),
gave the same figures and ended the same way. That is more than twice the 30 minutes that CI
aims at, and every bench ran 1.4 to 1.6 times longer than in the CI runs before. The machine was
slower that day: a run of adc_dc at tt on the netlist of commit aafa5af took 12.1 minutes with
one other run beside it (12.5 on that of commit 2cc0cd3; runs outside the benches, failure note
5.7), where it took at most 10.5 minutes with every bench at once
in the CI runs before.

At commit e800167 (adc_dc with its conversion at 10 uA, the copiers and the reference as at
commit fc5575e), .ci/run took 4042 s (67.4 minutes) in a fresh clone with an empty HOME, exited 0
and ended in SIGNOFF OPEN for both configurations, with the figures of the table in Section 2.

The longest run of each bench with every bench running at once is given below, from the file
times of the run folders of the CI runs of commits 0062fb0 and e800167, the two slowest so far
(levels from the full run at commit 28f85c4). Each bench's time-out in signoff/melsi.toml and
signoff/copiers.toml is at least twice that figure. The zout time-out of the converter's
configuration went from 12 to 14 minutes after the run of commit e800167, in which zout took 6.3
minutes; CI has not run since that change.

| Bench | Runs | Longest run (min) | Time-out (min) |
|---|---|---|---|
| adc_dc | 5 (four corners, and 16 MHz at tt) | 26.2 | 60 |
| transfer | 4 | 29.8 | 60 |
| loops | 4 | 5.6 | 12 |
| zout | 4 (and 4 in copiers, 5.4) | 6.3 | 14 (12 in copiers) |
| levels | 80 (20 samples a corner) | 2.5 | 6 |
| refdroop | 4 | 4.2 | 10 |
| noise | 4 | 0.3 | 2 |
| stress | 2 (ff_cold at -40 C and 125 C) | 7.2 | 16 |

## 5 Files

| Folder | Contents |
|---|---|
| spice/ | one block a file: bias, phases, conveyor, ncopier, pcopier, reference, comparator; the levels above them, core and melsi |
| rtl/ | melsi_control.sv, the conversion control |
| benches/ | the ngspice decks of every row, the control's co-simulation wrapper, the review runs |
| melsi/ | measurement code (decoding, fits, post scripts), with tests in tests/ |
| layout/ | copiers.py, which draws the copier core with gdstk, and its netlist reader |
| signoff/ | melsi.toml (the converter), copiers.toml (the drawn copier core), the locked limits and the pending list |
| review/ | review.toml, the design review's runs and the crossing corners, outside CI |
| doc/ | the design review table, the failure notes, the sizing, layout, and noise and power documents, and the core's picture |
