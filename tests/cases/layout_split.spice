* ----------------------------------------------------------------------------
* layout_split.spice  --  amplifier section with a large MOS capacitor
* ----------------------------------------------------------------------------

.subckt split VDD VSS IB IN OUT
* ----------------------------------------------------------------------------
* Amplifier
* ----------------------------------------------------------------------------
XA1   N1   IN   TL   VSS  sky130_fd_pr__nfet_01v8 w=4  l=0.5
XA2   OUT  VR   TL   VSS  sky130_fd_pr__nfet_01v8 w=4  l=0.5
XRC   VSS  VR   VSS  VSS  sky130_fd_pr__nfet_01v8 w=15 l=15
XA3   TL   IB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=10 l=1
XA4   N1   N1   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4  l=2
XA5   OUT  N1   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4  l=2
XB    IB   IB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=10 l=1
XR    VR   IB   VDD  VDD  sky130_fd_pr__pfet_01v8 w=4  l=2
* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------
XO    OUT  IN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=96 l=1
.ends split
