* ----------------------------------------------------------------------------
* conveyor.spice  --  regulated common-gate input and 1:3 PMOS mirror
* ----------------------------------------------------------------------------
* IIN is drawn out of the IIN pin. The common gate MCG passes IIN + IOS up from
* node A, which a source follower holds by driving the mirror gate line. The
* cascodes of input and outputs have grounded gates and equal current
* densities, so every mirror device works at the same Vsd. The outputs are
* switched on by their cascode gate.

.subckt conveyor VDDA VSSA VDDD VSSD IIN OUT CVON CVO CVD IBN IBP

* bias lines
XMNB   IBN   IBN   VSSA  VSSA sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 1.25 uA, long for little flicker on IOS
XMPB   IBP   IBP   VDDA  VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ unit of the bias block

* input regulation: MA holds IIN at its Vgs, MCG passes the current
XMA    GC    IIN   VSSA  VSSA sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ as the V_IO diode, pin near V_IO
XMAL   GC    IBP   VDDA  VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ 1.25 uA load
XMCG   A     GC    IIN   VSSA sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 1.25 to 11.25 uA, gm above 30 uA/V
XCGC1  VSSA  GC    VSSA  VSSA sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 2.6 pF with XCGC2, dominant pole of the pin loop
XCGC2  VSSA  GC    VSSA  VSSA sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ second half
XMOS   IIN   IBN   VSSA  VSSA sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ IOS, 1.25 uA keeps the loop alive at IIN = 0

* mirror input: the follower MSF drives the gate line from node A
XMIN   NI    GM    VDDA  VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ mirror unit, Vov under 0.25 V at 11 uA
XMIC   A     VSSA  NI    VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ cascode unit, long against DIBL
XMSF   VDDA  A     GM    VSSA sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ wide for a small Vgs, A = GM + 0.5 V
XMSFB  GM    IBN   VSSA  VSSA sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ follower sink, 1.25 uA
XCA    A     VSSA  sky130_fd_pr__cap_mim_m3_1 w=20 l=25                                          $ 1 pF, dominant pole of the mirror loop

* gate line filter to the outputs
XRF    GM    GMF   VSSA  sky130_fd_pr__res_high_po w=0.35 l=120                                    $ about 120 kOhm
XCF    GMF   VSSA  sky130_fd_pr__cap_mim_m3_1 w=40 l=25                                          $ 2 pF, 0.65 MHz with the resistor

* mirror outputs, three units
XMO1   NO    GMF   VDDA  VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ mirror unit
XMO2   NO    GMF   VDDA  VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ mirror unit
XMO3   NO    GMF   VDDA  VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ mirror unit
XCNO   NO    VDDA  sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                          $ 1.8 pF, sinks the units' noise above 8 MHz
XMOC1  OC    GOS   NO    VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ cascode unit
XMOC2  OC    GOS   NO    VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ cascode unit
XMOC3  OC    GOS   NO    VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ cascode unit

* output on and off by the cascode gate
XSON   GOS   CVON  VSSA  VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ grounds the cascode gates, as MIC's
XSOFF  GOS   CVON  VDDA  VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ pulls the cascode gate to VDDA

* steering to OUT or to the dump
XSO    OUT   CVO   OC    VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ at V_IO, Ron under 2 kOhm
XSD    DMP   CVD   OC    VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ as XSO
XMD1   DMP   DMP   VSSA  VSSA sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ dump near V_IO at 30 uA
XMD2   DMP   DMP   VSSA  VSSA sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ dump near V_IO at 30 uA
XMD3   DMP   DMP   VSSA  VSSA sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ dump near V_IO at 30 uA
XMD4   DMP   DMP   VSSA  VSSA sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ dump near V_IO at 30 uA

* estimated wire loads
CW1 A    VSSA 10f
CW2 GM   VSSA 10f
CW3 GMF  VSSA 20f
CW4 OC   VSSA 15f
CW5 GOS  VSSA 10f
CW6 IIN  VSSA 20f
.ends conveyor
