==========================
MELSI design failure notes
==========================

Each note gives the failure as it was met in a run, its cause and the fix.

1 Bias and conveyor
===================

1.1 Bias lines 38 % high
   The first bias block mirrored a w = 8 um master diode into w = 2 um outputs
   and gave 1.72 uA for 1.25 uA. Cause: the width effect of sky130 devices.
   Fix: every mirror is ratioed with repeated unit devices of equal w and l.

1.2 Conveyor output dead
   The cascode's off switch was driven by the inverse of CVON, so it pulled
   the cascode gate line to VDDA while the on switch tied it to the bias,
   and the operating point collapsed with node A at 0 V. Fix: the pfet off
   switch takes CVON itself.

1.3 Conveyor bow of 1.2 LSB
   A DC sweep of IIN showed a 34 nA bow at the output. Cause: w = 4, l = 2
   mirror units reach 0.45 V of overdrive at 11 uA and leave saturation.
   Fix: w = 8, l = 1 units. A starved-diode cascode bias then put the
   mirror in triode at ff_cold (160 nA bow); the cascodes now have grounded
   gates and equal current densities, which leaves about 6 nA at tt.

1.4 Conveyor pin loop at 43 deg
   With IIN = 0 the common gate carries only IOS, and the pole of the
   2 pF bench source at the pin fell near the crossing (42.9 to 44.6 deg).
   Fix: the compensation on GC is doubled to 2.6 pF (56 deg or more).

1.5 Conveyor not settled at its sampling instant
   Switched on one period ahead, the output was 37 nA off at the end of
   period 0, from the kick of the mirror drains onto the filtered gate line.
   Fix: the output is switched on in periods 30, 31 and 0 (4 nA).

1.6 Conveyor noise above its share
   The noise bench put the conveyor's sampled noise at 5.3 to 6.3 nA rms
   referred to IIN against the 3 nA share of Section 5.2 of the
   architecture (schematic, commit 1ccbabc of the conveyor). At 10 uA the
   three mirror output units gave 2.5 nA each above 10 MHz, the mirror
   input 2.2 nA between 0.1 and 10 MHz through the 2.6 MHz gate filter,
   and the IOS sink and its diode 1.9 and 2.2 nA with flicker below
   100 kHz. Attempts, each with ``signoff sim signoff/melsi.toml noise
   --corner tt`` (extracted copiers as CN2):

   =======  ===============================================  ============
   Attempt  Change                                           conveyor_na
   =======  ===============================================  ============
   0        first cut                                        5.75
   1        1.8 pF from the output units' drains to VDDA     5.35
   2        gate filter at 0.65 MHz (120 kOhm, 2 pF), and    failed
            an RC filter on the IOS gate line                (no DC point
                                                             at ss)
   3        attempt 1, the 0.65 MHz gate filter, and the     4.19
            IOS sink, its diode and the follower sink at
            l = 4 um against flicker
   =======  ===============================================  ============

   Attempt 3 is kept. On the schematic it gives 4.54, 4.26, 4.83 and 4.65 nA
   at tt, ss_hot, ff_cold and ss_cold, against 5.77, 5.28, 6.28 and 5.58
   before. conveyor_pm stays at 56.0 deg or more at every corner, and
   adc_dc at tt converts (0.40 LSB). What is left is the channel noise of
   the output units and their cascodes, set by 11 uA a unit at a Vov that
   the pfet's threshold at ss_cold allows, so the 3 nA share stays open.

2 Control in the whole-circuit bench
====================================

2.1 d_cosim hangs on wide ports
   The bench never advanced once a control output above bit 31 of the output
   vector changed. Cause: ngspice's Icarus shim handles one 32-bit word of
   a port. Fix: the wrapper has two output vectors of 25 and 14 bits.

2.2 d_cosim hangs at time zero
   The complements of the memory enables came up high in reset, an output
   change at time zero, and the run stalled there. Fix: every switch and
   its dummy are held open in reset, so all outputs start low.

2.3 The whole-circuit transient ran twice
   With a dot analysis and a run command in the control section, batch
   ngspice ran the transient twice and the second run found the logic
   already finished. Fix: the analysis is inside the control section, with
   its times passed in by .csparam.

2.4 Whole-circuit run too long for CI
   With every bench of CI running at once, all five adc_dc runs passed
   their 40-minute time-out. Alone at tt the 8 MHz run took 12 CPU-minutes
   (Sparse solver, 5 Newton iterations a point, 25 % of the points
   rejected). Cause: ngspice lowers trtol to 1 whenever an XSPICE device is
   present, which halves the time step everywhere, although the bridges and
   d_cosim hold no analog state. Fix: ``set xtrtol=7``, KLU and a 5 ns step
   limit, 5.2 CPU-minutes. Against a run at reltol 1e-4, chgtol 1e-16 and a
   2 ns limit (40 CPU-minutes), the new settings give every code within 3
   steps of S and the same code error (0.30 against 0.31 LSB at tt), where
   the old settings gave 0.67 LSB and chgtol 1e-16 with the new settings
   0.89 LSB. The runs are on the schematic of commit 545f035.

2.5 Stress bench without its control
   In a run without the compiled control, and in the CI run of commit
   3f2a876 from a folder whose name has capitals, d_cosim found no file
   and every phase line stayed low. The first run read 1.98 V, as if met.
   Cause: ngspice lowers the case of a model's string parameters, so an
   absolute path to the compiled control fails wherever it has capitals.
   Fix: the bench copies the control into its run folder and names it
   from there, and it refuses a run in which any memory-switch line does
   not rise in every conversion. The CI run of commit 3f2a876 was refused
   by that check; the CI run of commit 3f62d79 reads 3.27 and 3.41 V, the
   figures of the first run with the control.

2.6 A deck rerun by hand gave other figures
   The adc_dc deck of a signoff run, rerun by hand with ngspice in its run
   folder, read 2.29 LSB at ff_cold where the signoff run had read
   2.93 LSB. Cause: signoff points SPICE_USERINIT_DIR at the run's own
   spice folder, whose .spiceinit sets ngbehavior=hsa and one thread; by
   hand ngspice ran without it. Fix: runs by hand set SPICE_USERINIT_DIR
   to that folder and OMP_NUM_THREADS=1, and then give the signoff run's
   figures to every digit.

