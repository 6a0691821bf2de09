*-----------------------------------------------------------------------
* bias.sp    V/R current reference for the charge pumps
*-----------------------------------------------------------------------

.subckt bias vdd vss ib_cp ib_dcc
.param fa=1.755e-16 fp=6.7e-8

* Reference divider
R_top     vdd   vref   {50k*rscale}
R_bottom  vref  vss    {20k*rscale}
Cw_vref   vref  vss    {cwire}

* Cascode bias
N_cas_diode  vcas  vcas  vdd   vdd  pmos_lvt l=40n nfin=3 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp} $ three times the cascode density leaves about 70 mV on each mirror device
R_cas        vcas  vss   {35k*rscale}
Cw_vcas      vcas  vss   {cwire}

* Tail self-bias
N_tail_diode  vtail  vtail  vdd   vdd  pmos_lvt l=40n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ about 9 uA of tail bias
R_tail        vtail  vss    {40k*rscale}
Cw_vtail      vtail  vss    {cwire}

* Error amplifier
* The devices that set the pump current are split into 1-fin instances
* (2-fin for the cascodes), so that one threshold offset moves it by a
* few percent rather than by 5 %.
N_tail     tail   vtail  vdd   vdd  pmos_lvt l=40n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ mirrors the tail bias
N_in_ref_0 gate   vref   tail  vdd  pmos_lvt l=40n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ four instances average the input offset
N_in_ref_1 gate   vref   tail  vdd  pmos_lvt l=40n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
N_in_ref_2 gate   vref   tail  vdd  pmos_lvt l=40n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
N_in_ref_3 gate   vref   tail  vdd  pmos_lvt l=40n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
N_in_fb_0  mdiode vfb    tail  vdd  pmos_lvt l=40n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ matches N_in_ref
N_in_fb_1  mdiode vfb    tail  vdd  pmos_lvt l=40n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
N_in_fb_2  mdiode vfb    tail  vdd  pmos_lvt l=40n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
N_in_fb_3  mdiode vfb    tail  vdd  pmos_lvt l=40n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
N_load_d_0 mdiode mdiode vss   vss  nmos_lvt l=40n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ mirror load
N_load_d_1 mdiode mdiode vss   vss  nmos_lvt l=40n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
N_load_o_0 gate   mdiode vss   vss  nmos_lvt l=40n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ matches N_load_d
N_load_o_1 gate   mdiode vss   vss  nmos_lvt l=40n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
C_comp     gate   vdd    {40f*cscale}
Cw_tail    tail   vss    {cwire}
Cw_mdiode  mdiode vss    {cwire}
Cw_gate    gate   vss    {cwire}

* V/R branch
N_pass_0     pass_s  gate  vdd     vdd  pmos_lvt l=64n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp} $ 10 uA in seven instances, 64 nm for the gm/Id of 2 uA per fin at 40 nm
N_pass_1     pass_s  gate  vdd     vdd  pmos_lvt l=64n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
N_pass_2     pass_s  gate  vdd     vdd  pmos_lvt l=64n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
N_pass_3     pass_s  gate  vdd     vdd  pmos_lvt l=64n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
N_pass_4     pass_s  gate  vdd     vdd  pmos_lvt l=64n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
N_pass_5     pass_s  gate  vdd     vdd  pmos_lvt l=64n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
N_pass_6     pass_s  gate  vdd     vdd  pmos_lvt l=64n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
N_pass_cas_0 vfb     vcas  pass_s  vdd  pmos_lvt l=40n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ sets the same drain bias as the outputs
N_pass_cas_1 vfb     vcas  pass_s  vdd  pmos_lvt l=40n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
N_pass_cas_2 vfb     vcas  pass_s  vdd  pmos_lvt l=40n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
N_pass_cas_3 vfb     vcas  pass_s  vdd  pmos_lvt l=40n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
N_pass_cas_4 vfb     vcas  pass_s  vdd  pmos_lvt l=40n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
N_pass_cas_5 vfb     vcas  pass_s  vdd  pmos_lvt l=40n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
N_pass_cas_6 vfb     vcas  pass_s  vdd  pmos_lvt l=40n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
R_set       vfb     vss   {20k*rscale}
Cw_pass_s   pass_s  vss   {cwire}
Cw_vfb      vfb     vss   {cwire}

* Duty pump output
N_dcc      dcc_s   gate  vdd    vdd  pmos_lvt l=64n nfin=7 asej={7*fa} adej={7*fa} psej={7*fp} pdej={7*fp} $ 10 uA, equal to the reference branch
N_dcc_cas  ib_dcc  vcas  dcc_s  vdd  pmos_lvt l=40n nfin=14 asej={14*fa} adej={14*fa} psej={14*fp} pdej={14*fp} $ output resistance over 0.2 V to vdd - 0.2 V
Cw_dcc_s   dcc_s   vss   {cwire}
Cw_ib_dcc  ib_dcc  vss   {cwire}

* Charge pump output
N_cp_0      cp_s    gate  vdd    vdd  pmos_lvt l=64n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ 20 uA, four pump units, in seven instances like the reference branch
N_cp_1      cp_s    gate  vdd    vdd  pmos_lvt l=64n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
N_cp_2      cp_s    gate  vdd    vdd  pmos_lvt l=64n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
N_cp_3      cp_s    gate  vdd    vdd  pmos_lvt l=64n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
N_cp_4      cp_s    gate  vdd    vdd  pmos_lvt l=64n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
N_cp_5      cp_s    gate  vdd    vdd  pmos_lvt l=64n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
N_cp_6      cp_s    gate  vdd    vdd  pmos_lvt l=64n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
N_cp_cas_0  ib_cp   vcas  cp_s   vdd  pmos_lvt l=40n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ output resistance
N_cp_cas_1  ib_cp   vcas  cp_s   vdd  pmos_lvt l=40n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
N_cp_cas_2  ib_cp   vcas  cp_s   vdd  pmos_lvt l=40n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
N_cp_cas_3  ib_cp   vcas  cp_s   vdd  pmos_lvt l=40n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
N_cp_cas_4  ib_cp   vcas  cp_s   vdd  pmos_lvt l=40n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
N_cp_cas_5  ib_cp   vcas  cp_s   vdd  pmos_lvt l=40n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
N_cp_cas_6  ib_cp   vcas  cp_s   vdd  pmos_lvt l=40n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Cw_cp_s    cp_s    vss   {cwire}
Cw_ib_cp   ib_cp   vss   {cwire}
.ends bias
