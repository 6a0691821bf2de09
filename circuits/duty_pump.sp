*-----------------------------------------------------------------------
* duty_pump.sp    Programmable duty pump with vc integrator and hold
*-----------------------------------------------------------------------

*-----------------------------------------------------------------------
* Unit cells
*-----------------------------------------------------------------------

.subckt duty_pump_up_source vdd vss drain gate
.param fa=1.755e-16 fp=6.7e-8
Rdegen   vss degenerated {40k*rscale}
Nsource  drain gate degenerated vss nmos_lvt l=100n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ 100n: matching with the 100 mV degeneration
Cw_degenerated degenerated vss {cwire}
.ends duty_pump_up_source

.subckt duty_pump_down_source vdd vss drain gate
.param fa=1.755e-16 fp=6.7e-8
Rdegen   vdd degenerated {40k*rscale}
Nsource  drain gate degenerated vdd pmos_lvt l=150n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ 150n: matching with the 100 mV degeneration
Cw_degenerated degenerated vss {cwire}
.ends duty_pump_down_source

*-----------------------------------------------------------------------
* Gates
*-----------------------------------------------------------------------

.subckt duty_pump_inv vdd vss a y
.param fa=1.755e-16 fp=6.7e-8
Nn y a vss vss nmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ static control
Np y a vdd vdd pmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ static control
Cw_y y vss {cwire}
.ends duty_pump_inv

.subckt duty_pump_nline vdd vss bias on onb line
.param fa=1.755e-16 fp=6.7e-8
Npass  line on  bias vss nmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ static pass
Nppass line onb bias vdd pmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ static pass
Noff   line onb vss  vss nmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ static pull-down
Cline  line vss {200f*cscale}
Cw_line line vss {cwire}
.ends duty_pump_nline

.subckt duty_pump_pline vdd vss bias on onb line
.param fa=1.755e-16 fp=6.7e-8
Npass  line on  bias vss nmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ static pass
Nppass line onb bias vdd pmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ static pass
Noff   line on  vdd  vdd pmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ static pull-up
Cline  line vdd {200f*cscale}
Cw_line line vss {cwire}
.ends duty_pump_pline

*-----------------------------------------------------------------------
* Duty pump
*-----------------------------------------------------------------------

.subckt duty_pump vdd vss ck ckb duty0 duty1 duty2 duty3 hold ib vc
.param fa=1.755e-16 fp=6.7e-8

* unit bias
Xdiode1 vdd vss ib ib duty_pump_up_source
Xdiode2 vdd vss ib ib duty_pump_up_source
Xdiode3 vdd vss ib ib duty_pump_up_source
Xdiode4 vdd vss ib ib duty_pump_up_source

* reference node, held where the down sources match the up sources
Xfeed1 vdd vss feed ib duty_pump_up_source
Xfeed2 vdd vss feed ib duty_pump_up_source
Xfeed3 vdd vss feed ib duty_pump_up_source
Xfeed4 vdd vss feed ib duty_pump_up_source
Xfeed5 vdd vss feed ib duty_pump_up_source
Xfeed6 vdd vss feed ib duty_pump_up_source
Xfeed7 vdd vss feed ib duty_pump_up_source
Xfeed8 vdd vss feed ib duty_pump_up_source
Xfeed9 vdd vss feed ib duty_pump_up_source
Xfeed10 vdd vss feed ib duty_pump_up_source
Xfeed11 vdd vss feed ib duty_pump_up_source
Xfeed12 vdd vss feed ib duty_pump_up_source
Xfeed13 vdd vss feed ib duty_pump_up_source
Xfeed14 vdd vss feed ib duty_pump_up_source
Xfeed15 vdd vss feed ib duty_pump_up_source
Xfeed16 vdd vss feed ib duty_pump_up_source
Xmatch1 vdd vss match vbp duty_pump_down_source
Xmatch2 vdd vss match vbp duty_pump_down_source
Xmatch3 vdd vss match vbp duty_pump_down_source
Xmatch4 vdd vss match vbp duty_pump_down_source
Xmatch5 vdd vss match vbp duty_pump_down_source
Xmatch6 vdd vss match vbp duty_pump_down_source
Xmatch7 vdd vss match vbp duty_pump_down_source
Xmatch8 vdd vss match vbp duty_pump_down_source
Xmatch9 vdd vss match vbp duty_pump_down_source
Xmatch10 vdd vss match vbp duty_pump_down_source
Xmatch11 vdd vss match vbp duty_pump_down_source
Xmatch12 vdd vss match vbp duty_pump_down_source
Xmatch13 vdd vss match vbp duty_pump_down_source
Xmatch14 vdd vss match vbp duty_pump_down_source
Xmatch15 vdd vss match vbp duty_pump_down_source
Xmatch16 vdd vss match vbp duty_pump_down_source
Nfeedswitch reference vdd feed vss nmos_lvt l=20n nfin=8 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp} $ 8 fins: same density as the steering switches
Nmatchswitch reference vss match vdd pmos_lvt l=20n nfin=8 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp} $ 8 fins: same density as the steering switches
Cw_feed feed vss {cwire}
Cw_match match vss {cwire}
Nfollow vdd reference vbp vss nmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ 2 fins: low gate drive keeps the down cells saturated
Rfollow vbp vss {13k*rscale}
Creference reference vss {4p*cscale}
Cvbp vbp vdd {1p*cscale}
Cvbn ib vss {1p*cscale}
Cw_reference reference vss {cwire}
Cw_vbp vbp vss {cwire}

