* stress  --  terminal voltages of the copier core over three conversions
* ----------------------------------------------------------------------------
* melsi.stress fills in $HEADER, $CELLS, $ROOT and $SAVE and runs the deck.

.include $HEADER
.include $CELLS
.include $ROOT/spice/core.spice
.include $ROOT/spice/melsi.spice

* timing
.param tclk  = {1/fclk}
.param tramp = 1u
.param trst  = {24.5*tclk}
.param t0    = {25*tclk}
.param tconv = {32*tclk}
.param tstop = {t0 + 3*tconv + 3*tclk}

* supplies through their source resistance
VDDA  vdda_s 0 pwl(0 0 {tramp} {vdd})
RDDA  vdda_s VDDA 1
VDDD  vddd_s 0 pwl(0 0 {tramp} {vdd})
RDDD  vddd_s VDDD 1

* clock from a 50 Ohm source, 1 ns edges
VCLK  clk_s 0 pulse(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
RCLK  clk_s CLK 50

* bench currents, full-scale input
IIN   IIN 0 pwl(0 0 {tramp} 10u)
RIN   IIN 0 10meg
CIN   IIN 0 1p
IREF  IREF 0 pwl(0 0 {tramp} 18u)
RREF  IREF 0 10meg
CREF  IREF 0 1p
IBIAS IBIAS 0 pwl(0 0 {tramp} 5u)
RBIAS IBIAS 0 10meg

* reset, released half a period before conversion 0
VRST  RSTN 0 pwl(0 0 {trst} 0 {trst+1n} {vdd})

* converter
XDUT  VDDA 0 VDDD 0 IIN IREF IBIAS CLK CLKD CLKM
+ mn1l mn1bl mn2l mn2bl mp3l mp3bl ma1l ma1bl ma2l ma2bl t1sl t1cl t2sl
+ t2il cvdl r1sl r1rl r1dl r2sl r2rl r2dl ridl cvonl cenl stbl
+ P Q melsi

* logic
AIN   [CLK CLKD CLKM RSTN P Q] [dclk dclkd dclkm drst dp dq] tologic
.model tologic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
ACTL  [dclk dclkd dclkm drst dp dq]
+ [dmn1 dmn1b dmn2 dmn2b dmp3 dmp3b dma1 dma1b dma2 dma2b
+  dt1s dt1c dt2s dt2i dcvd dr1s dr1r dr1d dr2s dr2r dr2d drid
+  dcvon dcen dstb ddrdy derr
+  dd11 dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] control
* ngspice lowers the case of a model's string parameters, so the compiled
* control is copied into the run's folder and named from there
.model control d_cosim simulation="ivlng" sim_args=["./melsi_control.vvp"]
AOUT  [dmn1 dmn1b dmn2 dmn2b dmp3 dmp3b dma1 dma1b dma2 dma2b
+      dt1s dt1c dt2s dt2i dcvd dr1s dr1r dr1d dr2s dr2r dr2d drid
+      dcvon dcen dstb ddrdy derr
+      dd11 dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0]
+     [mn1l mn1bl mn2l mn2bl mp3l mp3bl ma1l ma1bl ma2l ma2bl
+      t1sl t1cl t2sl t2il cvdl r1sl r1rl r1dl r2sl r2rl r2dl ridl
+      cvonl cenl stbl drdy err
+      d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] fromlogic
.model fromlogic dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n

* every node of the core's devices
.save $SAVE

.csparam tstop = {tstop}
.csparam tfrom = {trst}
.csparam tsteady = {t0 + tconv}
.csparam tend = {t0 + 3*tconv}

* as adc_dc: xtrtol undoes the lowered trtol that XSPICE devices bring
.control
set xtrtol=7
option klu
tran 1n $&tstop 0 5n uic
set filetype=binary
write stress.raw
echo "from_s = $&tfrom"
echo "steady_s = $&tsteady"
echo "end_s = $&tend"
.endc
.end
