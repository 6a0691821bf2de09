* duty_pump block bench, zero-crossing duty by code, vc level and clock rate
*-----------------------------------------------------------------------
* duty_pump.sp    Zero-crossing duty of the duty pump by code
*-----------------------------------------------------------------------

.include header.spice
.include ../../circuits/duty_pump.sp

*-----------------------------------------------------------------------
* Stimulus
*-----------------------------------------------------------------------

* Each code runs at 3.5 and 4.5 GHz and at its target duty minus and plus
* the step below, with copies that start from vc of 0.15, 0.35 and 0.55 V.
.param period35 = 285.714p
.param period45 = 222.222p
.param step     = 0.04
.param edge     = 20p
.param start    = 0.4
.param cs       = {4p*cscale}
.param ci       = {3p*cscale}

.param duty0low  = {(25+0)/64 - step}
.param duty0high = {(25+0)/64 + step}
.param duty7low  = {(25+7)/64 - step}
.param duty7high = {(25+7)/64 + step}
.param duty15low  = {(25+15)/64 - step}
.param duty15high = {(25+15)/64 + step}

Vdd   vdd  0 {vdd}
Vhold hold 0 0
Vhigh high 0 {vdd}

* 3.5 GHz, code 0, low duty
Vck35_0low  ckdrive35_0low  0 pulse(0 {vdd} 0 {edge} {edge} {duty0low*period35-edge} {period35})
Vckb35_0low ckbdrive35_0low 0 pulse({vdd} 0 0 {edge} {edge} {duty0low*period35-edge} {period35})
Rck35_0low0  ckdrive35_0low  ck35_0low0  100
Rckb35_0low0 ckbdrive35_0low ckb35_0low0 100
Cck35_0low0  ck35_0low0  0 100f
Cckb35_0low0 ckb35_0low0 0 100f
Iib35_0low0 vdd ib35_0low0 {10u/rscale}
Xpump35_0low0 vdd 0 ck35_0low0 ckb35_0low0 0 0 0 0 hold ib35_0low0 vc35_0low0 duty_pump
Rck35_0low1  ckdrive35_0low  ck35_0low1  100
Rckb35_0low1 ckbdrive35_0low ckb35_0low1 100
Cck35_0low1  ck35_0low1  0 100f
Cckb35_0low1 ckb35_0low1 0 100f
Iib35_0low1 vdd ib35_0low1 {10u/rscale}
Xpump35_0low1 vdd 0 ck35_0low1 ckb35_0low1 0 0 0 0 hold ib35_0low1 vc35_0low1 duty_pump
Rck35_0low2  ckdrive35_0low  ck35_0low2  100
Rckb35_0low2 ckbdrive35_0low ckb35_0low2 100
Cck35_0low2  ck35_0low2  0 100f
Cckb35_0low2 ckb35_0low2 0 100f
Iib35_0low2 vdd ib35_0low2 {10u/rscale}
Xpump35_0low2 vdd 0 ck35_0low2 ckb35_0low2 0 0 0 0 hold ib35_0low2 vc35_0low2 duty_pump

* 3.5 GHz, code 0, high duty
Vck35_0high  ckdrive35_0high  0 pulse(0 {vdd} 0 {edge} {edge} {duty0high*period35-edge} {period35})
Vckb35_0high ckbdrive35_0high 0 pulse({vdd} 0 0 {edge} {edge} {duty0high*period35-edge} {period35})
Rck35_0high0  ckdrive35_0high  ck35_0high0  100
Rckb35_0high0 ckbdrive35_0high ckb35_0high0 100
Cck35_0high0  ck35_0high0  0 100f
Cckb35_0high0 ckb35_0high0 0 100f
Iib35_0high0 vdd ib35_0high0 {10u/rscale}
Xpump35_0high0 vdd 0 ck35_0high0 ckb35_0high0 0 0 0 0 hold ib35_0high0 vc35_0high0 duty_pump
Rck35_0high1  ckdrive35_0high  ck35_0high1  100
Rckb35_0high1 ckbdrive35_0high ckb35_0high1 100
Cck35_0high1  ck35_0high1  0 100f
Cckb35_0high1 ckb35_0high1 0 100f
Iib35_0high1 vdd ib35_0high1 {10u/rscale}
Xpump35_0high1 vdd 0 ck35_0high1 ckb35_0high1 0 0 0 0 hold ib35_0high1 vc35_0high1 duty_pump
Rck35_0high2  ckdrive35_0high  ck35_0high2  100
Rckb35_0high2 ckbdrive35_0high ckb35_0high2 100
Cck35_0high2  ck35_0high2  0 100f
Cckb35_0high2 ckb35_0high2 0 100f
Iib35_0high2 vdd ib35_0high2 {10u/rscale}
Xpump35_0high2 vdd 0 ck35_0high2 ckb35_0high2 0 0 0 0 hold ib35_0high2 vc35_0high2 duty_pump

* 3.5 GHz, code 7, low duty
Vck35_7low  ckdrive35_7low  0 pulse(0 {vdd} 0 {edge} {edge} {duty7low*period35-edge} {period35})
Vckb35_7low ckbdrive35_7low 0 pulse({vdd} 0 0 {edge} {edge} {duty7low*period35-edge} {period35})
Rck35_7low0  ckdrive35_7low  ck35_7low0  100
Rckb35_7low0 ckbdrive35_7low ckb35_7low0 100
Cck35_7low0  ck35_7low0  0 100f
Cckb35_7low0 ckb35_7low0 0 100f
Iib35_7low0 vdd ib35_7low0 {10u/rscale}
Xpump35_7low0 vdd 0 ck35_7low0 ckb35_7low0 high high high 0 hold ib35_7low0 vc35_7low0 duty_pump
Rck35_7low1  ckdrive35_7low  ck35_7low1  100
Rckb35_7low1 ckbdrive35_7low ckb35_7low1 100
Cck35_7low1  ck35_7low1  0 100f
Cckb35_7low1 ckb35_7low1 0 100f
Iib35_7low1 vdd ib35_7low1 {10u/rscale}
Xpump35_7low1 vdd 0 ck35_7low1 ckb35_7low1 high high high 0 hold ib35_7low1 vc35_7low1 duty_pump
Rck35_7low2  ckdrive35_7low  ck35_7low2  100
Rckb35_7low2 ckbdrive35_7low ckb35_7low2 100
Cck35_7low2  ck35_7low2  0 100f
Cckb35_7low2 ckb35_7low2 0 100f
Iib35_7low2 vdd ib35_7low2 {10u/rscale}
Xpump35_7low2 vdd 0 ck35_7low2 ckb35_7low2 high high high 0 hold ib35_7low2 vc35_7low2 duty_pump

