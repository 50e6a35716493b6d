* ----------------------------------------------------------------------------
* stress_hierarchy.spice  --  a small top, core and copier for node mapping
* ----------------------------------------------------------------------------

.subckt copier VDD VSS T SMP
X1 top SMP T VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 T SMP top VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 top T VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X4 top VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
C1 top VSS 1f
.ends copier

.subckt core VDD VSS IN MN
XC1 VDD VSS IN MN copier
XSW IN MN mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
CW mid VSS 2f
.ends core

.subckt melsi VDD VSS IIN CLK
XPH CLK MN phases
XCORE VDD VSS IIN MN core
.ends melsi

.subckt phases CLK MN
X1 MN CLK 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends phases
