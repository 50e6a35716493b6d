* ----------------------------------------------------------------------------
* pcopier.spice  --  p-type linear-region regulated-cascode copier
* ----------------------------------------------------------------------------

.subckt pcopier VDDA VSSA VDDD VSSD T SMP SMPB IBN IBP

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* line diodes
XB2  IBN  IBN  VSSA VSSA sky130_fd_pr__nfet_01v8 w=10    l=1     ad=2.9    as=2.9    pd=20.58  ps=20.58 $ V_IO diode, NMOS unit; IBN is the quiet line that sets J
XB3  IBP  IBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=4     l=2     ad=1.16   as=1.16   pd=8.58   ps=8.58  $ PMOS unit

* Common-gate bias VB, a replica stacked on a copy of the V_IO diode. It is
* a line of its own because T kicks it through the common gates.
XB10 VB   IBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=4     l=2     ad=1.16   as=1.16   pd=8.58   ps=8.58  $ PMOS unit
XB1  VB   VB   VBS  VSSA sky130_fd_pr__nfet_01v8 w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58  $ replica of XCG
XB11 VBS  VBS  VSSA VSSA sky130_fd_pr__nfet_01v8 w=10    l=1     ad=2.9    as=2.9    pd=20.58  ps=20.58 $ as XB2
XBC3 VSSA VB   VSSA VSSA sky130_fd_pr__nfet_01v8 w=10    l=10    ad=2.9    as=2.9    pd=20.58  ps=20.58 $ decoupling, 0.9 pF

* Second NMOS line for the sinks whose drains swing (follower, second stage),
* so that their kickback stays off IBN.
XB6  VN2  IBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=4     l=2     ad=1.16   as=1.16   pd=8.58   ps=8.58  $ PMOS unit
XB7  VN2  VN2  VSSA VSSA sky130_fd_pr__nfet_01v8 w=2.5   l=1     ad=0.725  as=0.725  pd=5.58   ps=5.58  $ dense unit, a quarter of the gate load

* PMOS cascode line, kept off IBP because the cascode drains swing
XB8  VPC  VPC  VDDA VDDA sky130_fd_pr__pfet_01v8 w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58  $ long diode, so XPO keeps headroom under its cascode
XB9  VPC  IBN  VSSA VSSA sky130_fd_pr__nfet_01v8 w=10    l=1     ad=2.9    as=2.9    pd=20.58  ps=20.58 $ NMOS unit
XBC1 VDDA VPC  VDDA VDDA sky130_fd_pr__pfet_01v8 w=10    l=10    ad=2.9    as=2.9    pd=20.58  ps=20.58 $ decoupling, 0.9 pF

* J cascode gate
XB4  VC   IBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=4     l=2     ad=1.16   as=1.16   pd=8.58   ps=8.58  $ PMOS unit
XB5  VC   VC   VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42  l=4     ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ dense diode, puts KX near 0.2 V
XBC2 VSSA VC   VSSA VSSA sky130_fd_pr__nfet_01v8 w=10    l=10    ad=2.9    as=2.9    pd=20.58  ps=20.58 $ decoupling, 0.9 pF

* ----------------------------------------------------------------------------
* Copying device and regulated cascode
* ----------------------------------------------------------------------------
XM1A D1   G    VDDA VDDA sky130_fd_pr__pfet_01v8 w=5     l=1     ad=1.45   as=1.45   pd=10.58  ps=10.58 $ linear at Vds1, 115 uA/V for the pair at ss_hot
XM1B D1   G    VDDA VDDA sky130_fd_pr__pfet_01v8 w=5     l=1     ad=1.45   as=1.45   pd=10.58  ps=10.58 $ unit
XM2A T    GC   D1   D1   sky130_fd_pr__pfet_01v8 w=4     l=0.35  ad=1.16   as=1.16   pd=8.58   ps=8.58  $ GC stays above 0.18 V at 46 uA, ss_cold
XM2B T    GC   D1   D1   sky130_fd_pr__pfet_01v8 w=4     l=0.35  ad=1.16   as=1.16   pd=8.58   ps=8.58  $ unit
XM2C T    GC   D1   D1   sky130_fd_pr__pfet_01v8 w=4     l=0.35  ad=1.16   as=1.16   pd=8.58   ps=8.58  $ unit

