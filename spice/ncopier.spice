* ----------------------------------------------------------------------------
* ncopier.spice  --  n-type linear-region regulated-cascode copier
* ----------------------------------------------------------------------------

.subckt ncopier VDDA VSSA VDDD VSSD T SMP SMPB IBN IBP

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

* IBP diode, the unit of every PMOS source
XPB    IBP  IBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ unit of every PMOS source

* IBN stack: V_IO diode with the sensing-device replica on top (IBN = VB)
XIO    VIO  VIO  VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58        $ defines V_IO
XCGR   IBN  IBN  VIO  VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ one sensing unit at 1.25 uA

* J cascode gate
* The sink of the PC diode is mirrored from IBP through a diode of its own.
* Taken from V_IO, it copied the charge that every step of T kicks into the
* sensing units' gates, and moved J while the copier held.
XPCD   PC   PC   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98     $ Vsg 0.2 to 0.3 V above the cascode's
XPCU   PCM  IBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ unit
XPCM   PCM  PCM  VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58        $ as the V_IO diode
XPCN   PC   PCM  VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58        $ 1.25 uA, copy of PCM
XCPC   VDDA PC   VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58       $ 1 pF, holds PC against the swing of H
XCPD   VDDA PC   VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58       $ 1 pF, as XCPC
XCBP   VDDA IBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=15 ad=4.64 as=4.64 pd=32.58 ps=32.58      $ 2 pF, holds the J gates against kicks
XCBQ   VDDA IBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=15 ad=4.64 as=4.64 pd=32.58 ps=32.58      $ 2 pF, as XCBP


* Vds1 reference
* A triode replica biased from a saturated diode of the same shape gives
* Vds1 = 0.29 Vov(diode), so Vds1 scales as 1/sqrt(beta). J >= beta Vds1^2/2
* then holds by the same margin at every corner, and Vds1 rises at 125 C
* where the gate of M1 needs the headroom.
XPRG   VRG  IBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ unit
XRD    VRG  VRG  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=14 ad=0.145 as=0.145 pd=1.58 ps=1.58    $ diode, Vov 0.45 to 0.55 V
XPRF   VRX  IBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ unit
XRS    VRX  VRX  VRT  VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ level shift, as the follower
XRA    VRT  VRG  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=14 ad=0.145 as=0.145 pd=1.58 ps=1.58    $ triode pair, twice the diode
XRB    VRT  VRG  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=14 ad=0.145 as=0.145 pd=1.58 ps=1.58    $ triode pair, twice the diode
XCRG   VSSA VRG  VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58       $ 1 pF, holds the replica gate

* Vds1 buffer
* The amplifier's pair kicks its reference input through Cgs at every step
* of D, and a tail on Vref moves D while the copier holds. A flipped
* voltage follower, low in impedance, clears each kick within a few ns.
XRF    VRY  VRX  VREF VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ follower, as the level shift
XPRY   VRY  IBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ unit
XRN    VREF VRY  VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ shunt device of the follower
XCRY   VSSA VRY  VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ 40 fF, dominant pole of the follower loop

* ----------------------------------------------------------------------------
* J source, 12 units (15 uA)
* ----------------------------------------------------------------------------

XJ1    JS   IBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ unit
XJ2    JS   IBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ unit
XJ3    JS   IBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ unit
XJ4    JS   IBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ unit
XJ5    JS   IBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ unit
XJ6    JS   IBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ unit
XJ7    JS   IBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ unit
XJ8    JS   IBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ unit
XJ9    JS   IBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ unit
XJ10   JS   IBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ unit
XJ11   JS   IBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ unit
XJ12   JS   IBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ unit
XJC    H    PC   JS   JS   sky130_fd_pr__pfet_01v8 w=32 l=1.5 ad=9.28 as=9.28 pd=64.58 ps=64.58    $ cascode, long for output impedance

* ----------------------------------------------------------------------------
* Sensing common gate, 12 units (T sits at V_IO while sampling)
* ----------------------------------------------------------------------------

XCG1   H    IBN  T    VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ unit of the replica
XCG2   H    IBN  T    VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ unit
XCG3   H    IBN  T    VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ unit
XCG4   H    IBN  T    VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ unit
XCG5   H    IBN  T    VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ unit
XCG6   H    IBN  T    VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ unit
XCG7   H    IBN  T    VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ unit
XCG8   H    IBN  T    VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ unit
XCG9   H    IBN  T    VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ unit
XCG10  H    IBN  T    VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ unit
XCG11  H    IBN  T    VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ unit
XCG12  H    IBN  T    VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ unit

