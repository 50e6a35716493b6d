* ----------------------------------------------------------------------------
* layout_roles.spice  --  block with every net role of the layout script
* ----------------------------------------------------------------------------

.subckt roles VDD VSS VDDD IN OUT CK CKB IB

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

XB    IB   IB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=1
XBO   PB   IB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=1
XBP   PB   PB   VDD  VDD  sky130_fd_pr__pfet_01v8 w=1 l=1
XDC   VDD  PB   VDD  VDD  sky130_fd_pr__pfet_01v8 w=2 l=2

* ----------------------------------------------------------------------------
* Amplifier
* ----------------------------------------------------------------------------

XA1   Z    IN   TL   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.5
XA2   Z    PB   VDD  VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.5
XA3   TL   IB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=1

* ----------------------------------------------------------------------------
* Copying transistor, memory pair and bootstrap
* ----------------------------------------------------------------------------

XM1A  OUT  G    VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=1
XM1B  OUT  G    VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=1
XM1C  OUT  G    VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=1
XSWA  Z    GS   G    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSWB  Z    GS   G    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSD   G    GD   G    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCB   CB   CT   sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XS1   CT   CK   VDDD CT   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XS2   GS   CKB  CT   CT   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XS3   CB   CKB  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XD1   GD   CK   VDDD VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends roles
