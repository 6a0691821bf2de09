*-----------------------------------------------------------------------
* duty_pump.sp    Programmable duty pump with vc integrator and hold
*-----------------------------------------------------------------------

*-----------------------------------------------------------------------
* Unit cells
*-----------------------------------------------------------------------
* Every unit carries about 140 mV on its resistor, so a 10 mV threshold
* offset moves its current by about 4 %.

.subckt duty_pump_up_source vdd vss drain gate
.param fa=1.755e-16 fp=6.7e-8
Rdegen         vss degenerated {56k*rscale}
Nsource        drain gate degenerated vss nmos_lvt l=150n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ 150 nm: higher gate drive, lower offset
Cw_degenerated degenerated vss {cwire}
.ends duty_pump_up_source

.subckt duty_pump_down_source vdd vss drain gate
.param fa=1.755e-16 fp=6.7e-8
Rdegen         vdd degenerated {36k*rscale}
Nsource        drain gate degenerated vdd pmos_lvt l=150n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ 36k: leaves the drain headroom above the reference
Cw_degenerated degenerated vss {cwire}
.ends duty_pump_down_source

*-----------------------------------------------------------------------
* Gates
*-----------------------------------------------------------------------

.subckt duty_pump_inv vdd vss a y
.param fa=1.755e-16 fp=6.7e-8
Nn   y a vss vss nmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ static control
Np   y a vdd vdd pmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ static control
Cw_y y vss {cwire}
.ends duty_pump_inv

.subckt duty_pump_driver vdd vss a y
.param fa=1.755e-16 fp=6.7e-8
Nn   y a vss vss nmos_lvt l=20n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ 4 fins: turns 60 fins of fixed-group switches within 40 ps
Np   y a vdd vdd pmos_lvt l=20n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ 4 fins: turns 60 fins of fixed-group switches within 40 ps
Cw_y y vss {cwire}
.ends duty_pump_driver

.subckt duty_pump_nand vdd vss a b y
.param fa=1.755e-16 fp=6.7e-8
Nna  y     a vss1  vss nmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ static control
Nnb  vss1  b vss   vss nmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ static control
Npa  y     a vdd   vdd pmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ static control
Npb  y     b vdd   vdd pmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ static control
Cw_y    y    vss {cwire}
Cw_vss1 vss1 vss {cwire}
.ends duty_pump_nand

.subckt duty_pump_nor vdd vss a b y
.param fa=1.755e-16 fp=6.7e-8
Nna  y     a vss   vss nmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ static control
Nnb  y     b vss   vss nmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ static control
Npa  y     a vdd1  vdd pmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ static control
Npb  vdd1  b vdd   vdd pmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ static control
Cw_y    y    vss {cwire}
Cw_vdd1 vdd1 vss {cwire}
.ends duty_pump_nor

* Bias lines
* The pass pair and the line capacitor keep the sources' gate kick off
* ib and vbp. The sources run through hold, so that release finds every
* gate and drain at its operating point.
.subckt duty_pump_nline vdd vss bias line
.param fa=1.755e-16 fp=6.7e-8
Npass   line vdd bias vss nmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ static pass
Nppass  line vss bias vdd pmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ static pass
Cline   line vss {200f*cscale}
Cw_line line vss {cwire}
.ends duty_pump_nline

.subckt duty_pump_pline vdd vss bias line
.param fa=1.755e-16 fp=6.7e-8
Npass   line vdd bias vss nmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ static pass
Nppass  line vss bias vdd pmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ static pass
Cline   line vdd {200f*cscale}
Cw_line line vss {cwire}
.ends duty_pump_pline

*-----------------------------------------------------------------------
* Duty pump
*-----------------------------------------------------------------------

.subckt duty_pump vdd vss ck ckb combined combinedb duty0 duty1 duty2 duty3 enable ready ib vc summing
.param fa=1.755e-16 fp=6.7e-8

* unit bias
Xdiode1 vdd vss ib ib duty_pump_up_source
Xdiode2 vdd vss ib ib duty_pump_up_source
Xdiode3 vdd vss ib ib duty_pump_up_source
Xdiode4 vdd vss ib ib duty_pump_up_source