3 Copiers
=========

3.1 Holding n-copier loses J
   With the memory switch open, KCL at H still forces the sensing device to
   carry J, and a terminal held 50 mV above the copier's own sampling
   voltage cut it off: the held output moved by up to 9.2 uA. Fix: a switch
   joins H to T while the copier holds. The p-copier instead moves its
   sensing path off T while it holds.

3.2 n-copier reference kicked by its amplifier
   The Vds1 reference node (130 to 160 kOhm) was kicked through the pair's
   Cgs at every step of D and recovered over 20 to 60 ns, so D drifted while
   holding (40 to 70 nA). Fix: a flipped voltage follower buffers Vds1.

3.3 Sensing and regulation loops fighting
   With similar bandwidths the two loops of the n-copier had 21 to 37 deg of
   margin and rang. Fix: a smaller pair, two cascode units, 20 fF of
   compensation and a larger M1 for a slower sensing loop (51 deg or more).

3.4 n-copier Vds1 follower ringing
   The loops bench found 11 to 13 deg in the flipped voltage follower that
   buffers Vds1, ringing at 65 MHz, because its 0.5 pF sat on the
   low-impedance output. Fix: the capacitor moved to the high-impedance
   node as 40 fF (63 deg).

3.5 Slow bias nodes of the n-copier
   Nodes with 20 to 200 ns time constants (IBP, the cascode gate, the replica
   gate) were kicked by the swing of H, and J drifted 30 to 45 nA in hold.
   Fix: decoupling on those nodes and wider PMOS units.

3.6 False DC operating point of the n-copier at ss_cold
   In DC the bootstrapped gate reaches only VDDD, the switch stays off, and
   the solver settles with T at 5.8 V. Fix in the operating-point runs only:
   VDDD raised by 1.2 V; transients start from zero with every gate
   discharged.

3.7 p-copier sensing node too slow
   A fixed 1.25 uA into 0.8 pF raised H at Jc/C_H and took over 100 ns. Fix:
   a class-AB sensing conveyor that drives H in both directions.

3.8 p-copier held output drifting
   The sensing device's bias and its pull-up came from different lines and
   differed by 10 %, so H drifted 0.3 V/us while holding. Fix: both
   currents come from one mirror loop.

3.9 p-copier loops oscillating at 20 MHz
   Both margins were negative. Fix: more sensing current, a smaller matched
   diode, a cascoded mirror, more follower current, a larger C_H and a faster
   amplifier.

3.10 p-copier injection depends on the stored current
   The switch charge went mostly into the 110 fF gate and spread 130 nA over
   the range. Fix: a 46 fF MIM capacitor on the follower side balances the
   split (1 nA at tt).

3.11 p-copier amplifier front end does not fit at ss_cold
   A level-shifted NMOS pair with a PMOS mirror load needs about 1.5 V
   against 1.37 V available, and its tail went into triode. Fix: the NMOS
   pair sits directly on the drain and folds into PMOS cascodes, with a
   second stage that pulls the cascode gate down to 0.1 V.

3.12 Routing switch drop
   A w = 2 um routing switch dropped 0.42 V at 36 uA at ss_cold, holding the
   terminal far from V_IO. Fix: w = 6 um routing switches in the core.

3.13 p-copier M1 out of the linear region at ss
   make size put M1's lowest Vgs - Vth - Vds1 at -55 mV at ss_cold and
   -72 mV at ss_hot. The transfer bench read 59.3 and 3.23 LSB there, and
   the regulation loop had 22.3 deg at ss_cold. Cause: the grounded-gate
   pfet that set Vds1 gave 0.089 V at ff_cold and 0.230 V at ss_hot,
   because its overdrive is VDDA less a threshold, while M1's overdrive at
   J follows M1's own beta. The window at ss_cold is narrow in any case.
   With J at 9.4 uA and 46 uA at full scale, M1 is linear at J only below
   Vds1 of about 0.1 V if its gate is to stay near 0.1 V at full scale.
   Tried: Vds1 is the drop of a 1.5/1.5 pfet triode whose gate hangs one
   2/1 pfet diode below its drain. Both carry the one line unit of the old
   reference, so Vds1 follows the diode's overdrive (0.092 to 0.127 V),
   and M1 has a third 5/1 unit. The attempts are below. Margins and
   noise come from make size (rms over the range, worst corner), the
   loops from ``signoff sim review/review.toml loops --corner C`` on the
   schematic.

   =======  ==============================  ==================  =========  ===========  ========================
   Attempt  Change                          Lowest margin (tt,  Gate at    Floor,       Loops (tt, ss_hot,
                                            ss_hot, ff_cold,    46 uA,     amplifier    ff_cold, ss_cold)
                                            ss_cold)            ss_cold    part
   =======  ==============================  ==================  =========  ===========  ========================
   0        first cut                       +14, -72, +62,      0.119 V    13.9, 131.7  51.7, 51.8, 42.5, 22.3
                                            -55 mV                         nA
   1        grounded-gate pfet resized      best +6 mV          0.015 V    11.8, 139.5  not run
            (0.42 to 1 um by 1 to 7 um),                        at that
            M1 of 1 to 4 units, 1152                            point
            pairs from the tables
   2        Vds1 stack, M1 3 x 5/1          +11, +3, +15,       0.074 V    15.5, 158.5  49.67, 50.24, 38.90,
            (commit a534271)                +19 mV                         nA           48.99
   3        attempt 2, nulling device       as attempt 2        0.074 V    as 2         ff_cold 47.97; ss_cold
            XA16 at l = 3.2 um                                                          held 2.42 uA at 0 uA in
                                                                                        the transient, bench
                                                                                        fails
   4        attempt 2, XA16 at l = 2.4 um   as attempt 2        0.074 V    as 2         ff_cold 43.51; ss_cold
                                                                                        held -4.66 uA at 0 uA,
                                                                                        bench fails
   =======  ==============================  ==================  =========  ===========  ========================

   Attempt 2, with XA16 at l = 1.6 um, is the best of these. Its p-copier
   loops read at least 51.2 deg at ss_cold (71.4 deg in regulation, against
   22.3), so the copier_pm figures of 48.99 and 50.24 deg there and at
   ss_hot are the n-copier's and the p-copier's sensing loops. At ff_cold
   the p-copier's regulation loop at 0 uA in sampling reads 38.90 deg, below
   45 deg and below the first cut's 42.5 deg. A longer nulling device lifts
   it but leaves the sampling loop at ss_cold unsettled at 0 uA. Vds1 near
   0.1 V raises gds1, which is about I/Vds1, so the amplifier part of the
   noise rises to 146.0 to 158.5 nA (53.8 to 131.7 nA before) and the floor
   to 15.1 to 15.5 nA (12.1 to 13.9 nA). The Vds1 stack draws 1.18 to
   1.28 uA against 1.38 to 1.52 uA for the old reference.

   The transfer bench (``signoff sim review/review.toml transfer --corner
   C``, schematic, commit a534271) reads 110.8 LSB at ss_cold and 5.87 LSB
   at ss_hot, against 59.3 and 3.23 LSB for the first cut, so attempt 2
   closes neither corner. At ss_hot the errors of up to 0.5 uA fall where
   the references are subtracted, as in note 4.9, and the sampling loop's
   time constant on C_H has grown from 13.15 to 13.88 ns with the larger
   M1. A copy of the ss_cold run with the p-copier's nodes saved shows D1
   within 1 mV of its reference at the end of each period, but SUM rising to 1.1 to
   1.5 V for 10 to 30 ns after many routing changes, with F down to
   0.063 V at those instants. The cause of the ss_cold errors was not
   found. Because the transfer row moved the wrong way, the block and the
   p-copier's parameter set are back at the first cut. The stack stays in
   make size (TriodeStack), and the resized block is commit a534271.
   Open.

