* adc_dc  --  whole converter at eight DC input levels, from power-up
* ----------------------------------------------------------------------------
* Eleven conversions: two at 5 uA (discarded), the eight levels of the code
* error, then one at the top of the input range, 10 uA, for power alone.
* Every gate starts discharged (uic) and the supplies ramp from zero. The
* logic runs in d_cosim; its outputs drive the phases block through dac
* bridges. Power is the largest VDDA power of the nine kept conversions.

.include $ROOT/spice/core.spice
.include $ROOT/spice/melsi.spice

* timing
.param tclk  = {1/fclk}
.param tramp = 1u
.param trst  = {24.5*tclk}
.param t0    = {25*tclk}
.param tconv = {32*tclk}
.param tstep = {t0 - 16*tclk}
.param tstop = {t0 + 11*tconv + 3*tclk}

* supplies through their source resistance
VDDA  vdda_s 0 pwl(0 0 {tramp} {vdd})
RDDA  vdda_s VDDA 1
VDDD  vddd_s 0 pwl(0 0 {tramp} {vddd})
RDDD  vddd_s VDDD 1

* clock from a 50 Ohm source, 1 ns edges
VCLK  clk_s 0 pulse(0 {vddd} 0 1n 1n {tclk/2-1n} {tclk})
RCLK  clk_s CLK 50

* bench currents: IIN steps in mid-conversion, ahead of its sampling period;
* IREF comes through 10 MOhm with 1 pF beside it, its source and line
IIN   IIN 0 pwl(0 0 {tramp} 5u
+ {tstep+1*tconv} 5u    {tstep+1*tconv+10n} 5u
+ {tstep+2*tconv} 5u    {tstep+2*tconv+10n} 0.35u
+ {tstep+3*tconv} 0.35u {tstep+3*tconv+10n} 1.62u
+ {tstep+4*tconv} 1.62u {tstep+4*tconv+10n} 2.91u
+ {tstep+5*tconv} 2.91u {tstep+5*tconv+10n} 4.18u
+ {tstep+6*tconv} 4.18u {tstep+6*tconv+10n} 5.47u
+ {tstep+7*tconv} 5.47u {tstep+7*tconv+10n} 6.73u
+ {tstep+8*tconv} 6.73u {tstep+8*tconv+10n} 8.02u
+ {tstep+9*tconv} 8.02u {tstep+9*tconv+10n} 9.31u
+ {tstep+10*tconv} 9.31u {tstep+10*tconv+10n} 10u)
RIN   IIN 0 5meg
CIN   IIN 0 2p
IREF  IREF 0 pwl(0 0 {tramp} 18u)
RREF  IREF 0 10meg
CREF  IREF 0 1p
IBIAS IBIAS 0 pwl(0 0 {tramp} 5u)
RBIAS IBIAS 0 10meg

* reset, released half a period before conversion 0
VRST  RSTN 0 pwl(0 0 {trst} 0 {trst+1n} {vddd})

* converter
XDUT  VDDA 0 VDDD 0 IIN IREF IBIAS CLK CLKD CLKM
+ mn1l mn1bl mn2l mn2bl mp3l mp3bl ma1l ma1bl ma2l ma2bl t1sl t1cl t2sl
+ t2il cvdl r1sl r1rl r1dl r2sl r2rl r2dl ridl cvonl cenl stbl
+ P Q melsi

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

.save v(CLK) v(P) v(Q) v(drdy) v(err) v(d11) v(d10) v(d9) v(d8) v(d7) v(d6)
+ v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) i(VDDA)

.csparam tstop = {tstop}
.csparam t0    = {t0}
.csparam tconv = {tconv}
.csparam vsup  = {vdd}

* ngspice lowers trtol to 1 whenever an XSPICE device is present, but the
* bridges and d_cosim hold no analog state, so xtrtol restores the default,
* which halves the run. KLU takes a fifth off the rest.
.control
set xtrtol=7
option klu
tran 1n $&tstop 0 5n uic
* VDDA power of each kept conversion (2 to 10), and the largest of them
let pmax = 0
let n = 2
while n < 11
  let tfrom = t0 + n*tconv
  let tto = tfrom + tconv
  meas tran idda avg i(VDDA) from=$&tfrom to=$&tto
  let pconv = -idda*vsup*1e3
  echo "conversion $&n: $&pconv mW from VDDA"
  if pconv > pmax
    let pmax = pconv
  end
  let n = n + 1
end
let analog_power_mw = pmax
echo "analog_power_mw = $&analog_power_mw"
set wr_singlescale
set wr_vecnames
linearize v(CLK) v(P) v(Q) v(drdy) v(err) v(d11) v(d10) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
wrdata adc_dc.txt v(CLK) v(P) v(Q) v(drdy) v(err) v(d11) v(d10) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