* down bias
* Each of five replica groups feeds the reference node through its own
* switch, and the follower sets vbp where the down units match the up
* units at the reference. The groups share no device that sets current.
Xfeed1_1 vdd vss feed1 ib duty_pump_up_source
Xfeed1_2 vdd vss feed1 ib duty_pump_up_source
Xfeed1_3 vdd vss feed1 ib duty_pump_up_source
Xfeed1_4 vdd vss feed1 ib duty_pump_up_source
Xfeed1_5 vdd vss feed1 ib duty_pump_up_source
Xfeed1_6 vdd vss feed1 ib duty_pump_up_source
Xfeed1_7 vdd vss feed1 ib duty_pump_up_source
Xfeed1_8 vdd vss feed1 ib duty_pump_up_source
Xmatch1_1 vdd vss match1 vbp duty_pump_down_source
Xmatch1_2 vdd vss match1 vbp duty_pump_down_source
Xmatch1_3 vdd vss match1 vbp duty_pump_down_source
Xmatch1_4 vdd vss match1 vbp duty_pump_down_source
Xmatch1_5 vdd vss match1 vbp duty_pump_down_source
Xmatch1_6 vdd vss match1 vbp duty_pump_down_source
Xmatch1_7 vdd vss match1 vbp duty_pump_down_source
Xmatch1_8 vdd vss match1 vbp duty_pump_down_source
Xfeed2_1 vdd vss feed2 ib duty_pump_up_source
Xfeed2_2 vdd vss feed2 ib duty_pump_up_source
Xfeed2_3 vdd vss feed2 ib duty_pump_up_source
Xfeed2_4 vdd vss feed2 ib duty_pump_up_source
Xfeed2_5 vdd vss feed2 ib duty_pump_up_source
Xfeed2_6 vdd vss feed2 ib duty_pump_up_source
Xfeed2_7 vdd vss feed2 ib duty_pump_up_source
Xfeed2_8 vdd vss feed2 ib duty_pump_up_source
Xmatch2_1 vdd vss match2 vbp duty_pump_down_source
Xmatch2_2 vdd vss match2 vbp duty_pump_down_source
Xmatch2_3 vdd vss match2 vbp duty_pump_down_source
Xmatch2_4 vdd vss match2 vbp duty_pump_down_source
Xmatch2_5 vdd vss match2 vbp duty_pump_down_source
Xmatch2_6 vdd vss match2 vbp duty_pump_down_source
Xmatch2_7 vdd vss match2 vbp duty_pump_down_source
Xmatch2_8 vdd vss match2 vbp duty_pump_down_source
Xfeed3_1 vdd vss feed3 ib duty_pump_up_source
Xfeed3_2 vdd vss feed3 ib duty_pump_up_source
Xfeed3_3 vdd vss feed3 ib duty_pump_up_source
Xfeed3_4 vdd vss feed3 ib duty_pump_up_source
Xfeed3_5 vdd vss feed3 ib duty_pump_up_source
Xfeed3_6 vdd vss feed3 ib duty_pump_up_source
Xfeed3_7 vdd vss feed3 ib duty_pump_up_source
Xfeed3_8 vdd vss feed3 ib duty_pump_up_source
Xmatch3_1 vdd vss match3 vbp duty_pump_down_source
Xmatch3_2 vdd vss match3 vbp duty_pump_down_source
Xmatch3_3 vdd vss match3 vbp duty_pump_down_source
Xmatch3_4 vdd vss match3 vbp duty_pump_down_source
Xmatch3_5 vdd vss match3 vbp duty_pump_down_source
Xmatch3_6 vdd vss match3 vbp duty_pump_down_source
Xmatch3_7 vdd vss match3 vbp duty_pump_down_source
Xmatch3_8 vdd vss match3 vbp duty_pump_down_source
Xfeed4_1 vdd vss feed4 ib duty_pump_up_source
Xfeed4_2 vdd vss feed4 ib duty_pump_up_source
Xfeed4_3 vdd vss feed4 ib duty_pump_up_source
Xfeed4_4 vdd vss feed4 ib duty_pump_up_source
Xfeed4_5 vdd vss feed4 ib duty_pump_up_source
Xfeed4_6 vdd vss feed4 ib duty_pump_up_source
Xfeed4_7 vdd vss feed4 ib duty_pump_up_source
Xfeed4_8 vdd vss feed4 ib duty_pump_up_source
Xmatch4_1 vdd vss match4 vbp duty_pump_down_source
Xmatch4_2 vdd vss match4 vbp duty_pump_down_source
Xmatch4_3 vdd vss match4 vbp duty_pump_down_source
Xmatch4_4 vdd vss match4 vbp duty_pump_down_source
Xmatch4_5 vdd vss match4 vbp duty_pump_down_source
Xmatch4_6 vdd vss match4 vbp duty_pump_down_source
Xmatch4_7 vdd vss match4 vbp duty_pump_down_source
Xmatch4_8 vdd vss match4 vbp duty_pump_down_source
Xfeed5_1 vdd vss feed5 ib duty_pump_up_source
Xfeed5_2 vdd vss feed5 ib duty_pump_up_source
Xfeed5_3 vdd vss feed5 ib duty_pump_up_source
Xfeed5_4 vdd vss feed5 ib duty_pump_up_source
Xfeed5_5 vdd vss feed5 ib duty_pump_up_source
Xfeed5_6 vdd vss feed5 ib duty_pump_up_source
Xfeed5_7 vdd vss feed5 ib duty_pump_up_source
Xfeed5_8 vdd vss feed5 ib duty_pump_up_source
Xmatch5_1 vdd vss match5 vbp duty_pump_down_source
Xmatch5_2 vdd vss match5 vbp duty_pump_down_source
Xmatch5_3 vdd vss match5 vbp duty_pump_down_source
Xmatch5_4 vdd vss match5 vbp duty_pump_down_source
Xmatch5_5 vdd vss match5 vbp duty_pump_down_source
Xmatch5_6 vdd vss match5 vbp duty_pump_down_source
Xmatch5_7 vdd vss match5 vbp duty_pump_down_source
Xmatch5_8 vdd vss match5 vbp duty_pump_down_source
Nfeedswitch1   reference  vdd       feed1      vss nmos_lvt l=20n nfin=5 asej={5*fa} adej={5*fa} psej={5*fp} pdej={5*fp} $ 5 fins for 8 units, the drop of a steering and a code switch in series
Nmatchswitch1  reference  vss       match1     vdd pmos_lvt l=20n nfin=5 asej={5*fa} adej={5*fa} psej={5*fp} pdej={5*fp} $ 5 fins for 8 units, the drop of a steering and a code switch in series
Nfeedswitch2   reference  vdd       feed2      vss nmos_lvt l=20n nfin=5 asej={5*fa} adej={5*fa} psej={5*fp} pdej={5*fp} $ 5 fins for 8 units, the drop of a steering and a code switch in series
Nmatchswitch2  reference  vss       match2     vdd pmos_lvt l=20n nfin=5 asej={5*fa} adej={5*fa} psej={5*fp} pdej={5*fp} $ 5 fins for 8 units, the drop of a steering and a code switch in series
Nfeedswitch3   reference  vdd       feed3      vss nmos_lvt l=20n nfin=5 asej={5*fa} adej={5*fa} psej={5*fp} pdej={5*fp} $ 5 fins for 8 units, the drop of a steering and a code switch in series
Nmatchswitch3  reference  vss       match3     vdd pmos_lvt l=20n nfin=5 asej={5*fa} adej={5*fa} psej={5*fp} pdej={5*fp} $ 5 fins for 8 units, the drop of a steering and a code switch in series
Nfeedswitch4   reference  vdd       feed4      vss nmos_lvt l=20n nfin=5 asej={5*fa} adej={5*fa} psej={5*fp} pdej={5*fp} $ 5 fins for 8 units, the drop of a steering and a code switch in series
Nmatchswitch4  reference  vss       match4     vdd pmos_lvt l=20n nfin=5 asej={5*fa} adej={5*fa} psej={5*fp} pdej={5*fp} $ 5 fins for 8 units, the drop of a steering and a code switch in series
Nfeedswitch5   reference  vdd       feed5      vss nmos_lvt l=20n nfin=5 asej={5*fa} adej={5*fa} psej={5*fp} pdej={5*fp} $ 5 fins for 8 units, the drop of a steering and a code switch in series
Nmatchswitch5  reference  vss       match5     vdd pmos_lvt l=20n nfin=5 asej={5*fa} adej={5*fa} psej={5*fp} pdej={5*fp} $ 5 fins for 8 units, the drop of a steering and a code switch in series
Cw_feed1  feed1  vss {cwire}
Cw_match1 match1 vss {cwire}
Cw_feed2  feed2  vss {cwire}
Cw_match2 match2 vss {cwire}
Cw_feed3  feed3  vss {cwire}
Cw_match3 match3 vss {cwire}
Cw_feed4  feed4  vss {cwire}
Cw_match4 match4 vss {cwire}
Cw_feed5  feed5  vss {cwire}
Cw_match5 match5 vss {cwire}
Nfollow        vdd        reference vbp        vss nmos_lvt l=20n nfin=32 asej={32*fa} adej={32*fa} psej={32*fp} pdej={32*fp} $ 32 fins at 35 uA: low level shift keeps the reference near mid supply
Rfollow        vbp       vss {4k*rscale}
Creference     reference vss {1p*cscale}
Cvbn           ib        vss {1p*cscale}
Cw_reference   reference vss {cwire}
Cw_vbp         vbp       vss {cwire}

