* ----------------------------------------------------------------------------
* loops_fingers.spice  --  extracted fingers in either orientation
* ----------------------------------------------------------------------------

.subckt m1 D T VSS
X1 D GC T VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
X2 T GC D VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
X3 GC Z VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
.ends m1
