===================
MELSI design review
===================

The plan was reviewed before design by reviewers who had only the
requirements and the plan, and again, case by case, from a second reading.
Each finding below keeps its identifier. The table gives the failing case,
its severity, what was done, and the run that covers it, named as it is
run (a bench is run with ``make bench BENCH=name CORNER=corner``; the review
runs have make targets of their own). Figures are from the schematic; the
run that made each figure is given beside it in the README's results table.

1 Findings of the first review
==============================

The first fifteen findings came with the plan and are entered here as the
project resolved them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 34 18

   * - ID
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - R1
     - CP1's gate as the summing node falls below the 0.3 V that the
       n-copiers' output cascodes need (at tt above a 39 uA residue, at
       ss_cold almost always); the conveyor's mirror output into CP1 fails
       the same way.
     - blocks dc_codes
     - Every copier samples through a virtual-ground loop: the n-copier
       through an nfet common gate between J and the terminal, the
       p-copier through a class-AB sensing conveyor and a source follower
       into the memory switch. Terminals sit at V_IO in both phases.
     - ``make review-headroom`` (ss_cold, ss_hot, tt); adc_dc
   * - R2
     - At ss_cold the n-copier's gate sits at 0.76 to 1.1 V, where a plain
       nfet switch driven to 1.62 V does not conduct.
     - blocks dc_codes and transfer at ss_cold
     - Bootstrapped nfet_01v8 memory switch with a constant Vgs of VDDD
       and a bootstrapped half-size dummy. The dummy's bootstrap refers to
       a held copy of the sensing node, so it takes no charge from the gate.
     - ``make review-switch`` (ss_cold, ff_cold); transfer at ss_cold
   * - R3
     - PMOS cascode gates must reach about 0.2 V at ss_cold; a single-stage
       NMOS-input amplifier floors near 0.7 V.
     - blocks the specification at ss_cold
     - The p-copier's regulation amplifier has an NMOS pair folded into
       PMOS cascodes and a second stage that pulls the cascode gate to
       0.1 V. The reference's adjust copiers carry a cascode with a
       grounded gate and no regulation, because the regulated version was
       unstable (failure note 4.1) and the static mirror sets the output
       impedance. The conveyor is a regulated NMOS common gate.
     - ``make review-rails`` (ss_cold); loops at every corner
   * - R4
     - A transfer bench without reference subtraction overranges CP1 and
       leaves CMP unloaded.
     - blocks the transfer row as measured
     - The transfer bench carries the reference on SUM and the comparator
       on CMP, forces the steering from ideal decisions, runs three
       consecutive doublings and measures Ir1 and Ir2 in the same run.
     - transfer (tt, ss_hot)
   * - R5
     - The last residue is never resolved, widening the final bin.
     - costs dc_codes and SNDR margin
     - An eleventh digit is taken in periods 0 and 1 of the next
       conversion; DOUT is 12 bits.
     - adc_dc (the decoder checks eleven digits against DOUT);
       tests/test_rsd.py; the model's INL with the levels at 3 sigma is
       not built yet
   * - R6
     - STROBE fell at the capture edge.
     - minor
     - STROBE is held from the falling edge of the comparison period to the
       falling edge after the capture.
     - adc_dc fails when P or Q moves within 10 ns of a capture; the logic
       bench and the flow's constraint on P and Q are not built yet
   * - R7
     - The noise budget left out the regulation amplifier; recomputed SNDR
       47 to 51 dB against 52.
     - blocks the sndr row
     - Not fixed. The first cut's sampled noise of one copy is far above
       the plan's 3.7 nA (README, Section 3); the amplifier and the Vds1
       reference dominate. This is the design's principal risk and the next
       knobs are the plan's: amplifier current, Vds1, a slow input copier.
     - ``make review-noise`` (ss_hot, ss_cold); the model is not built yet
   * - R8
     - A holding copier's terminal moved 0.8 to 1.2 V between phases.
     - blocks the transfer row
     - Virtual-ground terminals remove the swing. The n-copier's output
       impedance misses the row (README), from the linear-region M1's drain
       conductance against too little loop gain.
     - zout; transfer (ss_hot)
   * - R9
     - Power was understated.
     - costs the power row
     - The conveyor's output is switched on in periods 30, 31 and 0 only
       (one period earlier than planned, for settling; failure note 1.5).
       The first cut draws slightly more than the row allows.
     - adc_dc at tt
   * - R10
     - Per-enable delay chains made the whole-circuit run too long.
     - costs the 30-minute CI aim
     - One delay line (CLKD, then CLKM one stage later); routing retimed in
       the control; levels at about 100 strobes.
     - ``make review-cputime`` (adc_dc at ss_hot, timed)
   * - R11
     - The adjust copier's time-constant window was 10 to 21 ns.
     - costs the reference row's margin
     - Ir1 refreshed in period 1 and Ir2 in period 2 of every conversion,
       Cg/gm near 30 ns. From a discharged state after the supply ramp the
       slew of the refresh loop was too low to converge in two conversions
       (see C4), so the first conversion after reset also refreshes in PH1
       and PH2.
     - refdroop (ss_hot); adc_dc
   * - R12
     - Break-before-make routing left holding copiers open.
     - costs the transfer row
     - Make-before-break: routing makes on CLKD and breaks on CLKM, about
       1 ns later; memory switches open on CLK and close on CLKD.
     - transfer (tt, ss_hot); refdroop
   * - R13
     - The linear-region rule at -40 C and the gm rule at 125 C conflict.
     - costs the power row
     - The n-copier's Vds1 comes from a triode replica and scales as
       1/sqrt(beta), so the linear-region margin holds by the same factor
       at every corner. The p-copier's M1 still leaves the linear region at
       its lowest current at ss_hot and ss_cold.
     - ``make review-headroom``
   * - R14
     - A level at its limit plus a small loop offset gives 2.8 LSB of code
       error, unseen by any bench.
     - costs dc_codes margin
     - The transfer bench prints the loop offset with its sign.
     - transfer; the model's inl_worst_lsb is not built yet
   * - R15
     - 500 kS/s leaves about six time constants a phase.
     - stretch row
     - No change; the row is printed and gates nothing.
     - adc_dc at 16 MHz (tt)