* integrator amplifier
* The amplifier inverts, so the up sources pull charge from the summing node and raise vc.
Xtailref vdd vss tailbias vbp duty_pump_down_source
Ntaildiode tailbias tailbias vss vss nmos_lvt l=40n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ tail mirror input
Ntail tail tailbias vss vss nmos_lvt l=40n nfin=20 asej={20*fa} adej={20*fa} psej={20*fp} pdej={20*fp} $ 20 fins: 50 uA tail
Nsum1 vc summing tail vss nmos_lvt l=40n nfin=8 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp} $ pair in weak inversion for tail headroom
Nref1 mirror reference tail vss nmos_lvt l=40n nfin=8 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp} $ pair in weak inversion for tail headroom
Nsum2 vc summing tail vss nmos_lvt l=40n nfin=8 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp} $ pair in weak inversion for tail headroom
Nref2 mirror reference tail vss nmos_lvt l=40n nfin=8 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp} $ pair in weak inversion for tail headroom
Nmirror mirror mirror vdd vdd pmos_lvt l=40n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ load
Nload   vc     mirror vdd vdd pmos_lvt l=40n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ load
Cintegrate vc summing {3p*cscale}
Csumming summing vss {4p*cscale}
Cw_tailbias tailbias vss {cwire}
Cw_tail tail vss {cwire}
Cw_mirror mirror vss {cwire}
Cw_summing summing vss {cwire}
Cw_vc vc vss {cwire}

* controls
Xholdb vdd vss hold holdb duty_pump_inv
Xbitb0 vdd vss duty0 duty0b duty_pump_inv
Xbitb1 vdd vss duty1 duty1b duty_pump_inv
Xbitb2 vdd vss duty2 duty2b duty_pump_inv
Xbitb3 vdd vss duty3 duty3b duty_pump_inv
Cw_holdb holdb vss {cwire}
Cw_duty0b duty0b vss {cwire}
Cw_duty1b duty1b vss {cwire}
Cw_duty2b duty2b vss {cwire}
Cw_duty3b duty3b vss {cwire}

* gate lines
Xuprun vdd vss ib holdb hold uprun duty_pump_nline
Xdownrun vdd vss vbp holdb hold downrun duty_pump_pline
Xupline0 vdd vss uprun duty0 duty0b upline0 duty_pump_nline
Xdownline0 vdd vss downrun duty0b duty0 downline0 duty_pump_pline
Xupline1 vdd vss uprun duty1 duty1b upline1 duty_pump_nline
Xdownline1 vdd vss downrun duty1b duty1 downline1 duty_pump_pline
Xupline2 vdd vss uprun duty2 duty2b upline2 duty_pump_nline
Xdownline2 vdd vss downrun duty2b duty2 downline2 duty_pump_pline
Xupline3 vdd vss uprun duty3 duty3b upline3 duty_pump_nline
Xdownline3 vdd vss downrun duty3b duty3 downline3 duty_pump_pline

* up sources pull from the summing node while ckb is high, 25 fixed and 1, 2, 4, 8 by code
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
Nupfixeda summing ckb upfixed vss nmos_lvt l=20n nfin=12 asej={12*fa} adej={12*fa} psej={12*fp} pdej={12*fp} $ 12 fins: 5 uA a fin, as the replica switch
Nupfixedb updump  ck  upfixed vss nmos_lvt l=20n nfin=12 asej={12*fa} adej={12*fa} psej={12*fp} pdej={12*fp} $ 12 fins: 5 uA a fin, as the replica switch
Cw_upfixed upfixed vss {cwire}
Xupbit0_1 vdd vss upbit0 upline0 duty_pump_up_source
Nupbit0a summing ckb upbit0 vss nmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ 1 fin: minimum size
Nupbit0b updump  ck  upbit0 vss nmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ 1 fin: minimum size
Cw_upbit0 upbit0 vss {cwire}
Xupbit1_1 vdd vss upbit1 upline1 duty_pump_up_source
Xupbit1_2 vdd vss upbit1 upline1 duty_pump_up_source
Nupbit1a summing ckb upbit1 vss nmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ 1 fin: 5 uA a fin, as the replica switch
Nupbit1b updump  ck  upbit1 vss nmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ 1 fin: 5 uA a fin, as the replica switch
Cw_upbit1 upbit1 vss {cwire}
Xupbit2_1 vdd vss upbit2 upline2 duty_pump_up_source
Xupbit2_2 vdd vss upbit2 upline2 duty_pump_up_source
Xupbit2_3 vdd vss upbit2 upline2 duty_pump_up_source
Xupbit2_4 vdd vss upbit2 upline2 duty_pump_up_source
Nupbit2a summing ckb upbit2 vss nmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ 2 fins: 5 uA a fin, as the replica switch
Nupbit2b updump  ck  upbit2 vss nmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ 2 fins: 5 uA a fin, as the replica switch
Cw_upbit2 upbit2 vss {cwire}
Xupbit3_1 vdd vss upbit3 upline3 duty_pump_up_source
Xupbit3_2 vdd vss upbit3 upline3 duty_pump_up_source
Xupbit3_3 vdd vss upbit3 upline3 duty_pump_up_source
Xupbit3_4 vdd vss upbit3 upline3 duty_pump_up_source
Xupbit3_5 vdd vss upbit3 upline3 duty_pump_up_source
Xupbit3_6 vdd vss upbit3 upline3 duty_pump_up_source
Xupbit3_7 vdd vss upbit3 upline3 duty_pump_up_source
Xupbit3_8 vdd vss upbit3 upline3 duty_pump_up_source
Nupbit3a summing ckb upbit3 vss nmos_lvt l=20n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ 4 fins: 5 uA a fin, as the replica switch
Nupbit3b updump  ck  upbit3 vss nmos_lvt l=20n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ 4 fins: 5 uA a fin, as the replica switch
Cw_upbit3 upbit3 vss {cwire}

