refdroop  --  reference refresh and droop from power-up over four conversions
* ----------------------------------------------------------------------------
* refdroop.sp  --  reference refresh and droop over four conversions
* ----------------------------------------------------------------------------
* Every gate starts discharged (uic) and the supplies ramp from zero. The
* control runs in d_cosim and drives the reference through the phases block,
* so refresh and make-before-break steering have their real edges. P and Q
* come from the bench as the ideal decisions of r0 = 23.25 uA (IIN = 6.75 uA),
* which use Ir1 in six cycles and Ir2 in five, the first and the last among
* them. Every second conversion takes 00 for its tenth digit in place of 11,
* so the steering of both references in the last period follows the data
* and alternates from one conversion to the next; that conversion last uses
* the references in cycle 8. An ideal source holds SUM
* at V_IO in place of CP1's sensing loop. IREF comes through 10 MOhm with
* 1 pF beside it, the source device's drain and the line to the pin.

* timing
.param tclk  = {1/fclk}
.param tramp = 1u
.param trst  = {12.5*tclk}
.param t0    = {13*tclk}
.param tconv = {32*tclk}
.param tstop = {t0 + 4*tconv + 4*tclk + 2n}

* supplies through their source resistance
VDDA  vdda_s 0 pwl(0 0 {tramp} {vdd})
RDDA  vdda_s VDDA 1
VDDD  vddd_s 0 pwl(0 0 {tramp} {vddd})
RDDD  vddd_s VDDD 1

* clock from a 50 Ohm source, 1 ns edges
VCLK  clk_s 0 pulse(0 {vddd} 0 1n 1n {tclk/2-1n} {tclk})
RCLK  clk_s CLK 50

* bench currents
IREF  IREF 0 pwl(0 0 {tramp} 18u)
RREF  IREF 0 10meg
CREF  IREF 0 1p
IBIAS IBIAS 0 pwl(0 0 {tramp} 5u)
RBIAS IBIAS 0 10meg

* reset, released half a period before conversion 0
VRST  RSTN 0 pwl(0 0 {trst} 0 {trst+1n} {vddd})

* ----------------------------------------------------------------------------
* Ideal decisions
* ----------------------------------------------------------------------------
* Two conversions, repeated. Each value is set in the middle of its
* comparison period (period 1 for d11, period 3k for d_k) and captured at the
* edge that ends it: d1 .. d9 = 11 00 10 11 00 11 00 11 00 and d11 = 00 in
* both; d10 = 11 in the first and 00 in the second.

VP    PIDEAL 0 pwl(0 {vddd}
+  {1.5*tclk}  {vddd} {1.5*tclk + 0.3n}  0
+  {3.5*tclk}  0      {3.5*tclk + 0.3n}  {vddd}
+  {6.5*tclk}  {vddd} {6.5*tclk + 0.3n}  0
+  {9.5*tclk}  0      {9.5*tclk + 0.3n}  {vddd}
+  {15.5*tclk} {vddd} {15.5*tclk + 0.3n} 0
+  {18.5*tclk} 0      {18.5*tclk + 0.3n} {vddd}
+  {21.5*tclk} {vddd} {21.5*tclk + 0.3n} 0
+  {24.5*tclk} 0      {24.5*tclk + 0.3n} {vddd}
+  {27.5*tclk} {vddd} {27.5*tclk + 0.3n} 0
+  {30.5*tclk} 0      {30.5*tclk + 0.3n} {vddd}
+  {33.5*tclk} {vddd} {33.5*tclk + 0.3n} 0
+  {35.5*tclk} 0      {35.5*tclk + 0.3n} {vddd}
+  {38.5*tclk} {vddd} {38.5*tclk + 0.3n} 0
+  {41.5*tclk} 0      {41.5*tclk + 0.3n} {vddd}
+  {47.5*tclk} {vddd} {47.5*tclk + 0.3n} 0
+  {50.5*tclk} 0      {50.5*tclk + 0.3n} {vddd}
+  {53.5*tclk} {vddd} {53.5*tclk + 0.3n} 0
+  {56.5*tclk} 0      {56.5*tclk + 0.3n} {vddd}
+  {59.5*tclk} {vddd} {59.5*tclk + 0.3n} 0
+  {63.5*tclk} 0      {63.5*tclk + 0.3n} {vddd}
+  {64*tclk}   {vddd}) r=0 td={t0}
VQ    QIDEAL 0 pwl(0 {vddd}
+  {1.5*tclk}  {vddd} {1.5*tclk + 0.3n}  0
+  {3.5*tclk}  0      {3.5*tclk + 0.3n}  {vddd}
+  {6.5*tclk}  {vddd} {6.5*tclk + 0.3n}  0
+  {12.5*tclk} 0      {12.5*tclk + 0.3n} {vddd}
+  {15.5*tclk} {vddd} {15.5*tclk + 0.3n} 0
+  {18.5*tclk} 0      {18.5*tclk + 0.3n} {vddd}
+  {21.5*tclk} {vddd} {21.5*tclk + 0.3n} 0
+  {24.5*tclk} 0      {24.5*tclk + 0.3n} {vddd}
+  {27.5*tclk} {vddd} {27.5*tclk + 0.3n} 0
+  {30.5*tclk} 0      {30.5*tclk + 0.3n} {vddd}
+  {33.5*tclk} {vddd} {33.5*tclk + 0.3n} 0
+  {35.5*tclk} 0      {35.5*tclk + 0.3n} {vddd}
+  {38.5*tclk} {vddd} {38.5*tclk + 0.3n} 0
+  {44.5*tclk} 0      {44.5*tclk + 0.3n} {vddd}
+  {47.5*tclk} {vddd} {47.5*tclk + 0.3n} 0
+  {50.5*tclk} 0      {50.5*tclk + 0.3n} {vddd}
+  {53.5*tclk} {vddd} {53.5*tclk + 0.3n} 0
+  {56.5*tclk} 0      {56.5*tclk + 0.3n} {vddd}
+  {59.5*tclk} {vddd} {59.5*tclk + 0.3n} 0
+  {63.5*tclk} 0      {63.5*tclk + 0.3n} {vddd}
+  {64*tclk}   {vddd}) r=0 td={t0}