* 3.5 GHz, code 7, high duty
Vck35_7high  ckdrive35_7high  0 pulse(0 {vdd} 0 {edge} {edge} {duty7high*period35-edge} {period35})
Vckb35_7high ckbdrive35_7high 0 pulse({vdd} 0 0 {edge} {edge} {duty7high*period35-edge} {period35})
Rck35_7high0  ckdrive35_7high  ck35_7high0  100
Rckb35_7high0 ckbdrive35_7high ckb35_7high0 100
Cck35_7high0  ck35_7high0  0 100f
Cckb35_7high0 ckb35_7high0 0 100f
Iib35_7high0 vdd ib35_7high0 {10u/rscale}
Xpump35_7high0 vdd 0 ck35_7high0 ckb35_7high0 high high high 0 hold ib35_7high0 vc35_7high0 duty_pump
Rck35_7high1  ckdrive35_7high  ck35_7high1  100
Rckb35_7high1 ckbdrive35_7high ckb35_7high1 100
Cck35_7high1  ck35_7high1  0 100f
Cckb35_7high1 ckb35_7high1 0 100f
Iib35_7high1 vdd ib35_7high1 {10u/rscale}
Xpump35_7high1 vdd 0 ck35_7high1 ckb35_7high1 high high high 0 hold ib35_7high1 vc35_7high1 duty_pump
Rck35_7high2  ckdrive35_7high  ck35_7high2  100
Rckb35_7high2 ckbdrive35_7high ckb35_7high2 100
Cck35_7high2  ck35_7high2  0 100f
Cckb35_7high2 ckb35_7high2 0 100f
Iib35_7high2 vdd ib35_7high2 {10u/rscale}
Xpump35_7high2 vdd 0 ck35_7high2 ckb35_7high2 high high high 0 hold ib35_7high2 vc35_7high2 duty_pump

* 3.5 GHz, code 15, low duty
Vck35_15low  ckdrive35_15low  0 pulse(0 {vdd} 0 {edge} {edge} {duty15low*period35-edge} {period35})
Vckb35_15low ckbdrive35_15low 0 pulse({vdd} 0 0 {edge} {edge} {duty15low*period35-edge} {period35})
Rck35_15low0  ckdrive35_15low  ck35_15low0  100
Rckb35_15low0 ckbdrive35_15low ckb35_15low0 100
Cck35_15low0  ck35_15low0  0 100f
Cckb35_15low0 ckb35_15low0 0 100f
Iib35_15low0 vdd ib35_15low0 {10u/rscale}
Xpump35_15low0 vdd 0 ck35_15low0 ckb35_15low0 high high high high hold ib35_15low0 vc35_15low0 duty_pump
Rck35_15low1  ckdrive35_15low  ck35_15low1  100
Rckb35_15low1 ckbdrive35_15low ckb35_15low1 100
Cck35_15low1  ck35_15low1  0 100f
Cckb35_15low1 ckb35_15low1 0 100f
Iib35_15low1 vdd ib35_15low1 {10u/rscale}
Xpump35_15low1 vdd 0 ck35_15low1 ckb35_15low1 high high high high hold ib35_15low1 vc35_15low1 duty_pump
Rck35_15low2  ckdrive35_15low  ck35_15low2  100
Rckb35_15low2 ckbdrive35_15low ckb35_15low2 100
Cck35_15low2  ck35_15low2  0 100f
Cckb35_15low2 ckb35_15low2 0 100f
Iib35_15low2 vdd ib35_15low2 {10u/rscale}
Xpump35_15low2 vdd 0 ck35_15low2 ckb35_15low2 high high high high hold ib35_15low2 vc35_15low2 duty_pump

* 3.5 GHz, code 15, high duty
Vck35_15high  ckdrive35_15high  0 pulse(0 {vdd} 0 {edge} {edge} {duty15high*period35-edge} {period35})
Vckb35_15high ckbdrive35_15high 0 pulse({vdd} 0 0 {edge} {edge} {duty15high*period35-edge} {period35})
Rck35_15high0  ckdrive35_15high  ck35_15high0  100
Rckb35_15high0 ckbdrive35_15high ckb35_15high0 100
Cck35_15high0  ck35_15high0  0 100f
Cckb35_15high0 ckb35_15high0 0 100f
Iib35_15high0 vdd ib35_15high0 {10u/rscale}
Xpump35_15high0 vdd 0 ck35_15high0 ckb35_15high0 high high high high hold ib35_15high0 vc35_15high0 duty_pump
Rck35_15high1  ckdrive35_15high  ck35_15high1  100
Rckb35_15high1 ckbdrive35_15high ckb35_15high1 100
Cck35_15high1  ck35_15high1  0 100f
Cckb35_15high1 ckb35_15high1 0 100f
Iib35_15high1 vdd ib35_15high1 {10u/rscale}
Xpump35_15high1 vdd 0 ck35_15high1 ckb35_15high1 high high high high hold ib35_15high1 vc35_15high1 duty_pump
Rck35_15high2  ckdrive35_15high  ck35_15high2  100
Rckb35_15high2 ckbdrive35_15high ckb35_15high2 100
Cck35_15high2  ck35_15high2  0 100f
Cckb35_15high2 ckb35_15high2 0 100f
Iib35_15high2 vdd ib35_15high2 {10u/rscale}
Xpump35_15high2 vdd 0 ck35_15high2 ckb35_15high2 high high high high hold ib35_15high2 vc35_15high2 duty_pump

* 4.5 GHz, code 0, low duty
Vck45_0low  ckdrive45_0low  0 pulse(0 {vdd} 0 {edge} {edge} {duty0low*period45-edge} {period45})
Vckb45_0low ckbdrive45_0low 0 pulse({vdd} 0 0 {edge} {edge} {duty0low*period45-edge} {period45})
Rck45_0low0  ckdrive45_0low  ck45_0low0  100
Rckb45_0low0 ckbdrive45_0low ckb45_0low0 100
Cck45_0low0  ck45_0low0  0 100f
Cckb45_0low0 ckb45_0low0 0 100f
Iib45_0low0 vdd ib45_0low0 {10u/rscale}
Xpump45_0low0 vdd 0 ck45_0low0 ckb45_0low0 0 0 0 0 hold ib45_0low0 vc45_0low0 duty_pump
Rck45_0low1  ckdrive45_0low  ck45_0low1  100
Rckb45_0low1 ckbdrive45_0low ckb45_0low1 100
Cck45_0low1  ck45_0low1  0 100f
Cckb45_0low1 ckb45_0low1 0 100f
Iib45_0low1 vdd ib45_0low1 {10u/rscale}
Xpump45_0low1 vdd 0 ck45_0low1 ckb45_0low1 0 0 0 0 hold ib45_0low1 vc45_0low1 duty_pump
Rck45_0low2  ckdrive45_0low  ck45_0low2  100
Rckb45_0low2 ckbdrive45_0low ckb45_0low2 100
Cck45_0low2  ck45_0low2  0 100f
Cckb45_0low2 ckb45_0low2 0 100f
Iib45_0low2 vdd ib45_0low2 {10u/rscale}
Xpump45_0low2 vdd 0 ck45_0low2 ckb45_0low2 0 0 0 0 hold ib45_0low2 vc45_0low2 duty_pump