* integrator amplifier
* The amplifier inverts, so the up sources pull charge from the summing node and raise vc.
Rtail       tail     vss {600*rscale} $ resistor tail: the pair leaves too little headroom for a current source at ss
Nsum1        vc         summing   tail       vss nmos_lvt l=40n nfin=16 asej={16*fa} adej={16*fa} psej={16*fp} pdej={16*fp} $ pair in weak inversion, four instances a side for a low offset
Nref1        mirror     reference tail       vss nmos_lvt l=40n nfin=16 asej={16*fa} adej={16*fa} psej={16*fp} pdej={16*fp} $ pair in weak inversion, four instances a side for a low offset
Nsum2        vc         summing   tail       vss nmos_lvt l=40n nfin=16 asej={16*fa} adej={16*fa} psej={16*fp} pdej={16*fp} $ pair in weak inversion, four instances a side for a low offset
Nref2        mirror     reference tail       vss nmos_lvt l=40n nfin=16 asej={16*fa} adej={16*fa} psej={16*fp} pdej={16*fp} $ pair in weak inversion, four instances a side for a low offset
Nsum3        vc         summing   tail       vss nmos_lvt l=40n nfin=16 asej={16*fa} adej={16*fa} psej={16*fp} pdej={16*fp} $ pair in weak inversion, four instances a side for a low offset
Nref3        mirror     reference tail       vss nmos_lvt l=40n nfin=16 asej={16*fa} adej={16*fa} psej={16*fp} pdej={16*fp} $ pair in weak inversion, four instances a side for a low offset
Nsum4        vc         summing   tail       vss nmos_lvt l=40n nfin=16 asej={16*fa} adej={16*fa} psej={16*fp} pdej={16*fp} $ pair in weak inversion, four instances a side for a low offset
Nref4        mirror     reference tail       vss nmos_lvt l=40n nfin=16 asej={16*fa} adej={16*fa} psej={16*fp} pdej={16*fp} $ pair in weak inversion, four instances a side for a low offset
Nmirror1     mirror     mirror    vdd        vdd pmos_lvt l=100n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ long load for gain, four instances a side
Nload1       vc         mirror    vdd        vdd pmos_lvt l=100n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ long load for gain, four instances a side
Nmirror2     mirror     mirror    vdd        vdd pmos_lvt l=100n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ long load for gain, four instances a side
Nload2       vc         mirror    vdd        vdd pmos_lvt l=100n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ long load for gain, four instances a side
Nmirror3     mirror     mirror    vdd        vdd pmos_lvt l=100n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ long load for gain, four instances a side
Nload3       vc         mirror    vdd        vdd pmos_lvt l=100n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ long load for gain, four instances a side
Nmirror4     mirror     mirror    vdd        vdd pmos_lvt l=100n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ long load for gain, four instances a side
Nload4       vc         mirror    vdd        vdd pmos_lvt l=100n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ long load for gain, four instances a side
Cintegrate  vc       summing {0.5p*cscale}
Csumming    summing  vss     {0.25p*cscale}
Cw_tail     tail     vss {cwire}
Cw_mirror   mirror   vss {cwire}
Cw_summing  summing  vss {cwire}
Cw_vc       vc       vss {cwire}

