* ----------------------------------------------------------------------------
* layout_mirrors.spice  --  bias-line diodes beside an amplifier mirror load
* ----------------------------------------------------------------------------

.subckt mirrors VDD VSS IB IN
XB    IB   IB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=1
XP    VP   IB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=1
XPD   VP   VP   VQ   VDD  sky130_fd_pr__pfet_01v8 w=1 l=1
XSD   VQ   VQ   VDD  VDD  sky130_fd_pr__pfet_01v8 w=1 l=1
XA1   N1   IN   TL   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.5
XA3   TL   IB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=1
XC    NL   VP   N1   VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.5
XL    NL   NL   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends mirrors
