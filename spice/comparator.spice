* ----------------------------------------------------------------------------
* comparator.spice  --  dual current comparator with strobed latches
* ----------------------------------------------------------------------------

.subckt comparator VDDA VSSA VDDD VSSD CMP CEN STB P Q IBN IBP

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

XNB    IBN  IBN  VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58          $ V_IO diode
XPM    IBP  IBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ level master, one unit

* splitter gate, V_IO plus one Vgs of a splitter unit at 1.25 uA
XPV    VBC  IBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ 1.25 uA
XNVT   VBC  VBC  VBL  VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ replica of a splitter unit
XNVB   VBL  VBL  VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58          $ replica of the V_IO diode

* The latches compare against VM, VBC through a long pfet onto a gate
* capacitor, so their kickback is spread out before it reaches the splitter
* gates and CMP.
XRF    VM   VSSA VBC  VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42     $ series resistor, on at every corner
XCF    VSSA VM   VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58          $ gate capacitor, 0.3 pF

* ----------------------------------------------------------------------------
* Splitter
* ----------------------------------------------------------------------------
* Twenty-one equal common-gate units hold CMP near V_IO and share r. While
* both decision nodes are high the shares are 12:4:5, so X1 trips at
* r = 7.5 uA * 21/12 = 13.1 uA. Once X1 has fallen its units pass 7.5 uA
* and the rest splits 4:5, so X2 trips at r = 7.5 uA + 6.25 uA * 9/4
* = 21.6 uA. Both sit 0.4 and 0.9 uA below the nominal levels, because the
* decision nodes lose about that much to slewing before the strobe. The
* last five units carry the rest up to 36 uA.

* Between comparisons CMP would float up toward VBC and cost CN1 some 30 ns
* to pull back. A weak diode holds it near V_IO + 0.1 V instead and takes
* about 50 nA from CMP at V_IO, so the levels move by 0.002 FS.
XCL    CMP  CMP  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42      $ weak diode, 50 nA at V_IO

XG1a   X1   VBC  CMP  VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ twelve units, share of X1
XG1b   X1   VBC  CMP  VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ same unit as the line above
XG1c   X1   VBC  CMP  VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ same unit as the line above
XG1d   X1   VBC  CMP  VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ same unit as the line above
XG1e   X1   VBC  CMP  VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ same unit as the line above
XG1f   X1   VBC  CMP  VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ same unit as the line above
XG1g   X1   VBC  CMP  VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ same unit as the line above
XG1h   X1   VBC  CMP  VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ same unit as the line above
XG1i   X1   VBC  CMP  VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ same unit as the line above
XG1j   X1   VBC  CMP  VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ same unit as the line above
XG1k   X1   VBC  CMP  VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ same unit as the line above
XG1l   X1   VBC  CMP  VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ same unit as the line above
XG2a   X2   VBC  CMP  VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ four units, share of X2
XG2b   X2   VBC  CMP  VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ same unit as the line above
XG2c   X2   VBC  CMP  VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ same unit as the line above
XG2d   X2   VBC  CMP  VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ same unit as the line above
XG3a   VDDA VBC  CMP  VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ five units, the rest
XG3b   VDDA VBC  CMP  VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ same unit as the line above
XG3c   VDDA VBC  CMP  VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ same unit as the line above
XG3d   VDDA VBC  CMP  VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ same unit as the line above
XG3e   VDDA VBC  CMP  VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ same unit as the line above

* ----------------------------------------------------------------------------
* Level sources, enabled by CEN
* ----------------------------------------------------------------------------
* The source units are short. Where X1 or X2 waits near VDDA (ss, -40 C) the
* units sit in triode, and at w = 4, l = 2 their channel charge slowed the
* node's fall enough to lift the upper level by 2.8 uA.

XS1a   S1   IBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ six units, 7.5 uA
XS1b   S1   IBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ same unit as the line above
XS1c   S1   IBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ same unit as the line above
XS1d   S1   IBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ same unit as the line above
XS1e   S1   IBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ same unit as the line above
XS1f   S1   IBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ same unit as the line above
XS2a   S2   IBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ five units, 6.25 uA
XS2b   S2   IBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ same unit as the line above
XS2c   S2   IBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ same unit as the line above
XS2d   S2   IBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ same unit as the line above
XS2e   S2   IBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ same unit as the line above