* hold and code steering
* Hold steers every group to the dump at its code switches, never at
* the clock switches, so the sensing path keeps its timing and load.
* An up group passes to the summing node while upsel is high and a down
* group while downsel is low. The keep lines hold the other groups on
* the dump. run, high while enable and ready are both high, serves as
* holdb, so 0 V on the enable pin holds the pump from time zero, and
* hold and holdd are its complements, so every fixed group still breaks
* before it makes on entry and exit.
Xholdb  vdd vss run hold   duty_pump_driver
Xholdd  vdd vss run holdd  duty_pump_driver
Cw_hold   hold   vss {cwire}
Cw_holdd  holdd  vss {cwire}
Xupkeep0    vdd vss duty0 run    upkeep0   duty_pump_nand
Xupsel0     vdd vss upkeep0     upsel0    duty_pump_inv
Xdownkeep0  vdd vss duty0 hold  downkeep0 duty_pump_nor
Xdownsel0   vdd vss downkeep0   downsel0  duty_pump_inv
Cw_upkeep0   upkeep0   vss {cwire}
Cw_upsel0    upsel0    vss {cwire}
Cw_downkeep0 downkeep0 vss {cwire}
Cw_downsel0  downsel0  vss {cwire}
Xupkeep1    vdd vss duty1 run    upkeep1   duty_pump_nand
Xupsel1     vdd vss upkeep1     upsel1    duty_pump_inv
Xdownkeep1  vdd vss duty1 hold  downkeep1 duty_pump_nor
Xdownsel1   vdd vss downkeep1   downsel1  duty_pump_inv
Cw_upkeep1   upkeep1   vss {cwire}
Cw_upsel1    upsel1    vss {cwire}
Cw_downkeep1 downkeep1 vss {cwire}
Cw_downsel1  downsel1  vss {cwire}
Xupkeep2    vdd vss duty2 run    upkeep2   duty_pump_nand
Xupsel2     vdd vss upkeep2     upsel2    duty_pump_inv
Xdownkeep2  vdd vss duty2 hold  downkeep2 duty_pump_nor
Xdownsel2   vdd vss downkeep2   downsel2  duty_pump_inv
Cw_upkeep2   upkeep2   vss {cwire}
Cw_upsel2    upsel2    vss {cwire}
Cw_downkeep2 downkeep2 vss {cwire}
Cw_downsel2  downsel2  vss {cwire}
Xupkeep3    vdd vss duty3 run    upkeep3   duty_pump_nand
Xupsel3     vdd vss upkeep3     upsel3    duty_pump_inv
Xdownkeep3  vdd vss duty3 hold  downkeep3 duty_pump_nor
Xdownsel3   vdd vss downkeep3   downsel3  duty_pump_inv
Cw_upkeep3   upkeep3   vss {cwire}
Cw_upsel3    upsel3    vss {cwire}
Cw_downkeep3 downkeep3 vss {cwire}
Cw_downsel3  downsel3  vss {cwire}

* gate lines
Xuprun   vdd vss ib  uprun   duty_pump_nline
Xdownrun vdd vss vbp downrun duty_pump_pline

