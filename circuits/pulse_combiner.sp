*-----------------------------------------------------------------------
* pulse_combiner.sp    Latching combiner with true and complementary outputs
*-----------------------------------------------------------------------

.subckt pulse_combiner vdd vss ck_hd ck_ld ck_o ck_ob
.param fa=1.755e-16 fp=6.7e-8

* combining gate
Nup_ld    up_m  ck_ld vdd   vdd pmos_lvt l=20n nfin=3 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp} $ 3 fins: leading edge, sharp rise of comb
Nup_hd    comb  ck_hd up_m  vdd pmos_lvt l=20n nfin=3 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp} $ 3 fins: sets the slope threshold against the keeper
Ndn_hd    dn_m  ck_hd vss   vss nmos_lvt l=20n nfin=3 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp} $ 3 fins: leading edge, sharp fall of comb
Ndn_ld    comb  ck_ld dn_m  vss nmos_lvt l=20n nfin=3 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp} $ 3 fins: sets the slope threshold against the keeper

* latch
* Each keeper path passes through the input that is ramping, so the slow
* slope never fights a full-strength latch.
Nkp_p     kp_m  combb vdd   vdd pmos_lvt l=20n nfin=1 asej={fa} adej={fa} psej={fp} pdej={fp} $ 1 fin: weak keeper
Nkp_hd    comb  ck_hd kp_m  vdd pmos_lvt l=20n nfin=1 asej={fa} adej={fa} psej={fp} pdej={fp} $ 1 fin: weak keeper
Nkp_ld    comb  ck_ld kp_m  vdd pmos_lvt l=20n nfin=1 asej={fa} adej={fa} psej={fp} pdej={fp} $ 1 fin: weak keeper
Nkn_n     kn_m  combb vss   vss nmos_lvt l=20n nfin=1 asej={fa} adej={fa} psej={fp} pdej={fp} $ 1 fin: weak keeper
Nkn_hd    comb  ck_hd kn_m  vss nmos_lvt l=20n nfin=1 asej={fa} adej={fa} psej={fp} pdej={fp} $ 1 fin: weak keeper
Nkn_ld    comb  ck_ld kn_m  vss nmos_lvt l=20n nfin=1 asej={fa} adej={fa} psej={fp} pdej={fp} $ 1 fin: weak keeper
Nfw_p     combb comb  vdd   vdd pmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ 2 fins: drives keeper and one driver
Nfw_n     combb comb  vss   vss nmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ 2 fins: drives keeper and one driver

* complement split
Ntg_n     pass  vdd   comb  vss nmos_lvt l=20n nfin=1 asej={fa} adej={fa} psej={fp} pdej={fp} $ 1 fin: delay matches the inverter above
Ntg_p     pass  vss   comb  vdd pmos_lvt l=20n nfin=1 asej={fa} adej={fa} psej={fp} pdej={fp} $ 1 fin: delay matches the inverter above

* output drivers
Nout_p    ck_o  combb vdd   vdd pmos_lvt l=20n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ 4 fins: drives the 4-fin buffer input
Nout_n    ck_o  combb vss   vss nmos_lvt l=20n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ 4 fins: drives the 4-fin buffer input
Noutb_p   ck_ob pass  vdd   vdd pmos_lvt l=20n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ 4 fins: drives the 4-fin buffer input
Noutb_n   ck_ob pass  vss   vss nmos_lvt l=20n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ 4 fins: drives the 4-fin buffer input

* crossing alignment
Nxo_p     ck_o  ck_ob vdd   vdd pmos_lvt l=20n nfin=1 asej={fa} adej={fa} psej={fp} pdej={fp} $ 1 fin: pulls the late output, a quarter of the driver
Nxo_n     ck_o  ck_ob vss   vss nmos_lvt l=20n nfin=1 asej={fa} adej={fa} psej={fp} pdej={fp} $ 1 fin: pulls the late output, a quarter of the driver
Nxob_p    ck_ob ck_o  vdd   vdd pmos_lvt l=20n nfin=1 asej={fa} adej={fa} psej={fp} pdej={fp} $ 1 fin: pulls the late output, a quarter of the driver
Nxob_n    ck_ob ck_o  vss   vss nmos_lvt l=20n nfin=1 asej={fa} adej={fa} psej={fp} pdej={fp} $ 1 fin: pulls the late output, a quarter of the driver

* wire load
Cw_up_m   up_m  vss {cwire}
Cw_dn_m   dn_m  vss {cwire}
Cw_comb   comb  vss {cwire}
Cw_kp_m   kp_m  vss {cwire}
Cw_kn_m   kn_m  vss {cwire}
Cw_combb  combb vss {cwire}
Cw_pass   pass  vss {cwire}
Cw_ck_o   ck_o  vss {cwire}
Cw_ck_ob  ck_ob vss {cwire}
.ends pulse_combiner
