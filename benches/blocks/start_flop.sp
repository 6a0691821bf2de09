start_flop block bench
*-----------------------------------------------------------------------
* start_flop.sp    Start flop power-up state and clock-to-output delay
*-----------------------------------------------------------------------
.include header.spice
.include ../../circuits/reference_buffer.sp
.include ../../circuits/start_flop.sp

.param fa=1.755e-16 fp=6.7e-8
.param tper=4n tedge=60p
.param sharp={2.197*tper/(6.283185307*tedge)} tau={20p/2.197}

*-----------------------------------------------------------------------
* Ring enable load
*-----------------------------------------------------------------------
* The gates of the first ring stage's two footers and its clamp.
.subckt enable_load vdd vss en
Nfix    tail  en   vss  vss  nmos_lvt l=40n nfin=128 asej={128*1.755e-16} adej={128*1.755e-16} psej={128*6.7e-8} pdej={128*6.7e-8}
Nen     mid   en   vss  vss  nmos_lvt l=20n nfin=128 asej={128*1.755e-16} adej={128*1.755e-16} psej={128*6.7e-8} pdej={128*6.7e-8}
Nclamp  out   en   vdd  vdd  pmos_lvt l=20n nfin=8   asej={8*1.755e-16}   adej={8*1.755e-16}   psej={8*6.7e-8}   pdej={8*6.7e-8}
Rtail   tail  vdd  {20k*rscale}
Rmid    mid   vdd  {20k*rscale}
Rout    out   vss  {20k*rscale}
Cw_tail tail  vss  {cwire}
Cw_mid  mid   vss  {cwire}
Cw_out  out   vss  {cwire}
.ends enable_load

*-----------------------------------------------------------------------
* Supply, pads and run
*-----------------------------------------------------------------------
* The supply ramps from zero around 150 ps and the transient skips the
* operating point. Pad a starts low and pad b high, so one flop powers
* up with its master transparent and the other with its slave. Each
* run rises and falls 50 ps after a falling edge of its pad, as the
* controller drives it.
Bsupply supply 0   V={vdd}*0.5*(1+tanh((time-150p)/30p))
Vdd     supply vdd 0
Bpada   pada   0   V={vdd/2}*(1+tanh(sharp*sin(2*pi*(time-1n)/tper)))
Bpadb   padb   0   V={vdd/2}*(1+tanh(sharp*sin(2*pi*(time-3n)/tper)))
Bruna   runa   0   V={vdd/2}*(tanh((time-7.05n)/tau)-tanh((time-15.05n)/tau))
Brunb   runb   0   V={vdd/2}*(tanh((time-9.05n)/tau)-tanh((time-17.05n)/tau))
Vhalf   half   0   {vdd/2}

.subckt case vdd vss pad run q refclk
Rpad    pad   ref   50
Cpin    ref   vss   100f
Xbuf    vdd vss ref refclk reference_buffer
Xdut    vdd vss refclk run q start_flop
Xload   vdd vss q enable_load
Cw_ref  ref   vss   {cwire}
Cw_clk  refclk vss  {cwire}
.ends case

Xa      vdd 0 pada runa qa clka case
Xb      vdd 0 padb runb qb clkb case

*-----------------------------------------------------------------------
* Measurements
*-----------------------------------------------------------------------
* q must stay low from the supply ramp until the rising edge after run
* rises (9 ns for case a, 11 ns for b), reach the supply, and fall on
* the rising edge after run falls (17 and 19 ns).
.control
tran 1p 20n uic
let h = v(half)[length(v(half))-1]
let failures = 0
foreach c a b
  meas tran early max v(q$c) from=0.4n to=8.9n
  let first = -1
  let last = -1
  meas tran first when v(q$c)=$&h rise=1
  meas tran last when v(q$c)=$&h fall=1
  meas tran clk_rise when v(clk$c)=$&h rise=1 from=first-1n
  meas tran clk_fall when v(clk$c)=$&h rise=1 from=last-1n
  meas tran qtop max v(q$c) from=first+0.2n to=last-0.2n
  let rise_ps = (first - clk_rise)*1e12
  let fall_ps = (last - clk_fall)*1e12
  let early_pct = early/(2*h)*100
  echo "powerup_q_pct_$c = $&early_pct"
  echo "clock_to_rise_ps_$c = $&rise_ps"
  echo "clock_to_fall_ps_$c = $&fall_ps"
  if early > 0.1*2*h or qtop < 0.95*2*h
    let failures = failures + 1
  end
  if rise_ps < 0 or rise_ps > 200 or fall_ps < 0 or fall_ps > 200
    let failures = failures + 1
  end
end
echo "failures = $&failures"
.endc
.end