* up sources
* Every unit runs at all times. A group whose bit is set is steered to
* the summing node while ck is low and to the dump while ck is high. A
* group whose bit is clear goes to the dump at all times, so the dump
* carries almost the same current at every code.
Xupfixed_1 vdd vss upfixed uprun duty_pump_up_source
Xupfixed_2 vdd vss upfixed uprun duty_pump_up_source
Xupfixed_3 vdd vss upfixed uprun duty_pump_up_source
Xupfixed_4 vdd vss upfixed uprun duty_pump_up_source
Xupfixed_5 vdd vss upfixed uprun duty_pump_up_source
Xupfixed_6 vdd vss upfixed uprun duty_pump_up_source
Xupfixed_7 vdd vss upfixed uprun duty_pump_up_source
Xupfixed_8 vdd vss upfixed uprun duty_pump_up_source
Xupfixed_9 vdd vss upfixed uprun duty_pump_up_source
Xupfixed_10 vdd vss upfixed uprun duty_pump_up_source
Xupfixed_11 vdd vss upfixed uprun duty_pump_up_source
Xupfixed_12 vdd vss upfixed uprun duty_pump_up_source
Xupfixed_13 vdd vss upfixed uprun duty_pump_up_source
Xupfixed_14 vdd vss upfixed uprun duty_pump_up_source
Xupfixed_15 vdd vss upfixed uprun duty_pump_up_source
Xupfixed_16 vdd vss upfixed uprun duty_pump_up_source
Xupfixed_17 vdd vss upfixed uprun duty_pump_up_source
Xupfixed_18 vdd vss upfixed uprun duty_pump_up_source
Xupfixed_19 vdd vss upfixed uprun duty_pump_up_source
Xupfixed_20 vdd vss upfixed uprun duty_pump_up_source
Xupfixed_21 vdd vss upfixed uprun duty_pump_up_source
Xupfixed_22 vdd vss upfixed uprun duty_pump_up_source
Xupfixed_23 vdd vss upfixed uprun duty_pump_up_source
Xupfixed_24 vdd vss upfixed uprun duty_pump_up_source
Xupfixed_25 vdd vss upfixed uprun duty_pump_up_source
Nupfixeda    upfixeds   local     upfixed    vss nmos_lvt l=20n nfin=24 asej={24*fa} adej={24*fa} psej={24*fp} pdej={24*fp} $ 24 fins at 2.5 uA a fin, to the summing node while ck is low
Nupfixede    summing    run       upfixeds   vss nmos_lvt l=20n nfin=36 asej={36*fa} adej={36*fa} psej={36*fp} pdej={36*fp} $ on outside hold, the drop of a code switch
Nupfixedb    upfixedd   ck        upfixed    vss nmos_lvt l=20n nfin=24 asej={24*fa} adej={24*fa} psej={24*fp} pdej={24*fp} $ equal to the summing side
Nupfixedc    upfixedd   holdd     upfixed    vss nmos_lvt l=20n nfin=24 asej={24*fa} adej={24*fa} psej={24*fp} pdej={24*fp} $ holds the group on the dump in hold
Nupfixedf    dump       vdd       upfixedd   vss nmos_lvt l=20n nfin=36 asej={36*fa} adej={36*fa} psej={36*fp} pdej={36*fp} $ always on, the same drop as the summing side
Cw_upfixed  upfixed  vss {cwire}
Cw_upfixeds upfixeds vss {cwire}
Cw_upfixedd upfixedd vss {cwire}
Xupbit0_1 vdd vss upbit0 uprun duty_pump_up_source
Nupbit0a     upbit0s    local     upbit0     vss nmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ 2 fins at 2.5 uA a fin, to the summing node while ck is low
Nupbit0e     summing    upsel0    upbit0s    vss nmos_lvt l=20n nfin=3 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp} $ one and a half times the steering fins, passes the group while selected
Rupbit0s upbit0s dump {1meg*rscale} $ keeps the node between two open switches of an unselected group near the dump
Nupbit0b     upbit0d    ck        upbit0     vss nmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ equal to the summing side
Nupbit0c     upbit0d    upkeep0   upbit0     vss nmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ holds an unselected group on the dump
Nupbit0f     dump       vdd       upbit0d    vss nmos_lvt l=20n nfin=3 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp} $ always on, the same drop as the summing side
Cw_upbit0  upbit0  vss {cwire}
Cw_upbit0s upbit0s vss {cwire}
Cw_upbit0d upbit0d vss {cwire}
Xupbit1_1 vdd vss upbit1 uprun duty_pump_up_source
Xupbit1_2 vdd vss upbit1 uprun duty_pump_up_source
Nupbit1a     upbit1s    local     upbit1     vss nmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ 2 fins at 2.5 uA a fin, to the summing node while ck is low
Nupbit1e     summing    upsel1    upbit1s    vss nmos_lvt l=20n nfin=3 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp} $ one and a half times the steering fins, passes the group while selected
Rupbit1s upbit1s dump {1meg*rscale} $ keeps the node between two open switches of an unselected group near the dump
Nupbit1b     upbit1d    ck        upbit1     vss nmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ equal to the summing side
Nupbit1c     upbit1d    upkeep1   upbit1     vss nmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ holds an unselected group on the dump
Nupbit1f     dump       vdd       upbit1d    vss nmos_lvt l=20n nfin=3 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp} $ always on, the same drop as the summing side
Cw_upbit1  upbit1  vss {cwire}
Cw_upbit1s upbit1s vss {cwire}
Cw_upbit1d upbit1d vss {cwire}
Xupbit2_1 vdd vss upbit2 uprun duty_pump_up_source
Xupbit2_2 vdd vss upbit2 uprun duty_pump_up_source
Xupbit2_3 vdd vss upbit2 uprun duty_pump_up_source
Xupbit2_4 vdd vss upbit2 uprun duty_pump_up_source
Nupbit2a     upbit2s    local     upbit2     vss nmos_lvt l=20n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ 4 fins at 2.5 uA a fin, to the summing node while ck is low
Nupbit2e     summing    upsel2    upbit2s    vss nmos_lvt l=20n nfin=6 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp} $ one and a half times the steering fins, passes the group while selected
Rupbit2s upbit2s dump {1meg*rscale} $ keeps the node between two open switches of an unselected group near the dump
Nupbit2b     upbit2d    ck        upbit2     vss nmos_lvt l=20n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ equal to the summing side
Nupbit2c     upbit2d    upkeep2   upbit2     vss nmos_lvt l=20n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ holds an unselected group on the dump
Nupbit2f     dump       vdd       upbit2d    vss nmos_lvt l=20n nfin=6 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp} $ always on, the same drop as the summing side
Cw_upbit2  upbit2  vss {cwire}
Cw_upbit2s upbit2s vss {cwire}
Cw_upbit2d upbit2d vss {cwire}
Xupbit3_1 vdd vss upbit3 uprun duty_pump_up_source
Xupbit3_2 vdd vss upbit3 uprun duty_pump_up_source
Xupbit3_3 vdd vss upbit3 uprun duty_pump_up_source
Xupbit3_4 vdd vss upbit3 uprun duty_pump_up_source
Xupbit3_5 vdd vss upbit3 uprun duty_pump_up_source
Xupbit3_6 vdd vss upbit3 uprun duty_pump_up_source
Xupbit3_7 vdd vss upbit3 uprun duty_pump_up_source
Xupbit3_8 vdd vss upbit3 uprun duty_pump_up_source
Nupbit3a     upbit3s    local     upbit3     vss nmos_lvt l=20n nfin=8 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp} $ 8 fins at 2.5 uA a fin, to the summing node while ck is low
Nupbit3e     summing    upsel3    upbit3s    vss nmos_lvt l=20n nfin=12 asej={12*fa} adej={12*fa} psej={12*fp} pdej={12*fp} $ one and a half times the steering fins, passes the group while selected
Rupbit3s upbit3s dump {1meg*rscale} $ keeps the node between two open switches of an unselected group near the dump
Nupbit3b     upbit3d    ck        upbit3     vss nmos_lvt l=20n nfin=8 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp} $ equal to the summing side
Nupbit3c     upbit3d    upkeep3   upbit3     vss nmos_lvt l=20n nfin=8 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp} $ holds an unselected group on the dump
Nupbit3f     dump       vdd       upbit3d    vss nmos_lvt l=20n nfin=12 asej={12*fa} adej={12*fa} psej={12*fp} pdej={12*fp} $ always on, the same drop as the summing side
Cw_upbit3  upbit3  vss {cwire}
Cw_upbit3s upbit3s vss {cwire}
Cw_upbit3d upbit3d vss {cwire}

