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
N_tail    tail   vtail  vdd   vdd  pmos_lvt l=40n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ mirrors the tail bias
N_in_ref  gate   vref   tail  vdd  pmos_lvt l=40n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ low offset near the 0.2 V input
N_in_fb   mdiode vfb    tail  vdd  pmos_lvt l=40n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp} $ matches N_in_ref
N_load_d  mdiode mdiode vss   vss  nmos_lvt l=40n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ mirror load
N_load_o  gate   mdiode vss   vss  nmos_lvt l=40n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ matches N_load_d
C_comp    gate   vdd    {40f*cscale}
Cw_tail   tail   vss    {cwire}
Cw_mdiode mdiode vss    {cwire}
Cw_gate   gate   vss    {cwire}

* V/R branch
N_pass      pass_s  gate  vdd     vdd  pmos_lvt l=40n nfin=5 asej={5*fa} adej={5*fa} psej={5*fp} pdej={5*fp} $ 10 uA unit
N_pass_cas  vfb     vcas  pass_s  vdd  pmos_lvt l=40n nfin=10 asej={10*fa} adej={10*fa} psej={10*fp} pdej={10*fp} $ sets the same drain bias as the outputs
R_set       vfb     vss   {20k*rscale}
Cw_pass_s   pass_s  vss   {cwire}
Cw_vfb      vfb     vss   {cwire}

* Duty pump output
N_dcc      dcc_s   gate  vdd    vdd  pmos_lvt l=40n nfin=5 asej={5*fa} adej={5*fa} psej={5*fp} pdej={5*fp} $ 10 uA, equal to the reference branch
N_dcc_cas  ib_dcc  vcas  dcc_s  vdd  pmos_lvt l=40n nfin=10 asej={10*fa} adej={10*fa} psej={10*fp} pdej={10*fp} $ output resistance over 0.2 V to vdd - 0.2 V
Cw_dcc_s   dcc_s   vss   {cwire}
Cw_ib_dcc  ib_dcc  vss   {cwire}

* Charge pump output
N_cp       cp_s    gate  vdd    vdd  pmos_lvt l=40n nfin=7 asej={7*fa} adej={7*fa} psej={7*fp} pdej={7*fp} $ 14 uA, two pump units
N_cp_cas   ib_cp   vcas  cp_s   vdd  pmos_lvt l=40n nfin=14 asej={14*fa} adej={14*fa} psej={14*fp} pdej={14*fp} $ output resistance
Cw_cp_s    cp_s    vss   {cwire}
Cw_ib_cp   ib_cp   vss   {cwire}
.ends bias
