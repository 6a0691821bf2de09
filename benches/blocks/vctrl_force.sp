vctrl_force block bench
*-----------------------------------------------------------------------
* vctrl_force.sp    Forced levels, settling and off leakage of vctrl
*-----------------------------------------------------------------------
.include header.spice
.include ../../circuits/vctrl_force.sp
.include ../../circuits/loop_filter.sp

.csparam vsup={vdd}

*-----------------------------------------------------------------------
* Settings
*-----------------------------------------------------------------------
* Each force is held as the controller holds it: the centre for 1 us
* from a discharged filter, then 0.25 V and 0.45 V for a settling wait
* and a 256-cycle count each. The control block sets the static forces
* with alterparam and opens the drive for the transient.
.param on_centre=0 on_low=0 on_high=0 stepped=0
.param rdrive=1m
.param t_low=1.01u t_high=2.546u t_stop=4.082u settle=512n count=1.024u
.param tau=9.1p

*-----------------------------------------------------------------------
* Supply and forces
*-----------------------------------------------------------------------
Vdd      vdd           0  {vdd}
Bcentre  force_centre  0  V={vdd*(on_centre + stepped*0.5*((1+tanh((time-10n)/tau)) - (1+tanh((time-t_low)/tau))))}
Blow     force_low     0  V={vdd*(on_low + stepped*0.5*((1+tanh((time-t_low)/tau)) - (1+tanh((time-t_high)/tau))))}
Bhigh    force_high    0  V={vdd*(on_high + stepped*0.5*(1+tanh((time-t_high)/tau)))}

*-----------------------------------------------------------------------
* Block, filter and drive
*-----------------------------------------------------------------------
Xforce   vdd  0  vctrl  force_centre  force_low  force_high  vctrl_force
Xfilter  vdd  0  vctrl  loop_filter
Vdrive   drive  0      0.35
Vsense   drive  sense  0
Rdrive   sense  vctrl  {rdrive}

.control
set noaskquit

*-----------------------------------------------------------------------
* Forced levels
*-----------------------------------------------------------------------
* Each error is against the ratio-metric level of the ideal ladder.
alterparam rdrive=1e15
alterparam on_low=1
reset
op
let error_low_mv = 1e3 * (v(vctrl) - vsup * 5 / 14)
echo "error_low_mv = $&error_low_mv"
alterparam on_low=0
alterparam on_centre=1
reset
op
let error_centre_mv = 1e3 * (v(vctrl) - vsup / 2)
echo "error_centre_mv = $&error_centre_mv"
alterparam on_centre=0
alterparam on_high=1
reset
op
let error_high_mv = 1e3 * (v(vctrl) - vsup * 9 / 14)
echo "error_high_mv = $&error_high_mv"
alterparam on_high=0

*-----------------------------------------------------------------------
* Off leakage over the vctrl window
*-----------------------------------------------------------------------
alterparam rdrive=1m
reset
let vtop = vsup - 0.2
let vstep = (vtop - 0.2) / 6
let vstop = vtop + vstep / 100
dc vdrive 0.2 $&vstop $&vstep
let leak_pa = 1e12 * i(vsense)
print v(vctrl) leak_pa
let leak_worst_na = 1e-3 * vecmax(abs(leak_pa))
echo "leak_na = $&leak_worst_na"

*-----------------------------------------------------------------------
* Settling as the controller steps the forces
*-----------------------------------------------------------------------
* Settling is timed to 1 mV of the final level. The count error is the
* vctrl error integrated over each count window after the settling wait,
* as a share of the 0.2 V step times the window. Both windows' errors
* shrink the measured gain.
alterparam rdrive=1e15
alterparam stepped=1
reset
tran 0.2n 4.082u uic
meas tran final_centre find v(vctrl) at=1.0u
meas tran final_low find v(vctrl) at=2.54u
meas tran final_high find v(vctrl) at=4.08u
let target_centre = final_centre - 1e-3
let target_low = final_low + 1e-3
let target_high = final_high - 1e-3
meas tran centre_at when v(vctrl)=$&target_centre rise=1
meas tran low_at when v(vctrl)=$&target_low fall=1 from=1.01u
meas tran high_at when v(vctrl)=$&target_high rise=1 from=2.546u
let settle_centre_ns = 1e9 * (centre_at - 10e-9)
let settle_low_ns = 1e9 * (low_at - 1.01e-6)
let settle_high_ns = 1e9 * (high_at - 2.546e-6)
echo "settle_centre_ns = $&settle_centre_ns"
echo "settle_low_ns = $&settle_low_ns"
echo "settle_high_ns = $&settle_high_ns"
meas tran low_area integ v(vctrl) from=1.522u to=2.546u
meas tran high_area integ v(vctrl) from=3.058u to=4.082u
let count_error_pct = 100 * ((low_area - final_low * 1.024e-6) - (high_area - final_high * 1.024e-6)) / (0.2 * 1.024e-6)
echo "count_error_pct = $&count_error_pct"
.endc
.end