3.14 n-copier output impedance at 125 C
   On the schematic the held n-copier read 4.0 MOhm at tt and 125 C, with
   36 uA held, against the specification's 30 MOhm. Its M1 has up to
   330 uA/V of drain conductance there, and the single-stage amplifier with
   M2 held D to 0.86 mV per volt at T. At zero residue the figure was
   negative (-21 MOhm). Each step of T kicked the sensing units' gate charge
   through the V_IO diode, XPCN copied it onto PC, which settles slowly
   behind its long diode and 1 pF, and J rose by 4.5 nA for a 50 mV step. The same kick moved IBP
   and, through the reference's units, VREF by 23 uV.

   Each attempt below was simulated with the zout deck of the tt corner at
   125 C on the schematic copiers (the deck that the review configuration
   writes, with its temperature changed, run in ngspice and read by
   ``melsi.zout``). The loop figure is the smallest n-copier margin of
   ``signoff sim signoff/melsi.toml loops --corner tt``, on the extracted
   copiers. The noise figure is ``ncopier_copy_na`` of the noise bench at tt
   on the schematic n-copier.

   =======  =============================================  ========  =======  =======
   Attempt  Change                                         zout      loops    noise
                                                           (MOhm)    (deg)    (nA)
   =======  =============================================  ========  =======  =======
   0        first cut                                      4.0       not run  170.5
   1        pair folded into NMOS cascodes (tail 5 uA,     83.2      32.2     121.1
            1/4 sinks, 1.25 uA branches), PC sink on a
            filtered V_IO, 2 pF on the level shift's gate
   2        sinks 0.5/2 for the mirror pole                not run   40.2     not run
   3        PC sink mirrored from IBP by a diode of its    63.1      43.8     not run
            own, filter removed, tail 3.75 uA
   4        compensation 35 fF, bootstraps 9 x 9 um, PC    72.7      49.2     111.8
            and IBP decoupling doubled
   5        attempt 4 without the level shift's filter     144.7     48.6     163.0
   =======  =============================================  ========  =======  =======

   Attempt 5 is kept (commit 8cb8d7a). The amplifier's two cascoded outputs
   hold D to 7 uV per volt at T, and the PC sink no longer sees V_IO. In
   attempt 3 the held J moved by 0.39 to 0.57 nA for a 50 mV step, half
   through the J cascode's own gain and half through H's coupling into PC.
   At ss_hot and 125 C attempt 4 read 28.96 MOhm (36 uA, step up) and
   attempt 5 41.4 MOhm. In attempt 4 the held current was still settling
   from the end of sampling when the steps began, because the filtered level
   shift (2 pF behind about 160 kOhm), PC and IBP recover over hundreds of
   ns, and the bench's droop correction takes the droop as linear. Attempt 5
   gives up the filter, whose noise gain (170.5 to 111.8 nA) was the largest
   of the changes. Its drawn figure is in note 5.4.

   The table gives attempt 5 at each corner: the smallest n-copier margin
   of the loops bench (extracted copiers) and the zout deck at 125 C on the
   schematic. ff_cold was not run on the schematic, and ss_cold at 125 C
   has the process and supply of ss_hot.

   =======  ==============  ===============
   Corner   loops (deg)     zout (MOhm)
   =======  ==============  ===============
   tt       48.6            144.7
   ss_hot   50.2            41.4
   ff_cold  46.2            not run
   ss_cold  45.9            as ss_hot
   =======  ==============  ===============

   With the extracted n-copier the noise bench reads 143 nA at tt, against
   150.4 nA for the first cut. The transfer bench at tt reads 8.62 LSB,
   against 6.08 LSB for the first cut's n-copier in the same tree, so the
   row was already missed before this change. adc_dc at tt reads 2.52 LSB
   and 0.405 mW, against 5.30 LSB and 0.407 mW for the first cut's
   n-copier in the same tree.

4 Reference and comparator
==========================

4.1 Linear-region adjust copier unstable
   The linear-region device's gate-drain capacitance put a right-half-plane
   zero near the loop's crossing, and its regulated cascode fought the
   sampling loop (-21 deg). Fix: a saturated adjust device under a cascode
   with a grounded gate; the static mirror dominates the output impedance
   either way.

