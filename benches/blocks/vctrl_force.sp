vctrl_force block bench
*-----------------------------------------------------------------------
* vctrl_force.sp    Tap levels, settling, leakage and power of vctrl
*-----------------------------------------------------------------------
.include header.spice
.include ../../circuits/vctrl_force.sp
.include ../../circuits/loop_filter.sp

.csparam vsup={vdd}

*-----------------------------------------------------------------------
* Settings
*-----------------------------------------------------------------------
* The static code is set with alterparam. The stepped code runs the tap
* sequence 3 1 2 3 4 5 4 3 2 1 3 5 3 2 4 2 with 2 us on each tap; each
* step is read 512 ns (128 reference cycles) after the code changes
* against the level at the end of its 2 us.
.param code2=0 code1=0 code0=0 stepped=0
.param hi={stepped*vdd}
.param rdrive=1e9

*-----------------------------------------------------------------------
* Supply and code
*-----------------------------------------------------------------------
Vdd      vdd     0       {vdd}
Vcode2   force2  step2   {code2*vdd}
Vcode1   force1  step1   {code1*vdd}
Vcode0   force0  step0   {code0*vdd}
Vstep2   step2   0       pwl(0 0 8u 0 8.00002u {hi} 14u {hi} 14.00002u 0 22u 0 22.00002u {hi} 24u {hi} 24.00002u 0 28u 0 28.00002u {hi} 30u {hi} 30.00002u 0)
Vstep1   step1   0       pwl(0 {hi} 2u {hi} 2.00002u 0 4u 0 4.00002u {hi} 8u {hi} 8.00002u 0 14u 0 14.00002u {hi} 18u {hi} 18.00002u 0 20u 0 20.00002u {hi} 22u {hi} 22.00002u 0 24u 0 24.00002u {hi} 28u {hi} 28.00002u 0 30u 0 30.00002u {hi})
Vstep0   step0   0       pwl(0 {hi} 4u {hi} 4.00002u 0 6u 0 6.00002u {hi} 8u {hi} 8.00002u 0 10u 0 10.00002u {hi} 12u {hi} 12.00002u 0 14u 0 14.00002u {hi} 16u {hi} 16.00002u 0 18u 0 18.00002u {hi} 26u {hi} 26.00002u 0)

*-----------------------------------------------------------------------
* Block, filter and drive
*-----------------------------------------------------------------------
Xforce   vdd  0  vctrl  force2  force1  force0  vctrl_force
Xfilter  vdd  0  vctrl  loop_filter
Vdrive   drive  0      0.35
Vsense   drive  sense  0
Rdrive   sense  vctrl  {rdrive}

.control
set noaskquit

*-----------------------------------------------------------------------
* Tap levels, codes 1 to 5
*-----------------------------------------------------------------------
* Each error is against the ideal ratio of the supply, k/28 for code
* k - 11 (12/28 to 16/28).
let code = 1
let tap_worst_mv = 0
while code <= 5
  let bit2 = floor(code / 4)
  let bit1 = floor(code / 2) - 2 * bit2
  let bit0 = code - 2 * floor(code / 2)
  alterparam code2=$&bit2
  alterparam code1=$&bit1
  alterparam code0=$&bit0
  reset
  op
  let error_mv = 1e3 * (v(vctrl) - vsup * (code + 11) / 28)
  set tap = "$&code"
  echo tap{$tap}_error_mv = $&error_mv
  if abs(error_mv) > tap_worst_mv
    let tap_worst_mv = abs(error_mv)
  end
  if code = 3
    let ladder_uw = -1e6 * vsup * i(vdd)
    echo "ladder_uw = $&ladder_uw"
  end
  let code = code + 1
end
echo "tap_worst_mv = $&tap_worst_mv"

*-----------------------------------------------------------------------
* Off leakage, code 0 over the vctrl window
*-----------------------------------------------------------------------
alterparam code2=0
alterparam code1=0
alterparam code0=0
alterparam rdrive=1m
reset
let vtop = vsup - 0.2
let vstep = (vtop - 0.2) / 12
let vstop = vtop + vstep / 100
set sweep = "0.2 $&vstop $&vstep"
dc vdrive $sweep
let leak_pa = 1e12 * i(vsense)
print v(vctrl) leak_pa
let leak_na = 1e-3 * vecmax(abs(leak_pa))
echo "leak_na = $&leak_na"

*-----------------------------------------------------------------------
* Codes 6 and 7 close nothing
*-----------------------------------------------------------------------
* Their current at either end of the window stays at the leakage level.
alterparam code2=1
alterparam code1=1
alterparam code0=0
reset
dc vdrive $sweep
let leak6_pa = 1e12 * i(vsense)
let leak6_na = 1e-3 * vecmax(abs(leak6_pa))
echo "code6_na = $&leak6_na"
alterparam code0=1
reset
dc vdrive $sweep
let leak7_pa = 1e12 * i(vsense)
let leak7_na = 1e-3 * vecmax(abs(leak7_pa))
echo "code7_na = $&leak7_na"

*-----------------------------------------------------------------------
* Settling through the filter
*-----------------------------------------------------------------------
* The run starts settled on tap 3. The steps fall into three groups:
* neighbours, centre to taps 1 and 5, and two taps apart.
alterparam code2=0
alterparam code1=0
alterparam code0=0
alterparam rdrive=1e9
alterparam stepped=1
reset
tran 1n 32u
let step = 1
let neighbour_mv = 0
let centre_mv = 0
let double_mv = 0
while step <= 15
  let at_read = step * 2u + 512n
  let at_final = step * 2u + 1990n
  meas tran level_read find v(vctrl) at=$&at_read
  meas tran level_final find v(vctrl) at=$&at_final
  let error_mv = 1e3 * abs(level_read - level_final)
  set number = "$&step"
  echo step{$number}_mv = $&error_mv
  if step = 1 | step = 11
    if error_mv > centre_mv
      let centre_mv = error_mv
    end
  else
    if step = 10 | step = 12 | step = 14 | step = 15
      if error_mv > double_mv
        let double_mv = error_mv
      end
    else
      if error_mv > neighbour_mv
        let neighbour_mv = error_mv
      end
    end
  end
  let step = step + 1
end
echo "settle_neighbour_mv = $&neighbour_mv"
echo "settle_centre_mv = $&centre_mv"
echo "settle_two_taps_mv = $&double_mv"
.endc
.end
