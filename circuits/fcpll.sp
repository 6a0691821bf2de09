*-----------------------------------------------------------------------
* fcpll.sp    Forwarded-clock PLL top level
*-----------------------------------------------------------------------
* The controller is logic, co-simulated beside this level, so the codes,
* the standby controls, the force controls and the clocks that it reads
* are pins here.
.subckt fcpll vdd vss ref ck ckb
+ band0 band1 band2 band3 band4 band5
+ trim0 trim1 trim2 trim3 trim4 trim5
+ sel0 sel1 sel2 duty0 duty1 duty2 duty3
+ run div_enable pfd_enable pump_enable duty_enable gate refclk inwin
+ pclk force2 force1 force0
+ hold_code0 hold_code1 hold_code2 hold_code3 hold_code4 hold_code5 hold_code6
+ hold_up hold_down hold_above

* reference and phase detector
Xrefbuf  vdd vss ref refclk                                  reference_buffer
Xreplica vdd vss refclk ref_pfd                             restart_replica
Xpfd     vdd vss ref_pfd div pfd_enable up upb dn dnb        pfd
Xwindow  vdd vss up dn inwin                                 lock_window

* pump and filter
Xbias    vdd vss ib_cp ib_dcc                                bias
Xpump    vdd vss up upb dn dnb ib_cp
+        trim0 trim1 trim2 trim3 trim4 trim5 pump_enable vctrl charge_pump
Xfilter  vdd vss vctrl                                       loop_filter
Xforce   vdd vss vctrl force2 force1 force0                   vctrl_force

* oscillator and divider
Xstart   vdd vss refclk run ring_run                         start_flop
Xvco     vdd vss vctrl band0 band1 band2 band3 band4 band5
+        ring_run out_div out_dcc                            vco
Xpre     vdd vss out_div mc div_enable pclk                  prescaler
Xcount   vdd vss pclk sel0 sel1 sel2 div_enable mc div       swallow_counter

* duty-cycle corrector and output
Xslope   vdd vss out_dcc vc ck_hd ck_ld                      slope_modifier
Xcombine vdd vss ck_hd ck_ld ck_o ck_ob                      pulse_combiner
Xout     vdd vss ck_o ck_ob gate ck ckb ck_ready             output_buffer
Xduty    vdd vss ck ckb ck_o ck_ob duty0 duty1 duty2 duty3
+        duty_enable ck_ready ib_dcc vc summing              duty_pump
Xhold    vdd vss refclk vc summing
+        hold_code0 hold_code1 hold_code2 hold_code3 hold_code4 hold_code5 hold_code6
+        hold_up hold_down hold_above                        duty_hold
.ends fcpll
