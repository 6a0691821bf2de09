output_buffer block bench
*-----------------------------------------------------------------------
* output_buffer.sp    Ring restart through the corrector and clock gate
*-----------------------------------------------------------------------
.include header.spice
.include ../../circuits/reference_buffer.sp
.include ../../circuits/start_flop.sp
.include ../../circuits/vco.sp
.include ../../circuits/prescaler.sp
.include ../../circuits/slope_modifier.sp
.include ../../circuits/pulse_combiner.sp
.include ../../circuits/output_buffer.sp

*-----------------------------------------------------------------------
* Bands and lock points
*-----------------------------------------------------------------------
* Band and lock point of the oscillator's band search (model::tune) at
* N = 14 and 18, chosen by the corner's supply: 0.665 V is ss and
* 0.735 V is ff. A crossing of vdd therefore picks the wrong corner.
.param band14  = {vdd < 0.68 ? 7      : vdd > 0.72 ? 62     : 25}
.param vctrl14 = {vdd < 0.68 ? 0.3782 : vdd > 0.72 ? 0.3772 : 0.3489}
.param band18  = {vdd < 0.68 ? 0      : vdd > 0.72 ? 43     : 15}
.param vctrl18 = {vdd < 0.68 ? 0.3604 : vdd > 0.72 ? 0.3564 : 0.3404}

.param n=18 search=1 vcv=0.3
.param band  = {n == 14 ? band14 : band18}
.param vctrl = {n == 14 ? vctrl14 : vctrl18}
.param tper=4n tedge=60p
.param sharp={2.197*tper/(6.283185307*tedge)} tau={20p/2.197}

* vc staircase of the search, level k from 1.5 ns + (k - 1) x hold
.param vfirst=0.175 vstep=0.025 levels=13 hold=1n

*-----------------------------------------------------------------------
* Supply, pad, run and gate
*-----------------------------------------------------------------------
* The pad's rising edges cross half supply at 1 ns + k x 4 ns. In the
* search, run is high from the start and the ring starts on the first
* edge. In a restart, run and gate rise 50 ps after the falling edge at
* 3 ns, as the controller drives them, so the ring starts on the edge at
* 5 ns with the gate already high. gate then falls at 9.05 ns (entry)
* and rises again at 10.05 ns onto the running ring, as at the close
* after a manual start.
Bsupply supply 0   V={vdd}*0.5*(1+tanh((time-150p)/30p))
Vdd     supply vdd 0
Bpad    pad    0   V={vdd/2}*(1+tanh(sharp*sin(2*pi*(time-1n)/tper)))
Rpad    pad    ref 50
Cpin    ref    0   100f
Brun    run    0   V={search > 0.5 ? vdd : vdd/2*(1+tanh((time-3.05n)/tau))}
Bgate   gate   0   V={search > 0.5 ? vdd : vdd/2*(tanh((time-3.05n)/tau)-tanh((time-9.05n)/tau)+1+tanh((time-10.05n)/tau))}
Bvc     vc     0   V={search > 0.5 ? vfirst + vstep*floor(max(0, min(levels - 1, (time - 1.5n)/hold))) : vcv}
Vctrl   vctrl  0   {vctrl}
Vb0     band0  0   {vdd*(floor(band/1)  - 2*floor(band/2))}
Vb1     band1  0   {vdd*(floor(band/2)  - 2*floor(band/4))}
Vb2     band2  0   {vdd*(floor(band/4)  - 2*floor(band/8))}
Vb3     band3  0   {vdd*(floor(band/8)  - 2*floor(band/16))}
Vb4     band4  0   {vdd*(floor(band/16) - 2*floor(band/32))}
Vb5     band5  0   {vdd*(floor(band/32) - 2*floor(band/64))}
Vmc     mc     0   0
Vreset  reset  0   0

*-----------------------------------------------------------------------
* Start path, ring, corrector and gate
*-----------------------------------------------------------------------
Xrefbuf  vdd 0 ref refclk reference_buffer
Xstart   vdd 0 refclk run ring_run start_flop
Xvco     vdd 0 vctrl band0 band1 band2 band3 band4 band5 ring_run out_div out_dcc vco
Xpre     vdd 0 out_div mc reset pclk prescaler
Xslope   vdd 0 out_dcc vc ck_hd ck_ld slope_modifier
Xcombine vdd 0 ck_hd ck_ld ck_o ck_ob pulse_combiner
Xout     vdd 0 ck_o ck_ob gate ck ckb ck_ready output_buffer
Cck      ck  0 100f
Cckb     ckb 0 100f
Cw_ref   ref    0 {cwire}
Cw_clk   refclk 0 {cwire}

.tran 1p 13n uic

