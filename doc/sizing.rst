=============
Copier sizing
=============

The copiers are sized from device tables of the kit's own models at every
corner of the specification, because a copier sized at room temperature
misses when slow and hot. ``make tables CORNERS=all`` writes the tables and
``make size CELL=ncopier`` (or ``CELL=pcopier``) turns a short parameter set
into the copier's sized devices and prints its figures at each corner. The
figures of make size come from no simulation of a copier. Each is read from
the tables at the operating point that the parameters give.

1 Device tables
===============

Each corner is swept by the ``tables`` bench of the review configuration,
a command bench that signoff runs with the combined-model header of that
corner, so the tables use exactly the models that the benches use.
``make tables`` runs it for two corners at a time and copies the tables into
``build/tables/CORNER/``, which is never committed. Source and bulk are
tied in every sweep, so the values hold at Vsb = 0. PMOS values are
magnitudes.

The grid below is swept for nfet_01v8 and pfet_01v8 alike.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Axis
     - Values
   * - W (um)
     - 0.42, 1, 2, 4, 8, 16
   * - L (um)
     - 0.15, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4, 7, 10, 15
   * - Vds (V)
     - 0.05 to 0.25 in 25 mV steps, then 0.3, 0.35, 0.4, 0.5, 0.6, 0.8, 1.0,
       1.2, 1.5 and 2.0
   * - Vgs (V)
     - 0 to 2.0 in 25 mV steps

Every grid point of the device tables (``nfet_01v8.csv``,
``pfet_01v8.csv``) holds the quantities in the following table.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Column
     - Meaning
   * - id_a, gm_s, gds_s, vth_v
     - Operating point of a DC sweep (gm and gds at the internal nodes)
   * - cgg_f
     - Gate capacitance with the overlaps (cgg + cgso + cgdo + cgbo)
   * - cgs_f, cgd_f
     - Gate to source and gate to drain, each with its overlap
   * - gm_id_per_v, ft_hz
     - gm/ID and gm/(2 pi Cgg)
   * - sid_a2_per_hz
     - White drain-current noise: the channel source and the series
       resistors of a noise run, in a 1 MHz band
   * - sfl_a2_per_hz
     - Flicker density at 1 MHz

The channel source is flat in frequency, so a narrow band at 1 MHz gives its
density free of flicker. The noise of the body resistors is left out,
because it reaches the drain only above about 100 MHz. The noise model
returns nan at two points of the ff_cold nfet table (W = 8 and 16 um,
L = 0.15 um, Vds = 0.05 V, Vgs = 2.0 V). These points stay nan in the noise
columns alone, the bench prints their count, and a figure that is
interpolated from one fails.

The switch table (``switch.csv``) holds the on nfet_01v8 switch with drain
and source on one node swept from 0 to 1.6 V in 25 mV steps, at W = 0.42, 1
and 2 um and L = 0.15, 0.25, 0.35, 0.5 and 1 um. The gate sits at VDDD
(plain drive) or at the node plus VDDD (bootstrapped drive). It gives the
channel charge -(qd + qs), the channel capacitance (intrinsic Cgg), the two
overlap capacitances together and the threshold.

A point between grid values is interpolated per um of width, on the
logarithm of W and L, and linearly in Vds and Vgs, every positive quantity
on its logarithm. A point outside the grid fails rather than being
extrapolated.

2 Parameter sets
================