* down sources
* A down group is selected while its bit is clear, so the down side
* always holds 39 - code units against 25 + code on the up side.
Xdownfixed_1 vdd vss downfixed downrun duty_pump_down_source
Xdownfixed_2 vdd vss downfixed downrun duty_pump_down_source
Xdownfixed_3 vdd vss downfixed downrun duty_pump_down_source
Xdownfixed_4 vdd vss downfixed downrun duty_pump_down_source
Xdownfixed_5 vdd vss downfixed downrun duty_pump_down_source
Xdownfixed_6 vdd vss downfixed downrun duty_pump_down_source
Xdownfixed_7 vdd vss downfixed downrun duty_pump_down_source
Xdownfixed_8 vdd vss downfixed downrun duty_pump_down_source
Xdownfixed_9 vdd vss downfixed downrun duty_pump_down_source
Xdownfixed_10 vdd vss downfixed downrun duty_pump_down_source
Xdownfixed_11 vdd vss downfixed downrun duty_pump_down_source
Xdownfixed_12 vdd vss downfixed downrun duty_pump_down_source
Xdownfixed_13 vdd vss downfixed downrun duty_pump_down_source
Xdownfixed_14 vdd vss downfixed downrun duty_pump_down_source
Xdownfixed_15 vdd vss downfixed downrun duty_pump_down_source
Xdownfixed_16 vdd vss downfixed downrun duty_pump_down_source
Xdownfixed_17 vdd vss downfixed downrun duty_pump_down_source
Xdownfixed_18 vdd vss downfixed downrun duty_pump_down_source
Xdownfixed_19 vdd vss downfixed downrun duty_pump_down_source
Xdownfixed_20 vdd vss downfixed downrun duty_pump_down_source
Xdownfixed_21 vdd vss downfixed downrun duty_pump_down_source
Xdownfixed_22 vdd vss downfixed downrun duty_pump_down_source
Xdownfixed_23 vdd vss downfixed downrun duty_pump_down_source
Xdownfixed_24 vdd vss downfixed downrun duty_pump_down_source
Ndownfixeda  downfixeds local     downfixed  vdd pmos_lvt l=20n nfin=24 asej={24*fa} adej={24*fa} psej={24*fp} pdej={24*fp} $ 24 fins at 2.5 uA a fin, to the summing node while ck is low
Ndownfixede  summing    holdd     downfixeds vdd pmos_lvt l=20n nfin=36 asej={36*fa} adej={36*fa} psej={36*fp} pdej={36*fp} $ on outside hold, the drop of a code switch
Ndownfixedb  downfixedd ck        downfixed  vdd pmos_lvt l=20n nfin=24 asej={24*fa} adej={24*fa} psej={24*fp} pdej={24*fp} $ equal to the summing side
Ndownfixedc  downfixedd run       downfixed  vdd pmos_lvt l=20n nfin=24 asej={24*fa} adej={24*fa} psej={24*fp} pdej={24*fp} $ holds the group on the dump in hold
Ndownfixedf  dump       vss       downfixedd vdd pmos_lvt l=20n nfin=36 asej={36*fa} adej={36*fa} psej={36*fp} pdej={36*fp} $ always on, the same drop as the summing side
Cw_downfixed  downfixed  vss {cwire}
Cw_downfixeds downfixeds vss {cwire}
Cw_downfixedd downfixedd vss {cwire}
Xdownbit0_1 vdd vss downbit0 downrun duty_pump_down_source
Ndownbit0a   downbit0s  local     downbit0   vdd pmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ 2 fins at 2.5 uA a fin, to the summing node while ck is low
Ndownbit0e   summing    downsel0  downbit0s  vdd pmos_lvt l=20n nfin=3 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp} $ one and a half times the steering fins, passes the group while selected
Rdownbit0s downbit0s dump {1meg*rscale} $ keeps the node between two open switches of an unselected group near the dump
Ndownbit0b   downbit0d  ck        downbit0   vdd pmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ equal to the summing side
Ndownbit0c   downbit0d  downkeep0 downbit0   vdd pmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ holds an unselected group on the dump
Ndownbit0f   dump       vss       downbit0d  vdd pmos_lvt l=20n nfin=3 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp} $ always on, the same drop as the summing side
Cw_downbit0  downbit0  vss {cwire}
Cw_downbit0s downbit0s vss {cwire}
Cw_downbit0d downbit0d vss {cwire}
Xdownbit1_1 vdd vss downbit1 downrun duty_pump_down_source
Xdownbit1_2 vdd vss downbit1 downrun duty_pump_down_source
Ndownbit1a   downbit1s  local     downbit1   vdd pmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ 2 fins at 2.5 uA a fin, to the summing node while ck is low
Ndownbit1e   summing    downsel1  downbit1s  vdd pmos_lvt l=20n nfin=3 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp} $ one and a half times the steering fins, passes the group while selected
Rdownbit1s downbit1s dump {1meg*rscale} $ keeps the node between two open switches of an unselected group near the dump
Ndownbit1b   downbit1d  ck        downbit1   vdd pmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ equal to the summing side
Ndownbit1c   downbit1d  downkeep1 downbit1   vdd pmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ holds an unselected group on the dump
Ndownbit1f   dump       vss       downbit1d  vdd pmos_lvt l=20n nfin=3 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp} $ always on, the same drop as the summing side
Cw_downbit1  downbit1  vss {cwire}
Cw_downbit1s downbit1s vss {cwire}
Cw_downbit1d downbit1d vss {cwire}
Xdownbit2_1 vdd vss downbit2 downrun duty_pump_down_source
Xdownbit2_2 vdd vss downbit2 downrun duty_pump_down_source
Xdownbit2_3 vdd vss downbit2 downrun duty_pump_down_source
Xdownbit2_4 vdd vss downbit2 downrun duty_pump_down_source
Ndownbit2a   downbit2s  local     downbit2   vdd pmos_lvt l=20n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ 4 fins at 2.5 uA a fin, to the summing node while ck is low
Ndownbit2e   summing    downsel2  downbit2s  vdd pmos_lvt l=20n nfin=6 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp} $ one and a half times the steering fins, passes the group while selected
Rdownbit2s downbit2s dump {1meg*rscale} $ keeps the node between two open switches of an unselected group near the dump
Ndownbit2b   downbit2d  ck        downbit2   vdd pmos_lvt l=20n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ equal to the summing side
Ndownbit2c   downbit2d  downkeep2 downbit2   vdd pmos_lvt l=20n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ holds an unselected group on the dump
Ndownbit2f   dump       vss       downbit2d  vdd pmos_lvt l=20n nfin=6 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp} $ always on, the same drop as the summing side
Cw_downbit2  downbit2  vss {cwire}
Cw_downbit2s downbit2s vss {cwire}
Cw_downbit2d downbit2d vss {cwire}
Xdownbit3_1 vdd vss downbit3 downrun duty_pump_down_source
Xdownbit3_2 vdd vss downbit3 downrun duty_pump_down_source
Xdownbit3_3 vdd vss downbit3 downrun duty_pump_down_source
Xdownbit3_4 vdd vss downbit3 downrun duty_pump_down_source
Xdownbit3_5 vdd vss downbit3 downrun duty_pump_down_source
Xdownbit3_6 vdd vss downbit3 downrun duty_pump_down_source
Xdownbit3_7 vdd vss downbit3 downrun duty_pump_down_source
Xdownbit3_8 vdd vss downbit3 downrun duty_pump_down_source
Ndownbit3a   downbit3s  local     downbit3   vdd pmos_lvt l=20n nfin=8 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp} $ 8 fins at 2.5 uA a fin, to the summing node while ck is low
Ndownbit3e   summing    downsel3  downbit3s  vdd pmos_lvt l=20n nfin=12 asej={12*fa} adej={12*fa} psej={12*fp} pdej={12*fp} $ one and a half times the steering fins, passes the group while selected
Rdownbit3s downbit3s dump {1meg*rscale} $ keeps the node between two open switches of an unselected group near the dump
Ndownbit3b   downbit3d  ck        downbit3   vdd pmos_lvt l=20n nfin=8 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp} $ equal to the summing side
Ndownbit3c   downbit3d  downkeep3 downbit3   vdd pmos_lvt l=20n nfin=8 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp} $ holds an unselected group on the dump
Ndownbit3f   dump       vss       downbit3d  vdd pmos_lvt l=20n nfin=12 asej={12*fa} adej={12*fa} psej={12*fp} pdej={12*fp} $ always on, the same drop as the summing side
Cw_downbit3  downbit3  vss {cwire}
Cw_downbit3s downbit3s vss {cwire}
Cw_downbit3d downbit3d vss {cwire}
* dump held at the reference
* The steered sources see the same node voltage in both positions, so
* no charge moves between the dump and the summing node at each edge.
* With every unit running, the dump current is one unit at any code.
Rdumptail   dumpsrc  vss {400*rscale} $ resistor tail as in the integrator, about 300 uA for the stopped-clock dump current
Ndumpin1    dumpload reference dumpsrc vss nmos_lvt l=40n  nfin=24 asej={24*fa} adej={24*fa} psej={24*fp} pdej={24*fp} $ follower pair, four instances a side for a low offset
Ndumpfb1    dump     dump      dumpsrc vss nmos_lvt l=40n  nfin=24 asej={24*fa} adej={24*fa} psej={24*fp} pdej={24*fp} $ follower pair, four instances a side for a low offset
Ndumpin2    dumpload reference dumpsrc vss nmos_lvt l=40n  nfin=24 asej={24*fa} adej={24*fa} psej={24*fp} pdej={24*fp} $ follower pair, four instances a side for a low offset
Ndumpfb2    dump     dump      dumpsrc vss nmos_lvt l=40n  nfin=24 asej={24*fa} adej={24*fa} psej={24*fp} pdej={24*fp} $ follower pair, four instances a side for a low offset
Ndumpin3    dumpload reference dumpsrc vss nmos_lvt l=40n  nfin=24 asej={24*fa} adej={24*fa} psej={24*fp} pdej={24*fp} $ follower pair, four instances a side for a low offset
Ndumpfb3    dump     dump      dumpsrc vss nmos_lvt l=40n  nfin=24 asej={24*fa} adej={24*fa} psej={24*fp} pdej={24*fp} $ follower pair, four instances a side for a low offset
Ndumpin4    dumpload reference dumpsrc vss nmos_lvt l=40n  nfin=24 asej={24*fa} adej={24*fa} psej={24*fp} pdej={24*fp} $ follower pair, four instances a side for a low offset
Ndumpfb4    dump     dump      dumpsrc vss nmos_lvt l=40n  nfin=24 asej={24*fa} adej={24*fa} psej={24*fp} pdej={24*fp} $ follower pair, four instances a side for a low offset
Ndumpmirror1 dumpload dumpload vdd     vdd pmos_lvt l=100n nfin=12 asej={12*fa} adej={12*fa} psej={12*fp} pdej={12*fp} $ load, four instances a side
Ndumpload1  dump     dumpload  vdd     vdd pmos_lvt l=100n nfin=12 asej={12*fa} adej={12*fa} psej={12*fp} pdej={12*fp} $ load, four instances a side
Ndumpmirror2 dumpload dumpload vdd     vdd pmos_lvt l=100n nfin=12 asej={12*fa} adej={12*fa} psej={12*fp} pdej={12*fp} $ load, four instances a side
Ndumpload2  dump     dumpload  vdd     vdd pmos_lvt l=100n nfin=12 asej={12*fa} adej={12*fa} psej={12*fp} pdej={12*fp} $ load, four instances a side
Ndumpmirror3 dumpload dumpload vdd     vdd pmos_lvt l=100n nfin=12 asej={12*fa} adej={12*fa} psej={12*fp} pdej={12*fp} $ load, four instances a side
Ndumpload3  dump     dumpload  vdd     vdd pmos_lvt l=100n nfin=12 asej={12*fa} adej={12*fa} psej={12*fp} pdej={12*fp} $ load, four instances a side
Ndumpmirror4 dumpload dumpload vdd     vdd pmos_lvt l=100n nfin=12 asej={12*fa} adej={12*fa} psej={12*fp} pdej={12*fp} $ load, four instances a side
Ndumpload4  dump     dumpload  vdd     vdd pmos_lvt l=100n nfin=12 asej={12*fa} adej={12*fa} psej={12*fp} pdej={12*fp} $ load, four instances a side
Cdump       dump     vss {2p*cscale}
Cw_dumpsrc  dumpsrc  vss {cwire}
Cw_dumpload dumpload vss {cwire}
Cw_dump     dump     vss {cwire}