2 Cases from the second review
==============================

These cases came from a second reading of the plan and were each checked
against the design as built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 34 18

   * - ID
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - C1
     - The noise budget's operating point (Vds1 = 0.3 V, 75 uA/V at 125 C)
       does not fit either copier's headroom, and with the headroom that
       fits, CP1 alone lowers SNDR below 52 dB.
     - blocks the sndr row
     - Held. Neither copier uses that point: the n-copier's Vds1 is 0.12
       to 0.21 V across corners, and the p-copier's M1 is sized for its own
       headroom, which still runs out at ss_hot and ss_cold (R13). The noise
       bench puts one copy at 95 to 165 nA over the corners against 11 nA,
       so the SNDR case stays open and is listed (noise_ncopier,
       noise_pcopier); the slow input copier stays the next knob.
     - noise (every corner), ``make size``; the model is not built yet
   * - C2
     - Memory switches both opened and closed at CLK, so CP1 could start
       resampling while CN2 was still sampling it.
     - costs the transfer row
     - Fixed in the control: a memory switch opens at CLK and closes at
       CLKD together with the routing. The skew of the control's outputs
       is not yet constrained, because the flow is not built.
     - adc_dc; transfer; the flow is not built yet
   * - C3
     - No planned run checks the layout or simulates the extracted core.
     - blocks every row held on the extracted core
     - Fixed. The copier core is drawn (``make layout``) and signed off in
       a configuration of kind analog with DRC, LVS, extraction and zout on
       the extracted copiers. The converter's configuration lists the same
       layouts, so adc_dc, transfer, zout, loops and noise simulate the
       extracted copiers and routing switches. The first such run showed
       what the case predicted: the drawn p-copier's regulation loop lost
       most of its phase margin to wiring capacitance (failure note 5.5).
     - signoff/copiers.toml; every bench of signoff/melsi.toml that holds
       the core
   * - C4
     - After a supply ramp the adjust copiers' gates come up with VDDA,
       and the refresh loop pulls them down at 1.25 uA into about 1 pF:
       Ir1 was still 15.4 uA in the third conversion and the first words
       read 11.5 LSB off.
     - blocked dc_codes_tt
     - Fixed in the control: the first conversion after reset refreshes Ir1
       in every PH2 and Ir2 in every PH1; both are within 0.01 uA of their
       final value from the second conversion on.
     - adc_dc at tt

3 Findings of the third review
==============================