Each copier is a parameter set in ``melsi/size.py``. The table lists them
for the copiers as drawn in ``spice/``. The line unit is one bias-line
current, 1.25 uA.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Parameter
     - ncopier
     - pcopier
   * - M1 units (W/L, um)
     - 3 x 7/7 nfet
     - 2 x 5/1 pfet
   * - Cascode M2 units
     - 2 x 16/0.5
     - 3 x 4/0.35
   * - J, line unit, unit drain voltage
     - 15 uA, 4/2 pfet, 0.32 V
     - 10 uA, 10/1 nfet, 0.27 V
   * - J cascodes
     - 1 x 32/1.5
     - 4 x 4/1
   * - Memory switch, unit, drive
     - 0.84 um of 0.42/0.15, bootstrapped
     - 0.84 um of 0.84/0.15, plain
   * - Amplifier tail, pair, loads
     - 3.75 uA of 4/2 pfet units, 4/0.5 pfet, 0.5/2 nfet sinks
     - 1.25 uA of a 10/1 nfet unit, 4/0.5 nfet, 2/0.5 nfet
   * - Folding sources
     - 2 x 1.25 uA, 4/2 pfet, into the cascode branches
     - 2 x 1.25 uA, 4/2 pfet
   * - Vds1 reference
     - Triode pair 2 x 0.5/14 from a 0.5/14 diode, level shift and follower
       4/0.5, 1 pF on the replica gate
     - 0.42/2.5 pfet with its gate on VSSA, sunk by a 10/1 unit, 2 pF
   * - Capacitance integrated by the sampling loop
     - Cg of M1 plus 0.16 pF (H and its held copy)
     - 1.07 pF (C_H)
   * - Cg/gm1 limit
     - 10 ns at ss_hot
     - 10 ns at ss_hot

The drain voltages of the J units were read at ss_hot from the operating
points of the review-headroom deck, with those two nodes added to a copy of
it that is not kept (n-copier JS at 0.32 V below VDDA, p-copier KX at
0.27 V). The same copy gave the p-copier's Vds1 reference 1.393 uA, against
1.38 uA from the tables.

3 Sizes
=======

The sized devices follow from the parameters alone. J takes J/1.25 uA line
units, and the amplifier's tail and folding sources take their currents in
line units. The memory switch takes its width in switch units, and the
dummy half of that width, in switch units where they divide it and
otherwise as one device. M1, M2 and the J cascodes are given as units. Every
device carries ad = as = 0.29 W and pd = ps = 2 (W + 0.29), in um.
A parameter set that asks for a fraction of a unit fails.

``make size`` writes these devices, by instance name and with their nodes,
to ``build/size/CELL.spice``. The test ``tests/test_size.py`` runs the same
equations, with no simulator and no file from ``build/``, and compares them
with ``spice/ncopier.spice`` and ``spice/pcopier.spice`` device by device:
M1, M2, the J units and J cascodes, the memory switch and its dummy, the
amplifier pair, loads and tail, and the p-copier's folding sources. It
checks the model, the nodes, W and L exactly and the junction geometry within
1 %, and it names each device that differs, is missing, or is an extra
member of a sized group. A redesign therefore changes the parameter set and
the block together.

4 Figures
=========

4.1 Operating point
-------------------

Each mirror output carries the line current scaled by its own drain voltage
against its diode's, read from the tables. J is the units' current at the
given drain voltage. The n-copier's Vds1 is the drain voltage of its triode
pair at the diode's gate voltage, because the level shift and the follower
above it are equal devices at equal currents. The p-copier's Vds1 is the
drain voltage of its grounded-gate pfet, solved together with the current of
its sink, which carries about a tenth more than the line. M1 carries J plus
the residue r, from 0 to 2 Ir (Ir = 18 uA) in 37 steps, in both copiers. Vgs
follows from the tables at Vds1, and gm1, gds1 and Cg (Cgg with overlaps)
are summed over the units.

4.2 Time constants and the linear region
----------------------------------------

Cg/gm1 is printed at its largest over the range, against the limit of
10 ns at ss_hot. The sampling loop's own time constant is the capacitance
that it integrates over gm1: (Cg + 0.16 pF)/gm1 in the n-copier and
C_H/gm1 in the p-copier, whose follower gain is taken as 1. The
linear-region margin is Vgs - Vth - Vds1 at the table's threshold, lowest
and highest over the range.

4.3 Sampled noise of one copy
-----------------------------

