bias block bench
*-----------------------------------------------------------------------
* bias.sp    Bias currents, output range and start-up
*-----------------------------------------------------------------------
.include header.spice
.include ../../circuits/bias.sp

.param fa=1.755e-16 fp=6.7e-8
.csparam vsup={vdd}
.csparam passive_scale={rscale}

*-----------------------------------------------------------------------
* Supply
*-----------------------------------------------------------------------
* The ramp time is set from the control block, 1 ns and 1 us. The ramp
* is a tanh centred on ramp_at, which sits far before time zero for the
* operating point and the sweep.
.param ramp=1n ramp_at=-1u
Bsupply supply 0 V={vdd}*0.5*(1+tanh((time-ramp_at)/(ramp/4.4)))
Vdd supply vdd 0

Xbias vdd 0 cp_pin dcc_pin bias

*-----------------------------------------------------------------------
* Loads
*-----------------------------------------------------------------------
* Charge pump input, four 1-fin diodes at 80 nm
Vsense_cp   cp_pin   cp_in   0
Ncp_input_0 cp_in    cp_in   0       0   nmos_lvt l=80n nfin=1 asej={fa} adej={fa} psej={fp} pdej={fp}
Ncp_input_1 cp_in    cp_in   0       0   nmos_lvt l=80n nfin=1 asej={fa} adej={fa} psej={fp} pdej={fp}
Ncp_input_2 cp_in    cp_in   0       0   nmos_lvt l=80n nfin=1 asej={fa} adej={fa} psej={fp} pdej={fp}
Ncp_input_3 cp_in    cp_in   0       0   nmos_lvt l=80n nfin=1 asej={fa} adej={fa} psej={fp} pdej={fp}

* Duty pump input, two diode cells with their series switches
Vsense_dcc  dcc_pin  dcc_in  0
Nswitch1    dcc_s1   vdd     0       0   nmos_lvt l=20n nfin=1 asej={fa} adej={fa} psej={fp} pdej={fp}
Nsource1    dcc_in   dcc_in  dcc_s1  0   nmos_lvt l=40n nfin=1 asej={fa} adej={fa} psej={fp} pdej={fp}
Nswitch2    dcc_s2   vdd     0       0   nmos_lvt l=20n nfin=1 asej={fa} adej={fa} psej={fp} pdej={fp}
Nsource2    dcc_in   dcc_in  dcc_s2  0   nmos_lvt l=40n nfin=1 asej={fa} adej={fa} psej={fp} pdej={fp}
Cdcc_input  dcc_in   0       {200f*cscale}

* Forced output node for the range sweep, open unless altered
Vforce      force    0       0.35
Rforce      force    dcc_in  1e12

.control
set width=200
set noaskquit
let vhigh = vsup - 0.2

* Operating point
op
let i_cp   = i(vsense_cp)
let i_dcc  = i(vsense_dcc)
let p_bias = vsup * i(vdd)
print v(cp_in) v(dcc_in) i_cp i_dcc p_bias
* The pump wants 20 uA (four 5 uA units) times 1/rscale, so the product
* with rscale is the figure that must not move between corners.
let ib_cp_ua = 1e6 * i_cp
let ib_cp_scaled_ua = ib_cp_ua * passive_scale
let ib_dcc_ua = 1e6 * i_dcc
echo "ib_cp_ua = $&ib_cp_ua"
echo "ib_cp_times_rscale_ua = $&ib_cp_scaled_ua"
echo "ib_dcc_ua = $&ib_dcc_ua"

* Duty output over its node range
alter rforce = 1m
dc vforce 0.2 $&vhigh 0.01
let i_range = i(vsense_dcc)
let dcc_max = vecmax(i_range)
let dcc_min = vecmin(i_range)
let dcc_spread_pct = 100 * (dcc_max - dcc_min) / op1.i_dcc
print i_range
print dcc_max dcc_min dcc_spread_pct
alter rforce = 1e12

* Start-up, 1 ns ramp
alterparam ramp_at=1n
reset
tran 5p 40n
meas tran cp_1ns  avg i(vsense_cp)  from=38n to=40n
meas tran dcc_1ns avg i(vsense_dcc) from=38n to=40n
let start_cp_1ns_pct  = 100 * cp_1ns / op1.i_cp
let start_dcc_1ns_pct = 100 * dcc_1ns / op1.i_dcc
print start_cp_1ns_pct start_dcc_1ns_pct

* Start-up, 1 us ramp
alterparam ramp=1u
alterparam ramp_at=0.5u
reset
tran 1n 1.2u
meas tran cp_1us  avg i(vsense_cp)  from=1.15u to=1.2u
meas tran dcc_1us avg i(vsense_dcc) from=1.15u to=1.2u
let start_cp_1us_pct  = 100 * cp_1us / op1.i_cp
let start_dcc_1us_pct = 100 * dcc_1us / op1.i_dcc
print start_cp_1us_pct start_dcc_1us_pct
.endc
.end
