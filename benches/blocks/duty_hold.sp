* duty_hold block bench, DAC, comparator, servo and held vc
*-----------------------------------------------------------------------
* duty_hold.sp    DAC levels, decisions, packets and drift of the hold
*-----------------------------------------------------------------------

.include header.spice
.include ../../circuits/duty_hold.sp
.include ../../circuits/duty_pump.sp
.include ../../circuits/bias.sp
.include ../../circuits/slope_modifier.sp

*-----------------------------------------------------------------------
* Settings
*-----------------------------------------------------------------------
* code is the DAC code, vstart the held vc at the start of a run,
* sumstart the summing node there (the pump's reference) and above the
* start state of the comparator latch. upforce and downforce
* hold a servo line high, and servo closes the servo through the bench
* flop as the controller would.
.param code=0 vstart=0.33 sumstart=0.39 above=0
.param upforce=0 downforce=0 servo=0

*-----------------------------------------------------------------------
* Supply, reference and the held duty pump
*-----------------------------------------------------------------------
* refclk rises at 1 ns and every 4 ns after, with edges of about 20 ps
* through 100 ohm. The pump is held with ck stopped low, as in standby.
* The hold block has its own supply source, for its current.
Vdd      vdd      0   {vdd}
Xbias    vdd      0   ib_cp ib_dcc bias
Ncp      ib_cp    ib_cp 0 0 nmos_lvt l=40n nfin=6
Bref     ref_src  0   V={vdd/2}*(1+tanh(30*(-cos(2*pi*250e6*time))))
Rref     ref_src  refclk 100
Cref     refclk   0   20f
Vduty0   duty0    0   {vdd*(pump-2*floor(pump/2))}
Vduty1   duty1    0   {vdd*(floor(pump/2)-2*floor(pump/4))}
Vduty2   duty2    0   {vdd*(floor(pump/4)-2*floor(pump/8))}
Vduty3   duty3    0   {vdd*floor(pump/8)}
Xduty    vdd 0 ck ckb 0 vdd duty0 duty1 duty2 duty3 enable vdd ib_dcc vc summing duty_pump
Xslope   vdd 0 ck vc ck_hd ck_ld slope_modifier
Chd      ck_hd    0   1f
Cld      ck_ld    0   1f

* running pump
* With clocked set, ck runs at 4.5 GHz at the pump code's target duty
* and the pump's enable falls at th, 40 periods in. ck stops low at the
* first low centre 4 ns later and refclk keeps running. Otherwise ck
* sits low and the pump is held from the start.
.param pump=7 clocked=0
.param period={1/4.5e9}
.param th={40*period}
.param tstop={ceil((th+4e-9)/period)*period}
Bck      ck_src   0   V={clocked*vdd/2}*(1+tanh(6*(-cos({2*pi/period}*time)-{cos(pi*(25+pump)/64)})))*(1-0.5*(1+tanh((time-{tstop})/10p)))
Bckb     ckb_src  0   V={vdd}-v(ck_src)
Rck      ck_src   ck  100
Rckb     ckb_src  ckb 100
Cck      ck       0   100f
Cckb     ckb      0   100f
Venable  enable   0   pwl(0 {vdd*clocked} {th-10p} {vdd*clocked} {th+10p} 0)
Bhold    hold     0   V={vdd}-v(enable)

*-----------------------------------------------------------------------
* Code and servo lines
*-----------------------------------------------------------------------
* With stepping, the code counts up by one on each falling refclk edge
* from 3 ns, for the DAC levels.
.param stepping=0
Bcount   count 0 V={1-converting}*({code}+{stepping}*min(floor(max(time-3e-9,0)/4e-9+1e-6),127)) + {converting}*v(sar_count)
Bcode0   hold_code0 0 V={vdd}*(floor(v(count)+0.5)-2*floor((v(count)+0.5)/2))
Bcode1   hold_code1 0 V={vdd}*(floor((v(count)+0.5)/2)-2*floor((v(count)+0.5)/4))
Bcode2   hold_code2 0 V={vdd}*(floor((v(count)+0.5)/4)-2*floor((v(count)+0.5)/8))
Bcode3   hold_code3 0 V={vdd}*(floor((v(count)+0.5)/8)-2*floor((v(count)+0.5)/16))
Bcode4   hold_code4 0 V={vdd}*(floor((v(count)+0.5)/16)-2*floor((v(count)+0.5)/32))
Bcode5   hold_code5 0 V={vdd}*(floor((v(count)+0.5)/32)-2*floor((v(count)+0.5)/64))
Bcode6   hold_code6 0 V={vdd}*floor((v(count)+0.5)/64)

* bench flop
* The flop samples hold_above on each falling refclk edge and sets the
* servo lines 200 ps later, as the controller's clock-to-output.
Aabove   [hold_above]  [above_d]  tosignal
Aclock   [refclk]      [clock_d]  tosignal
Aflop    above_d clock_n null null down_d up_d flop
Ainvert  clock_d clock_n inverter
Aout     [down_d up_d] [down_l up_l] toline
.model tosignal adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model flop     d_dff(clk_delay=200e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model toline   dac_bridge(out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12)
Bup      hold_up   0  V={vdd*upforce} + {servo}*v(up_l) + {converting}*v(sar_up)
Bdown    hold_down 0  V={vdd*downforce} + {servo}*v(down_l) + {converting}*v(sar_down)

* controller model
* With converting set, the successive approximation and the servo of
* the controller run from the first falling refclk edge after hold
* rises, one edge later than the controller, whose first edge only
* loads the first trial. The code changes on falling edges and the
* comparator decides on the rising edges between.
.param converting=0
Ahold    [hold]  [hold_d] tosignal
Aarm     hold_d  clock_n null null armed armed_n flop
Aarm2    armed   clock_n null null armed2 armed2_n flop
Afirst   [armed armed2_n] trial7 and2
Adisarm  armed   unarmed inverter
Abelow   above_d below_d inverter
Atrial6  trial7 clock_n null unarmed trial6 trial6_n flop
Akeep6   [above_d trial6_n] keep6 or2
Akept6   [sar6 keep6] kept6 and2
Anext6   [kept6 trial7] next6 or2
Asar6    next6 clock_n null unarmed sar6 sar6_n flop
Atrial5  trial6 clock_n null unarmed trial5 trial5_n flop
Akeep5   [above_d trial5_n] keep5 or2
Akept5   [sar5 keep5] kept5 and2
Anext5   [kept5 trial6] next5 or2
Asar5    next5 clock_n null unarmed sar5 sar5_n flop
Atrial4  trial5 clock_n null unarmed trial4 trial4_n flop
Akeep4   [above_d trial4_n] keep4 or2
Akept4   [sar4 keep4] kept4 and2
Anext4   [kept4 trial5] next4 or2
Asar4    next4 clock_n null unarmed sar4 sar4_n flop
Atrial3  trial4 clock_n null unarmed trial3 trial3_n flop
Akeep3   [above_d trial3_n] keep3 or2
Akept3   [sar3 keep3] kept3 and2
Anext3   [kept3 trial4] next3 or2
Asar3    next3 clock_n null unarmed sar3 sar3_n flop
Atrial2  trial3 clock_n null unarmed trial2 trial2_n flop
Akeep2   [above_d trial2_n] keep2 or2
Akept2   [sar2 keep2] kept2 and2
Anext2   [kept2 trial3] next2 or2
Asar2    next2 clock_n null unarmed sar2 sar2_n flop
Atrial1  trial2 clock_n null unarmed trial1 trial1_n flop
Akeep1   [above_d trial1_n] keep1 or2
Akept1   [sar1 keep1] kept1 and2
Anext1   [kept1 trial2] next1 or2
Asar1    next1 clock_n null unarmed sar1 sar1_n flop
Atrial0  trial1 clock_n null unarmed trial0 trial0_n flop
Akeep0   [above_d trial0_n] keep0 or2
Akept0   [sar0 keep0] kept0 and2
Anext0   [kept0 trial1] next0 or2
Asar0    next0 clock_n null unarmed sar0 sar0_n flop
Aphased  [phase trial0] phase_d or2
Aphase   phase_d clock_n null unarmed phase phase_n flop
Aupd     [phase below_d] up_next and2
Adownd   [phase above_d] down_next and2
Aup      up_next   clock_n null unarmed up_q   up_qn   flop
Adown    down_next clock_n null unarmed down_q down_qn flop
Asar     [sar0 sar1 sar2 sar3 sar4 sar5 sar6 up_q down_q] [sar_l0 sar_l1 sar_l2 sar_l3 sar_l4 sar_l5 sar_l6 sar_up sar_down] toline
Bsar     sar_count 0 V=(v(sar_l0)+2*v(sar_l1)+4*v(sar_l2)+8*v(sar_l3)+16*v(sar_l4)+32*v(sar_l5)+64*v(sar_l6))/{vdd}
.model and2     d_and(rise_delay=1e-12 fall_delay=1e-12)
.model or2      d_or(rise_delay=1e-12 fall_delay=1e-12)

Vhdd     hdd 0 {vdd}
Xhold    hdd 0 refclk vc summing
+        hold_code0 hold_code1 hold_code2 hold_code3 hold_code4 hold_code5 hold_code6
+        hold_up hold_down hold_above duty_hold

.ic v(vc)={vstart} v(summing)={sumstart} v(hold_above)={above*vdd}
* The keeping latch holds either state with refclk low, so the operating
* point is told which.
.nodeset v(hold_above)=0
.options rshunt=1e12
.tran 2p 2n

.control
set noaskquit
let vsup = @vdd[dc]
let half = vsup/2

* The summing node starts at the pump's reference, so that the held vc
* starts where it is set.
op
let reference = v(xduty.reference)
set sumstart = $&reference
destroy all
alterparam sumstart=$sumstart
reset

*-----------------------------------------------------------------------
* DAC levels
*-----------------------------------------------------------------------
* Every code in one transient, read just before the next code, with the
* servo off, and code 64 with the servo line high. The supply current at
* code 0 is read before the first step. Code 0 with the servo off is the
* idle state, where the DAC sits at ground, so the bottom of the range
* is code 1 less one step, and DNL runs from code 1. Steps are in mV and
* DNL in steps of the mean step.
alterparam stepping=1
reset
tran 10p 515n 0 100p
meas tran supply_idle avg i(vhdd) from=0.5n to=2.5n
let sample = vector(128)
let code_i = 0
while code_i < 128
  let at = (2.9 + 4*code_i)*1e-9
  meas tran lv find v(xhold.level) at=$&at
  let sample[code_i] = lv
  let code_i = code_i + 1
end
meas tran supply_mid avg i(vhdd) from=255.5n to=258.5n
setplot const
let levels = tran1.sample
let idle_current = -tran1.supply_idle
let code64_current = -tran1.supply_mid
destroy all
alterparam stepping=0
reset
let step = (levels[127] - levels[1])/126
let worst_dnl = 0
let code_i = 2
while code_i < 128
  let dnl = abs((levels[code_i] - levels[code_i - 1])/step - 1)
  if dnl > worst_dnl
    let worst_dnl = dnl
  end
  let code_i = code_i + 1
end
alterparam upforce=1
alterparam code=64
reset
op
let servo_level = v(xhold.level)
set mid_servo = $&servo_level
destroy all
alterparam upforce=0
alterparam code=0
reset
let mid_off = levels[64]
let bottom = levels[1] - step
let off_level = levels[0]
let top = levels[127]
let step_mv = 1000*step
let half_mv = 1000*($mid_servo - mid_off)
let pump_idle_ua = 1e6*idle_current
let code64_ua = 1e6*code64_current
echo "dac     bottom_v top_v step_mv worst_dnl half_step_mv idle_level_v"
echo "dac     $&bottom $&top $&step_mv $&worst_dnl $&half_mv $&off_level"
echo "supply  current_code0_ua current_code64_ua"
echo "supply  $&pump_idle_ua $&code64_ua"

*-----------------------------------------------------------------------
* Decisions one step either side of vc
*-----------------------------------------------------------------------
* vc is held at the level of code k, and the comparator sees codes
* k - 1 and k + 1, with its latch started in the wrong state. vc less
* each level is printed in mV. Each decision is read 1 ns after the
* rising edge at 5 ns and just before the next, and the delay is from
* the 1 ns edge to the latch crossing.
echo "decide  code vc_v below_mv below_1ns below_late delay_ps above_mv above_1ns above_late delay_ps"
foreach k 16 64 112
  let vk = levels[$k]
  set vk = $&vk
  let kl = $k - 1
  let kh = $k + 1
  let gap_low = 1000*(levels[$k] - levels[$k - 1])
  let gap_high = 1000*(levels[$k + 1] - levels[$k])
  set kl = $&kl
  set kh = $&kh
  set gap_low = $&gap_low
  set gap_high = $&gap_high
  alterparam vstart=$vk
  alterparam code=$kl
  alterparam above=0
  reset
  tran 2p 8.9n 0 10p
  meas tran held find v(vc) at=0.9n
  meas tran lo1 find v(hold_above) at=6n
  meas tran lo2 find v(hold_above) at=8.9n
  meas tran lodelay when v(hold_above)=$&half rise=1
  let lod = 1e12*(lodelay - 1e-9)
  let margin_low = 1000*(held - $vk) + $gap_low
  set held = $&held
  set lo1 = $&lo1
  set lo2 = $&lo2
  set lod = $&lod
  set margin_low = $&margin_low
  destroy all
  alterparam code=$kh
  alterparam above=1
  reset
  tran 2p 8.9n 0 10p
  meas tran hi1 find v(hold_above) at=6n
  meas tran hi2 find v(hold_above) at=8.9n
  meas tran hidelay when v(hold_above)=$&half fall=1
  let hid = 1e12*(hidelay - 1e-9)
  let margin_high = 1000*($held - $vk) - $gap_high
  echo "decide  $k $held $margin_low $lo1 $lo2 $lod $&margin_high $&hi1 $&hi2 $&hid"
  destroy all
end

*-----------------------------------------------------------------------
* Packets
*-----------------------------------------------------------------------
* Twenty packets each way at code 64, read between 0.8 and 80.8 ns.
echo "packet  up_mv down_mv"
let vk = levels[64]
set vk = $&vk
alterparam vstart=$vk
alterparam code=64
alterparam above=0
alterparam upforce=1
reset
tran 10p 81n 0 50p
meas tran ua find v(vc) at=0.8n
meas tran ub find v(vc) at=80.8n
let up_packet = 1000*(ub - ua)/20
set up_packet = $&up_packet
destroy all
alterparam upforce=0
alterparam downforce=1
reset
tran 10p 81n 0 50p
meas tran da find v(vc) at=0.8n
meas tran db find v(vc) at=80.8n
let down_packet = 1000*(db - da)/20
echo "packet  $up_packet $&down_packet"
destroy all
alterparam downforce=0

*-----------------------------------------------------------------------
* Conversion, then 2 us of hold
*-----------------------------------------------------------------------
* A successive approximation as the controller runs it, one trial a
* run, from vc at vstart. Then 2 us with the servo off at code 0 and
* with it on at the code found. Drift is in mV from 10 ns, and the
* servo's ripple is read over its last 100 ns.
set vhold = 0.33
alterparam vstart=$vhold
set result = 0
foreach weight 64 32 16 8 4 2 1
  let trial = $result + $weight
  set trial = $&trial
  alterparam code=$trial
  reset
  tran 2p 1.9n
  meas tran decision find v(hold_above) at=1.9n
  if decision > half
    set result = $trial
  end
  destroy all
end
echo "convert vstart_v code"
echo "convert $vhold $result"
echo "drift   servo vc_10ns_v vc_2us_v drift_mv ripple_mv"
alterparam code=0
reset
tran 20p 2u 0 200p
meas tran va find v(vc) at=10n
meas tran vb find v(vc) at=2u
let drift = 1000*(vb - va)
echo "drift   off $&va $&vb $&drift 0"
destroy all
alterparam code=$result
alterparam servo=1
reset
tran 20p 2u 0 200p
meas tran va find v(vc) at=10n
meas tran vb find v(vc) at=2u
meas tran vmax max v(vc) from=1.9u to=2u
meas tran vmin min v(vc) from=1.9u to=2u
let drift = 1000*(vb - va)
let ripple = 1000*(vmax - vmin)
echo "drift   on $&va $&vb $&drift $&ripple"
destroy all
*-----------------------------------------------------------------------
* Drift through hold entry
*-----------------------------------------------------------------------
* The pump runs at code 1111 with vc and the summing node preset to the
* reference, then holds. vc is read 1 ns after ck stops and 150 ns
* later, with the hold block idle (case 0), at code 96 and with the
* controller model converting and running the servo (case 128). The held figures
* are the largest moves from the first reading over those 150 ns, in
* mV, against the DAC step.
echo "entry   case vc_entry_v move_150ns_mv low_mv high_mv"
let per = 1/4.5e9
let tstop = ceil((40*per + 4e-9)/per)*per
let tfirst = tstop + 1e-9
let tlast = tfirst + 150e-9
let tend = tlast + 1e-9
alterparam clocked=1
alterparam pump=15
alterparam vstart=$sumstart
alterparam upforce=0
alterparam downforce=0
alterparam servo=0
foreach run 0 96 128
  alterparam code=$run
  alterparam converting=0
  if $run = 128
    alterparam code=0
    alterparam converting=1
  end
  reset
  tran 5p $&tend 0 5p
  meas tran ve find v(vc) at=$&tfirst
  meas tran vl find v(vc) at=$&tlast
  meas tran vmin min v(vc) from=$&tfirst to=$&tlast
  meas tran vmax max v(vc) from=$&tfirst to=$&tlast
  let move = 1000*(vl - ve)
  let low = 1000*(vmin - ve)
  let high = 1000*(vmax - ve)
  echo "entry   $run $&ve $&move $&low $&high"
  destroy all
end
.endc

.end