4.2 IREF dump left open
   With RID low the IREF dump's mirror went into triode, kicked the shared
   bias line, and every mirror dropped from 14.6 to 8.9 uA for hundreds of
   ns. Fix: the dump goes to a dump diode while a reference is refreshed.

4.3 Dump diodes drifting
   A dump diode with no current drifted to 0.25 V at 125 C within a period,
   and make-before-break then shorted IREF or SUM to it. Fix (partial): a
   1.25 uA keep-alive on each diode.

4.4 Reference gates drooping at 125 C
   Junction leakage of the memory switch and its dummy moved the held gates.
   Fix: a pfet junction on each gate balances it.

4.5 Comparator late by 4 uA
   CMP floated up to 0.97 V between comparisons and the decision nodes rose
   to VDDA. Fix: a weak diode on CMP and pfet clamps on the decision nodes.

4.6 Latch kickback on CMP
   The latch reference was the splitter's bias line, and each strobe kicked
   CMP by 14.5 mV. Fix: the latches use an RC-filtered copy of that line
   (1.2 mV).

4.7 References not converged after power-up
   After the supply ramp the adjust gates come up with VDDA, and the refresh
   loop pulls them down at 1.25 uA into about 1 pF, about 0.5 V a refresh.
   Ir1 was still 15.4 uA in the third conversion, the first measured words
   read 11.5 LSB off and refdroop read 9 to 23 LSB. Fix: the first
   conversion after reset refreshes Ir1 in every PH1 and Ir2 in every PH2
   (0.14 to 0.21 LSB).

4.8 Comparator latch deciding with the time step
   At ss_cold 13 of 20 mismatch samples chattered over about 5 uA at the
   default tolerance, while a 0.1 ns run of one of them decided cleanly.
   Fix in the levels bench: reltol 1e-4 and a 0.5 ns step limit.

4.9 CP1 not settled in PH3 at ss_hot
   The transfer bench fits its ss_hot errors to 41 + 97 P + 196 Q nA: with
   the references on SUM, CP1 does not settle within the 125 ns phase; at
   250 ns the P and Q terms vanish. Open (transfer row).

4.10 Upper comparison level high at cold
   The levels row read level2 at +0.133 FS at tt, +0.087 at ss_hot, +0.168
   at ff_cold and +0.224 at ss_cold (3 sigma of 20 samples), against
   0.125 FS. Two causes were found. The spread of both levels followed the
   comparator's IBP line, whose w = 2, l = 2 bias mirror units gave it
   5.5 % of mismatch at 1 sigma (0.034 FS of the upper level), against
   0.016 FS from the comparator itself. Without mismatch the upper level
   read +0.011 FS at tt and +0.079 FS at ss_cold, because at ss and -40 C
   the clamps of X1 and X2 stay off, the level source units sit in triode
   near VDDA, and their channel charge slows the fall of X2 before the
   strobe. Attempts, each with the levels bench at one corner without
   mismatch, and with 20 fixed-seed samples of a DC sweep of the same
   netlists for the spread:

   =======  ======================================  ==============================  ========
   Attempt  Change                                  level2 without mismatch at tt,  sigma at
                                                    ss_hot, ff_cold, ss_cold (FS)   tt (FS)
   =======  ======================================  ==============================  ========
   0        first cut                               +0.011, -0.014, +0.020, +0.079  0.035
   1        level sources and master w = 2, l = 1   -0.018, -0.038, +0.001, -0.048  0.042
   2        attempt 1, and bias units w = 4, l = 4  -0.018, not run, not run,       0.034
                                                    -0.043
   =======  ======================================  ==============================  ========

   Attempt 2 is kept. The corner spread of the upper level is a third of
   what it was, but its spread over mismatch is unchanged, because the
   smaller source units give back what the bias line gained. With
   ``signoff sim signoff/melsi.toml levels --corner CORNER`` (20 samples)
   the levels read as follows. ss_hot and ff_cold were not run again.

   ========  ===================  ===================
   Corner    level1 (FS)          level2 (FS)
   ========  ===================  ===================
   tt        -0.064 to +0.072     -0.106 to +0.091
   ss_cold   -0.091 to +0.055     -0.136 to +0.080
   ========  ===================  ===================

   The whole-converter bench at tt (``signoff sim review/review.toml adc_dc
   --corner tt``, commit 2634950) read 0.33 LSB of code error and
   0.4005 mW. Open: level2
   at ss_cold, where the source units need more area without their triode
   charge on X2.


