review_power  --  supply current of each block over one conversion
* ----------------------------------------------------------------------------
* review_power.sp  --  supply current of each block over one conversion
* ----------------------------------------------------------------------------
* The converter of adc_dc with every block's VDDA pin on its own ammeter, at
* IIN = 10 uA, the top of the input range. The first conversion after reset
* refreshes the references in every idle period, so the currents are taken
* over the third. IIN, IREF and IBIAS are drawn from VDDA through the blocks
* whose pins they leave by.

.include $ROOT/spice/core.spice


* timing
.param tclk  = {1/fclk}
.param tramp = 1u
.param trst  = {24.5*tclk}
.param t0    = {25*tclk}
.param tconv = {32*tclk}
.param tstep = {t0 - 16*tclk}
.param tstop = {t0 + 3*tconv}

* supplies through their source resistance
VDDA  vdda_s 0 pwl(0 0 {tramp} {vdd})
RDDA  vdda_s VDDA 1
VDDD  vddd_s 0 pwl(0 0 {tramp} {vddd})
RDDD  vddd_s VDDD 1

* clock from a 50 Ohm source, 1 ns edges
VCLK  clk_s 0 pulse(0 {vddd} 0 1n 1n {tclk/2-1n} {tclk})
RCLK  clk_s CLK 50

* bench currents
IIN   IIN 0 pwl(0 0 {tramp} 10u)
RIN   IIN 0 5meg
CIN   IIN 0 2p
IREF  IREF 0 pwl(0 0 {tramp} 18u)
RREF  IREF 0 10meg
IBIAS IBIAS 0 pwl(0 0 {tramp} 5u)
RBIAS IBIAS 0 10meg

* reset, released half a period before conversion 0
VRST  RSTN 0 pwl(0 0 {trst} 0 {trst+1n} {vddd})

* converter, as the melsi subcircuit, each block on its own VDDA ammeter
VABIAS VDDA abias 0
VACNV  VDDA acnv  0
VACORE VDDA acore 0
VAREF  VDDA aref  0
VACMP  VDDA acmp  0

XBIAS abias 0 IBIAS IBN1 IBN2 IBN3 IBN4 IBN5 IBN6 IBP1 IBP2 IBP3 IBP4 IBP5 IBP6 bias
XPH   VDDD 0 CLK CLKD CLKM
+ mn1l mn1bl mn2l mn2bl mp3l mp3bl ma1l ma1bl ma2l ma2bl t1sl t1cl t2sl
+ t2il cvdl r1sl r1rl r1dl r2sl r2rl r2dl ridl cvonl cenl stbl
+ MN1 MN1B MN2 MN2B MP3 MP3B MA1 MA1B MA2 MA2B T1S T1C T2S
+ T2I CVD R1S R1R R1D R2S R2R R2D RID CVON CEN STB
+ phases
XCNV  acnv 0 VDDD 0 IIN IN CVON T2I CVD IBN6 IBP6 conveyor
XCORE acore 0 VDDD 0 IN SUM CMP
+ MN1 MN1B MN2 MN2B MP3 MP3B T1S T1C T2S T2I
+ IBN1 IBP1 IBN2 IBP2 IBN3 IBP3
+ core
XREF  aref 0 VDDD 0 SUM IREF MA1 MA1B MA2 MA2B R1S R1R R1D R2S R2R R2D RID IBN4 IBP4 reference
XCMP  acmp 0 VDDD 0 CMP CEN STB P Q IBN5 IBP5 comparator

* logic
AIN   [CLK CLKD CLKM RSTN P Q] [dclk dclkd dclkm drst dp dq] tologic
.model tologic adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p
ACTL  [dclk dclkd dclkm drst dp dq]
+ [dmn1 dmn1b dmn2 dmn2b dmp3 dmp3b dma1 dma1b dma2 dma2b
+  dt1s dt1c dt2s dt2i dcvd dr1s dr1r dr1d dr2s dr2r dr2d drid
+  dcvon dcen dstb ddrdy derr
+  dd11 dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/melsi_control.vvp"]
AOUT  [dmn1 dmn1b dmn2 dmn2b dmp3 dmp3b dma1 dma1b dma2 dma2b
+      dt1s dt1c dt2s dt2i dcvd dr1s dr1r dr1d dr2s dr2r dr2d drid
+      dcvon dcen dstb ddrdy derr
+      dd11 dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0]
+     [mn1l mn1bl mn2l mn2bl mp3l mp3bl ma1l ma1bl ma2l ma2bl
+      t1sl t1cl t2sl t2il cvdl r1sl r1rl r1dl r2sl r2rl r2dl ridl
+      cvonl cenl stbl drdy err
+      d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] fromlogic
.model fromlogic dac_bridge out_low=0 out_high={vddd} t_rise=0.2n t_fall=0.2n

.save i(VDDA) i(VABIAS) i(VACNV) i(VACORE) i(VAREF) i(VACMP)

.csparam tstop = {tstop}
.csparam tfrom = {t0+2*tconv}
.csparam tto   = {t0+3*tconv}
.csparam vsup  = {vdd}

* as adc_dc: xtrtol restores the default truncation tolerance under XSPICE
.control
set xtrtol=7
option klu
tran 1n $&tstop 0 5n uic
meas tran total avg i(VDDA) from=$&tfrom to=$&tto
meas tran bias avg i(VABIAS) from=$&tfrom to=$&tto
meas tran conveyor avg i(VACNV) from=$&tfrom to=$&tto
meas tran core avg i(VACORE) from=$&tfrom to=$&tto
meas tran reference avg i(VAREF) from=$&tfrom to=$&tto
meas tran comparator avg i(VACMP) from=$&tfrom to=$&tto
let total_ua = -total*1e6
let bias_ua = bias*1e6
let conveyor_ua = conveyor*1e6
let core_ua = core*1e6
let reference_ua = reference*1e6
let comparator_ua = comparator*1e6
let power_mw = -total*vsup*1e3
echo "total_ua = $&total_ua"
echo "bias_ua = $&bias_ua"
echo "conveyor_ua = $&conveyor_ua"
echo "core_ua = $&core_ua"
echo "reference_ua = $&reference_ua"
echo "comparator_ua = $&comparator_ua"
echo "power_mw = $&power_mw"
.endc
.end