*-----------------------------------------------------------------------
* Measurements
*-----------------------------------------------------------------------
* At each N the search finds the vc at which the running ring gives the
* ideal duty of codes 0000 and 1111, and each restart holds vc there.
* A closed duty loop would settle there too, within its linearity, but
* its bias nodes take over 100 ns. A level at which ck stops toggling
* reads -1. Each restart prints every whole pulse from the start to the
* entry and fails on a crossing skew over 1 ps, any ck high or ckb low
* pulse more than 0.5 % of the period under the settled ck pulse, an
* edge over 25 ps, an entry pulse cut short or followed by anything but
* ck low and ckb high, a short first pulse on the running ring, or an
* enable above 10 % of the supply while the ring is stopped.
.control
set noaskquit
let failures = 0

foreach n 14 18

  * vc of each code's ideal duty from the staircase, by interpolation
  alterparam n=$n
  alterparam search=1
  reset
  tran 2p 14.5n uic
  let h = v(vdd)[length(v(vdd)) - 1]/2
  let k = 0
  let duties = vector(13)
  while k < 13
    let tend = 1.5e-9 + (k + 1)*1e-9
    let from = tend - 0.8e-9
    let duties[k] = -1
    meas tran top max v(ck) from=$&from to=$&tend
    meas tran bottom min v(ck) from=$&from to=$&tend
    if top > 1.8*h and bottom < 0.2*h
      let r1 = 1
      let f1 = 1
      let r2 = 1
      meas tran r1 when v(ck)=$&h rise=1 td=$&from
      meas tran f1 when v(ck)=$&h fall=1 td=$&r1
      meas tran r2 when v(ck)=$&h rise=1 td=$&f1
      if r2 < tend
        let duties[k] = 100*(f1 - r1)/(r2 - r1)
      end
    end
    let k = k + 1
  end
  echo "note: N = $n, ck duty by vc level from 0.175 V in steps of 25 mV (%) $&duties"
  let targets = vector(2)
  let targets[0] = 100*25/64
  let targets[1] = 100*40/64
  let vcs = vector(2)
  let j = 0
  while j < 2
    let vcs[j] = -1
    let target = targets[j]
    let k = 1
    while k < 13
      if vcs[j] < 0
        if duties[k - 1] > 0 and duties[k] >= target and duties[k - 1] < target
          let vcs[j] = 0.175 + 0.025*(k - 1 + (target - duties[k - 1])/(duties[k] - duties[k - 1]))
        end
      end
      let k = k + 1
    end
    if vcs[j] < 0
      echo "note: N = $n, no vc level gives $&target %"
      let failures = failures + 1
    end
    let j = j + 1
  end
  let vc0 = vcs[0]
  let vc15 = vcs[1]
  echo "vc_code0000_n$n = $&vc0"
  echo "vc_code1111_n$n = $&vc15"
  set vc0 = "$&vc0"
  set vc15 = "$&vc15"
  destroy all

  * restart at each code
  foreach code 0000 1111
    if $code = 0000
      alterparam vcv=$vc0
    else
      alterparam vcv=$vc15
    end
    alterparam search=0
    reset
    tran 1p 13n uic
    let h = v(vdd)[length(v(vdd)) - 1]/2
    let start = 1
    meas tran start when v(refclk)=$&h rise=2
    let off = 9.05e-9
    let again = 10.05e-9

    * every whole pulse from the start to the entry
    let widths = vector(30)
    let lows = vector(30)
    let rises = vector(30)
    let skew_rise = vector(30)
    let skew_fall = vector(30)
    let count = 0
    let entry_rise = -1
    let entry_fall = -1
    let from = start
    let k = 1
    while k <= 30
      let ckr = 1
      let ckf = 1
      meas tran ckr when v(ck)=$&h rise=1 td=$&from
      meas tran ckf when v(ck)=$&h fall=1 td=$&ckr
      if ckf < off
        let cbf = 1
        let cbr = 1
        let inr = 1
        let inf = 1
        let early = ckr - 30e-12
        meas tran cbf when v(ckb)=$&h fall=1 td=$&early
        meas tran cbr when v(ckb)=$&h rise=1 td=$&cbf
        let early = ckr - 60e-12
        meas tran inr when v(ck_o)=$&h rise=1 td=$&early
        meas tran inf when v(ck_o)=$&h fall=1 td=$&inr
        let widths[count] = ckf - ckr
        let lows[count] = cbr - cbf
        let rises[count] = ckr
        let skew_fall[count] = cbf - ckr
        let skew_rise[count] = cbr - ckf
        let at = ckr*1e9
        let wp = (ckf - ckr)*1e12
        let lp = (cbr - cbf)*1e12
        let ip = (inf - inr)*1e12
        let sf = (cbf - ckr)*1e12
        let sr = (cbr - ckf)*1e12
        echo "note: code $code, N = $n, pulse $&k at $&at ns: ck high $&wp ps, ckb low $&lp ps, combiner high $&ip ps, ckb falls $&sf ps after ck rises and rises $&sr ps after ck falls"
        let count = count + 1
        let from = ckf
      else
        if entry_rise < 0
          let entry_rise = ckr
          let entry_fall = ckf
        end
      end
      let k = k + 1
    end
    if count < 8
      echo "note: code $code, N = $n, only $&count whole pulses before the entry"
      let failures = failures + 1
    end

    * settled pulse, mean of the last four
    let period = (rises[count - 1] - rises[count - 5])/4
    let settled = 0
    let settled_low = 0
    let skew_f = 0
    let skew_r = 0
    let j = count - 4
    while j < count
      let settled = settled + widths[j]/4
      let settled_low = settled_low + lows[j]/4
      let skew_f = skew_f + skew_fall[j]/4
      let skew_r = skew_r + skew_rise[j]/4
      let j = j + 1
    end
    let narrow = 1
    let j = 0
    while j < count
      if widths[j] < narrow
        let narrow = widths[j]
      end
      if lows[j] < narrow
        let narrow = lows[j]
      end
      let j = j + 1
    end
    let delay = (rises[0] - start)*1e9
    let held_back = 0
    let t = 1
    meas tran t when v(ck_o)=$&h fall=1 td=$&start
    while t < rises[0] and held_back < 20
      let held_back = held_back + 1
      let next = t + 20e-12
      meas tran t when v(ck_o)=$&h fall=1 td=$&next
    end
    echo "note: code $code, N = $n, the first ck pulse follows $&held_back combiner pulses"
    let pct = 100*settled/period
    let pct_low = 100*settled_low/period
    let short_pct = 100*(settled - narrow)/period
    let skew_f = skew_f*1e12
    let skew_r = skew_r*1e12
    echo "note: code $code, N = $n, period $&period s, settled ck high $&pct % and ckb low $&pct_low %, first ck rise $&delay ns after the start edge"
    echo "skew_fall_ps_{$code}_n$n = $&skew_f"
    echo "skew_rise_ps_{$code}_n$n = $&skew_r"
    echo "short_pct_{$code}_n$n = $&short_pct"
    if abs(skew_f) > 1 or abs(skew_r) > 1
      let failures = failures + 1
    end
    if short_pct > 0.5
      let failures = failures + 1
    end

    * edges at the settled end, 20 to 80 %
    let lo = 0.4*h
    let hi = 1.6*h
    let p1 = rises[count - 4]
    let e1 = 1
    let e2 = 1
    let e3 = 1
    let e4 = 1
    let early = p1 - 30e-12
    meas tran e1 when v(ck)=$&lo rise=1 td=$&early
    meas tran e2 when v(ck)=$&hi rise=1 td=$&early
    meas tran e3 when v(ckb)=$&hi fall=1 td=$&early
    meas tran e4 when v(ckb)=$&lo fall=1 td=$&early
    let ck_edge = (e2 - e1)*1e12
    let ckb_edge = (e4 - e3)*1e12
    echo "edge_ps_{$code}_n$n = $&ck_edge $&ckb_edge"
    if ck_edge > 25 or ckb_edge > 25
      let failures = failures + 1
    end

    * entry: the last pulse is whole, then ck low and ckb high
    let last_rise = rises[count - 1]
    let last_fall = rises[count - 1] + widths[count - 1]
    if entry_rise > 0 and entry_rise < again
      let last_rise = entry_rise
      let last_fall = entry_fall
    end
    let after = last_fall + 30e-12
    meas tran ck_after max v(ck) from=$&after to=$&again
    meas tran ckb_after min v(ckb) from=$&after to=$&again
    let last_short = 100*(settled - (last_fall - last_rise))/period
    let gap = (last_fall - off)*1e12
    echo "note: code $code, N = $n, the last pulse ends $&gap ps after gate falls"
    echo "entry_short_pct_{$code}_n$n = $&last_short"
    if ck_after > 0.2*h or ckb_after < 1.8*h or last_short > 0.5
      let failures = failures + 1
    end

    * gate onto the running ring
    let again_rise = 1
    let again_fall = 1
    meas tran again_rise when v(ck)=$&h rise=1 td=$&again
    meas tran again_fall when v(ck)=$&h fall=1 td=$&again_rise
    let blocked = 0
    meas tran in_count_from when v(ck_o)=$&h fall=1 td=$&again
    let t = in_count_from
    while t < again_rise and blocked < 20
      let blocked = blocked + 1
      let next = t + 20e-12
      meas tran t when v(ck_o)=$&h fall=1 td=$&next
    end
    let again_short = 100*(settled - (again_fall - again_rise))/period
    echo "note: code $code, N = $n, on the running ring the gate passes ck after $&blocked combiner pulses"
    echo "close_short_pct_{$code}_n$n = $&again_short"
    if again_short > 0.5
      let failures = failures + 1
    end

    * stopped ring: the enable stays low
    meas tran en_stopped max v(xout.en) from=3.3e-9 to=$&start
    let en_pct = 100*en_stopped/(2*h)
    echo "stopped_enable_pct_{$code}_n$n = $&en_pct"
    if en_pct > 10
      let failures = failures + 1
    end
    destroy all
  end
end

echo "failures = $&failures"
.endc
.end