* 4.5 GHz, code 0, high duty
Vck45_0high  ckdrive45_0high  0 pulse(0 {vdd} 0 {edge} {edge} {duty0high*period45-edge} {period45})
Vckb45_0high ckbdrive45_0high 0 pulse({vdd} 0 0 {edge} {edge} {duty0high*period45-edge} {period45})
Rck45_0high0  ckdrive45_0high  ck45_0high0  100
Rckb45_0high0 ckbdrive45_0high ckb45_0high0 100
Cck45_0high0  ck45_0high0  0 100f
Cckb45_0high0 ckb45_0high0 0 100f
Iib45_0high0 vdd ib45_0high0 {10u/rscale}
Xpump45_0high0 vdd 0 ck45_0high0 ckb45_0high0 0 0 0 0 hold ib45_0high0 vc45_0high0 duty_pump
Rck45_0high1  ckdrive45_0high  ck45_0high1  100
Rckb45_0high1 ckbdrive45_0high ckb45_0high1 100
Cck45_0high1  ck45_0high1  0 100f
Cckb45_0high1 ckb45_0high1 0 100f
Iib45_0high1 vdd ib45_0high1 {10u/rscale}
Xpump45_0high1 vdd 0 ck45_0high1 ckb45_0high1 0 0 0 0 hold ib45_0high1 vc45_0high1 duty_pump
Rck45_0high2  ckdrive45_0high  ck45_0high2  100
Rckb45_0high2 ckbdrive45_0high ckb45_0high2 100
Cck45_0high2  ck45_0high2  0 100f
Cckb45_0high2 ckb45_0high2 0 100f
Iib45_0high2 vdd ib45_0high2 {10u/rscale}
Xpump45_0high2 vdd 0 ck45_0high2 ckb45_0high2 0 0 0 0 hold ib45_0high2 vc45_0high2 duty_pump

* 4.5 GHz, code 7, low duty
Vck45_7low  ckdrive45_7low  0 pulse(0 {vdd} 0 {edge} {edge} {duty7low*period45-edge} {period45})
Vckb45_7low ckbdrive45_7low 0 pulse({vdd} 0 0 {edge} {edge} {duty7low*period45-edge} {period45})
Rck45_7low0  ckdrive45_7low  ck45_7low0  100
Rckb45_7low0 ckbdrive45_7low ckb45_7low0 100
Cck45_7low0  ck45_7low0  0 100f
Cckb45_7low0 ckb45_7low0 0 100f
Iib45_7low0 vdd ib45_7low0 {10u/rscale}
Xpump45_7low0 vdd 0 ck45_7low0 ckb45_7low0 high high high 0 hold ib45_7low0 vc45_7low0 duty_pump
Rck45_7low1  ckdrive45_7low  ck45_7low1  100
Rckb45_7low1 ckbdrive45_7low ckb45_7low1 100
Cck45_7low1  ck45_7low1  0 100f
Cckb45_7low1 ckb45_7low1 0 100f
Iib45_7low1 vdd ib45_7low1 {10u/rscale}
Xpump45_7low1 vdd 0 ck45_7low1 ckb45_7low1 high high high 0 hold ib45_7low1 vc45_7low1 duty_pump
Rck45_7low2  ckdrive45_7low  ck45_7low2  100
Rckb45_7low2 ckbdrive45_7low ckb45_7low2 100
Cck45_7low2  ck45_7low2  0 100f
Cckb45_7low2 ckb45_7low2 0 100f
Iib45_7low2 vdd ib45_7low2 {10u/rscale}
Xpump45_7low2 vdd 0 ck45_7low2 ckb45_7low2 high high high 0 hold ib45_7low2 vc45_7low2 duty_pump

* 4.5 GHz, code 7, high duty
Vck45_7high  ckdrive45_7high  0 pulse(0 {vdd} 0 {edge} {edge} {duty7high*period45-edge} {period45})
Vckb45_7high ckbdrive45_7high 0 pulse({vdd} 0 0 {edge} {edge} {duty7high*period45-edge} {period45})
Rck45_7high0  ckdrive45_7high  ck45_7high0  100
Rckb45_7high0 ckbdrive45_7high ckb45_7high0 100
Cck45_7high0  ck45_7high0  0 100f
Cckb45_7high0 ckb45_7high0 0 100f
Iib45_7high0 vdd ib45_7high0 {10u/rscale}
Xpump45_7high0 vdd 0 ck45_7high0 ckb45_7high0 high high high 0 hold ib45_7high0 vc45_7high0 duty_pump
Rck45_7high1  ckdrive45_7high  ck45_7high1  100
Rckb45_7high1 ckbdrive45_7high ckb45_7high1 100
Cck45_7high1  ck45_7high1  0 100f
Cckb45_7high1 ckb45_7high1 0 100f
Iib45_7high1 vdd ib45_7high1 {10u/rscale}
Xpump45_7high1 vdd 0 ck45_7high1 ckb45_7high1 high high high 0 hold ib45_7high1 vc45_7high1 duty_pump
Rck45_7high2  ckdrive45_7high  ck45_7high2  100
Rckb45_7high2 ckbdrive45_7high ckb45_7high2 100
Cck45_7high2  ck45_7high2  0 100f
Cckb45_7high2 ckb45_7high2 0 100f
Iib45_7high2 vdd ib45_7high2 {10u/rscale}
Xpump45_7high2 vdd 0 ck45_7high2 ckb45_7high2 high high high 0 hold ib45_7high2 vc45_7high2 duty_pump