* J, cascoded at T so that it costs little output resistance
XK1  KX   IBN  VSSA VSSA sky130_fd_pr__nfet_01v8 w=10    l=1     ad=2.9    as=2.9    pd=20.58  ps=20.58 $ NMOS unit, J = 10 uA in all
XK2  KX   IBN  VSSA VSSA sky130_fd_pr__nfet_01v8 w=10    l=1     ad=2.9    as=2.9    pd=20.58  ps=20.58 $ unit
XK3  KX   IBN  VSSA VSSA sky130_fd_pr__nfet_01v8 w=10    l=1     ad=2.9    as=2.9    pd=20.58  ps=20.58 $ unit
XK4  KX   IBN  VSSA VSSA sky130_fd_pr__nfet_01v8 w=10    l=1     ad=2.9    as=2.9    pd=20.58  ps=20.58 $ unit
XK5  KX   IBN  VSSA VSSA sky130_fd_pr__nfet_01v8 w=10    l=1     ad=2.9    as=2.9    pd=20.58  ps=20.58 $ unit
XK6  KX   IBN  VSSA VSSA sky130_fd_pr__nfet_01v8 w=10    l=1     ad=2.9    as=2.9    pd=20.58  ps=20.58 $ unit
XK7  KX   IBN  VSSA VSSA sky130_fd_pr__nfet_01v8 w=10    l=1     ad=2.9    as=2.9    pd=20.58  ps=20.58 $ unit
XK8  KX   IBN  VSSA VSSA sky130_fd_pr__nfet_01v8 w=10    l=1     ad=2.9    as=2.9    pd=20.58  ps=20.58 $ unit
XKC1 T    VC   KX   VSSA sky130_fd_pr__nfet_01v8 w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58  $ cascode, one per two units
XKC2 T    VC   KX   VSSA sky130_fd_pr__nfet_01v8 w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58  $ cascode
XKC3 T    VC   KX   VSSA sky130_fd_pr__nfet_01v8 w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58  $ cascode
XKC4 T    VC   KX   VSSA sky130_fd_pr__nfet_01v8 w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58  $ cascode

* ----------------------------------------------------------------------------
* Regulation amplifier
* ----------------------------------------------------------------------------
* The NMOS pair works at D1 itself and folds into PMOS cascodes, because a
* level shift under a pair with a PMOS mirror load (two Vgs) does not fit
* under VDDA - Vds1 at ss_cold.
XR1  VR   VSSA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42  l=2.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ Vds1 reference, 0.09 to 0.23 V over the corners
XR4  VR   IBN  VSSA VSSA sky130_fd_pr__nfet_01v8 w=10    l=1     ad=2.9    as=2.9    pd=20.58  ps=20.58 $ NMOS unit
XRC  VSSA VR   VSSA VSSA sky130_fd_pr__nfet_01v8 w=15    l=15    ad=4.35   as=4.35   pd=30.58  ps=30.58 $ 2 pF, filters XR1 and XR4 noise above about 0.7 MHz

XA1  N1   D1   TL   VSSA sky130_fd_pr__nfet_01v8 w=4     l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58  $ input pair
XA2  N2   VR   TL   VSSA sky130_fd_pr__nfet_01v8 w=4     l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58  $ input pair
XA3  TL   IBN  VSSA VSSA sky130_fd_pr__nfet_01v8 w=10    l=1     ad=2.9    as=2.9    pd=20.58  ps=20.58 $ tail, NMOS unit
XA4  N1   IBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=4     l=2     ad=1.16   as=1.16   pd=8.58   ps=8.58  $ PMOS unit, half of it folds
XA5  N2   IBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=4     l=2     ad=1.16   as=1.16   pd=8.58   ps=8.58  $ PMOS unit
XA6  NL   VPC  N1   VDDA sky130_fd_pr__pfet_01v8 w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58  $ folding cascode
XA7  Z    VPC  N2   VDDA sky130_fd_pr__pfet_01v8 w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58  $ folding cascode
XA8  NL   NL   VSSA VSSA sky130_fd_pr__nfet_01v8 w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58  $ mirror load
XA9  Z    NL   VSSA VSSA sky130_fd_pr__nfet_01v8 w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58  $ mirror load

* second stage, pulls GC down to 0.1 V
XA10 GC   Z    VSSA VSSA sky130_fd_pr__nfet_01v8 w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58  $ four mirror-load units
XA11 GC   Z    VSSA VSSA sky130_fd_pr__nfet_01v8 w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58  $ unit
XA12 GC   Z    VSSA VSSA sky130_fd_pr__nfet_01v8 w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58  $ unit
XA13 GC   Z    VSSA VSSA sky130_fd_pr__nfet_01v8 w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58  $ unit
XA14 GC   VPC  VDDA VDDA sky130_fd_pr__pfet_01v8 w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58  $ PMOS unit of the VPC line
XA15 GC   VPC  VDDA VDDA sky130_fd_pr__pfet_01v8 w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58  $ unit

* Miller compensation. The nulling device sits in weak overdrive at ss_cold,
* where its resistance is highest, so it is kept short.
XA16 Z    VDDA ZR   VSSA sky130_fd_pr__nfet_01v8 w=0.42  l=1.6   ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ nulling resistor
XCC  ZR   GC   sky130_fd_pr__cap_mim_m3_1 w=6     l=6                                                   $ Miller capacitor, 72 fF, because 35 fF gives 23 deg with the drawn wiring