* clock sense
* Both steering switches of a group follow ck and its local complement,
* so the pump reads the duty of ck alone. ckb carries an equal gate load.
Nsense_n1  local ck  vss vss nmos_lvt l=20n nfin=2  asej={2*fa}  adej={2*fa}  psej={2*fp}  pdej={2*fp}  $ four instances, so no single offset moves the sensed edge
Nsense_p1  local ck  vdd vdd pmos_lvt l=20n nfin=3  asej={3*fa}  adej={3*fa}  psej={3*fp}  pdej={3*fp}  $ 3 fins against 2, for the slower pmos
Nsense_n2  local ck  vss vss nmos_lvt l=20n nfin=2  asej={2*fa}  adej={2*fa}  psej={2*fp}  pdej={2*fp}  $ four instances, so no single offset moves the sensed edge
Nsense_p2  local ck  vdd vdd pmos_lvt l=20n nfin=3  asej={3*fa}  adej={3*fa}  psej={3*fp}  pdej={3*fp}  $ 3 fins against 2, for the slower pmos
Nsense_n3  local ck  vss vss nmos_lvt l=20n nfin=2  asej={2*fa}  adej={2*fa}  psej={2*fp}  pdej={2*fp}  $ four instances, so no single offset moves the sensed edge
Nsense_p3  local ck  vdd vdd pmos_lvt l=20n nfin=3  asej={3*fa}  adej={3*fa}  psej={3*fp}  pdej={3*fp}  $ 3 fins against 2, for the slower pmos
Nsense_n4  local ck  vss vss nmos_lvt l=20n nfin=2  asej={2*fa}  adej={2*fa}  psej={2*fp}  pdej={2*fp}  $ four instances, so no single offset moves the sensed edge
Nsense_p4  local ck  vdd vdd pmos_lvt l=20n nfin=3  asej={3*fa}  adej={3*fa}  psej={3*fp}  pdej={3*fp}  $ 3 fins against 2, for the slower pmos
Nbalance_n  balance ckb vss vss nmos_lvt l=20n nfin=48 asej={48*fa} adej={48*fa} psej={48*fp} pdej={48*fp} $ gate load equal to the ck side
Nbalance_p  balance ckb vdd vdd pmos_lvt l=20n nfin=50 asej={50*fa} adej={50*fa} psej={50*fp} pdej={50*fp} $ gate load equal to the ck side
Cw_local    local   vss {cwire}
Cw_balance  balance vss {cwire}