* 4.5 GHz, code 15, low duty
Vck45_15low  ckdrive45_15low  0 pulse(0 {vdd} 0 {edge} {edge} {duty15low*period45-edge} {period45})
Vckb45_15low ckbdrive45_15low 0 pulse({vdd} 0 0 {edge} {edge} {duty15low*period45-edge} {period45})
Rck45_15low0  ckdrive45_15low  ck45_15low0  100
Rckb45_15low0 ckbdrive45_15low ckb45_15low0 100
Cck45_15low0  ck45_15low0  0 100f
Cckb45_15low0 ckb45_15low0 0 100f
Iib45_15low0 vdd ib45_15low0 {10u/rscale}
Xpump45_15low0 vdd 0 ck45_15low0 ckb45_15low0 high high high high hold ib45_15low0 vc45_15low0 duty_pump
Rck45_15low1  ckdrive45_15low  ck45_15low1  100
Rckb45_15low1 ckbdrive45_15low ckb45_15low1 100
Cck45_15low1  ck45_15low1  0 100f
Cckb45_15low1 ckb45_15low1 0 100f
Iib45_15low1 vdd ib45_15low1 {10u/rscale}
Xpump45_15low1 vdd 0 ck45_15low1 ckb45_15low1 high high high high hold ib45_15low1 vc45_15low1 duty_pump
Rck45_15low2  ckdrive45_15low  ck45_15low2  100
Rckb45_15low2 ckbdrive45_15low ckb45_15low2 100
Cck45_15low2  ck45_15low2  0 100f
Cckb45_15low2 ckb45_15low2 0 100f
Iib45_15low2 vdd ib45_15low2 {10u/rscale}
Xpump45_15low2 vdd 0 ck45_15low2 ckb45_15low2 high high high high hold ib45_15low2 vc45_15low2 duty_pump

* 4.5 GHz, code 15, high duty
Vck45_15high  ckdrive45_15high  0 pulse(0 {vdd} 0 {edge} {edge} {duty15high*period45-edge} {period45})
Vckb45_15high ckbdrive45_15high 0 pulse({vdd} 0 0 {edge} {edge} {duty15high*period45-edge} {period45})
Rck45_15high0  ckdrive45_15high  ck45_15high0  100
Rckb45_15high0 ckbdrive45_15high ckb45_15high0 100
Cck45_15high0  ck45_15high0  0 100f
Cckb45_15high0 ckb45_15high0 0 100f
Iib45_15high0 vdd ib45_15high0 {10u/rscale}
Xpump45_15high0 vdd 0 ck45_15high0 ckb45_15high0 high high high high hold ib45_15high0 vc45_15high0 duty_pump
Rck45_15high1  ckdrive45_15high  ck45_15high1  100
Rckb45_15high1 ckbdrive45_15high ckb45_15high1 100
Cck45_15high1  ck45_15high1  0 100f
Cckb45_15high1 ckb45_15high1 0 100f
Iib45_15high1 vdd ib45_15high1 {10u/rscale}
Xpump45_15high1 vdd 0 ck45_15high1 ckb45_15high1 high high high high hold ib45_15high1 vc45_15high1 duty_pump
Rck45_15high2  ckdrive45_15high  ck45_15high2  100
Rckb45_15high2 ckbdrive45_15high ckb45_15high2 100
Cck45_15high2  ck45_15high2  0 100f
Cckb45_15high2 ckb45_15high2 0 100f
Iib45_15high2 vdd ib45_15high2 {10u/rscale}
Xpump45_15high2 vdd 0 ck45_15high2 ckb45_15high2 high high high high hold ib45_15high2 vc45_15high2 duty_pump

* The summing nodes start at the reference node voltage, found by an operating point first.
.ic v(vc35_0low0)=0.15 v(xpump35_0low0.summing)={start} v(vc35_0low1)=0.35 v(xpump35_0low1.summing)={start} v(vc35_0low2)=0.55 v(xpump35_0low2.summing)={start}
.ic v(vc35_0high0)=0.15 v(xpump35_0high0.summing)={start} v(vc35_0high1)=0.35 v(xpump35_0high1.summing)={start} v(vc35_0high2)=0.55 v(xpump35_0high2.summing)={start}
.ic v(vc35_7low0)=0.15 v(xpump35_7low0.summing)={start} v(vc35_7low1)=0.35 v(xpump35_7low1.summing)={start} v(vc35_7low2)=0.55 v(xpump35_7low2.summing)={start}
.ic v(vc35_7high0)=0.15 v(xpump35_7high0.summing)={start} v(vc35_7high1)=0.35 v(xpump35_7high1.summing)={start} v(vc35_7high2)=0.55 v(xpump35_7high2.summing)={start}
.ic v(vc35_15low0)=0.15 v(xpump35_15low0.summing)={start} v(vc35_15low1)=0.35 v(xpump35_15low1.summing)={start} v(vc35_15low2)=0.55 v(xpump35_15low2.summing)={start}
.ic v(vc35_15high0)=0.15 v(xpump35_15high0.summing)={start} v(vc35_15high1)=0.35 v(xpump35_15high1.summing)={start} v(vc35_15high2)=0.55 v(xpump35_15high2.summing)={start}
.ic v(vc45_0low0)=0.15 v(xpump45_0low0.summing)={start} v(vc45_0low1)=0.35 v(xpump45_0low1.summing)={start} v(vc45_0low2)=0.55 v(xpump45_0low2.summing)={start}
.ic v(vc45_0high0)=0.15 v(xpump45_0high0.summing)={start} v(vc45_0high1)=0.35 v(xpump45_0high1.summing)={start} v(vc45_0high2)=0.55 v(xpump45_0high2.summing)={start}
.ic v(vc45_7low0)=0.15 v(xpump45_7low0.summing)={start} v(vc45_7low1)=0.35 v(xpump45_7low1.summing)={start} v(vc45_7low2)=0.55 v(xpump45_7low2.summing)={start}
.ic v(vc45_7high0)=0.15 v(xpump45_7high0.summing)={start} v(vc45_7high1)=0.35 v(xpump45_7high1.summing)={start} v(vc45_7high2)=0.55 v(xpump45_7high2.summing)={start}
.ic v(vc45_15low0)=0.15 v(xpump45_15low0.summing)={start} v(vc45_15low1)=0.35 v(xpump45_15low1.summing)={start} v(vc45_15low2)=0.55 v(xpump45_15low2.summing)={start}
.ic v(vc45_15high0)=0.15 v(xpump45_15high0.summing)={start} v(vc45_15high1)=0.35 v(xpump45_15high1.summing)={start} v(vc45_15high2)=0.55 v(xpump45_15high2.summing)={start}

*-----------------------------------------------------------------------
* Measurements
*-----------------------------------------------------------------------

