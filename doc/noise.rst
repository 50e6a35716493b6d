=====================
MELSI noise and power
=====================

1 Noise of one copy
===================

The sampled noise of one copy is estimated by the noise bench of the
converter's configuration (``make bench BENCH=noise CORNER=corner``, about
15 s a corner). Each copier is solved in its sampling configuration with its
drawn layout extracted. The noise on the stored gate is taken device by
device from .noise and turned into a current by the gain from the terminal
to the gate. Noise that acts alike while the copier samples and while it
holds (M1, J, the regulation amplifier with its Vds1 reference, and the bias
lines) is weighted by 4 sin^2(pi f dt), with dt the 250 ns from one sampling
instant to the next stage's. The memory switch and its dummy count once.
Each figure is the rms over the residue range, 0 to 36 uA. Because .noise is
a continuous-time analysis, every figure is an estimate.

The budget of Section 5.2 of the architecture is 11 nA a copy and 3 nA for
the conveyor, referred to IIN. The floor that M1's own channel noise sets at
these operating points is the M1 column.

The next table gives the parts of the CI run of the README (commit
2a62280). All figures are in nA rms.

.. list-table::
   :header-rows: 1

   * - Copier, corner
     - Amplifier and Vds1 reference
     - Bias lines
     - J
     - M1
     - Switch
     - Copy
     - Copy at full scale
   * - n-copier, tt
     - 139.1
     - 18.2
     - 16.2
     - 20.5
     - 3.1
     - 142.7
     - 223.3
   * - n-copier, ss_hot
     - 118.5
     - 17.4
     - 15.3
     - 19.4
     - 3.0
     - 122.3
     - 189.2
   * - n-copier, ff_cold
     - 161.4
     - 18.5
     - 17.3
     - 22.0
     - 3.2
     - 164.8
     - 258.1
   * - n-copier, ss_cold
     - 141.8
     - 17.0
     - 17.2
     - 22.2
     - 3.5
     - 145.6
     - 232.7
   * - p-copier, tt
     - 126.5
     - 21.0
     - 15.7
     - 14.4
     - 16.5
     - 131.1
     - 197.5
   * - p-copier, ss_hot
     - 95.3
     - 21.5
     - 17.0
     - 15.3
     - 24.4
     - 103.2
     - 144.8
   * - p-copier, ff_cold
     - 161.6
     - 21.6
     - 13.7
     - 14.0
     - 11.4
     - 164.6
     - 246.6
   * - p-copier, ss_cold
     - 87.0
     - 21.1
     - 16.2
     - 14.6
     - 23.9
     - 95.2
     - 127.7

The conveyor adds 4.41, 4.14, 4.70 and 4.47 nA referred to IIN at tt,
ss_hot, ff_cold and ss_cold (5.41, 4.98, 5.78 and 5.32 nA at 10 uA).

The regulation amplifiers and their Vds1 references dominate every copy,
9 to 15 times the budget. M1 alone already sits at 14 to 22 nA, above the
11 nA budget, as finding R16 of the design review predicted. The SNDR that
these parts imply, with the copies weighted through the cycles as in
Section 5.2 and the conveyor, quantisation and distortion added, is 31.9,
33.6, 30.4 and 32.7 dB at tt, ss_hot, ff_cold and ss_cold, against the
52 dB row. The rows noise_ncopier, noise_pcopier and noise_conveyor stand
in the pending list with these figures.

The weighting was checked once on the two largest sources of the n-copier
at tt (``make bench-review BENCH=review_weighting CORNER=tt``, commit
e1993db, schematic first cut). A transient with those two sources as noise
generators gave 116 nA against 93.7 nA from the weighted estimate (66.2 nA
counted once), a ratio of 1.24. The weighted estimate is therefore on the
low side by about a quarter.

2 Power
=======

The supply current of each block was taken from VDDA over one conversion by
``make bench-review BENCH=review_power CORNER=tt`` on the schematic of
commit fc5575e, with IIN held at 10 uA, the top of the input range. The
row's own figure is that of adc_dc with the copiers extracted and IREF
drawn through 10 MOhm with 1 pF: the largest VDDA power of the conversions
after the two discarded ones, among them one at 10 uA. In the CI run of
commit e800167 (the netlist of commit fc5575e) it reads 0.4039 mW (0.4017 mW in the conversion at 10 uA), which misses the
0.4 mW row. VDDA current rises by about 1.8 uA for each uA of IIN, and a
conversion moves by up to 6 uW with its decisions (failure notes 5.7 and
6.1). The row counts VDDA alone; VDDD of the analog top (switch drivers,
comparator latches, bootstrap drivers) is not included.

.. list-table::
   :header-rows: 1

   * - Block
     - Current (uA)
     - Power (mW)
   * - bias
     - 13.9
     - 0.025
   * - conveyor
     - 18.6
     - 0.034
   * - copier core (CN1, CN2, CP1)
     - 110.6
     - 0.199
   * - reference
     - 67.4
     - 0.121
   * - comparator
     - 15.2
     - 0.027
   * - total
     - 225.7
     - 0.4062

The reference is the largest block after the core. The trims of bias
branches in the copiers and the reference that were tried are in failure
note 6.1, and none of them landed.