4.11 Reference refresh following the previous word
   With IREF drawn through 10 MOhm with 1 pF beside it, Ir1 moved by about
   2 LSB from one conversion to the next whenever the tenth digit's P
   changed. Cause: Ir1 was refreshed in period 0, straight after period 31,
   which steers it to SUM or to its dump by the tenth digit, so each refresh
   began from a dump and IREF line in a state that followed the data; the
   line's charge reached the slow refresh loop and stayed on G1. Ir2,
   refreshed after period 0, did not follow the data. refdroop did not see
   it while IREF had no capacitance and its decisions never changed. The
   bench now takes IREF through 10 MOhm and 1 pF, alternates the tenth
   digit between 11 and 00, and pools Ir1 and Ir2 over three consecutive
   conversions; adc_dc takes the same IREF source. Runs, each
   ``signoff sim signoff/melsi.toml refdroop --corner CORNER --at
   temp=125`` with the bench of commit 065e1f0; attempt 0 is the control of
   commit 9ba28e3, attempt 2 that of commit 065e1f0 (the same figures in
   its CI run, and 0.174 LSB at ss_cold), and attempt 1 was not committed:

   =======  =========================================  ==========================
   Attempt  Refresh periods of Ir1 and Ir2             refdroop at tt, ss_hot,
                                                       ff_cold (LSB)
   =======  =========================================  ==========================
   0        0 and 1, as before                         2.08, 1.29, 1.92
   1        1 and 3                                    0.33, not run, not run
   2        1 and 2                                    0.195, 0.174, 0.173
   =======  =========================================  ==========================

   In attempt 1 each refresh began from the same state, but Ir2's refresh
   ended straight before period 4, which uses both references, and both
   read 0.15 to 0.18 LSB high at the end of period 4. A rerun by hand
   (without signoff's ngspice settings, note 2.6) showed the IREF line
   still 2.4 mV off at that instant and the shared bias lines moved with
   it. Attempt 2 is kept: period 0 sends both
   references to their dumps, so each refresh starts from a state that
   does not follow the data, and period 3 uses neither reference. The
   start-up conversion now refreshes Ir1 in every PH2 and Ir2 in every PH1,
   since period 2 is a PH1.

   adc_dc with the same IREF source (the CI run of commit 065e1f0, copiers
   extracted) read as follows, beside the control of attempt 0 with the
   same source (``signoff sim signoff/melsi.toml adc_dc --corner CORNER``)
   and the CI run of commit 3f62d79 without the capacitance:

   ==========================  ==================  ==================  =================
   Figure                      attempt 2, 1 pF     attempt 0, 1 pF     attempt 0, none
   ==========================  ==================  ==================  =================
   dc_codes tt (LSB)           5.99                6.10                5.90
   dc_codes ss_hot (LSB)       4.75                not run             5.37
   dc_codes ff_cold (LSB)      2.93                4.06                1.81
   dc_codes ss_cold            no transfer         not run             no transfer
   power tt (mW)               0.4044              0.4012              0.3999
   ==========================  ==================  ==================  =================

   Attempt 2 without the capacitance read 4.84 LSB and 0.3993 mW at tt.
   The reference and bias blocks draw the same current with and without
   the capacitance (76.33 uA over the last 2 us of a refdroop run at tt and
   27 C), so the difference in power lies in the core, whose currents
   follow the decisions of the measured conversion: with the capacitance
   the code at 9.31 uA reads 3626 or 3627, without it 3634 or 3636. With
   attempt 2 the power row missed at tt by 4.4 uW, and in the whole
   converter at ff_cold the references still followed the capacitance:
   the adc_dc deck, rerun with Ir1 and Ir2 saved (same figures), showed Ir2
   settled 0.24 to 0.32 LSB above Ir1 from the fifth conversion on, where
   without the capacitance both stayed within 0.05 LSB of each other and
   dc_codes read 2.29 LSB. The line's capacitance sat on the sensing node,
   where the refresh loop and every steering edge met it.

   Attempt 3, kept with attempt 2: the pin reaches the sensing node IS
   through a common gate, XNI, gated from the sensing gate VBS, so the
   line's capacitance sits at XNI's source and stays out of the loop. In
   runs by hand of refdroop's deck with signoff's ngspice settings, the pin
   sits at 0.23 V (ff, 125 C) to 0.43 V (ss, -40 C), 0.18 to 0.25 V below
   V_IO; XNI's Vds is 13 to 42 mV above its Vdsat, and the pin moves 3 to
   4 mV while IS moves 70 to 108 mV. refdroop (``signoff sim
   signoff/melsi.toml refdroop --corner CORNER --at temp=T`` at commit
   01275ca) read 0.137, 0.140 and 0.136 LSB at tt, ss_hot and ff_cold at
   125 C, and 0.084 and 0.108 at ff and ss at -40 C. adc_dc with ``signoff sim signoff/melsi.toml adc_dc
   --corner CORNER --at fclk=8e6`` at commit 01275ca read 2.97 LSB and
   0.3971 mW at tt and 1.29 LSB at ff_cold. The loops bench (``signoff sim
   signoff/melsi.toml loops --corner CORNER`` at commit 01275ca) now takes IREF
   with 1 pF and checks IS, not the pin, against V_IO: the reference's loops
   read 59.5 to 59.9 deg at tt and 58.0 to 58.4 deg at ss_cold, against
   60.1 to 60.5 and 58.5 to 58.9 deg with 100 fF straight on the sensing
   node.

   In its CI run (commit 01275ca) adc_dc read dc_codes 2.97, 5.96 and
   1.29 LSB at tt, ss_hot and ff_cold and power 0.3971 mW, refdroop 0.137,
   0.140, 0.136 and 0.140 LSB, and transfer moved by under 1 % at every
   corner. At ss_hot dc_codes is 11 % above the 5.37 LSB of the CI run of
   commit 3f62d79; the top two levels' codes there moved by up to 28 codes
   between the three commits. The same deck with eight levels spread
   evenly over 0 to 10 uA (runs outside the benches: ``signoff sim
   signoff/melsi.toml adc_dc --corner CORNER --at fclk=8e6`` on each
   commit's tree with the levels replaced) read at ss_hot 4.07, 5.46 and
   3.38 LSB for commits 3f62d79, 065e1f0 and 01275ca, and at commit 01275ca
   3.35 LSB at tt and 1.78 LSB at ff_cold (2.76 at commit 3f62d79).
   Attempt 3 is kept: the row's figure, its worst corner, goes from 5.90 to
   5.96 LSB, and at ss_hot the figure follows which level's decisions
   change more than it follows the reference.

5 Layout
========

5.1 Bootstrap lines loaded by the wiring
   The first drawing grouped devices by type and body alone and spread the
   bootstrap over five rows. Extraction (``signoff run signoff/copiers.toml
   --only drc,lvs,pex``, commit ec1e843) gave 52 fF of wiring on GSM and
   48 fF on GSD against the 50 fF bootstrap capacitors. Fix: each ruled
   section of the netlist is placed as one group (21 and 23 fF), and the
   risers and tracks are 0.2 um wide between their via pads (17.4 and
   20.1 fF, commit 49882f7). Open: by hand this still lowers the
   bootstrapped gate drive to about 0.7 VDDD. Only a larger bootstrap
   capacitor in the netlist can restore it.

5.2 Switched lines coupling into the stored gate
   In the first extracted n-copier, G coupled 5.8 fF to GSD, 4.0 fF to GSM
   and 2.8 fF to SMP, through tracks and spines beside its own. The zout
   bench at tt (row temperature 125 C, commit 1d40e3a) read a held current
   of -0.556 uA at 0 uA and 35.675 uA at 36 uA, against -0.076 and 35.933
   uA on the schematic. Fix: G runs between two VSSA tracks in every
   channel and between two VSSA spines (1.6, 1.3 and below 0.2 fF). The
   same bench then read -0.276 and 35.910 uA (commit 49882f7).

5.3 p-copier charge split moved by the wiring
   The extracted p-copier holds -36.519 uA at 36 uA, against -36.015 uA on
   the schematic (zout at tt, commit 49882f7). F carries 48.6 fF of wiring
   and G 50.0 fF, so XCF (46 fF) no longer evens the two sides of the
   switch. Open: XCF has to be set again against the extracted capacitance.

5.4 Attempts at zout_drawn
   The row asks for 30 MOhm on the extracted copiers at 125 C. Each attempt
   was run with ``signoff sim signoff/melsi.toml zout --corner tt``. The
   first cut's schematic reads 4.005 MOhm at tt, and attempt 4 of note 3.14
   reads 72.7 MOhm on the schematic. Pending.

   ============  =======  ================  ==================================
   Attempt       Commit   zout_mohm (tt)    Change
   ============  =======  ================  ==================================
   1             1d40e3a  1.867             first extracted copiers
   2             49882f7  2.482             stored gate shielded
   3             ac833bf  3.51              quiet nets shielded
   4             f653b87  3.83 to 4.43      amplifier in one row (all
                                            corners)
   5             2b2624b  16.224            folded n-copier amplifier, note
                                            3.14 attempt 1 (n-copier figure)
   6             a3b444b  10.059            note 3.14 attempt 4 (n-copier
                                            figure)
   7             8cb8d7a  33.532            note 3.14 attempt 5 (n-copier
                                            figure)
   ============  =======  ================  ==================================

   At commit a3b444b ``signoff run signoff/copiers.toml`` passed DRC, LVS
   and extraction, and zout_drawn read 7.155 MOhm at ss_hot and ss_cold,
   10.059 at tt and 10.246 at ff_cold (the n-copier holding 36 uA, terminal
   stepped up). The node levels of an extracted run at tt (attempt 3) show
   what is left, each as the change over a 50 mV step of T. G moves by
   7.4 uV (about 0.7 nA), IBP by 6 to 8 uV, which the twelve J units turn
   into about 1.5 nA, and JS by 0.3 mV (about 0.5 nA of J). The extraction
   of attempt 3 (the same drawing, but for the amplifier) has 0.09 fF from
   H to G, 1.9 fF from H to GSD, 0.36 fF from T to IBP and 1.1 fF from H to
   PC. The drawing of attempt 4 moved these
   couplings. H reaches G through 0.22 fF and VRX through 0.46 fF, and VRX
   carries the 2 pF filter, so its kick stays for hundreds of ns and moves
   VREF and D. At commit 8cb8d7a the drawing is that of attempt 3 again,
   and the zout bench reads 33.532 MOhm at tt, 28.074 at ff_cold and 19.077
   at ss_hot (the n-copier holding 36 uA, terminal stepped up, all at
   125 C). The ss_cold run was not repeated, because at 125 C it has the
   same process and supply as ss_hot and gave the same figures at commit
   a3b444b. Open: ss_hot and ff_cold, where the held current still drifts
   when the steps begin and the drawing couples H and T into G, IBP, PC and
   VREF. DRC, LVS and extraction of ``signoff run signoff/copiers.toml``
   pass at commit 8cb8d7a.

   Attempt 4 is from ``signoff run signoff/copiers.toml``. With the first
   cut's n-copier the drawn copiers read about what its schematic reads
   (3.6 to 4.2 MOhm), so attempts 5 to 7 went to the n-copier's circuit.

5.5 p-copier regulation loop at 19 deg when drawn
   With the extracted p-copier the regulation loop of the loops bench had
   19.1 deg at tt (25 deg at ss_hot), against 51 deg on the schematic.
   The amplifier was split over two rows by its 2 pF MOS capacitor, so N1,
   N2, NL, TL and Z ran in two channels to spines at the right, and their
   tracks passed under the met2 shield plane. NL was shielded as a diode
   net. D1 carried 59 fF of wiring, GC 60 fF, Z 41 fF and NL 32 fF. Fix:
   the MOS capacitor goes to the end of its section, NL is no longer
   quiet, and signal spines stand to the left, which left 33, 26, 16 and
   11 fF and gave 23 deg. Even half of that wiring gave 35 deg in a trial
   on the extracted netlist, so the Miller capacitor XCC was raised from
   35 to 72 fF (w = l = 6 um). The loops bench (``signoff sim
   signoff/melsi.toml loops --corner C``, tt at commit f653b87, ss_hot and
   ss_cold at commit 615e4ea) then read 47.5 deg at tt (worst loop, sample
   at 36 uA), 58.1 deg at ss_hot and 48.4 deg at ss_cold in the p-copier's
   regulation loop, with the crossover at 15 to 22 MHz at tt. Open: ff_cold reads
   43.0 deg (sample at 0 uA), and the sensing loop at 36 uA reads 43.8 deg
   at ss_hot and 40.3 deg at ss_cold (42.1 deg at ss_hot before the fix).

5.6 Signal-dependent held current of the drawn copiers
   With the drawn copiers the transfer bench at tt reads 6.08 LSB
   (``signoff sim signoff/melsi.toml transfer --corner tt``, commit
   1cba047), against 0.84 LSB on the schematic of the same commit
   (``signoff sim review/review.toml transfer --corner tt``). The doubling
   errors run from -402 nA at a 2 uA residue to +146 nA at 34 uA. The
   zout bench at 27 C (``--at temp=27``) shows why. The extracted n-copier
   holds -0.251, 17.793 and 35.839 uA for 0, 18 and 36 uA, and the
   p-copier -0.193, -18.236 and -36.270 uA. The error now moves by
   +90 nA and -77 nA over the range, against +13 nA and -10 nA on the
   schematic (``signoff sim review/review.toml zout --corner tt``, 27 C,
   same commit). Open: the cause has not been shown. The suspect is the
   charge that the memory switches leave on the stored gate once the
   switched lines carry their wiring (5.1 to 5.3). The whole converter at tt reads 5.30 LSB with the
   drawn core (``signoff sim signoff/melsi.toml adc_dc --corner tt``,
   commit 1cba047), against 0.40 LSB on the schematic (commit 188c3c3).

   The p-copier's F carries 44 fF of wiring and G only 5 fF, so the split of
   the switch charge was suspected first (note 5.3). With XCF at 3 x 3 um
   and at 2 x 2 um in place of 4.8 x 4.8 um (commit 28f85c4 otherwise) the
   same zout run at 27 C read
   -0.194, -18.241 and -36.280 uA, and -0.193, -18.240 and -36.282 uA,
   against -0.193, -18.236 and -36.270 uA. F is held by the follower, so
   its capacitance does not set the split, and XCF was left as it is.

5.7 Bootstrap devices above the supply
   The stress bench (whole converter from reset release, copier core
   drawn, ff, 1.98 V) read 3.27 V at -40 C and 3.41 V at 125 C against
   1.98 V (``signoff sim signoff/melsi.toml stress --corner ff_cold``,
   commit 31ecc16). Cause: the n-copier's top-plate switch XBM3 (and XBD3
   in the dummy's bootstrap) took its gate from the ground-referred phase
   line while its source rode on the boosted plate, and the pull-down's
   shield XBM5 held up to 2.7 V while its source floated. Each attempt
   below keeps the circuit of commit 31ecc16 but for the n-copier's
   bootstraps, and was run as ``signoff sim signoff/melsi.toml BENCH
   --corner C`` on that netlist and its drawing, against the CI run of
   commit 2a62280 (dc_codes 5.90 tt, 5.37 ss_hot, 1.81 ff_cold; transfer
   8.54 LSB tt; zout 18.53 MOhm ss_hot).

   1. XBM3's gate on the bottom plate while on and on VDDD while off,
      through an inverter from the pull-down's own node; the shield's
      source held at VDDD. The bootstrap's steady states are within VDDD.
      On the turn-off edge XBM5 still sees H plus 0.3 to 0.5 V, and H
      reaches 1.4 to 1.8 V in the first conversion: 2.10 V at -40 C and
      2.28 V at 125 C (the p-copier's GC and G reach 2.13 V). dc_codes
      read 3.36 LSB at tt, but transfer 10.17 LSB at tt. Left out. The schematic's transfer was 2.40 LSB against
      1.85 (``review/review.toml``, tt).
   2. As 1, with the pull-down taken first to the bottom plate. XBM5's edge
      went (2.13 and 2.12 V, set by the p-copier), but the copier lost its
      held current: transfer 499.6 LSB and dc_codes 71.9 LSB at tt. Left
      out.
   3. As 1, with XBM3's gate driven by an inverter from SMP whose low side
      is the bottom plate, so that it switches with the phase line as
      before. Schematic transfer 0.70 LSB at tt; drawn, transfer 7.61 and
      dc_codes 5.46 LSB at tt. The drawing reflowed around the longer row,
      H reached G through 0.223 fF against 0.092, and zout fell to 15.65
      MOhm at ss_hot. Left out.
   4. The circuit of 3, its drive devices listed ahead of the bootstrap's
      own so that they are drawn at the row's end: zout 18.63 MOhm at
      ss_hot (the n-copier 20.33), 21.64 at tt. In ``signoff run
      signoff/melsi.toml``: stress 2.15 V at -40 C and 2.21 V at 125 C
      (XBM5 on the turn-off edge of the first conversion, then the
      p-copier's GC and G, and the hold path's HTG); transfer 8.10, 17.86,
      4.97 and 751 LSB; copier_pm unchanged; but dc_codes 4.98 at tt, 6.46
      at ss_hot and 2.53 at ff_cold, where the row held. Left out.
   5. The drawing of 4 with XBM9 and XBD9 twice as wide, and, apart, with
      XBM10 and XBD10 at l = 0.5 (device names of that netlist): dc_codes
      6.15 and 5.73 LSB at ss_hot, 3.04 and 3.38 LSB at ff_cold. Left out.
   6. The drive of 3 and 4, landed at commit 2cc0cd3, because the devices'
      rating comes before the listed misses that it moves: XBM3's gate from an
      inverter on SMP (XBM7, XBM8) whose low side is the bottom plate CBM,
      the shield's source held at VDDD by XBM9 while on, and the same for
      the dummy's bootstrap (XBD7 to XBD9); all six at 0.42/0.15, listed
      ahead of each bootstrap. The n-copier is redrawn at 143.88 x 93.16 um
      (129.00 x 89.80 before), and H reaches G through 0.22 fF. The row is
      now read as an oxide rating: the largest voltage that a device holds
      for 10 ns or longer in the two conversions after the start-up one.
      On the netlist of commit aafa5af that read 2.955 V at -40 C and
      3.080 V at 125 C (XBM3, gate to drain), with ``signoff sim
      signoff/melsi.toml stress --corner ff_cold --at temp=T``. The same
      runs on commit 2cc0cd3 read 1.997 V and 1.984 V, and every device of the n-copiers' bootstraps holds
      1.98 V or less. Instantaneous, from reset release, 2.24 V and 2.38 V
      (XBM5, GSM to XBM, on the turn-off edge of the first conversion);
      held in the start-up conversion, 2.06 V (the p-copier's G). The CI
      run of commit 2cc0cd3 gave the same figures. The listed misses moved
      in that run: dc_codes 2.43 LSB at tt (2.97 in the CI run of commit
      01275ca), 6.05 at ss_hot (5.96) and 3.51 at ff_cold (1.29), and at
      ss_cold the comparator gave P = 0 with Q = 1, which the post refuses;
      transfer 8.64, 15.8, 6.19 and 577 LSB (8.55, 17.0, 5.79, 727); the
      n-copier's zout 24.4 MOhm at tt and 15.6 at ss_hot (32.5 and 18.5),
      as in attempt 3, whose drawing had the same 0.22 fF from H to G.

   Open: what is left above 1.98 V is outside the bootstraps. In the
   waveforms of the stress run at -40 C on commit 2cc0cd3, the start-up
   conversion ends with the p-copier saturated (H at 0.12 V, F and G at
   ground in its last sampling period). G holds that value into the next
   conversion's first period, and while SUM swings to 1.84 V it is pulled
   17 mV below ground at -40 C (4 mV at 125 C) for about 20 ns, so the
   p-copier's M1 and its dummy switch hold 1.997 V. In conversion 2 the
   same G stays above 0.26 V. The n-copiers' HTG rises about 1 mV above
   VDDD for about 15 ns while H and T ramp after the join, through XHT's
   gate against the weak pull-up XHTP.

   On commit 2cc0cd3 adc_dc at tt (``signoff sim signoff/melsi.toml adc_dc
   --corner tt --at fclk=8e6``, and the CI run) reads dc_codes 2.43 LSB
   (2.97 before)
   and power 0.4031 mW, against 0.3971 mW and the 0.4 mW row. The new
   devices draw from VDDD alone. Each of the eight levels' conversions,
   measured by a copy of the deck with one measurement a conversion (runs
   outside the benches, at commits aafa5af and 2cc0cd3), moved by up to 6 uW, some up and
   some down: 0.3699, 0.3729, 0.3844, 0.3830, 0.3911, 0.3935, 0.3922 and
   0.3971 mW before, and 0.3702, 0.3769, 0.3803, 0.3811, 0.3857, 0.3923,
   0.3946 and 0.4031 mW now, from 0.35 to 9.31 uA. The row's figure is the
   last of these and follows the path of decisions in that conversion; the
   row has had no margin for it.

6 Power
=======

6.1 Analog power at the top of the input range
   adc_dc took its power figure from its last conversion, at 9.31 uA, so
   the full-scale end was never measured. The bench now adds a conversion
   at 10 uA, outside the code fit, and takes the largest VDDA power of
   conversions 2 to 10. On the netlist of commit fc5575e it read 0.4039 mW
   (conversion 9, whose second half is already at 10 uA) and 0.4017 mW at
   10 uA, against 0.4 mW, and 0.3702 mW at 0.35 uA: VDDA current rises by
   about 1.8 uA for each uA of IIN. Each run below is ``signoff sim signoff/melsi.toml
   BENCH --corner C`` on that netlist with the change named (adc_dc with
   ``--at fclk=8e6``), against the CI run of commit 2cc0cd3.

   Cause: branches that only set a gate voltage or keep a node alive ran
   at a full 1.25 uA unit, and the row had no margin for them at 10 uA.

   1. Every such branch at a quarter unit (the n-copier's PC line, the
      p-copier's VC and VPC lines, the reference's PC line) and the
      keep-alives at w = 0.5: 0.3887 mW, but dc_codes 11.8 LSB at tt,
      reference 0.91 LSB at ss_hot and the p-copier's zout 2.7 MOhm at tt.
      A pfet source of w = 1 from a w = 4 diode carries 0.59 uA, not 0.31,
      and w = 0.5 from w = 2 carries 0.56 to 0.61, so the quarter diodes
      sat off their voltages. Left out.
   2. Each branch alone, with long sources (w = 4, l = 8, 0.26 uA) and
      long diodes. Kept: the n-copier's PC line (zout 17.2 against 15.6
      MOhm at ss_hot), the p-copier's VN2 line (copier_pm 42.6 against
      40.6 deg at ss_cold), the keep-alives at w = 0.5 (reference 0.060
      LSB at ss_hot; at 0.27 uA it read 0.171), J of the n-copier at 11
      units (zout 20.9 MOhm at ss_hot, copier_pm unchanged). Left out: the
      p-copier's VC line (zout 18.1 against 21.6 MOhm at tt), the
      reference's PC line (0.75 LSB stacked, 0.94 long) and VBS line (0.95
      LSB), the n-copier's amplifier tail at two units (zout 11.1 MOhm at
      ss_hot), the p-copier's follower at three units (copier_pm 39.1 deg
      at ss_cold). J at 10 units leaves M1 9 mV of linear margin at
      ss_cold in make size and was not taken. The p-copier's VPC line at a
      quarter read 21.9 against 21.6 MOhm at tt.
   3. The kept branches together with the VPC line: 0.3892 mW, reference
      0.060 LSB at ss_hot and ss_cold, zout 21.9 and 18.9 MOhm at tt and
      ss_hot, copier_pm 47.9, 44.1 and 42.8 deg at tt, ff_cold and
      ss_cold, but dc_codes 5.08 LSB at tt. Left out. Without each part in
      turn, dc_codes at tt read 5.42 (keep-alives), 2.60 (VPC), 5.34
      (J), 1.69 (n-copier's PC) and 5.54 LSB (VN2), and the keep-alives
      alone 5.04 LSB, so the figure moves by several LSB with any of these
      changes and no single branch carries it.
   4. Attempt 3 without the VPC line (commit 0d6469c), in .ci/run in a
      fresh clone, stopped after the benches below had finished: power
      0.3872 mW; dc_codes 2.60, 7.21 and 2.67 LSB at tt, ss_hot and
      ff_cold (2.43, 6.05 and 3.51 before), and at ss_cold the post
      refused P = 0 with Q = 1 as before; transfer 8.48, 17.57 and 6.71
      LSB at tt, ss_hot and ff_cold (8.64, 15.79, 6.19); zout 21.6, 18.6,
      18.6 and 18.6 MOhm (21.6, 15.6, 18.7, 15.6); copier_pm 47.8 and 44.3
      deg at tt and ss_hot. dc_codes at ss_hot worsened by 19 % and
      transfer at ss_hot by 11 %, so it was left out and the circuit went
      back to that of commit fc5575e. The follower of the p-copier runs at
      about 4.2 uA with the VN2 line at a quarter, against 5 uA, which may
      slow CP1's settling at ss_hot (note 4.9); that was not checked.

   Open: the row misses. The bench change stays, so the row reads the
   conversion at 10 uA. Any change tried here moved dc_codes by several
   LSB at one corner or another, so a further attempt must be judged at
   every corner of dc_codes and transfer before it lands.