The third review read the rewritten noise budget and simulation-time
sections of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 34 18

   * - ID
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - R16
     - The budget counted only J, the amplifier and the Vds1 reference as
       noise common to sampling and holding. M1's own channel noise is
       stored by the loop as well and leaves about 16 nA a copy with a
       silent amplifier, against 11 nA.
     - blocks the sndr row
     - The noise bench counts M1 with the common noise, weighted by
       4 sin^2(pi f dt), and prints it as a part of its own. ``make size``
       prints the floor at every corner. The budget stays open: the
       regulation amplifier and its Vds1 reference dominate (the noise
       and power document).
     - noise (every corner); ``make size``
   * - R17
     - The whole-circuit run took 25 to over 40 CPU minutes a corner, and
       CI failed on its time-outs on a machine of the same kind.
     - blocks CI
     - The whole-circuit run keeps a 5 ns step limit and uses KLU with a
       relaxed truncation-error factor, checked against a run at tight
       tolerances (failure note 2.4); 310 s of CPU at tt in that note's
       run. Time-outs are at least twice each bench's longest run under
       full CI load (README, Section 5).
     - adc_dc; the timed clean-clone run in the README
   * - R18
     - The sizing tools were planned after the copier redesign they drive.
     - wastes the redesign
     - ``make tables`` and ``make size`` came first and print Cg/gm, the
       linear-region margin, the sampled noise with its floor and alpha at
       every corner. A test checks the hand-written blocks against the
       fragment that ``make size`` writes.
     - ``make size CELL=ncopier`` and ``CELL=pcopier``; tests/test_size.py
   * - R19
     - The agreement row compared noiseless transistor codes with a model
       run with seeded noise.
     - blocks the agreement row
     - Not built yet. The rule (the model runs with its noise off for
       agreement, and says so) stands in the pending list with the model.
     - agreement, not built yet
   * - R20
     - The planted fault that must move a model figure was aimed at a row
       that fails on the clean design, and its example injects a constant
       charge that the RSD algorithm ignores.
     - the fault could not be shown caught
     - Not built yet. The fault must move a signal-dependent figure and be
       aimed at a row that passes on the clean design; the rule stands in
       the pending list with the model.
     - the model's planted fault, not built yet

4 Crossings of the ranges
=========================

Each block's shortest bench was run once on the schematic at the crossings
of the ranges, outside CI, with ``make bench-review BENCH=name
CORNER=corner`` at commit 28f85c4. Slow and cold is the specification's
ss_cold. The crossings are fast and hot at 1.62 V (ff_hot_low), slow and
hot with low resistance and capacitance (ss_hot_rclow), and fast and cold
with high resistance and capacitance (ff_cold_rchigh). The levels bench ran
without mismatch. No block stopped working, so no row was added. These
runs predate the n-copier's folded regulation amplifier (commit 2a62280),
and the loops bench was not run again at the crossings after it. The
refdroop figures are from runs at commit 01275ca, with IREF through 10 MOhm
and 1 pF, the refresh in periods 1 and 2 and IREF entering through a common
gate.

.. list-table::
   :header-rows: 1

   * - Bench (blocks)
     - Figure
     - ff_hot_low
     - ss_hot_rclow
     - ff_cold_rchigh
   * - loops (copiers, reference, conveyor)
     - copier_pm (deg)
     - 51.0
     - 45.7
     - 51.7
   * - loops
     - conveyor_pm (deg)
     - 56.0
     - 56.3
     - 56.1
   * - refdroop (reference)
     - ref_variation (LSB)
     - 0.139
     - 0.140
     - 0.084
   * - levels (comparator)
     - level1, level2 (FS)
     - -0.012, -0.033
     - -0.017, -0.038
     - +0.012, -0.004

The closest case is the p-copier's sensing loop at 36 uA at ss_hot_rclow,
0.7 deg above the row's limit.

5 Findings from the converter in use
====================================

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 34 18

   * - ID
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - U1
     - No document gave the pins' sources, the IIN capacitance, the
       supply of the power row, the invalid words after reset, or dc_codes
       at ff_cold beyond adc_dc's levels.
     - misleads the user
     - Written into the README's pin table and results table.
     - README, Sections 1 and 2
   * - U2
     - No bench read terminal voltages; the n-copier's bootstraps held up
       to 3.1 V across 1.8 V devices.
     - wears out the switches
     - Top-plate switches gated from their bottom plates; p-copier G still
       17 mV below ground after start-up (note 5.7).
     - stress
   * - U3
     - With 1 pF on IREF, Ir1 followed the tenth digit: 2 LSB between
       conversions.
     - blocks the reference row
     - Refresh in periods 1 and 2 after period 0 dumps both; IREF enters
       through a common gate (note 4.11).
     - refdroop; adc_dc
   * - U4
     - adc_dc read power at 9.31 uA alone; at 10 uA the converter drew
       0.4017 mW.
     - misses the power row
     - A 10 uA conversion joins the figure. Trims of bias branches reached
       0.3872 mW but were left out: each worsened dc_codes, transfer, zout
       or the reference row by more than a tenth (note 6.1).
     - adc_dc
