* ----------------------------------------------------------------------------
* reference.spice  --  refreshed references Ir1 and Ir2 with IREF dump
* ----------------------------------------------------------------------------

.subckt reference VDDA VSSA VDDD VSSD SUM IREF MA1 MA1B MA2 MA2B
+ R1S R1R R1D R2S R2R R2D RID IBN IBP

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

XNB   IBN  IBN  VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58    $ V_IO diode
XPR   PR   IBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ mirror master, one unit
XPRC  IBP  PC   PR   PR   sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ master cascode, unit density

* cascode gate line
XPCD  PC   PC   VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ quarter W/L sets Vsd of the mirrors near 0.17 V
XPCN  PC   IBN  VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58    $ 1.25 uA

* sensing gate, V_IO plus one Vgs
XPV   VBS  IBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ 1.25 uA
XNVT  VBS  VBS  VBL  VSSA sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ replica of the sensing device
XNVB  VBL  VBL  VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58    $ replica of the V_IO diode

* ----------------------------------------------------------------------------
* IREF input
* ----------------------------------------------------------------------------
* The pin reaches the sensing node IS through a common gate, so the line's
* capacitance sits at XNI's low-impedance source and stays out of the refresh
* loop, and charge that the steering puts on IS does not have to charge the
* line. The pin sits below V_IO by the difference of XNI's and XNS's Vgs.

XNI   IS   VBS  IREF VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ 18 uA at 36 times XNS's density: its Vds, the two Vgs apart, sits 13 to 42 mV above its Vdsat (failure note 4.11)

* ----------------------------------------------------------------------------
* Sampling loop, shared by both adjust copiers and the dump
* ----------------------------------------------------------------------------
* The sensing devices always sit on the sensing node IS, so their current is the
* same in both refreshes, and XNK1 and XNK2 take it back out of the node.
* The drain current is folded twice and drives the selected gate as a
* current, so the gate capacitance itself is the integrator and every
* refresh starts from the value the gate held. The 2.5 uA sensing current
* sets how fast a discharged gate is pulled up after power-up, while XPF
* alone sets the loop gain.

XNS1  H    VBS  IS   VSSA sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ common gate, holds IS at V_IO
XNS2  H    VBS  IS   VSSA sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ two units at the density of XNVT
XNK1  IS   IBN  VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58    $ return the 2.5 uA sensing current
XNK2  IS   IBN  VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58           $ same unit as the line above
XPH1  HC   IBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ three units, 3.75 uA into H
XPH2  HC   IBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ same unit as the line above
XPH3  HC   IBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ same unit as the line above
XPHC  H    PC   HC   HC   sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ unit density
XNH   H    H    VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58   $ narrow, keeps H 0.2 V above IS
XNY   Y    H    VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58   $ small, for a fast fold
XPY   Y    Y    VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ diode of the fold, as XPF
XPF   F    Y    VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ sources into the selected gate
XNF   F    IBN  VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58    $ 1.25 uA, balances XPF

* Weak clamps keep IS within about 0.2 V of V_IO while a reference is far
* off after power-up, so the loop slews without a large overshoot. They
* carry under 0.1 uA at V_IO, the same in both refreshes.
XNCH  IS   IS   VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ sinks when IS is high
XNCL  VDDA VBS  IS   VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ sources when IS is low

* memory switches with half-size dummies
XMA1  F    MA1  G1   VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26      $ memory switch, twice the dummy
XMD1  G1   MA1B G1   VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42      $ dummy, half the switch
XMP1  G1   VDDA G1   VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ junctions leak into G1 what XMA1 and XMD1 leak out
XMA2  F    MA2  G2   VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26      $ memory switch, twice the dummy
XMD2  G2   MA2B G2   VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42      $ dummy, half the switch
XMP2  G2   VDDA G2   VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26      $ as XMP1, balances the leakage

* Between refreshes the loop regulates the dump instead, so F never rails.
* The path opens on the complements of the memory switches, so it never
* overlaps a refresh and GD shares no charge with G1 or G2.
XMAD1 F    MA1B FD   VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42      $ dump path switch, minimum
XMAD2 FD   MA2B GD   VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42      $ same unit as the line above

* ----------------------------------------------------------------------------
* Ir1
* ----------------------------------------------------------------------------

XP1M1  A1 IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ 13 units, 16.25 uA
XP1M2  A1 IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ same unit as the line above
XP1M3  A1 IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ same unit as the line above
XP1M4  A1 IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ same unit as the line above
XP1M5  A1 IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ same unit as the line above
XP1M6  A1 IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ same unit as the line above
XP1M7  A1 IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ same unit as the line above
XP1M8  A1 IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ same unit as the line above
XP1M9  A1 IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ same unit as the line above
XP1M10 A1 IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ same unit as the line above
XP1M11 A1 IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ same unit as the line above
XP1M12 A1 IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ same unit as the line above
XP1M13 A1 IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ same unit as the line above
XP1C   O1 PC  A1   A1   sky130_fd_pr__pfet_01v8 w=26 l=2 ad=7.54 as=7.54 pd=52.58 ps=52.58  $ unit density, so A1 sits at PR