* Node averages over the first and last of three cycles, after two cycles
* of settling. The net charge into the summing node follows from the
* summing and integrator capacitors.
.meas tran vcfirst35_0low0  avg v(vc35_0low0) from={2*period35} to={3*period35}
.meas tran vclast35_0low0   avg v(vc35_0low0) from={4*period35} to={5*period35}
.meas tran sumfirst35_0low0 avg v(xpump35_0low0.summing) from={2*period35} to={3*period35}
.meas tran sumlast35_0low0  avg v(xpump35_0low0.summing) from={4*period35} to={5*period35}
.meas tran rate35_0low0 param='((sumlast35_0low0-sumfirst35_0low0)*(cs+ci)-(vclast35_0low0-vcfirst35_0low0)*ci)/(2*period35)'
.meas tran vcfirst35_0high0  avg v(vc35_0high0) from={2*period35} to={3*period35}
.meas tran vclast35_0high0   avg v(vc35_0high0) from={4*period35} to={5*period35}
.meas tran sumfirst35_0high0 avg v(xpump35_0high0.summing) from={2*period35} to={3*period35}
.meas tran sumlast35_0high0  avg v(xpump35_0high0.summing) from={4*period35} to={5*period35}
.meas tran rate35_0high0 param='((sumlast35_0high0-sumfirst35_0high0)*(cs+ci)-(vclast35_0high0-vcfirst35_0high0)*ci)/(2*period35)'
.meas tran error35_0_0 param='100*(2*step*rate35_0low0/(rate35_0low0-rate35_0high0)-step)'
.meas tran current35_0_0 param='(rate35_0high0-rate35_0low0)/(2*step)'

.meas tran vcfirst35_0low1  avg v(vc35_0low1) from={2*period35} to={3*period35}
.meas tran vclast35_0low1   avg v(vc35_0low1) from={4*period35} to={5*period35}
.meas tran sumfirst35_0low1 avg v(xpump35_0low1.summing) from={2*period35} to={3*period35}
.meas tran sumlast35_0low1  avg v(xpump35_0low1.summing) from={4*period35} to={5*period35}
.meas tran rate35_0low1 param='((sumlast35_0low1-sumfirst35_0low1)*(cs+ci)-(vclast35_0low1-vcfirst35_0low1)*ci)/(2*period35)'
.meas tran vcfirst35_0high1  avg v(vc35_0high1) from={2*period35} to={3*period35}
.meas tran vclast35_0high1   avg v(vc35_0high1) from={4*period35} to={5*period35}
.meas tran sumfirst35_0high1 avg v(xpump35_0high1.summing) from={2*period35} to={3*period35}
.meas tran sumlast35_0high1  avg v(xpump35_0high1.summing) from={4*period35} to={5*period35}
.meas tran rate35_0high1 param='((sumlast35_0high1-sumfirst35_0high1)*(cs+ci)-(vclast35_0high1-vcfirst35_0high1)*ci)/(2*period35)'
.meas tran error35_0_1 param='100*(2*step*rate35_0low1/(rate35_0low1-rate35_0high1)-step)'
.meas tran current35_0_1 param='(rate35_0high1-rate35_0low1)/(2*step)'

.meas tran vcfirst35_0low2  avg v(vc35_0low2) from={2*period35} to={3*period35}
.meas tran vclast35_0low2   avg v(vc35_0low2) from={4*period35} to={5*period35}
.meas tran sumfirst35_0low2 avg v(xpump35_0low2.summing) from={2*period35} to={3*period35}
.meas tran sumlast35_0low2  avg v(xpump35_0low2.summing) from={4*period35} to={5*period35}
.meas tran rate35_0low2 param='((sumlast35_0low2-sumfirst35_0low2)*(cs+ci)-(vclast35_0low2-vcfirst35_0low2)*ci)/(2*period35)'
.meas tran vcfirst35_0high2  avg v(vc35_0high2) from={2*period35} to={3*period35}
.meas tran vclast35_0high2   avg v(vc35_0high2) from={4*period35} to={5*period35}
.meas tran sumfirst35_0high2 avg v(xpump35_0high2.summing) from={2*period35} to={3*period35}
.meas tran sumlast35_0high2  avg v(xpump35_0high2.summing) from={4*period35} to={5*period35}
.meas tran rate35_0high2 param='((sumlast35_0high2-sumfirst35_0high2)*(cs+ci)-(vclast35_0high2-vcfirst35_0high2)*ci)/(2*period35)'
.meas tran error35_0_2 param='100*(2*step*rate35_0low2/(rate35_0low2-rate35_0high2)-step)'
.meas tran current35_0_2 param='(rate35_0high2-rate35_0low2)/(2*step)'

.meas tran vcfirst35_7low0  avg v(vc35_7low0) from={2*period35} to={3*period35}
.meas tran vclast35_7low0   avg v(vc35_7low0) from={4*period35} to={5*period35}
.meas tran sumfirst35_7low0 avg v(xpump35_7low0.summing) from={2*period35} to={3*period35}
.meas tran sumlast35_7low0  avg v(xpump35_7low0.summing) from={4*period35} to={5*period35}
.meas tran rate35_7low0 param='((sumlast35_7low0-sumfirst35_7low0)*(cs+ci)-(vclast35_7low0-vcfirst35_7low0)*ci)/(2*period35)'
.meas tran vcfirst35_7high0  avg v(vc35_7high0) from={2*period35} to={3*period35}
.meas tran vclast35_7high0   avg v(vc35_7high0) from={4*period35} to={5*period35}
.meas tran sumfirst35_7high0 avg v(xpump35_7high0.summing) from={2*period35} to={3*period35}
.meas tran sumlast35_7high0  avg v(xpump35_7high0.summing) from={4*period35} to={5*period35}
.meas tran rate35_7high0 param='((sumlast35_7high0-sumfirst35_7high0)*(cs+ci)-(vclast35_7high0-vcfirst35_7high0)*ci)/(2*period35)'
.meas tran error35_7_0 param='100*(2*step*rate35_7low0/(rate35_7low0-rate35_7high0)-step)'
.meas tran current35_7_0 param='(rate35_7high0-rate35_7low0)/(2*step)'

.meas tran vcfirst35_7low1  avg v(vc35_7low1) from={2*period35} to={3*period35}
.meas tran vclast35_7low1   avg v(vc35_7low1) from={4*period35} to={5*period35}
.meas tran sumfirst35_7low1 avg v(xpump35_7low1.summing) from={2*period35} to={3*period35}
.meas tran sumlast35_7low1  avg v(xpump35_7low1.summing) from={4*period35} to={5*period35}
.meas tran rate35_7low1 param='((sumlast35_7low1-sumfirst35_7low1)*(cs+ci)-(vclast35_7low1-vcfirst35_7low1)*ci)/(2*period35)'
.meas tran vcfirst35_7high1  avg v(vc35_7high1) from={2*period35} to={3*period35}
.meas tran vclast35_7high1   avg v(vc35_7high1) from={4*period35} to={5*period35}
.meas tran sumfirst35_7high1 avg v(xpump35_7high1.summing) from={2*period35} to={3*period35}
.meas tran sumlast35_7high1  avg v(xpump35_7high1.summing) from={4*period35} to={5*period35}
.meas tran rate35_7high1 param='((sumlast35_7high1-sumfirst35_7high1)*(cs+ci)-(vclast35_7high1-vcfirst35_7high1)*ci)/(2*period35)'
.meas tran error35_7_1 param='100*(2*step*rate35_7low1/(rate35_7low1-rate35_7high1)-step)'
.meas tran current35_7_1 param='(rate35_7high1-rate35_7low1)/(2*step)'

