*-----------------------------------------------------------------------
* vctrl_force.sp    Calibration switches that force vctrl from ladder taps
*-----------------------------------------------------------------------
* The ladder stays on. Any enable device in series with it sets the gain
* step by its own resistance (a 300 ohm head and foot cut the 0.2 V step
* by a quarter), and a floating tap drifts to a rail, where an off switch
* sits at zero gate voltage and leaks nanoamperes onto vctrl.
.subckt vctrl_force vdd vss vctrl force_centre force_low force_high
.param fa=1.755e-16 fp=6.7e-8

* control inverters
N_high_n    force_high_b    force_high    vss  vss  nmos_lvt l=20n nfin=2  asej={2*fa}  adej={2*fa}  psej={2*fp}  pdej={2*fp}  $ static control only
N_high_p    force_high_b    force_high    vdd  vdd  pmos_lvt l=20n nfin=2  asej={2*fa}  adej={2*fa}  psej={2*fp}  pdej={2*fp}  $ static control only

* ladder, 5:2:2:5 for 0.25, 0.35 and 0.45 V at 0.70 V
R_top       vdd         tap_high    {2k*rscale}    $ taps near 1.4 kohm for 125 uA, about 90 uW
R_high      tap_high    tap_centre  {800*rscale}
R_low       tap_centre  tap_low     {800*rscale}
R_bottom    tap_low     vss         {2k*rscale}

* force switches
N_force_low       tap_low     force_low       vctrl  vss  nmos_lvt l=40n nfin=20 asej={20*fa} adej={20*fa} psej={20*fp} pdej={20*fp} $ about 0.6 kohm at 0.25 V; 40 nm halves the off current for the same on resistance
N_force_centre    tap_centre  force_centre    vctrl  vss  nmos_lvt l=40n nfin=40 asej={40*fa} adej={40*fa} psej={40*fp} pdej={40*fp} $ about 0.5 kohm at 0.35 V; NMOS alone saves a PMOS half and its inverter in every loop deck
N_force_high      tap_high    force_high_b    vctrl  vdd  pmos_lvt l=40n nfin=28 asej={28*fa} adej={28*fa} psej={28*fp} pdej={28*fp} $ about 0.6 kohm at 0.45 V, wider for the weaker PMOS fin

Cw_high_b      force_high_b    vss  {cwire}
Cw_tap_high    tap_high        vss  {cwire}
Cw_tap_centre  tap_centre      vss  {cwire}
Cw_tap_low     tap_low         vss  {cwire}
.ends vctrl_force
