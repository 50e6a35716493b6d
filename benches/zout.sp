* zout  --  output impedance of both copier types while they hold
* ----------------------------------------------------------------------------
* Each copier samples its residue for two periods from a current source with
* the resistance and capacitance of the stage that drives it, then holds into
* a node at V_IO. Once the hold has settled the node is stepped up by 50 mV,
* back, down by 50 mV and back, so that a linear droop cancels in the
* differences. A 30 MOhm resistor with a 36 uA sink, stepped the same way,
* checks the run's numerical resolution. The V_IO node is an ideal follower
* of a replica diode and stands for the input of the next stage.

.options reltol=1e-5 abstol=1e-14 method=gear

.include $ROOT/spice/bias.spice
.include $ROOT/spice/phases.spice

* ----------------------------------------------------------------------------
* Fixtures
* ----------------------------------------------------------------------------

.subckt zfix_n VDDA VDDD SMP SMPB RIN ROUT RDMP T OUT VIO r=0
XBIAS  VDDA 0 IBIAS IBN1 IBN2 IBN3 IBN4 IBN5 IBN6 IBP1 IBP2 IBP3 IBP4 IBP5 IBP6 bias
IBIAS  IBIAS 0 5u
RBIAS  IBIAS 0 10meg
XREP   IBN5 IBN5 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ V_IO diode on a spare line
EVIO   VIO 0 IBN5 0 1
XDUT   VDDA 0 VDDD 0 T SMP SMPB IBN1 IBP1 ncopier
ISRC   0 SRC {r}
RSRC   SRC 0 10meg
CSRC   SRC 0 100f   $ SUM with CP1's drains, PH1 and PH2
XSWI   SRC RIN  T   0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ as the core's routing switches
XSWD   SRC RDMP VIO 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ as the core's routing switches
XSWO   T   ROUT OUT 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ as the core's routing switches
.ends zfix_n

.subckt zfix_p VDDA VDDD SMP SMPB RIN ROUT RDMP T OUT VIO r=0
XBIAS  VDDA 0 IBIAS IBN1 IBN2 IBN3 IBN4 IBN5 IBN6 IBP1 IBP2 IBP3 IBP4 IBP5 IBP6 bias
IBIAS  IBIAS 0 5u
RBIAS  IBIAS 0 10meg
XREP   IBN5 IBN5 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ V_IO diode on a spare line
EVIO   VIO 0 IBN5 0 1
XDUT   VDDA 0 VDDD 0 T SMP SMPB IBN3 IBP3 pcopier
ISRC   SRC 0 {r}
RSRC   SRC 0 10meg
CSRC   SRC 0 200f   $ SUM with both n-copiers and the references, PH3
XSWI   SRC RIN  T   0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ as the core's routing switches
XSWD   SRC RDMP VIO 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ as the core's routing switches
XSWO   T   ROUT OUT 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ as the core's routing switches
.ends zfix_p

* ----------------------------------------------------------------------------
* Supplies and logic
* ----------------------------------------------------------------------------

VDDA   vdda 0 {vdd}
VDDD   vddd 0 {vddd}

* sampling from CLKD at 64 ns to the CLK edge at 310 ns, make-before-break routing
VSMP   smpl  0 pwl(0 0 64n 0 64.2n {vddd} 310n {vddd} 310.2n 0)
VSMPB  smpbl 0 pwl(0 {vddd} 64n {vddd} 64.2n 0 310n 0 310.2n {vddd})
VRIN   rinl  0 pwl(0 0 64n 0 64.2n {vddd} 315n {vddd} 315.2n 0)
VROUT  routl 0 pwl(0 {vddd} 65n {vddd} 65.2n 0 314n 0 314.2n {vddd})
VRDMP  rdmpl 0 pwl(0 {vddd} 65n {vddd} 65.2n 0 314n 0 314.2n {vddd})

* The drivers are all alike, so each copier has a memory pair of its own and
* the three routing lines are shared.
XPH    vddd 0 0 clkd clkm
+      smpl smpbl smpl smpbl smpl smpbl smpl smpbl smpl smpbl
+      rinl routl rdmpl 0 0 smpl smpbl 0 0 0 0 0 0 0 0
+      smn0 smbn0 smn18 smbn18 smp0 smbp0 smn36 smbn36 smp18 smbp18
+      rin rout rdmp t2i cvd smp36 smbp36 r1d r2s r2r r2d rid cvon cen stb
+      phases

* terminal step, one period at each level from 435 ns: base, +50 mV, base,
* -50 mV, base
VSTEP  step  0 pwl(0 0 560n 0 561n 0.05 685n 0.05 686n 0 810n 0 811n -0.05 935n -0.05 936n 0)

* ----------------------------------------------------------------------------
* Copiers
* ----------------------------------------------------------------------------

XN0    vdda vddd smn0  smbn0  rin rout rdmp tn0  on0  vn0  zfix_n r=0
EN0    sn0  vn0  step 0 1
VN0    sn0  on0  0
XN18   vdda vddd smn18 smbn18 rin rout rdmp tn18 on18 vn18 zfix_n r=18u
EN18   sn18 vn18 step 0 1
VN18   sn18 on18 0
XN36   vdda vddd smn36 smbn36 rin rout rdmp tn36 on36 vn36 zfix_n r=36u
EN36   sn36 vn36 step 0 1
VN36   sn36 on36 0

XP0    vdda vddd smp0  smbp0  rin rout rdmp tp0  op0  vp0  zfix_p r=0
EP0    sp0  vp0  step 0 1
VP0    sp0  op0  0
XP18   vdda vddd smp18 smbp18 rin rout rdmp tp18 op18 vp18 zfix_p r=18u
EP18   sp18 vp18 step 0 1
VP18   sp18 op18 0
XP36   vdda vddd smp36 smbp36 rin rout rdmp tp36 op36 vp36 zfix_p r=36u
EP36   sp36 vp36 step 0 1
VP36   sp36 op36 0

* known 30 MOhm, stepped from the same kind of node
ECAL   scal vn36 step 0 1
VCAL   scal ocal 0
XSWC   ocal vddd tcal 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ as the copiers' output switch
RCAL   tcal 0 30meg
ICAL   tcal 0 36u

.save v(tn0) v(tn18) v(tn36) v(tp0) v(tp18) v(tp36) v(tcal)
+ i(vn0) i(vn18) i(vn36) i(vp0) i(vp18) i(vp36) i(vcal)

.control
tran 0.1n 1060n
set wr_singlescale
set wr_vecnames
linearize v(tn0) v(tn18) v(tn36) v(tp0) v(tp18) v(tp36) v(tcal) i(vn0) i(vn18) i(vn36) i(vp0) i(vp18) i(vp36) i(vcal)
wrdata zout.txt v(tn0) v(tn18) v(tn36) v(tp0) v(tp18) v(tp36) v(tcal) i(vn0) i(vn18) i(vn36) i(vp0) i(vp18) i(vp36) i(vcal)
.endc
.end