* Hold path: H is joined to T so that J reaches T whatever the next stage's
* terminal voltage. Its gate rises through a weak pull-up, so the join comes
* a few ns after the memory switch has opened and G never sees H move.
XHT    H    HTG  T    VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ carries J while holding
XHTP   HTG  SMP  VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ slow rise, the delay
XHTN   HTG  SMP  VSSD VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ fast fall
XHTC   VSSD HTG  VSSD VSSA sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ delay capacitor

* ----------------------------------------------------------------------------
* Copying transistor and regulated cascode
* ----------------------------------------------------------------------------

XM1A   D    G    VSSA VSSA sky130_fd_pr__nfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58       $ W/L 3 in all, linear at 15 uA and -40 C
XM1B   D    G    VSSA VSSA sky130_fd_pr__nfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58       $ unit
XM1C   D    G    VSSA VSSA sky130_fd_pr__nfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58       $ unit
XM2A   T    GC   D    VSSA sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58      $ two units, Vgs low enough for the pair at 125 C
XM2B   T    GC   D    VSSA sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58      $ unit

* Regulation amplifier, PMOS pair folded into NMOS cascodes
* The pair's drains fold into a low-voltage cascode mirror, so the gain is
* set by two cascoded outputs and the output still reaches GC at ss_cold.
XAT1   AS   IBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ tail, unit
XAT2   AS   IBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ tail, unit
XAT3   AS   IBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ tail, unit
XA1    FX   VREF AS   AS   sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ pair, small Cgs on VREF
XA2    FY   D    AS   AS   sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ as XA1
XA3    FX   NX   VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58      $ sink, low gm and a gate above FX, small for the mirror pole
XA4    FY   NX   VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58      $ sink
XA5    NX   IBN  FX   VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ cascode, as the sensing unit, FX near V_IO
XA6    GC   IBN  FY   VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ cascode
XA7    PX   IBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ cascode branch, unit
XA8    PY   IBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ cascode branch, unit
XA9    NX   PC   PX   PX   sky130_fd_pr__pfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ current density of the J cascode
XA10   GC   PC   PY   PY   sky130_fd_pr__pfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ as XA9
XCC    GC   VSSA sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                                  $ 35 fF, regulation loop compensation

* ----------------------------------------------------------------------------
* Memory switch and half-size dummy, each bootstrapped to Vgs = VDDD
* ----------------------------------------------------------------------------

XSWA   H    GSM  G    VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, two units
XSWB   H    GSM  G    VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit
XDUM   G    GSD  G    VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ dummy, one unit

* Main bootstrap, referred to H
* The top-plate switch XBM3 takes its gate from the bottom plate while on
* and from VDDD while off, and the shield's source sits at VDDD while on, so
* that no device holds more than VDDD between two terminals. The drive is
* listed ahead of the bootstrap so that it is drawn at the row's end.
XBM7   GTM  SMP  VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds XBM3 off while the plate charges
XBM8   GTM  SMP  CBM  VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ XBM3's gate to the bottom plate while on
XBM9   XBM  SMPB VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the shield's source at VDDD while on
XCBM   CBM  CTM  sky130_fd_pr__cap_mim_m3_1 w=9 l=9                                                 $ 170 fF, against about 20 fF of wiring on GSM
XBM1   CTM  GSM  VDDD CTM  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ charges the top plate
XBM2   CBM  SMPB VSSD VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ grounds the bottom plate
XBM3   GSM  GTM  CTM  CTM  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ top plate to the gate
XBM4   CBM  GSM  H    VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ bottom plate to H
XBM5   GSM  VDDD XBM  VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ shields the pull-down
XBM6   XBM  SMPB VSSD VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pull-down

* Held copy of H for the dummy's bootstrap
* The dummy's gate must rise to G + VDDD with no charge taken from G, and H
* leaves G's voltage once the hold path closes. HS follows H through the
* main switch's own gate drive and keeps the sampled voltage while holding.
XHS    H    GSM  HS   VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ tracks H while sampling
XCHS   VSSA HS   VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ about 110 fF, hold capacitor

* Dummy bootstrap, referred to HS, drawn and driven as the main one
XBD7   GTD  SMPB VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XBM7
XBD8   GTD  SMPB CBD  VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XBM8
XBD9   XBD  SMP  VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XBM9
XCBD   CBD  CTD  sky130_fd_pr__cap_mim_m3_1 w=9 l=9                                                 $ as the main one, and holds GSD against H
XBD1   CTD  GSD  VDDD CTD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XBM1
XBD2   CBD  SMP  VSSD VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XBM2
XBD3   GSD  GTD  CTD  CTD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XBM3
XBD4   CBD  GSD  HS   VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XBM4
XBD5   GSD  VDDD XBD  VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XBM5
XBD6   XBD  SMP  VSSD VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XBM6

.ends ncopier