* ----------------------------------------------------------------------------
* Bias, phases and reference
* ----------------------------------------------------------------------------

XBIAS VDDA 0 IBIAS IBN1 IBN2 IBN3 IBN4 IBN5 IBN6 IBP1 IBP2 IBP3 IBP4 IBP5 IBP6 bias

* V_IO for SUM, from CP1's line
XVIO  IBN3 IBN3 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ as every V_IO diode
ESUM  SUM 0 IBN3 0 1

XPH   VDDD 0 CLK CLKD CLKM
+ mn1l mn1bl mn2l mn2bl mp3l mp3bl ma1l ma1bl ma2l ma2bl t1sl t1cl t2sl
+ t2il cvdl r1sl r1rl r1dl r2sl r2rl r2dl ridl cvonl cenl stbl
+ MN1 MN1B MN2 MN2B MP3 MP3B MA1 MA1B MA2 MA2B T1S T1C T2S
+ T2I CVD R1S R1R R1D R2S R2R R2D RID CVON CEN STB
+ phases

XREF  VDDA 0 VDDD 0 SUM IREF MA1 MA1B MA2 MA2B R1S R1R R1D R2S R2R R2D RID IBN4 IBP4 reference

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------

AIN   [CLK CLKD CLKM RSTN PIDEAL QIDEAL] [dclk dclkd dclkm drst dp dq] tologic
.model tologic adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p
ACTL  [dclk dclkd dclkm drst dp dq]
+ [dmn1 dmn1b dmn2 dmn2b dmp3 dmp3b dma1 dma1b dma2 dma2b
+  dt1s dt1c dt2s dt2i dcvd dr1s dr1r dr1d dr2s dr2r dr2d drid
+  dcvon dcen dstb ddrdy derr
+  dd11 dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/melsi_control.vvp"]
AOUT  [dmn1 dmn1b dmn2 dmn2b dmp3 dmp3b dma1 dma1b dma2 dma2b
+      dt1s dt1c dt2s dt2i dcvd dr1s dr1r dr1d dr2s dr2r dr2d drid
+      dcvon dcen dstb]
+     [mn1l mn1bl mn2l mn2bl mp3l mp3bl ma1l ma1bl ma2l ma2bl
+      t1sl t1cl t2sl t2il cvdl r1sl r1rl r1dl r2sl r2rl r2dl ridl
+      cvonl cenl stbl] fromlogic
.model fromlogic dac_bridge out_low=0 out_high={vddd} t_rise=0.2n t_fall=0.2n

* ----------------------------------------------------------------------------
* Reference currents
* ----------------------------------------------------------------------------
* Ir1 and Ir2 are the currents into O1 and O2 from the mirror cascode and the
* adjust copier's cascode, wherever they are steered. The probes name
* schematic devices, so they fail on an extracted reference.

.csparam tstop = {tstop}

.control
save v(CLK) v(R1S) v(R1R) v(R1D) v(R2S) v(R2R) v(R2D)
+ @m.xref.xp1c.msky130_fd_pr__pfet_01v8[id] @m.xref.xp1k.msky130_fd_pr__pfet_01v8[id]
+ @m.xref.xp2c.msky130_fd_pr__pfet_01v8[id] @m.xref.xp2k.msky130_fd_pr__pfet_01v8[id]
tran 0.5n $&tstop 0 0.5n uic
let ir1 = (@m.xref.xp1c.msky130_fd_pr__pfet_01v8[id] + @m.xref.xp1k.msky130_fd_pr__pfet_01v8[id])
let ir2 = (@m.xref.xp2c.msky130_fd_pr__pfet_01v8[id] + @m.xref.xp2k.msky130_fd_pr__pfet_01v8[id])
set wr_singlescale
set wr_vecnames
linearize v(CLK) v(R1S) v(R1R) v(R1D) v(R2S) v(R2R) v(R2D) ir1 ir2
wrdata refdroop.txt v(CLK) v(R1S) v(R1R) v(R1D) v(R2S) v(R2R) v(R2D) ir1 ir2
.endc
.end
