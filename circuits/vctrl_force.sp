*-----------------------------------------------------------------------
* vctrl_force.sp    Ladder taps forced onto vctrl by a 3-bit code
*-----------------------------------------------------------------------
* The ladder stays on. An enable device in series with it would move the
* taps by its own resistance, and a floating tap drifts to a rail, where
* an off switch leaks nanoamperes onto vctrl.
* The code is decoded by the switch stacks themselves. In code 0 every
* path to a tap holds exactly one off device with a terminal at vctrl
* (the b0 device for tap 1, the b1 device for taps 2 and 3, the PMOS head
* for taps 4 and 5), so only those three are sized against leakage. The
* devices behind them carry no vctrl leakage and are made wide.
.subckt vctrl_force vdd vss vctrl force2 force1 force0
.param fa=1.755e-16 fp=6.7e-8

* code complements
N_b2_n      force2_b    force2      vss   vss  nmos_lvt l=20n nfin=2   asej={2*fa}   adej={2*fa}   psej={2*fp}   pdej={2*fp}   $ static control only
N_b2_p      force2_b    force2      vdd   vdd  pmos_lvt l=20n nfin=2   asej={2*fa}   adej={2*fa}   psej={2*fp}   pdej={2*fp}   $ static control only
N_b1_n      force1_b    force1      vss   vss  nmos_lvt l=20n nfin=2   asej={2*fa}   adej={2*fa}   psej={2*fp}   pdej={2*fp}   $ static control only
N_b1_p      force1_b    force1      vdd   vdd  pmos_lvt l=20n nfin=2   asej={2*fa}   adej={2*fa}   psej={2*fp}   pdej={2*fp}   $ static control only
N_b0_n      force0_b    force0      vss   vss  nmos_lvt l=20n nfin=2   asej={2*fa}   adej={2*fa}   psej={2*fp}   pdej={2*fp}   $ static control only
N_b0_p      force0_b    force0      vdd   vdd  pmos_lvt l=20n nfin=2   asej={2*fa}   adej={2*fa}   psej={2*fp}   pdej={2*fp}   $ static control only

* ladder, 28 units of 64 ohm, taps at 12/28 to 16/28 of vdd
* The source resistance of a tap adds to the switch in the settling of
* C1 through the filter resistor. 1.8 kohm in all (270 uW) lets the
* switches stay narrow enough for the standby leakage budget.
R_bottom    tap1        vss         {768*rscale}
R_tap12     tap1        tap2        {64*rscale}
R_tap23     tap2        tap3        {64*rscale}
R_tap34     tap3        tap4        {64*rscale}
R_tap45     tap4        tap5        {64*rscale}
R_top       tap5        vdd         {768*rscale}

* tap 1, code 001
N_b0_on1    vctrl       force0      sel1  vss  nmos_lvt l=40n nfin=28  asej={28*fa}  adej={28*fa}  psej={28*fp}  pdej={28*fp}  $ off at vctrl in code 0; 40 nm leaks least for its resistance
N_b2_on1    sel1        force2_b    mid1  vss  nmos_lvt l=20n nfin=120 asej={120*fa} adej={120*fa} psej={120*fp} pdej={120*fp} $ behind the off device, so wide costs no leakage
N_b1_on1    mid1        force1_b    tap1  vss  nmos_lvt l=20n nfin=120 asej={120*fa} adej={120*fa} psej={120*fp} pdej={120*fp} $ about 110 ohm at 0.29 V, ss and -40 C

* taps 2 and 3, codes 010 and 011
N_b1_on23   vctrl       force1      sel23 vss  nmos_lvt l=40n nfin=40  asej={40*fa}  adej={40*fa}  psej={40*fp}  pdej={40*fp}  $ off at vctrl in code 0; 0.8 kohm at tap 3, ss and -40 C
N_b2_on23   sel23       force2_b    mid23 vss  nmos_lvt l=20n nfin=160 asej={160*fa} adej={160*fa} psej={160*fp} pdej={160*fp} $ behind the off device, so wide costs no leakage
N_b0_on2    mid23       force0_b    tap2  vss  nmos_lvt l=20n nfin=160 asej={160*fa} adej={160*fa} psej={160*fp} pdej={160*fp} $ about 100 ohm at 0.31 V, ss and -40 C
N_b0_on3    mid23       force0      tap3  vss  nmos_lvt l=20n nfin=160 asej={160*fa} adej={160*fa} psej={160*fp} pdej={160*fp} $ about 120 ohm at 0.33 V, ss and -40 C

* taps 4 and 5, codes 100 and 101
* NMOS has under 0.31 V of overdrive here at ss and -40 C, so the upper
* taps pass through PMOS.
N_b2_on45   vctrl       force2_b    sel45 vdd  pmos_lvt l=40n nfin=44  asej={44*fa}  adej={44*fa}  psej={44*fp}  pdej={44*fp}  $ off at vctrl in code 0; 0.9 kohm at tap 4, ss and -40 C, and most of the leakage
N_b1_on45   sel45       force1      mid45 vdd  pmos_lvt l=20n nfin=200 asej={200*fa} adej={200*fa} psej={200*fp} pdej={200*fp} $ behind the off device, so wide costs no leakage
N_b0_on4    mid45       force0      tap4  vdd  pmos_lvt l=20n nfin=200 asej={200*fa} adej={200*fa} psej={200*fp} pdej={200*fp} $ about 130 ohm at 0.36 V, ss and -40 C
N_b0_on5    mid45       force0_b    tap5  vdd  pmos_lvt l=20n nfin=200 asej={200*fa} adej={200*fa} psej={200*fp} pdej={200*fp} $ about 100 ohm at 0.38 V, ss and -40 C

Cw_force2_b    force2_b    vss  {cwire}
Cw_force1_b    force1_b    vss  {cwire}
Cw_force0_b    force0_b    vss  {cwire}
Cw_tap1        tap1        vss  {cwire}
Cw_tap2        tap2        vss  {cwire}
Cw_tap3        tap3        vss  {cwire}
Cw_tap4        tap4        vss  {cwire}
Cw_tap5        tap5        vss  {cwire}
Cw_sel1        sel1        vss  {cwire}
Cw_mid1        mid1        vss  {cwire}
Cw_sel23       sel23       vss  {cwire}
Cw_mid23       mid23       vss  {cwire}
Cw_sel45       sel45       vss  {cwire}
Cw_mid45       mid45       vss  {cwire}
.ends vctrl_force