* start-up rescue
* The output gate passes the combiner to ck only after counting three of
* its pulses, and its en output, the ready pin here, rises then. Until
* then ck is low, so the pump reads 0 % and raises vc. That starts a
* combiner stopped low, but a combiner stopped high by too high a vc
* would be held there. So while ready is low and the combiner is high,
* the pump is held and a rescue branch lowers vc until the combiner
* falls; while the combiner is low the pump raises vc as before. Once
* ready is high the pump runs on enable alone, passed to run through a
* transmission gate, so that run's edges keep the pin's timing against
* ck: a gate and a driver in that path moved the standby entry and exit
* kicks and narrowed the first pulses by 3 ps at ss. The rescue's device is
* 150 nm long next to its resistor, as the hold servo's, so that its
* leakage stays far below the servo's packet current in standby.
Xsense    vdd vss combined senseb       duty_pump_inv
Xstuck    vdd vss ready senseb stuck    duty_pump_nor
Xstuckb   vdd vss stuck stuckb          duty_pump_inv
Nrun_n    run       stuckb    enable     vss nmos_lvt l=20n nfin=16 asej={16*fa} adej={16*fa} psej={16*fp} pdej={16*fp} $ passes enable to run while not stuck; 16 fins keep run's edge as the pin's
Nrun_p    run       stuck     enable     vdd pmos_lvt l=20n nfin=16 asej={16*fa} adej={16*fa} psej={16*fp} pdej={16*fp} $ passes enable to run while not stuck; 16 fins keep run's edge as the pin's
Nrun_off  run       stuck     vss        vss nmos_lvt l=20n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ holds run low while stuck
Xrescueb  vdd vss enable stuck rescueb  duty_pump_nand
Xbalance  vdd vss combinedb sense_load  duty_pump_inv
Rrescue   rescue_d  summing   {5k*rscale} $ 28 uA into the summing node at tt and 16 uA at ss: vc falls about 56 and 27 mV/ns
Nrescue   rescue_d  rescueb   vdd        vdd pmos_lvt l=150n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ 150 nm: 2.6 nA off at ss and 125 C, far below the servo's 37 nA; 4 fins carry the current
Cw_senseb     senseb     vss {cwire}
Cw_stuck      stuck      vss {cwire}
Cw_stuckb     stuckb     vss {cwire}
Cw_run        run        vss {cwire}
Cw_rescueb    rescueb    vss {cwire}
Cw_sense_load sense_load vss {cwire}
Cw_rescue_d   rescue_d   vss {cwire}
.ends duty_pump