* ----------------------------------------------------------------------------
* Sensing loop
* ----------------------------------------------------------------------------
* T is held at V_IO by a class-AB conveyor. The common gate XCG sources
* current from H into T and the diode XDT sinks it, mirrored back into H by
* XMS and XPD to XPC, so a large error at T reaches H in either direction
* and neither side slews at its bias current.
XCG  H    VB   CS   VSSA sky130_fd_pr__nfet_01v8 w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58  $ common gate, as XB1
XCG2 H    VB   CS   VSSA sky130_fd_pr__nfet_01v8 w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58  $ unit
XDT  DG   DG   VSSA VSSA sky130_fd_pr__nfet_01v8 w=8     l=0.5   ad=2.32   as=2.32   pd=16.58  ps=16.58 $ sink diode, Vgs within 13 mV of XB2
XDT2 DG   DG   VSSA VSSA sky130_fd_pr__nfet_01v8 w=8     l=0.5   ad=2.32   as=2.32   pd=16.58  ps=16.58 $ unit
XMS  PB   DG   VSSA VSSA sky130_fd_pr__nfet_01v8 w=8     l=0.5   ad=2.32   as=2.32   pd=16.58  ps=16.58 $ mirror of XDT
XMS2 PB   DG   VSSA VSSA sky130_fd_pr__nfet_01v8 w=8     l=0.5   ad=2.32   as=2.32   pd=16.58  ps=16.58 $ unit
XPD  PB   PB   VDDA VDDA sky130_fd_pr__pfet_01v8 w=4     l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58  $ mirror input, a plain diode so that PB swings in large steps
XPD2 PB   PB   VDDA VDDA sky130_fd_pr__pfet_01v8 w=4     l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58  $ unit
XPO  PC   PB   VDDA VDDA sky130_fd_pr__pfet_01v8 w=4     l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58  $ pull-up of H
XPO2 PC   PB   VDDA VDDA sky130_fd_pr__pfet_01v8 w=4     l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58  $ unit
XPC  H    VPC  PC   VDDA sky130_fd_pr__pfet_01v8 w=3     l=0.5   ad=0.87   as=0.87   pd=6.58   ps=6.58  $ cascode, so the H swing leaves the pull-up alone
XPC2 H    VPC  PC   VDDA sky130_fd_pr__pfet_01v8 w=3     l=0.5   ad=0.87   as=0.87   pd=6.58   ps=6.58  $ unit
XCH  H    VSSA sky130_fd_pr__cap_mim_m3_1 w=23    l=23                                                  $ dominant pole, 1.06 pF
XF1  VDDA H    F    VSSA sky130_fd_pr__nfet_01v8 w=12    l=0.5   ad=3.48   as=3.48   pd=24.58  ps=24.58 $ follower, one Vgs down into the gate range
XF2  F    VN2  VSSA VSSA sky130_fd_pr__nfet_01v8 w=2.5   l=1     ad=0.725  as=0.725  pd=5.58   ps=5.58  $ VN2 unit, 5 uA in all
XF3  F    VN2  VSSA VSSA sky130_fd_pr__nfet_01v8 w=2.5   l=1     ad=0.725  as=0.725  pd=5.58   ps=5.58  $ unit
XF4  F    VN2  VSSA VSSA sky130_fd_pr__nfet_01v8 w=2.5   l=1     ad=0.725  as=0.725  pd=5.58   ps=5.58  $ unit
XF5  F    VN2  VSSA VSSA sky130_fd_pr__nfet_01v8 w=2.5   l=1     ad=0.725  as=0.725  pd=5.58   ps=5.58  $ unit

* While holding, the conveyor is moved from T to the local node D, where it
* keeps its own bias and H its sampling value, whatever the next stage does
* to T. The switches are break-before-make, which the follower filters.
XS1  CS   SMP  T    VSSA sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58  $ common gate to T
XS2  CS   SMPB D    VSSA sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58  $ common gate to D
XS3  DG   SMP  T    VSSA sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58  $ diode to T
XS5  DG   SMPB T    VDDA sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58  $ passes T above 0.8 V in large steps, so that the diode clamps it
XS4  DG   SMPB D    VSSA sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58  $ diode to D

* ----------------------------------------------------------------------------
* Memory switch and half-size dummy
* ----------------------------------------------------------------------------
* XCF evens the capacitance on the two sides of XSW, so that its channel
* charge splits near half and half and the dummy takes out the part that
* depends on the gate voltage.
XSW  F    SMP  G    VSSA sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26  $ plain nfet, the gate sits at 0.12 to 0.72 V
XSD  G    SMPB G    VSSA sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ dummy, half width, both ends on G
XCF  F    VSSA sky130_fd_pr__cap_mim_m3_1 w=4.8   l=4.8                                                 $ 46 fF on the follower side

.ends pcopier
