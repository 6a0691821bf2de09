* duty_pump block bench, zero-crossing duty by code and clock rate
*-----------------------------------------------------------------------
* duty_pump.sp    Zero-crossing duty of the duty pump by code
*-----------------------------------------------------------------------

.include header.spice
.include ../../circuits/duty_pump.sp
.include ../../circuits/bias.sp

.param freq=4.5e9 duty=0.5 code=7 sharp=6

*-----------------------------------------------------------------------
* Supply, bias and clocks
*-----------------------------------------------------------------------
* ck and ckb start low and high and cross half supply a duty share of
* each period apart, with tanh edges of about 15 ps and no corner.
Vdd     vdd    0      {vdd}
Xbias   vdd    0      ib_cp ib_dcc bias
Ncp     ib_cp  ib_cp  0 0 nmos_lvt l=40n nfin=6
Bck     ck_src  0     V={vdd/2}*(1+tanh(sharp*(-cos(2*pi*freq*time)-cos(pi*duty))))
Bckb    ckb_src 0     V={vdd/2}*(1-tanh(sharp*(-cos(2*pi*freq*time)-cos(pi*duty))))
Rck     ck_src  ck    100
Rckb    ckb_src ckb   100
Cck     ck      0     100f
Cckb    ckb     0     100f

*-----------------------------------------------------------------------
* Code and hold
*-----------------------------------------------------------------------
Vduty0  duty0  0  {vdd*(code-2*floor(code/2))}
Vduty1  duty1  0  {vdd*(floor(code/2)-2*floor(code/4))}
Vduty2  duty2  0  {vdd*(floor(code/4)-2*floor(code/8))}
Vduty3  duty3  0  {vdd*floor(code/8)}
Vhold   hold   0  0

Xduty   vdd 0 ck ckb duty0 duty1 duty2 duty3 hold ib_dcc vc duty_pump

.ic v(vc)=0.35 v(xduty.summing)=0.39
.tran 2p 4n

*-----------------------------------------------------------------------
* vc slope at two duties around each target
*-----------------------------------------------------------------------
* The summing node starts near the reference, where the integrator holds
* it. vc then moves at a rate set by the net pump charge, so the duty at which
* the rate crosses zero is the duty that the pump settles the loop to.
.control
set noaskquit
echo "zero    freq_ghz code target_pct zero_pct error_pct"
foreach f 3.5e9 4.5e9
  foreach c 0 7 15
    let target = (25 + $c)/64
    let below = target - 0.02
    let above = target + 0.02
    set below = $&below
    set above = $&above
    set target = $&target
    alterparam freq=$f
    alterparam code=$c
    alterparam duty=$below
    reset
    run
    meas tran va find v(vc) at=2n
    meas tran vb find v(vc) at=4n
    let rate = vb - va
    set rate_below = $&rate
    destroy all
    alterparam duty=$above
    reset
    run
    meas tran va find v(vc) at=2n
    meas tran vb find v(vc) at=4n
    let rate_above = vb - va
    let zero = 100*($below + 0.04*$rate_below/($rate_below - rate_above))
    let error = zero - 100*$target
    let fg = $f/1e9
    let tp = 100*$target
    echo "zero    $&fg $c $&tp $&zero $&error"
    destroy all
  end
end
.endc

.end
