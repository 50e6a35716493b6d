* ----------------------------------------------------------------------------
* core.spice  --  copier core: CN1, CN2, CP1 and routing switches
* ----------------------------------------------------------------------------
* CP1's terminal is SUM. CN1 moves between SUM and CMP, CN2 between IN and SUM.
* The wire loads below stand for the wiring between the drawn blocks.

.subckt core VDDA VSSA VDDD VSSD IN SUM CMP
+ MN1 MN1B MN2 MN2B MP3 MP3B T1S T1C T2S T2I
+ IBN1 IBP1 IBN2 IBP2 IBN3 IBP3

* copiers
XCN1  VDDA VSSA VDDD VSSD T1  MN1 MN1B IBN1 IBP1 ncopier
XCN2  VDDA VSSA VDDD VSSD T2  MN2 MN2B IBN2 IBP2 ncopier
XCP1  VDDA VSSA VDDD VSSD SUM MP3 MP3B IBN3 IBP3 pcopier

* routing switches
XRT   VSSA T1 T2 IN SUM CMP T1S T1C T2S T2I routing

* estimated wire loads
CW1 T1  VSSA 20f
CW2 T2  VSSA 20f
CW3 SUM VSSA 40f
CW4 IN  VSSA 20f
CW5 CMP VSSA 20f
.ends core
