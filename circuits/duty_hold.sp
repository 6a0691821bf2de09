*-----------------------------------------------------------------------
* duty_hold.sp    Standby hold of vc by DAC, comparator and servo
*-----------------------------------------------------------------------

*-----------------------------------------------------------------------
* Gates
*-----------------------------------------------------------------------

.subckt duty_hold_inv vdd vss a y
.param fa=1.755e-16 fp=6.7e-8
Nn   y a vss vss nmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ static control
Np   y a vdd vdd pmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ static control
Cw_y y vss {cwire}
.ends duty_hold_inv

.subckt duty_hold_driver vdd vss a y
.param fa=1.755e-16 fp=6.7e-8
Nn   y a vss vss nmos_lvt l=20n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ 4 fins: about 1 kohm, half a percent of a 200 kohm leg
Np   y a vdd vdd pmos_lvt l=20n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ 4 fins: about 1 kohm, half a percent of a 200 kohm leg
Cw_y y vss {cwire}
.ends duty_hold_driver

.subckt duty_hold_nand vdd vss a b y
.param fa=1.755e-16 fp=6.7e-8
Nna  y     a vss1  vss nmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ 2 fins: drives the comparator tail and resets
Nnb  vss1  b vss   vss nmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ 2 fins: drives the comparator tail and resets
Npa  y     a vdd   vdd pmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ 2 fins: drives the comparator tail and resets
Npb  y     b vdd   vdd pmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ 2 fins: drives the comparator tail and resets
Cw_y    y    vss {cwire}
Cw_vss1 vss1 vss {cwire}
.ends duty_hold_nand

.subckt duty_hold_nor vdd vss a b y
.param fa=1.755e-16 fp=6.7e-8
Nna  y     a vss   vss nmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ static control
Nnb  y     b vss   vss nmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ static control
Npa  y     a vdd1  vdd pmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ static control
Npb  vdd1  b vdd   vdd pmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ static control
Cw_y    y    vss {cwire}
Cw_vdd1 vdd1 vss {cwire}
.ends duty_hold_nor

* Bit buffer
.subckt duty_hold_bit vdd vss code leg
Xinv    vdd vss code codeb duty_hold_inv
Xdrive  vdd vss codeb leg  duty_hold_driver
Cw_codeb codeb vss {cwire}
.ends duty_hold_bit

*-----------------------------------------------------------------------
* Duty hold
*-----------------------------------------------------------------------

.subckt duty_hold vdd vss refclk vc summing
+ hold_code0 hold_code1 hold_code2 hold_code3 hold_code4 hold_code5 hold_code6
+ hold_up hold_down hold_above
.param fa=1.755e-16 fp=6.7e-8

* activity
* The pseudo-nmos gate draws current only while a code bit or a servo
* line is high, which happens in standby alone. Outside it the DAC sits
* at ground and the comparator clock is stopped, so vc sees no kick.
Nidle_up  idle  vss        vdd vdd pmos_lvt l=150n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ weak 150 nm pull-up, about 1 uA
Nidle0    idle  hold_code0 vss vss nmos_lvt l=20n  nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ one fin outdrives the pull-up ten times
Nidle1    idle  hold_code1 vss vss nmos_lvt l=20n  nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ one fin outdrives the pull-up ten times
Nidle2    idle  hold_code2 vss vss nmos_lvt l=20n  nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ one fin outdrives the pull-up ten times
Nidle3    idle  hold_code3 vss vss nmos_lvt l=20n  nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ one fin outdrives the pull-up ten times
Nidle4    idle  hold_code4 vss vss nmos_lvt l=20n  nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ one fin outdrives the pull-up ten times
Nidle5    idle  hold_code5 vss vss nmos_lvt l=20n  nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ one fin outdrives the pull-up ten times
Nidle6    idle  hold_code6 vss vss nmos_lvt l=20n  nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ one fin outdrives the pull-up ten times
Nidleup   idle  hold_up    vss vss nmos_lvt l=20n  nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ one fin outdrives the pull-up ten times
Nidledown idle  hold_down  vss vss nmos_lvt l=20n  nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ one fin outdrives the pull-up ten times
Xactive   vdd vss idle active duty_hold_driver
Cw_idle   idle   vss {cwire}
Cw_active active vss {cwire}