.meas tran vcfirst35_7low2  avg v(vc35_7low2) from={2*period35} to={3*period35}
.meas tran vclast35_7low2   avg v(vc35_7low2) from={4*period35} to={5*period35}
.meas tran sumfirst35_7low2 avg v(xpump35_7low2.summing) from={2*period35} to={3*period35}
.meas tran sumlast35_7low2  avg v(xpump35_7low2.summing) from={4*period35} to={5*period35}
.meas tran rate35_7low2 param='((sumlast35_7low2-sumfirst35_7low2)*(cs+ci)-(vclast35_7low2-vcfirst35_7low2)*ci)/(2*period35)'
.meas tran vcfirst35_7high2  avg v(vc35_7high2) from={2*period35} to={3*period35}
.meas tran vclast35_7high2   avg v(vc35_7high2) from={4*period35} to={5*period35}
.meas tran sumfirst35_7high2 avg v(xpump35_7high2.summing) from={2*period35} to={3*period35}
.meas tran sumlast35_7high2  avg v(xpump35_7high2.summing) from={4*period35} to={5*period35}
.meas tran rate35_7high2 param='((sumlast35_7high2-sumfirst35_7high2)*(cs+ci)-(vclast35_7high2-vcfirst35_7high2)*ci)/(2*period35)'
.meas tran error35_7_2 param='100*(2*step*rate35_7low2/(rate35_7low2-rate35_7high2)-step)'
.meas tran current35_7_2 param='(rate35_7high2-rate35_7low2)/(2*step)'

.meas tran vcfirst35_15low0  avg v(vc35_15low0) from={2*period35} to={3*period35}
.meas tran vclast35_15low0   avg v(vc35_15low0) from={4*period35} to={5*period35}
.meas tran sumfirst35_15low0 avg v(xpump35_15low0.summing) from={2*period35} to={3*period35}
.meas tran sumlast35_15low0  avg v(xpump35_15low0.summing) from={4*period35} to={5*period35}
.meas tran rate35_15low0 param='((sumlast35_15low0-sumfirst35_15low0)*(cs+ci)-(vclast35_15low0-vcfirst35_15low0)*ci)/(2*period35)'
.meas tran vcfirst35_15high0  avg v(vc35_15high0) from={2*period35} to={3*period35}
.meas tran vclast35_15high0   avg v(vc35_15high0) from={4*period35} to={5*period35}
.meas tran sumfirst35_15high0 avg v(xpump35_15high0.summing) from={2*period35} to={3*period35}
.meas tran sumlast35_15high0  avg v(xpump35_15high0.summing) from={4*period35} to={5*period35}
.meas tran rate35_15high0 param='((sumlast35_15high0-sumfirst35_15high0)*(cs+ci)-(vclast35_15high0-vcfirst35_15high0)*ci)/(2*period35)'
.meas tran error35_15_0 param='100*(2*step*rate35_15low0/(rate35_15low0-rate35_15high0)-step)'
.meas tran current35_15_0 param='(rate35_15high0-rate35_15low0)/(2*step)'

.meas tran vcfirst35_15low1  avg v(vc35_15low1) from={2*period35} to={3*period35}
.meas tran vclast35_15low1   avg v(vc35_15low1) from={4*period35} to={5*period35}
.meas tran sumfirst35_15low1 avg v(xpump35_15low1.summing) from={2*period35} to={3*period35}
.meas tran sumlast35_15low1  avg v(xpump35_15low1.summing) from={4*period35} to={5*period35}
.meas tran rate35_15low1 param='((sumlast35_15low1-sumfirst35_15low1)*(cs+ci)-(vclast35_15low1-vcfirst35_15low1)*ci)/(2*period35)'
.meas tran vcfirst35_15high1  avg v(vc35_15high1) from={2*period35} to={3*period35}
.meas tran vclast35_15high1   avg v(vc35_15high1) from={4*period35} to={5*period35}
.meas tran sumfirst35_15high1 avg v(xpump35_15high1.summing) from={2*period35} to={3*period35}
.meas tran sumlast35_15high1  avg v(xpump35_15high1.summing) from={4*period35} to={5*period35}
.meas tran rate35_15high1 param='((sumlast35_15high1-sumfirst35_15high1)*(cs+ci)-(vclast35_15high1-vcfirst35_15high1)*ci)/(2*period35)'
.meas tran error35_15_1 param='100*(2*step*rate35_15low1/(rate35_15low1-rate35_15high1)-step)'
.meas tran current35_15_1 param='(rate35_15high1-rate35_15low1)/(2*step)'

.meas tran vcfirst35_15low2  avg v(vc35_15low2) from={2*period35} to={3*period35}
.meas tran vclast35_15low2   avg v(vc35_15low2) from={4*period35} to={5*period35}
.meas tran sumfirst35_15low2 avg v(xpump35_15low2.summing) from={2*period35} to={3*period35}
.meas tran sumlast35_15low2  avg v(xpump35_15low2.summing) from={4*period35} to={5*period35}
.meas tran rate35_15low2 param='((sumlast35_15low2-sumfirst35_15low2)*(cs+ci)-(vclast35_15low2-vcfirst35_15low2)*ci)/(2*period35)'
.meas tran vcfirst35_15high2  avg v(vc35_15high2) from={2*period35} to={3*period35}
.meas tran vclast35_15high2   avg v(vc35_15high2) from={4*period35} to={5*period35}
.meas tran sumfirst35_15high2 avg v(xpump35_15high2.summing) from={2*period35} to={3*period35}
.meas tran sumlast35_15high2  avg v(xpump35_15high2.summing) from={4*period35} to={5*period35}
.meas tran rate35_15high2 param='((sumlast35_15high2-sumfirst35_15high2)*(cs+ci)-(vclast35_15high2-vcfirst35_15high2)*ci)/(2*period35)'
.meas tran error35_15_2 param='100*(2*step*rate35_15low2/(rate35_15low2-rate35_15high2)-step)'
.meas tran current35_15_2 param='(rate35_15high2-rate35_15low2)/(2*step)'

