* duty_pump block bench, zero-crossing duty by code and hold
*-----------------------------------------------------------------------
* duty_pump.sp    Zero-crossing duty and hold of the duty pump
*-----------------------------------------------------------------------

.include header.spice
.include ../../circuits/duty_pump.sp
.include ../../circuits/bias.sp

.param freq=4.5e9 duty=0.5 code=7 sharp=6
.param holding=0 phase=0

*-----------------------------------------------------------------------
* Hold timing
*-----------------------------------------------------------------------
* Hold rises at th, a phase share of a period after a low ck centre. As
* the gate would, ck stops low at the first low centre 4 ns later and
* starts again 8 ns after that, and hold falls 4 ns after the start at
* the same phase as it rose. Without holding, neither happens in a run.
.param period={1/freq}
.param th={(40+phase)*period}
.param tstop={ceil((th+4e-9)/period)*period + (1-holding)}
.param tstart={tstop + 36*period}
.param trel={th + ceil((tstart + 4e-9 - th)/period)*period}

*-----------------------------------------------------------------------
* Supply, bias and clocks
*-----------------------------------------------------------------------
* ck and ckb start low and high and cross half supply a duty share of
* each period apart, with tanh edges of about 15 ps and no corner. The
* gate window switches where ck is already low, so it cuts no pulse.
Vdd     vdd    0      {vdd}
Xbias   vdd    0      ib_cp ib_dcc bias
Ncp     ib_cp  ib_cp  0 0 nmos_lvt l=40n nfin=6
Bck     ck_src  0     V={vdd/2}*(1+tanh(sharp*(-cos(2*pi*freq*time)-cos(pi*duty))))*(1-0.5*(1+tanh((time-tstop)/10p))+0.5*(1+tanh((time-tstart)/10p)))
Bckb    ckb_src 0     V={vdd}-v(ck_src)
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
Venable enable 0  pwl(0 {vdd} {th-10p} {vdd} {th+10p} {(1-holding)*vdd} {trel-10p} {(1-holding)*vdd} {trel+10p} {vdd})

Xduty   vdd 0 ck ckb 0 vdd duty0 duty1 duty2 duty3 enable vdd ib_dcc vc summing duty_pump

.ic v(vc)=0.35 v(summing)=0.39
.tran 2p 4n

.control
set noaskquit

*-----------------------------------------------------------------------
* vc slope at two duties around each target
*-----------------------------------------------------------------------
* The summing node starts near the reference, where the integrator holds
* it. vc then moves at a rate set by the net pump charge, so the duty at which
* the rate crosses zero is the duty that the pump settles the loop to.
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

*-----------------------------------------------------------------------
* Hold and release at 4.5 GHz
*-----------------------------------------------------------------------
* Each code runs at its target duty, with hold rising in the middle of
* ck low (phase 0) and of ck high (phase 0.5). The drift of vc over the
* four periods before hold is taken off the release step, which is read
* four periods after release at the same phase. Moves are in mV.
echo "hold    code phase move_1ns_mv move_10ns_mv release_step_mv drift_4_periods_mv"
alterparam freq=4.5e9
alterparam holding=1
foreach c 0 7 15
  foreach p 0 0.5
    let target = (25 + $c)/64
    set target = $&target
    alterparam code=$c
    alterparam duty=$target
    alterparam phase=$p
    reset
    let per = 1/4.5e9
    let th = (40 + $p)*per
    let tstop = ceil((th + 4e-9)/per)*per
    let tstart = tstop + 36*per
    let trel = th + ceil((tstart + 4e-9 - th)/per)*per
    let tend = trel + 6*per
    let tpre = th - 4*per
    let t1 = th + 1e-9
    let t10 = th + 10e-9
    let tpost = trel + 4*per
    tran 2p $&tend
    meas tran vpre find v(vc) at=$&tpre
    meas tran vh find v(vc) at=$&th
    meas tran v1 find v(vc) at=$&t1
    meas tran v10 find v(vc) at=$&t10
    meas tran vr find v(vc) at=$&trel
    meas tran vpost find v(vc) at=$&tpost
    let drift = 1000*(vh - vpre)
    let move1 = 1000*(v1 - vh)
    let move10 = 1000*(v10 - vh)
    let release = 1000*(vpost - vr) - drift
    echo "hold    $c $p $&move1 $&move10 $&release $&drift"
    destroy all
  end
end
.endc

.end