Noise that sampling and holding share is stored by the loop and returned in
the hold, so its density S is weighted by 4 sin^2(pi f dt) after the lower
of the loop's pole, 1/(2 pi tau_loop), and the source's own pole fc:

   i^2 = S pi fc (1 - exp(-2 pi fc dt)),  with dt = 250 ns.

For white noise through the loop alone this is S/(2 tau_loop), since the
part above 1/dt counts twice. The parts are:

- the floor, from M1's channel noise (its white density from the tables),
  which is 2 gamma kT gm1 (Vov/Vds1)/tau with the model's own gamma;
- the regulation amplifier, gds1^2 times its input-referred white density,
  2 (S_pair + S_load [+ S_fold]) / gm_pair^2, where the n-copier's sinks
  carry a folding source's current plus half the tail;
- the Vds1 reference, gds1^2 times the noise at its output: for the
  n-copier the triode node (source unit and pair over the pair's gds), the
  level shift and the follower, and the replica gate filtered by its 1 pF;
  for the p-copier the pfet and its sink over the pfet's gds, filtered by
  2 pF;
- the J units' own channel noise.

The amplifier and its reference reach M1's drain inside the regulation
loop, which is faster than the sampling loop, so their bandwidth is the
sampling loop's. Each part is printed as the rms over the residue range and
at full scale, in nA inside the cell, beside the budget of 11 nA a copy
(5 nA for the 55 dB stretch). Left out are the sensing loop, the bias lines
(the J gate line among them), the switch's own sampled charge, the
p-copier's second stage and flicker noise. Saturated devices are looked up
at Vds = 0.5 V.

4.4 Injection
-------------

alpha = Cs/2Cg is the memory switch's channel capacitance over twice M1's
gate capacitance. The injection figure puts half the switch's channel charge
and its overlap charge over the full gate swing (VDDD, or the node plus
VDDD when bootstrapped) onto M1's gate, and converts it to current with
gm1/Cg. It is printed before the dummy, as its mean (an offset, which the
RSD algorithm ignores) and its spread over the range.

5 Results
=========

The printouts below were made on commit a92693f, from an empty ``build/``,
by ``make tables CORNERS=all`` followed by ``make size CELL=ncopier`` and
``make size CELL=pcopier``, which took 3.6 minutes of wall time together.
The parameter sets are those of section 2, which agree with
``spice/ncopier.spice`` and ``spice/pcopier.spice`` at that commit.

Three findings stand out. The n-copier's Cg/gm1 is 11.83 ns at ss_hot, so it
misses the 10 ns limit, while the p-copier's is 0.64 ns and its sampling
loop's time constant (on C_H) is 13.15 ns. The p-copier's M1 leaves the
linear region at its lowest current at ss_hot (-72 mV) and ss_cold
(-55 mV). At that commit the sampled noise of one copy was 59 to 137 nA
rms over the range at the four corners, 5 to 12 times the 11 nA budget, and
the n-copier's floor alone (15.9 to 18.5 nA) is above the budget.

5.1 ncopier
-----------

This printout was made again on commit 8cb8d7a, after the n-copier's
amplifier was folded. The M1 and Vds1 figures are those of the first cut.

::

   ncopier at tt (1.8 V, 27 C)
     Vds1                          0.158 V
     J                             14.69 uA
     M1 current                    14.69 to 50.69 uA
     gm1                           117.3 to 118.9 uA/V (zero to full scale)
     gds1/gm1                      0.27 to 2.09
     Cg                            969 to 1097 fF
     Cg/gm1 (tau)                  9.23 ns at most, limit applies at ss_hot
     sampling loop time constant   10.57 ns at most
     Vgs - Vth - Vds1              +55 mV lowest, +350 mV highest
     M1 gate                       0.740 to 1.035 V
     alpha = Cs/2Cg                3.89e-04 to 4.41e-04
     injection, no dummy           -115.0 nA mean, 9.39 nA over the range
     amplifier input noise         53.7 nV/rtHz (pair and loads, white)
     amplifier currents            tail 3.75 uA, folding sources 2 x 1.25 uA, Vds1 reference 3 x 1.25 uA
     sampled noise of one copy      rms over 0 to 2Ir    full scale
       M1 floor                               16.8 nA       18.4 nA
       amplifier pair and loads               57.1 nA       91.9 nA
       Vds1 reference                        112.2 nA      180.7 nA
       J units                                11.6 nA       11.3 nA
       sum                                   127.5 nA      203.9 nA
       budget (stretch)                       11.0 nA   (5 nA)

   ncopier at ss_hot (1.62 V, 125 C)
     Vds1                          0.207 V
     J                             14.69 uA
     M1 current                    14.69 to 50.69 uA
     gm1                           98.2 to 91.8 uA/V (zero to full scale)
     gds1/gm1                      0.24 to 2.05
     Cg                            931 to 1086 fF
     Cg/gm1 (tau)                  11.83 ns at most, limit 10 ns: missed
     sampling loop time constant   13.57 ns at most
     Vgs - Vth - Vds1              +81 mV lowest, +449 mV highest
     M1 gate                       0.729 to 1.098 V
     alpha = Cs/2Cg                3.86e-04 to 4.51e-04
     injection, no dummy           -81.3 nA mean, 13.27 nA over the range
     amplifier input noise         66.6 nV/rtHz (pair and loads, white)
     amplifier currents            tail 3.75 uA, folding sources 2 x 1.25 uA, Vds1 reference 3 x 1.25 uA
     sampled noise of one copy      rms over 0 to 2Ir    full scale
       M1 floor                               15.9 nA       16.7 nA
       amplifier pair and loads               47.7 nA       76.2 nA
       Vds1 reference                        102.8 nA      164.2 nA
       J units                                11.0 nA       10.4 nA
       sum                                   115.0 nA      182.1 nA
       budget (stretch)                       11.0 nA   (5 nA)

   ncopier at ff_cold (1.98 V, -40 C)
     Vds1                          0.123 V
     J                             14.67 uA
     M1 current                    14.67 to 50.67 uA
     gm1                           138.7 to 149.7 uA/V (zero to full scale)
     gds1/gm1                      0.32 to 2.14
     Cg                            1007 to 1107 fF
     Cg/gm1 (tau)                  7.40 ns at most, limit applies at ss_hot
     sampling loop time constant   8.47 ns at most
     Vgs - Vth - Vds1              +42 mV lowest, +282 mV highest
     M1 gate                       0.747 to 0.987 V
     alpha = Cs/2Cg                3.90e-04 to 4.30e-04
     injection, no dummy           -158.1 nA mean, 7.83 nA over the range
     amplifier input noise         43.5 nV/rtHz (pair and loads, white)
     amplifier currents            tail 3.75 uA, folding sources 2 x 1.25 uA, Vds1 reference 3 x 1.25 uA
     sampled noise of one copy      rms over 0 to 2Ir    full scale
       M1 floor                               17.9 nA       20.2 nA
       amplifier pair and loads               66.1 nA      106.9 nA
       Vds1 reference                        123.1 nA      199.1 nA
       J units                                12.3 nA       12.1 nA
       sum                                   141.4 nA      227.2 nA
       budget (stretch)                       11.0 nA   (5 nA)

   ncopier at ss_cold (1.62 V, -40 C)
     Vds1                          0.138 V
     J                             14.67 uA
     M1 current                    14.67 to 50.67 uA
     gm1                           145.2 to 162.9 uA/V (zero to full scale)
     gds1/gm1                      0.20 to 1.64
     Cg                            988 to 1097 fF
     Cg/gm1 (tau)                  6.80 ns at most, limit applies at ss_hot
     sampling loop time constant   7.91 ns at most
     Vgs - Vth - Vds1              +25 mV lowest, +249 mV highest
     M1 gate                       0.775 to 0.999 V
     alpha = Cs/2Cg                3.89e-04 to 4.32e-04
     injection, no dummy           -124.2 nA mean, 9.19 nA over the range
     amplifier input noise         42.0 nV/rtHz (pair and loads, white)
     amplifier currents            tail 3.75 uA, folding sources 2 x 1.25 uA, Vds1 reference 3 x 1.25 uA
     sampled noise of one copy      rms over 0 to 2Ir    full scale
       M1 floor                               18.5 nA       20.7 nA
       amplifier pair and loads               54.4 nA       90.5 nA
       Vds1 reference                        112.7 nA      187.6 nA
       J units                                12.8 nA       12.7 nA
       sum                                   127.2 nA      209.7 nA
       budget (stretch)                       11.0 nA   (5 nA)

5.2 pcopier
-----------

::

   pcopier at tt (1.8 V, 27 C)
     Vds1                          0.137 V
     J                             9.53 uA
     M1 current                    9.53 to 45.53 uA
     gm1                           82.4 to 93.9 uA/V (zero to full scale)
     gds1/gm1                      0.33 to 3.02
     Cg                            60 to 75 fF
     Cg/gm1 (tau)                  0.79 ns at most, limit applies at ss_hot
     sampling loop time constant   12.99 ns at most
     Vgs - Vth - Vds1              +14 mV lowest, +395 mV highest
     M1 gate                       0.630 to 0.249 V
     alpha = Cs/2Cg                5.70e-03 to 6.86e-03
     injection, no dummy           +885.4 nA mean, 160.02 nA over the range
     amplifier input noise         93.4 nV/rtHz (pair and loads, white)
     amplifier currents            tail 1.25 uA, folding sources 2 x 1.25 uA, Vds1 reference 1.44 uA
     sampled noise of one copy      rms over 0 to 2Ir    full scale
       M1 floor                               12.8 nA       15.7 nA
       amplifier pair and loads              106.1 nA      175.4 nA
       Vds1 reference                         22.3 nA       37.2 nA
       J units                                15.3 nA       15.2 nA
       sum                                   110.2 nA      180.6 nA
       budget (stretch)                       11.0 nA   (5 nA)

   pcopier at ss_hot (1.62 V, 125 C)
     Vds1                          0.230 V
     J                             9.67 uA
     M1 current                    9.67 to 45.67 uA
     gm1                           81.4 to 118.6 uA/V (zero to full scale)
     gds1/gm1                      0.06 to 1.12
     Cg                            52 to 68 fF
     Cg/gm1 (tau)                  0.64 ns at most, limit 10 ns: met
     sampling loop time constant   13.15 ns at most
     Vgs - Vth - Vds1              -72 mV lowest, +254 mV highest
     M1 gate                       0.582 to 0.256 V
     alpha = Cs/2Cg                6.06e-03 to 7.38e-03
     injection, no dummy           +994.3 nA mean, 337.16 nA over the range
     amplifier input noise         124.7 nV/rtHz (pair and loads, white)
     amplifier currents            tail 1.25 uA, folding sources 2 x 1.25 uA, Vds1 reference 1.38 uA
     sampled noise of one copy      rms over 0 to 2Ir    full scale
       M1 floor                               13.9 nA       17.1 nA
       amplifier pair and loads               68.0 nA      123.9 nA
       Vds1 reference                         11.0 nA       20.0 nA
       J units                                17.3 nA       17.8 nA
       sum                                    72.4 nA      127.9 nA
       budget (stretch)                       11.0 nA   (5 nA)

   pcopier at ff_cold (1.98 V, -40 C)
     Vds1                          0.089 V
     J                             9.39 uA
     M1 current                    9.39 to 45.39 uA
     gm1                           78.1 to 74.7 uA/V (zero to full scale)
     gds1/gm1                      0.83 to 6.42
     Cg                            67 to 77 fF
     Cg/gm1 (tau)                  1.03 ns at most, limit applies at ss_hot
     sampling loop time constant   14.33 ns at most
     Vgs - Vth - Vds1              +62 mV lowest, +513 mV highest
     M1 gate                       0.718 to 0.267 V
     alpha = Cs/2Cg                5.60e-03 to 6.32e-03
     injection, no dummy           +817.6 nA mean, 77.36 nA over the range
     amplifier input noise         73.3 nV/rtHz (pair and loads, white)
     amplifier currents            tail 1.25 uA, folding sources 2 x 1.25 uA, Vds1 reference 1.52 uA
     sampled noise of one copy      rms over 0 to 2Ir    full scale
       M1 floor                               12.1 nA       14.7 nA
       amplifier pair and loads              131.7 nA      207.6 nA
       Vds1 reference                         32.1 nA       52.0 nA
       J units                                13.0 nA       12.5 nA
       sum                                   136.7 nA      214.9 nA
       budget (stretch)                       11.0 nA   (5 nA)

   pcopier at ss_cold (1.62 V, -40 C)
     Vds1                          0.184 V
     J                             9.35 uA
     M1 current                    9.35 to 45.35 uA
     gm1                           110.9 to 162.5 uA/V (zero to full scale)
     gds1/gm1                      0.05 to 0.97
     Cg                            57 to 71 fF
     Cg/gm1 (tau)                  0.52 ns at most, limit applies at ss_hot
     sampling loop time constant   9.65 ns at most
     Vgs - Vth - Vds1              -55 mV lowest, +183 mV highest
     M1 gate                       0.357 to 0.119 V
     alpha = Cs/2Cg                6.03e-03 to 7.31e-03
     injection, no dummy           +1379.9 nA mean, 463.85 nA over the range
     amplifier input noise         73.6 nV/rtHz (pair and loads, white)
     amplifier currents            tail 1.25 uA, folding sources 2 x 1.25 uA, Vds1 reference 1.42 uA
     sampled noise of one copy      rms over 0 to 2Ir    full scale
       M1 floor                               13.7 nA       16.8 nA
       amplifier pair and loads               53.8 nA      100.6 nA
       Vds1 reference                         10.9 nA       20.3 nA
       J units                                17.9 nA       18.5 nA
       sum                                    59.3 nA      105.6 nA
       budget (stretch)                       11.0 nA   (5 nA)

6 Comparison with the review runs
=================================

The table compares the printout with the README's review runs, which were
made on the same copier netlists (commit 1f5656a, unchanged since in
``spice/``), and with the hand estimate of the floor in the design review.

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Figure
     - make size
     - Review run
   * - n-copier Vgs - Vth - Vds1, lowest, at tt, ss_hot, ss_cold
     - +55, +81, +25 mV
     - +55, +80, +25 mV (make review-headroom)
   * - p-copier Vgs - Vth - Vds1, lowest, at tt, ss_hot, ss_cold
     - +14, -72, -55 mV
     - +10, -73, -59 mV (make review-headroom)
   * - n-copier gm1 at ss_hot, full scale
     - 91.8 uA/V
     - 91 uA/V (make review-noise)
   * - n-copier floor at ss_hot, full scale
     - 16.7 nA
     - about 16 nA (hand estimate)
   * - n-copier amplifier and Vds1 reference at ss_hot, full scale
     - 176.9 nA (65.7 and 164.2 nA)
     - 147 nA (make review-noise)
   * - p-copier amplifier and Vds1 reference at ss_hot, full scale
     - 125.5 nA (123.9 and 20.0 nA)
     - 85.4 nA (make review-noise)
   * - Sum at ss_hot, full scale, n-copier and p-copier
     - 178.0 and 127.9 nA
     - 154 and 109 nA (make review-noise)

The noise figures are not the same quantity. The review run integrates the
gate noise of one sampling from 100 kHz to 10 GHz, flicker included, with no
hold. make size counts white noise above 1/dt twice (a factor of 1.41 in
rms) and lets slow sources cancel in the hold. It also leaves out the
sensing loop and the bias lines, which make up most of the review run's
remaining 39.7 and 55.9 nA. Both agree that the n-copier's noise comes
mostly from its Vds1 reference and the p-copier's from its amplifier.