.meas tran vcfirst45_0low0  avg v(vc45_0low0) from={2*period45} to={3*period45}
.meas tran vclast45_0low0   avg v(vc45_0low0) from={4*period45} to={5*period45}
.meas tran sumfirst45_0low0 avg v(xpump45_0low0.summing) from={2*period45} to={3*period45}
.meas tran sumlast45_0low0  avg v(xpump45_0low0.summing) from={4*period45} to={5*period45}
.meas tran rate45_0low0 param='((sumlast45_0low0-sumfirst45_0low0)*(cs+ci)-(vclast45_0low0-vcfirst45_0low0)*ci)/(2*period45)'
.meas tran vcfirst45_0high0  avg v(vc45_0high0) from={2*period45} to={3*period45}
.meas tran vclast45_0high0   avg v(vc45_0high0) from={4*period45} to={5*period45}
.meas tran sumfirst45_0high0 avg v(xpump45_0high0.summing) from={2*period45} to={3*period45}
.meas tran sumlast45_0high0  avg v(xpump45_0high0.summing) from={4*period45} to={5*period45}
.meas tran rate45_0high0 param='((sumlast45_0high0-sumfirst45_0high0)*(cs+ci)-(vclast45_0high0-vcfirst45_0high0)*ci)/(2*period45)'
.meas tran error45_0_0 param='100*(2*step*rate45_0low0/(rate45_0low0-rate45_0high0)-step)'
.meas tran current45_0_0 param='(rate45_0high0-rate45_0low0)/(2*step)'

.meas tran vcfirst45_0low1  avg v(vc45_0low1) from={2*period45} to={3*period45}
.meas tran vclast45_0low1   avg v(vc45_0low1) from={4*period45} to={5*period45}
.meas tran sumfirst45_0low1 avg v(xpump45_0low1.summing) from={2*period45} to={3*period45}
.meas tran sumlast45_0low1  avg v(xpump45_0low1.summing) from={4*period45} to={5*period45}
.meas tran rate45_0low1 param='((sumlast45_0low1-sumfirst45_0low1)*(cs+ci)-(vclast45_0low1-vcfirst45_0low1)*ci)/(2*period45)'
.meas tran vcfirst45_0high1  avg v(vc45_0high1) from={2*period45} to={3*period45}
.meas tran vclast45_0high1   avg v(vc45_0high1) from={4*period45} to={5*period45}
.meas tran sumfirst45_0high1 avg v(xpump45_0high1.summing) from={2*period45} to={3*period45}
.meas tran sumlast45_0high1  avg v(xpump45_0high1.summing) from={4*period45} to={5*period45}
.meas tran rate45_0high1 param='((sumlast45_0high1-sumfirst45_0high1)*(cs+ci)-(vclast45_0high1-vcfirst45_0high1)*ci)/(2*period45)'
.meas tran error45_0_1 param='100*(2*step*rate45_0low1/(rate45_0low1-rate45_0high1)-step)'
.meas tran current45_0_1 param='(rate45_0high1-rate45_0low1)/(2*step)'

.meas tran vcfirst45_0low2  avg v(vc45_0low2) from={2*period45} to={3*period45}
.meas tran vclast45_0low2   avg v(vc45_0low2) from={4*period45} to={5*period45}
.meas tran sumfirst45_0low2 avg v(xpump45_0low2.summing) from={2*period45} to={3*period45}
.meas tran sumlast45_0low2  avg v(xpump45_0low2.summing) from={4*period45} to={5*period45}
.meas tran rate45_0low2 param='((sumlast45_0low2-sumfirst45_0low2)*(cs+ci)-(vclast45_0low2-vcfirst45_0low2)*ci)/(2*period45)'
.meas tran vcfirst45_0high2  avg v(vc45_0high2) from={2*period45} to={3*period45}
.meas tran vclast45_0high2   avg v(vc45_0high2) from={4*period45} to={5*period45}
.meas tran sumfirst45_0high2 avg v(xpump45_0high2.summing) from={2*period45} to={3*period45}
.meas tran sumlast45_0high2  avg v(xpump45_0high2.summing) from={4*period45} to={5*period45}
.meas tran rate45_0high2 param='((sumlast45_0high2-sumfirst45_0high2)*(cs+ci)-(vclast45_0high2-vcfirst45_0high2)*ci)/(2*period45)'
.meas tran error45_0_2 param='100*(2*step*rate45_0low2/(rate45_0low2-rate45_0high2)-step)'
.meas tran current45_0_2 param='(rate45_0high2-rate45_0low2)/(2*step)'

.meas tran vcfirst45_7low0  avg v(vc45_7low0) from={2*period45} to={3*period45}
.meas tran vclast45_7low0   avg v(vc45_7low0) from={4*period45} to={5*period45}
.meas tran sumfirst45_7low0 avg v(xpump45_7low0.summing) from={2*period45} to={3*period45}
.meas tran sumlast45_7low0  avg v(xpump45_7low0.summing) from={4*period45} to={5*period45}
.meas tran rate45_7low0 param='((sumlast45_7low0-sumfirst45_7low0)*(cs+ci)-(vclast45_7low0-vcfirst45_7low0)*ci)/(2*period45)'
.meas tran vcfirst45_7high0  avg v(vc45_7high0) from={2*period45} to={3*period45}
.meas tran vclast45_7high0   avg v(vc45_7high0) from={4*period45} to={5*period45}
.meas tran sumfirst45_7high0 avg v(xpump45_7high0.summing) from={2*period45} to={3*period45}
.meas tran sumlast45_7high0  avg v(xpump45_7high0.summing) from={4*period45} to={5*period45}
.meas tran rate45_7high0 param='((sumlast45_7high0-sumfirst45_7high0)*(cs+ci)-(vclast45_7high0-vcfirst45_7high0)*ci)/(2*period45)'
.meas tran error45_7_0 param='100*(2*step*rate45_7low0/(rate45_7low0-rate45_7high0)-step)'
.meas tran current45_7_0 param='(rate45_7high0-rate45_7low0)/(2*step)'

.meas tran vcfirst45_7low1  avg v(vc45_7low1) from={2*period45} to={3*period45}
.meas tran vclast45_7low1   avg v(vc45_7low1) from={4*period45} to={5*period45}
.meas tran sumfirst45_7low1 avg v(xpump45_7low1.summing) from={2*period45} to={3*period45}
.meas tran sumlast45_7low1  avg v(xpump45_7low1.summing) from={4*period45} to={5*period45}
.meas tran rate45_7low1 param='((sumlast45_7low1-sumfirst45_7low1)*(cs+ci)-(vclast45_7low1-vcfirst45_7low1)*ci)/(2*period45)'
.meas tran vcfirst45_7high1  avg v(vc45_7high1) from={2*period45} to={3*period45}
.meas tran vclast45_7high1   avg v(vc45_7high1) from={4*period45} to={5*period45}
.meas tran sumfirst45_7high1 avg v(xpump45_7high1.summing) from={2*period45} to={3*period45}
.meas tran sumlast45_7high1  avg v(xpump45_7high1.summing) from={4*period45} to={5*period45}
.meas tran rate45_7high1 param='((sumlast45_7high1-sumfirst45_7high1)*(cs+ci)-(vclast45_7high1-vcfirst45_7high1)*ci)/(2*period45)'
.meas tran error45_7_1 param='100*(2*step*rate45_7low1/(rate45_7low1-rate45_7high1)-step)'
.meas tran current45_7_1 param='(rate45_7high1-rate45_7low1)/(2*step)'