* down sources push into the summing node while ck is high, 24 fixed and 1, 2, 4, 8 by inverted code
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
Ndownfixeda summing ckb downfixed vdd pmos_lvt l=20n nfin=12 asej={12*fa} adej={12*fa} psej={12*fp} pdej={12*fp} $ 12 fins: 5 uA a fin, as the replica switch
Ndownfixedb downdump ck  downfixed vdd pmos_lvt l=20n nfin=12 asej={12*fa} adej={12*fa} psej={12*fp} pdej={12*fp} $ 12 fins: 5 uA a fin, as the replica switch
Cw_downfixed downfixed vss {cwire}
Xdownbit0_1 vdd vss downbit0 downline0 duty_pump_down_source
Ndownbit0a summing ckb downbit0 vdd pmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ 1 fin: minimum size
Ndownbit0b downdump ck  downbit0 vdd pmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ 1 fin: minimum size
Cw_downbit0 downbit0 vss {cwire}
Xdownbit1_1 vdd vss downbit1 downline1 duty_pump_down_source
Xdownbit1_2 vdd vss downbit1 downline1 duty_pump_down_source
Ndownbit1a summing ckb downbit1 vdd pmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ 1 fin: 5 uA a fin, as the replica switch
Ndownbit1b downdump ck  downbit1 vdd pmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ 1 fin: 5 uA a fin, as the replica switch
Cw_downbit1 downbit1 vss {cwire}
Xdownbit2_1 vdd vss downbit2 downline2 duty_pump_down_source
Xdownbit2_2 vdd vss downbit2 downline2 duty_pump_down_source
Xdownbit2_3 vdd vss downbit2 downline2 duty_pump_down_source
Xdownbit2_4 vdd vss downbit2 downline2 duty_pump_down_source
Ndownbit2a summing ckb downbit2 vdd pmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ 2 fins: 5 uA a fin, as the replica switch
Ndownbit2b downdump ck  downbit2 vdd pmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ 2 fins: 5 uA a fin, as the replica switch
Cw_downbit2 downbit2 vss {cwire}
Xdownbit3_1 vdd vss downbit3 downline3 duty_pump_down_source
Xdownbit3_2 vdd vss downbit3 downline3 duty_pump_down_source
Xdownbit3_3 vdd vss downbit3 downline3 duty_pump_down_source
Xdownbit3_4 vdd vss downbit3 downline3 duty_pump_down_source
Xdownbit3_5 vdd vss downbit3 downline3 duty_pump_down_source
Xdownbit3_6 vdd vss downbit3 downline3 duty_pump_down_source
Xdownbit3_7 vdd vss downbit3 downline3 duty_pump_down_source
Xdownbit3_8 vdd vss downbit3 downline3 duty_pump_down_source
Ndownbit3a summing ckb downbit3 vdd pmos_lvt l=20n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ 4 fins: 5 uA a fin, as the replica switch
Ndownbit3b downdump ck  downbit3 vdd pmos_lvt l=20n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ 4 fins: 5 uA a fin, as the replica switch
Cw_downbit3 downbit3 vss {cwire}

* dumps held near the summing node so each steering pair switches symmetrically
Nupdump   updump   updump   vdd vdd pmos_lvt l=20n nfin=16 asej={16*fa} adej={16*fa} psej={16*fp} pdej={16*fp} $ 16 fins: near the summing node at 40 uA
Ndowndump downdump downdump vss vss nmos_lvt l=20n nfin=16 asej={16*fa} adej={16*fa} psej={16*fp} pdej={16*fp} $ 16 fins: near the summing node at 40 uA
Cupdump   updump   vdd {1p*cscale}
Cdowndump downdump vss {1p*cscale}
Cw_updump updump vss {cwire}
Cw_downdump downdump vss {cwire}
.ends duty_pump
