*-----------------------------------------------------------------------
* loop_filter.sp    Passive second-order loop filter
*-----------------------------------------------------------------------
.subckt loop_filter vdd vss vctrl
R1      vctrl  zero  {3.25k*rscale}   $ zero at a quarter of the 9.8 MHz crossover
C1      zero   vss   {20p*cscale}     $ large to keep the standby droop under 2 mV
C2      vctrl  vss   {1.33p*cscale}   $ C1/15, pole at four times the crossover
Cw_zero zero   vss   {cwire}
.ends loop_filter