* DAC
* An R-2R ladder of eight legs meets an offset leg from active and a
* resistor to ground at the level node, so that
*   level = vdd * (0.2286 + 0.457 * (2 * code + servo) / 256)
* which spans 0.160 to 0.477 V in 2.5 mV steps at 0.70 V. The extra
* leg adds half a step while the servo runs, which centres the held vc
* in the step that the conversion found. Every ratio is of resistors,
* so rscale cancels.
Xservo    vdd vss hold_up hold_down servob duty_hold_nor
Xlegh     vdd vss servob  legh  duty_hold_driver
Xleg0     vdd vss hold_code0 leg0 duty_hold_bit
Xleg1     vdd vss hold_code1 leg1 duty_hold_bit
Xleg2     vdd vss hold_code2 leg2 duty_hold_bit
Xleg3     vdd vss hold_code3 leg3 duty_hold_bit
Xleg4     vdd vss hold_code4 leg4 duty_hold_bit
Xleg5     vdd vss hold_code5 leg5 duty_hold_bit
Xleg6     vdd vss hold_code6 leg6 duty_hold_bit
Rend      nodeh vss   {200k*rscale}
Rlegh     legh  nodeh {200k*rscale}
Rstep0    nodeh node0 {100k*rscale}
Rleg0     leg0  node0 {200k*rscale}
Rstep1    node0 node1 {100k*rscale}
Rleg1     leg1  node1 {200k*rscale}
Rstep2    node1 node2 {100k*rscale}
Rleg2     leg2  node2 {200k*rscale}
Rstep3    node2 node3 {100k*rscale}
Rleg3     leg3  node3 {200k*rscale}
Rstep4    node3 node4 {100k*rscale}
Rleg4     leg4  node4 {200k*rscale}
Rstep5    node4 node5 {100k*rscale}
Rleg5     leg5  node5 {200k*rscale}
Rstep6    node5 level {100k*rscale}
Rleg6     leg6  level {200k*rscale}
Roffset   active level {200k*rscale}
Rground   level  vss   {145.5k*rscale}
Clevel    level  vss   {5f*cscale} $ 46 kohm source: 230 ps, settled to 0.1 mV of a full step in 2 ns
Cw_servob servob vss {cwire}
Cw_legh   legh   vss {cwire}
Cw_leg0   leg0   vss {cwire}
Cw_leg1   leg1   vss {cwire}
Cw_leg2   leg2   vss {cwire}
Cw_leg3   leg3   vss {cwire}
Cw_leg4   leg4   vss {cwire}
Cw_leg5   leg5   vss {cwire}
Cw_leg6   leg6   vss {cwire}
Cw_nodeh  nodeh  vss {cwire}
Cw_node0  node0  vss {cwire}
Cw_node1  node1  vss {cwire}
Cw_node2  node2  vss {cwire}
Cw_node3  node3  vss {cwire}
Cw_node4  node4  vss {cwire}
Cw_node5  node5  vss {cwire}
Cw_level  level  vss {cwire}

* comparator clock
Xclock    vdd vss refclk active reset duty_hold_nand
Cw_reset  reset vss {cwire}

* comparator
* A pmos-input StrongARM, which works down to the bottom of the DAC
* range. It evaluates while refclk is high and resets low, and the NAND
* latch keeps the decision until the next rising edge. The conversion
* and the servo use the same comparator, so its offset cancels in the
* held vc and only narrows the DAC range. An inverter on each latch
* output isolates the keeping latch, whose load on above and below
* follows the last decision and gave the comparator about 5 mV of
* hysteresis. Both inverters start every evaluation from the same reset.
Ntail     tail  reset vdd   vdd pmos_lvt l=20n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ 4 fins: fast decision at the top of the DAC range at ss
Ninvc     sidev vc    tail  vdd pmos_lvt l=40n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ 40 nm: lower kick onto vc per unit of gain
Ninlevel  sidel level tail  vdd pmos_lvt l=40n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ equal to the vc side
Nlatpv    below above sidev vdd pmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ cross-coupled pair, 2 fins
Nlatpl    above below sidel vdd pmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ cross-coupled pair, 2 fins
Nlatnv    below above vss   vss nmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ cross-coupled pair, 2 fins
Nlatnl    above below vss   vss nmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ cross-coupled pair, 2 fins
Nresv     sidev reset vss   vss nmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ reset
Nresl     sidel reset vss   vss nmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ reset
Nresbelow below reset vss   vss nmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ reset
Nresabove above reset vss   vss nmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ reset
Xbelow    vdd vss below  belowb                  duty_hold_inv
Xabove    vdd vss above  aboveb                  duty_hold_inv
Xkeep     vdd vss aboveb hold_aboveb hold_above  duty_hold_nand
Xkeepb    vdd vss belowb hold_above  hold_aboveb duty_hold_nand
Cw_tail   tail   vss {cwire}
Cw_sidev  sidev  vss {cwire}
Cw_sidel  sidel  vss {cwire}
Cw_below  below  vss {cwire}
Cw_above  above  vss {cwire}
Cw_belowb belowb vss {cwire}
Cw_aboveb aboveb vss {cwire}
Cw_hold_aboveb hold_aboveb vss {cwire}
Cw_hold_above  hold_above  vss {cwire}

* servo
* Each packet flows while refclk is high, through a resistor from the
* summing node, so that it does not depend on the pump's reference.
* The enable devices sit next to the resistors and are 150 nm long, so
* that the clocked devices never kick the summing node and the leakage
* stays far below the packet current at ff and 125 C.
Rup       summing upr  {5.1meg*rscale} $ 0.39 V over 5.1 Mohm for 2 ns: 0.15 fC, 0.3 mV of vc
Nupen     upr   hold_up   upc   vss nmos_lvt l=150n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ 150 nm: low leakage while off
Nupclk    upc   refclk    vss   vss nmos_lvt l=20n  nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ packet timing
Rdown     summing downr {4.1meg*rscale} $ 0.31 V over 4.1 Mohm for 2 ns: 0.15 fC, 0.3 mV of vc
Xdownb    vdd vss hold_down downb duty_hold_inv
Ndownen   downr downb     downc vdd pmos_lvt l=150n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ 150 nm: low leakage while off
Ndownclk  downc reset     vdd   vdd pmos_lvt l=20n  nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ packet timing, low while refclk is high in standby
Cw_upr    upr   vss {cwire}
Cw_upc    upc   vss {cwire}
Cw_downb  downb vss {cwire}
Cw_downr  downr vss {cwire}
Cw_downc  downc vss {cwire}
.ends duty_hold
