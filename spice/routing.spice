* ----------------------------------------------------------------------------
* routing.spice  --  routing switches of the copier core
* ----------------------------------------------------------------------------
* Every switch works at V_IO. CN1 moves between SUM and CMP, CN2 between IN
* and SUM.

.subckt routing VSSA T1 T2 IN SUM CMP T1S T1C T2S T2I

XS1S  T1  T1S  SUM  VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ 36 uA drops under 30 mV at ss_cold
XS1C  T1  T1C  CMP  VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ as XS1S
XS2S  T2  T2S  SUM  VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ as XS1S
XS2I  T2  T2I  IN   VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ as XS1S

.ends routing
