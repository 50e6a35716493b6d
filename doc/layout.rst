========================
MELSI copier core layout
========================

1 Design
========

The copier core is drawn by ``layout/copiers.py`` with gdstk, from the block
netlists in ``spice/``. Device sizes and counts are read from each
``.subckt``, and the script holds the placement and wiring rules, so a
resized copier is redrawn by ``make layout`` alone. The leaf cells are
``ncopier``, ``pcopier`` and ``routing``. The level above them, ``core``,
places two n-copiers, one p-copier and the routing switches and wires them
together.

.. image:: core_layout.png
   :width: 100%

The picture shows the core as drawn at commit 2cc0cd3 (from left to right
CN1, CN2, CP1 and the routing switches). It is made by
``make doc/core_layout.png``, which runs the script with ``--png`` and
KLayout's Python module and the PDK's layer properties.

The leaf cells are signed off by ``signoff/copiers.toml`` (DRC in the PDK's
KLayout deck and Magic's full rules, LVS by Magic and netgen, extraction).
``signoff/melsi.toml`` lists the same layouts, so every bench that uses the
copier core simulates the extracted copiers and routing switches. The core
itself is not listed in any configuration, because a listed parent would
hide the layouts of its children.

2 Leaf cells
============

2.1 Devices
-----------

Every transistor is drawn as vertical poly fingers on one diffusion strip,
with contacts in every column. The finger width is at most 4 um, or up to
the gate length (10 um at most) for long devices and MOS capacitors, and
always divides the drawn width on the 5 nm grid. Identical parallel devices
(the J units, the sensing units, the regulation tails) share one strip as
an interdigitated array. The copying transistor M1, found as the array whose
gate is the stored node, gets an off dummy finger at each end.

The memory switch and its half-size dummy are one strip, mirror-symmetric
about the dummy. The n-copier's strip reads H, GSM, G, GSD, G, GSM, H (the
two switch units on the outside, the dummy with both ends on G in the
middle), and the p-copier's F, SMP, G, SMPB, G, SMP, F. Every gate line
therefore meets G from both sides alike.

2.2 Wells, rings and substrate
------------------------------

Devices are grouped by type and body net. Each group is placed in its own
tap ring, a p+ ring for nfets and an n+ ring in the group's own n-well for
pfets, so the bootstrap pfets (bodies on CTM and CTD), the J cascode (JS),
the amplifier pair (AS) and the p-copier cascodes (D1) each have a well of
their own, apart from the VDDA and VDDD wells. An nfet whose body is not
VSSA is placed on a substrate cut (layer 81/53) with a ring of its own body
net. That keeps the two grounds apart in extraction. Physically they still
share the substrate.

2.3 Wiring
----------

The ruled sections of the netlist are placed in order, each in one row
where it fits, so that the bootstrap of the memory switch, the regulation
loop and the bias lines stay local. A section that fits in one row only
without its MOS capacitors gets them at its end, which keeps the p-copier's
regulation amplifier in one row and its inner nets in one channel. Every
contact column and gate head rises in met2 on its own line of a 0.48 um
grid to a met1 track in the channel above its row, or, for a quiet net, in
the channel below. Tracks are assigned by the left-edge rule. Nets that
appear in more than one channel, and every port, also get a met3 spine.
Each port is labelled on its spine at the top edge of the cell. The MIM
capacitors bring their bottom plate out on met3 and their top plate
through met4 to a met3 island 1.3 um clear of the bottom plate.

A quiet net holds a bias or a stored value: the stored gate, a diode that
carries a bias line, a line decoupled to a rail, and the inner nets of the
memory switch's section. A diode fed from a signal node, such as the
mirror load of an amplifier, is not quiet. The quiet spines stand to the
right of the rows, each between two VSSA spines and over a met2 shield
plane tied to VSSA. Every other spine stands on the side of the rows that
gives its tracks the shorter length, so that a signal track runs under the
shield plane only when its pins lie at the right.

The stored gate (G) runs between two VSSA tracks in every channel and
between two VSSA spines, so that the switched lines (SMP, SMPB, GSM, GSD)
reach it only through the symmetric strip.

3 Core
======

The leaf cells are placed side by side with 6 um between them. Every port
spine is carried up in met3 to a channel of met4 tracks above the cells,
where the core's nets are joined. The core's ports are labelled on met4.

4 Results
=========

The figures below come from ``make layout`` and ``signoff run
signoff/copiers.toml`` in the CI run of the README (commit 2cc0cd3). The
device counts give the netlist's elements and the devices that Magic
extracts (one a finger, with the M1 dummies, MIM capacitors apart).

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
     - Devices (netlist, extracted)
     - Wiring (fF)
     - DRC
     - LVS
   * - ncopier
     - 143.88 x 93.16
     - 13329
     - 95, 121
     - 1139.3
     - clean
     - match
   * - pcopier
     - 97.32 x 140.16
     - 13542
     - 77, 123
     - 976.4
     - clean
     - match
   * - routing
     - 17.80 x 17.42
     - 296
     - 4
     -
     - clean
     - match
   * - core
     - 420.13 x 148.01
     - not checked
     -
     -
     -
     -

The extracted capacitance of the nets around the memory switch is given in
the next table, read from the extracted netlists of the same run (the zout
bench at tt). The couplings of G to its switched lines come out equal.

.. list-table::
   :header-rows: 1

   * - Net
     - Total (fF)
     - Largest couplings (fF)
   * - n-copier G
     - 20.4
     - VSSA 18.3, D 0.75, GSM 0.29, GSD 0.29, H 0.22
   * - n-copier GSM
     - 21.1
     - VSSD 4.3, VSSA 4.3, GSD 4.2, H 3.7, VDDD 2.4
   * - n-copier GSD
     - 14.2
     - VSSA 4.7, GSM 4.2, VDDD 2.6, VSSD 0.86
   * - n-copier GTM (XBM3's gate)
     - 13.2
     - VSSA 10.9, CTM 0.78, SMP 0.29, CBM 0.26
   * - n-copier GTD (XBD3's gate)
     - 12.5
     - VSSA 10.1, CTD 0.72, CBD 0.32, SMPB 0.29
   * - p-copier G
     - 5.2
     - VSSA 2.9, VDDA 1.1, F 0.41, SMPB 0.30, SMP 0.29
   * - p-copier F
     - 44.0
     - VSSA 39.3, H 1.9, VN2 1.2

The output impedance and the held currents of the same run at tt, with the
row's 125 C, are given below. At tt the p-copier now sets the row, and at
ss_hot the n-copier (failure note 5.4).

.. list-table::
   :header-rows: 1

   * - Figure
     - Extracted
   * - zout_ncopier_mohm
     - 24.372
   * - zout_pcopier_mohm
     - 21.639
   * - n-copier held current at 0, 18 and 36 uA (uA)
     - -0.501, 17.574, 35.671
   * - p-copier held current at 0, 18 and 36 uA (uA)
     - -0.042, -18.054, -36.100

5 Limits
========

The bootstrap capacitors (170 fF) see 21.1 fF (GSM) and 14.2 fF (GSD) of
wiring. By hand from these figures, the bootstrapped gate drive is about
0.89 VDDD and 0.92 VDDD before the gate load of the switches themselves.
This was not simulated at ss_cold, where the switch has the least
overdrive.

The core level is drawn for the picture and for wiring lengths only. No
DRC, LVS or extraction is run on it, and its wire loads stay as estimates
in ``spice/core.spice``.

Antenna rules are not run.
