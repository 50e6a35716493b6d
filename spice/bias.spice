* ----------------------------------------------------------------------------
* bias.spice  --  IBIAS mirrors into the bias lines of every block
* ----------------------------------------------------------------------------
* Each block takes one IBN line (1.25 uA pushed into its pin) and one IBP
* line (1.25 uA drawn out of its pin). Order: cn1 cn2 cp1 ref cmp cnv.
* Every unit is w = 4, l = 4. At w = 2, l = 2 a line was 5.5 % off at 1 sigma
* (2.7 % now), which moved both comparison levels together.

.subckt bias VDDA VSSA IBIAS
+ IBN1 IBN2 IBN3 IBN4 IBN5 IBN6
+ IBP1 IBP2 IBP3 IBP4 IBP5 IBP6

* master diode, 5 uA from the IBIAS sink
XMP0a IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ four equal units, as the outputs
XMP0b IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ unit
XMP0c IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ unit
XMP0d IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ unit

* PMOS line outputs, 1.25 uA each
XMP1  IBN1  IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ one unit
XMP2  IBN2  IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ one unit
XMP3  IBN3  IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ one unit
XMP4  IBN4  IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ one unit
XMP5  IBN5  IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ one unit
XMP6  IBN6  IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ one unit
XMP7  NDIO  IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ one unit feeds the NMOS diode

* NMOS diode and line outputs, 1.25 uA each
XMN0  NDIO  NDIO  VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ long, low Vdsat for the outputs below
XMN1  IBP1  NDIO  VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ equal to the diode
XMN2  IBP2  NDIO  VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ equal to the diode
XMN3  IBP3  NDIO  VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ equal to the diode
XMN4  IBP4  NDIO  VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ equal to the diode
XMN5  IBP5  NDIO  VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ equal to the diode
XMN6  IBP6  NDIO  VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ equal to the diode

* estimated wire loads
C1 IBIAS VSSA 20f
C2 NDIO  VSSA 10f
.ends bias
