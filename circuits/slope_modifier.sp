*-----------------------------------------------------------------------
* slope_modifier.sp    Falling-slope and rising-slope modifiers steered by vc
*-----------------------------------------------------------------------

.subckt slope_modifier vdd vss ck_in vc ck_hd ck_ld
.param fa=1.755e-16 fp=6.7e-8

* falling-slope modifier
Nhd_up    ck_hd ck_in vdd   vdd pmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ 2 fins: restores ck_hd well inside a half period
Nhd_sw    ck_hd ck_in hd_s  vss nmos_lvt l=20n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ 4 fins: small drop at the largest I_HD
Nhd_src   hd_s  vc    hd_r  vss nmos_lvt l=40n nfin=12 asej={12*fa} adej={12*fa} psej={12*fp} pdej={12*fp} $ 12 fins, 40 nm: 19 ps delay at the top of vc, low flicker
Rhd       hd_r  vss   {1.3k*rscale}                                                                     $ degeneration, flattens I_HD against vc
Rhd_min   hd_s  vss   {25k*rscale}                                                                      $ floor current, caps the slowest ramp near 60 ps at ff and keeps the output toggling over a wide vc span at ss
Chd       ck_hd vss   {3f*cscale}                                                                       $ ramp capacitor, 3 fF gives over 100 ps of range at ss

* rising-slope modifier
Nld_dn    ck_ld ck_in vss   vss nmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ 2 fins: restores ck_ld well inside a half period
Nld_sw    ck_ld ck_in ld_s  vdd pmos_lvt l=20n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ 4 fins: small drop at the largest I_LD
Nld_src   ld_s  vc    ld_r  vdd pmos_lvt l=40n nfin=12 asej={12*fa} adej={12*fa} psej={12*fp} pdej={12*fp} $ 12 fins, 40 nm: 24 ps delay at the bottom of vc, low flicker
Rld       vdd   ld_r  {1.3k*rscale}                                                                     $ degeneration, flattens I_LD against vc
Rld_min   vdd   ld_s  {25k*rscale}                                                                      $ floor current, caps the slowest ramp near 60 ps at ff and keeps the output toggling over a wide vc span at ss
Cld       ck_ld vss   {3f*cscale}                                                                       $ ramp capacitor, 3 fF gives over 100 ps of range at ss

* vc clamp
* Each replica is a quarter of its ramp source at the same vc. When it
* falls below the current set by its load resistor, its drain swings
* over and a follower holds vc there, so neither ramp can slow past a
* crossing within 111 ps (half the 4.5 GHz period) at ss.
Nclo_rep  clo   vc    clo_r vss nmos_lvt l=40n nfin=3 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp} $ quarter of Nhd_src, trips near 0.4 uA
Rclo_rep  clo_r vss   {5.2k*rscale}                                                                     $ four times Rhd
Rclo_ref  vdd   clo   {560k*rscale}                                                                     $ sets the 0.4 uA trip current at ss
Nclo_push vdd   clo   vc    vss nmos_lvt l=20n nfin=8 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp} $ 8 fins: outdrives the integrator's sinking tail at ss
Nchi_rep  chi   vc    chi_r vdd pmos_lvt l=40n nfin=3 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp} $ quarter of Nld_src, trips near 0.4 uA
Rchi_rep  vdd   chi_r {5.2k*rscale}                                                                     $ four times Rld
Rchi_ref  chi   vss   {560k*rscale}                                                                     $ sets the 0.4 uA trip current at ss
Nchi_pull vss   chi   vc    vdd pmos_lvt l=20n nfin=12 asej={12*fa} adej={12*fa} psej={12*fp} pdej={12*fp} $ 12 fins: outdrives the integrator's load mirror at ss

* wire load
Cw_ck_hd  ck_hd vss {cwire}
Cw_ck_ld  ck_ld vss {cwire}
Cw_hd_s   hd_s  vss {cwire}
Cw_hd_r   hd_r  vss {cwire}
Cw_ld_s   ld_s  vss {cwire}
Cw_ld_r   ld_r  vss {cwire}
Cw_clo    clo   vss {cwire}
Cw_clo_r  clo_r vss {cwire}
Cw_chi    chi   vss {cwire}
Cw_chi_r  chi_r vss {cwire}
.ends slope_modifier
