* duty_hold block bench, DAC, comparator, servo and held vc
*-----------------------------------------------------------------------
* duty_hold.sp    DAC levels, decisions, packets and drift of the hold
*-----------------------------------------------------------------------

.include header.spice
.include ../../circuits/duty_hold.sp
.include ../../circuits/duty_pump.sp
.include ../../circuits/bias.sp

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
Vck      ck       0   0
Vckb     ckb      0   {vdd}
Vduty0   duty0    0   {vdd}
Vduty1   duty1    0   {vdd}
Vduty2   duty2    0   {vdd}
Vduty3   duty3    0   0
Vhold    hold     0   {vdd}
Xduty    vdd 0 ck ckb duty0 duty1 duty2 duty3 hold ib_dcc vc summing duty_pump

*-----------------------------------------------------------------------
* Code and servo lines
*-----------------------------------------------------------------------
* With stepping, the code counts up by one on each falling refclk edge
* from 3 ns, for the DAC levels.
.param stepping=0
Bcount   count 0 V={code}+{stepping}*min(floor(max(time-3e-9,0)/4e-9+1e-6),127)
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
Bup      hold_up   0  V={vdd*upforce} + {servo}*v(up_l)
Bdown    hold_down 0  V={vdd*downforce} + {servo}*v(down_l)

Vhdd     hdd 0 {vdd}
Xhold    hdd 0 refclk vc summing
+        hold_code0 hold_code1 hold_code2 hold_code3 hold_code4 hold_code5 hold_code6
+        hold_up hold_down hold_above duty_hold

.ic v(vc)={vstart} v(summing)={sumstart} v(hold_above)={above*vdd}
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
.endc

.end