* The decision nodes would otherwise rise to VDDA between comparisons and
* need most of PH2 to come back with a small imbalance. A pfet from each
* node to VSSA, gated at V_IO, stops them one Vsg above V_IO, about 0.4 V
* above VBC at tt. It takes what the sources give beyond r while the node is
* high, and at ss and -40 C it stays off.
XH1    VSSA IBN  X1   VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58    $ high clamp of X1
XH2    VSSA IBN  X2   VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58    $ high clamp of X2
XE1    X1   CENB S1   VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ level enable, drops little at 7.5 uA
XE2    X2   CENB S2   VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ same unit as the line above
XEP    CENB CEN  VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ inverter for CEN, minimum
XEN    CENB CEN  VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58    $ inverter for CEN, minimum

* ----------------------------------------------------------------------------
* Latch 1, P = 1 when X1 is below VM
* ----------------------------------------------------------------------------

XT1    T1   STB  VSSD VSSD sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ tail
XIA1   A1   X1   T1   VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ input, small for little kickback
XIB1   B1   VM   T1   VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ same unit as the line above
XNA1   OA1  OB1  A1   VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ latch pair, minimum for a fast decision
XNC1   OB1  OA1  B1   VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ same unit as the line above
XPA1   OA1  OB1  VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ latch pair, minimum for a fast decision
XPC1   OB1  OA1  VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ same unit as the line above
XRA1   OA1  STB  VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ reset while STB is low
XRB1   OB1  STB  VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ same unit as the line above
XRC1   A1   STB  VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58    $ equalises the tail nodes in reset
XRD1   B1   STB  VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58    $ same unit as the line above

* set-reset latch holds the bit through the next reset
XSP1a  H1   OB1  VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ hold latch, minimum
XSP1b  H1   HB1  VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ same unit as the line above
XSN1a  H1   OB1  HN1  VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ hold latch, minimum
XSN1b  HN1  HB1  VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ same unit as the line above
XSP1c  HB1  OA1  VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ hold latch, minimum
XSP1d  HB1  H1   VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ same unit as the line above
XSN1c  HB1  OA1  HM1  VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ hold latch, minimum
XSN1d  HM1  H1   VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ same unit as the line above
XOP1   P    HB1  VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ output driver
XON1   P    HB1  VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ output driver, half the pfet

* ----------------------------------------------------------------------------
* Latch 2, Q = 1 when X2 is below VM
* ----------------------------------------------------------------------------

XT2    T2   STB  VSSD VSSD sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ tail
XIA2   A2   X2   T2   VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ input, small for little kickback
XIB2   B2   VM   T2   VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ same unit as the line above
XNA2   OA2  OB2  A2   VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ latch pair, minimum for a fast decision
XNC2   OB2  OA2  B2   VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ same unit as the line above
XPA2   OA2  OB2  VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ latch pair, minimum for a fast decision
XPC2   OB2  OA2  VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ same unit as the line above
XRA2   OA2  STB  VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ reset while STB is low
XRB2   OB2  STB  VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ same unit as the line above
XRC2   A2   STB  VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58    $ equalises the tail nodes in reset
XRD2   B2   STB  VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58    $ same unit as the line above

* set-reset latch holds the bit through the next reset
XSP2a  H2   OB2  VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ hold latch, minimum
XSP2b  H2   HB2  VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ same unit as the line above
XSN2a  H2   OB2  HN2  VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ hold latch, minimum
XSN2b  HN2  HB2  VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ same unit as the line above
XSP2c  HB2  OA2  VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ hold latch, minimum
XSP2d  HB2  H2   VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ same unit as the line above
XSN2c  HB2  OA2  HM2  VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ hold latch, minimum
XSN2d  HM2  H2   VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ same unit as the line above
XOP2   Q    HB2  VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ output driver
XON2   Q    HB2  VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ output driver, half the pfet

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

CW1 CMP VSSA 30f
CW2 X1  VSSA 10f
CW3 X2  VSSA 10f
CW4 VBC VSSA 20f
CW5 IBP VSSA 20f
.ends comparator