.meas tran vcfirst45_7low2  avg v(vc45_7low2) from={2*period45} to={3*period45}
.meas tran vclast45_7low2   avg v(vc45_7low2) from={4*period45} to={5*period45}
.meas tran sumfirst45_7low2 avg v(xpump45_7low2.summing) from={2*period45} to={3*period45}
.meas tran sumlast45_7low2  avg v(xpump45_7low2.summing) from={4*period45} to={5*period45}
.meas tran rate45_7low2 param='((sumlast45_7low2-sumfirst45_7low2)*(cs+ci)-(vclast45_7low2-vcfirst45_7low2)*ci)/(2*period45)'
.meas tran vcfirst45_7high2  avg v(vc45_7high2) from={2*period45} to={3*period45}
.meas tran vclast45_7high2   avg v(vc45_7high2) from={4*period45} to={5*period45}
.meas tran sumfirst45_7high2 avg v(xpump45_7high2.summing) from={2*period45} to={3*period45}
.meas tran sumlast45_7high2  avg v(xpump45_7high2.summing) from={4*period45} to={5*period45}
.meas tran rate45_7high2 param='((sumlast45_7high2-sumfirst45_7high2)*(cs+ci)-(vclast45_7high2-vcfirst45_7high2)*ci)/(2*period45)'
.meas tran error45_7_2 param='100*(2*step*rate45_7low2/(rate45_7low2-rate45_7high2)-step)'
.meas tran current45_7_2 param='(rate45_7high2-rate45_7low2)/(2*step)'

.meas tran vcfirst45_15low0  avg v(vc45_15low0) from={2*period45} to={3*period45}
.meas tran vclast45_15low0   avg v(vc45_15low0) from={4*period45} to={5*period45}
.meas tran sumfirst45_15low0 avg v(xpump45_15low0.summing) from={2*period45} to={3*period45}
.meas tran sumlast45_15low0  avg v(xpump45_15low0.summing) from={4*period45} to={5*period45}
.meas tran rate45_15low0 param='((sumlast45_15low0-sumfirst45_15low0)*(cs+ci)-(vclast45_15low0-vcfirst45_15low0)*ci)/(2*period45)'
.meas tran vcfirst45_15high0  avg v(vc45_15high0) from={2*period45} to={3*period45}
.meas tran vclast45_15high0   avg v(vc45_15high0) from={4*period45} to={5*period45}
.meas tran sumfirst45_15high0 avg v(xpump45_15high0.summing) from={2*period45} to={3*period45}
.meas tran sumlast45_15high0  avg v(xpump45_15high0.summing) from={4*period45} to={5*period45}
.meas tran rate45_15high0 param='((sumlast45_15high0-sumfirst45_15high0)*(cs+ci)-(vclast45_15high0-vcfirst45_15high0)*ci)/(2*period45)'
.meas tran error45_15_0 param='100*(2*step*rate45_15low0/(rate45_15low0-rate45_15high0)-step)'
.meas tran current45_15_0 param='(rate45_15high0-rate45_15low0)/(2*step)'

.meas tran vcfirst45_15low1  avg v(vc45_15low1) from={2*period45} to={3*period45}
.meas tran vclast45_15low1   avg v(vc45_15low1) from={4*period45} to={5*period45}
.meas tran sumfirst45_15low1 avg v(xpump45_15low1.summing) from={2*period45} to={3*period45}
.meas tran sumlast45_15low1  avg v(xpump45_15low1.summing) from={4*period45} to={5*period45}
.meas tran rate45_15low1 param='((sumlast45_15low1-sumfirst45_15low1)*(cs+ci)-(vclast45_15low1-vcfirst45_15low1)*ci)/(2*period45)'
.meas tran vcfirst45_15high1  avg v(vc45_15high1) from={2*period45} to={3*period45}
.meas tran vclast45_15high1   avg v(vc45_15high1) from={4*period45} to={5*period45}
.meas tran sumfirst45_15high1 avg v(xpump45_15high1.summing) from={2*period45} to={3*period45}
.meas tran sumlast45_15high1  avg v(xpump45_15high1.summing) from={4*period45} to={5*period45}
.meas tran rate45_15high1 param='((sumlast45_15high1-sumfirst45_15high1)*(cs+ci)-(vclast45_15high1-vcfirst45_15high1)*ci)/(2*period45)'
.meas tran error45_15_1 param='100*(2*step*rate45_15low1/(rate45_15low1-rate45_15high1)-step)'
.meas tran current45_15_1 param='(rate45_15high1-rate45_15low1)/(2*step)'

.meas tran vcfirst45_15low2  avg v(vc45_15low2) from={2*period45} to={3*period45}
.meas tran vclast45_15low2   avg v(vc45_15low2) from={4*period45} to={5*period45}
.meas tran sumfirst45_15low2 avg v(xpump45_15low2.summing) from={2*period45} to={3*period45}
.meas tran sumlast45_15low2  avg v(xpump45_15low2.summing) from={4*period45} to={5*period45}
.meas tran rate45_15low2 param='((sumlast45_15low2-sumfirst45_15low2)*(cs+ci)-(vclast45_15low2-vcfirst45_15low2)*ci)/(2*period45)'
.meas tran vcfirst45_15high2  avg v(vc45_15high2) from={2*period45} to={3*period45}
.meas tran vclast45_15high2   avg v(vc45_15high2) from={4*period45} to={5*period45}
.meas tran sumfirst45_15high2 avg v(xpump45_15high2.summing) from={2*period45} to={3*period45}
.meas tran sumlast45_15high2  avg v(xpump45_15high2.summing) from={4*period45} to={5*period45}
.meas tran rate45_15high2 param='((sumlast45_15high2-sumfirst45_15high2)*(cs+ci)-(vclast45_15high2-vcfirst45_15high2)*ci)/(2*period45)'
.meas tran error45_15_2 param='100*(2*step*rate45_15low2/(rate45_15low2-rate45_15high2)-step)'
.meas tran current45_15_2 param='(rate45_15high2-rate45_15low2)/(2*step)'

.meas tran supply avg i(Vdd) from={2*period35} to={5*period35}

*-----------------------------------------------------------------------
* Run
*-----------------------------------------------------------------------

.control
set num_threads=1
reset
op
let reference = v(xpump35_7low1.reference)
alterparam start = $&reference
reset
tran 1p 1.45n 0 1p
.endc

.end
