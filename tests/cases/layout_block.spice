* ----------------------------------------------------------------------------
* layout_block.spice  --  small block for the layout script's tests
* ----------------------------------------------------------------------------

.subckt other A B
XR  A B A A sky130_fd_pr__nfet_01v8 w=1 l=1
.ends other

.subckt block VDD VSS IN OUT CK CKB

* ----------------------------------------------------------------------------
* Copying pair
* ----------------------------------------------------------------------------

XM1A  OUT  G    VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1B  OUT  G    VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP    OUT
+     IN   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4.2 l=0.5   $ drain OUT, gate IN

* ----------------------------------------------------------------------------
* Memory switch
* ----------------------------------------------------------------------------

XSW   IN   CK   G    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XSD   G    CKB  G    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC    G    VSS  sky130_fd_pr__cap_mim_m3_1 w=5 l=4
.ends block