* adjust copier
XP1A   D1  G1  VDDA VDDA sky130_fd_pr__pfet_01v8 w=14 l=10 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ saturated, Cg/gm 26 to 37 ns
XP1K   O1  VSSA D1   D1   sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ gate grounded, keeps XP1A saturated

* steering and dump
XS1S   O1  R1S SUM  VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58        $ steering, 18 uA drops little at ss_cold
XS1R   O1  R1R IS   VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58        $ same unit as the line above
XS1D   O1  R1D DM1  VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58        $ same unit as the line above

* ----------------------------------------------------------------------------
* Ir2
* ----------------------------------------------------------------------------

XP2M1  A2 IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ 13 units, 16.25 uA
XP2M2  A2 IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ same unit as the line above
XP2M3  A2 IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ same unit as the line above
XP2M4  A2 IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ same unit as the line above
XP2M5  A2 IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ same unit as the line above
XP2M6  A2 IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ same unit as the line above
XP2M7  A2 IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ same unit as the line above
XP2M8  A2 IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ same unit as the line above
XP2M9  A2 IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ same unit as the line above
XP2M10 A2 IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ same unit as the line above
XP2M11 A2 IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ same unit as the line above
XP2M12 A2 IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ same unit as the line above
XP2M13 A2 IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ same unit as the line above
XP2C   O2 PC  A2   A2   sky130_fd_pr__pfet_01v8 w=26 l=2 ad=7.54 as=7.54 pd=52.58 ps=52.58           $ unit density, so A2 sits at PR

* adjust copier
XP2A   D2  G2  VDDA VDDA sky130_fd_pr__pfet_01v8 w=14 l=10 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ saturated, Cg/gm 26 to 37 ns
XP2K   O2  VSSA D2   D2   sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ gate grounded, keeps XP2A saturated

* steering and dump
XS2S   O2  R2S SUM  VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58        $ steering, 18 uA drops little at ss_cold
XS2R   O2  R2R IS   VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58        $ same unit as the line above
XS2D   O2  R2D DM2  VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58        $ same unit as the line above

* ----------------------------------------------------------------------------
* IREF dump, a copy of Ir1
* ----------------------------------------------------------------------------

XPDM1  AD IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ 13 units, a copy of Ir1
XPDM2  AD IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ same unit as the line above
XPDM3  AD IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ same unit as the line above
XPDM4  AD IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ same unit as the line above
XPDM5  AD IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ same unit as the line above
XPDM6  AD IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ same unit as the line above
XPDM7  AD IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ same unit as the line above
XPDM8  AD IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ same unit as the line above
XPDM9  AD IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ same unit as the line above
XPDM10 AD IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ same unit as the line above
XPDM11 AD IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ same unit as the line above
XPDM12 AD IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ same unit as the line above
XPDM13 AD IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ same unit as the line above
XPDC   OD PC  AD   AD   sky130_fd_pr__pfet_01v8 w=26 l=2 ad=7.54 as=7.54 pd=52.58 ps=52.58           $ unit density, as XP1C
XPDA   DD GD  VDDA VDDA sky130_fd_pr__pfet_01v8 w=14 l=10 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ as XP1A, same loop dynamics and gate voltage
XPDK   OD VSSA DD  DD   sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ as XP1K
XSID   OD RID IS   VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58         $ as the steering switches

* While RID is low the dump runs into a dump diode. Left open, its mirror
* would leave saturation and kick the shared IBP and PC lines.
XSD1   OD R1R DM1  VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58         $ same unit as the line above
XSD2   OD R2R DM2  VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58         $ same unit as the line above

* ----------------------------------------------------------------------------
* Dump diodes
* ----------------------------------------------------------------------------
* A unit keeps each diode near V_IO while its reference is elsewhere, so the
* make-before-break edges do not pull SUM or IS far.

XD1    DM1 DM1  VSSA VSSA sky130_fd_pr__nfet_01v8 w=140 l=1 ad=40.6 as=40.6 pd=280.58 ps=280.58 $ 18 uA at V_IO
XPK1   DM1 IBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ keep-alive, 1.25 uA
XD2    DM2 DM2  VSSA VSSA sky130_fd_pr__nfet_01v8 w=140 l=1 ad=40.6 as=40.6 pd=280.58 ps=280.58      $ 18 uA at V_IO, as XD1
XPK2   DM2 IBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ keep-alive, as XPK1

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

CW1 IS   VSSA 30f
CW2 O1   VSSA 20f
CW3 O2   VSSA 20f
CW4 OD   VSSA 20f
CW5 F    VSSA 15f
CW6 Y    VSSA 10f
CW7 PC   VSSA 20f
CW8 IBP  VSSA 30f
.ends reference
