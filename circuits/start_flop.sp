*-----------------------------------------------------------------------
* start_flop.sp    Ring start flip-flop on the reference clock
*-----------------------------------------------------------------------

* A static master-slave flop of clocked inverters. The master is
* transparent while clk is low and the slave while clk is high, so q
* takes d on the rising edge. The controller moves d on falling edges,
* which leaves half a reference period of setup and of hold.
*
* Capacitors from m_b and s_b to vdd lift both storage nodes with the
* supply, so the flop powers up with q low whatever the clock level.
* Without them a slave that came up high would start the ring before
* the first clock edge that samples run.

.subckt start_flop vdd vss clk d q
.param fa=1.755e-16 fp=6.7e-8

* clock complement
Nckn    clkb  clk   vss   vss  nmos_lvt l=20n nfin=2  asej={2*fa}  adej={2*fa}  psej={2*fp}  pdej={2*fp}   $ 2 fins: light load on the reference net
Nckp    clkb  clk   vdd   vdd  pmos_lvt l=20n nfin=2  asej={2*fa}  adej={2*fa}  psej={2*fp}  pdej={2*fp}

* master, m_b = not d while clk is low
Nmdp    mp    d     vdd   vdd  pmos_lvt l=20n nfin=1  asej={1*fa}  adej={1*fa}  psej={1*fp}  pdej={1*fp}   $ 1 fin: two nanoseconds to settle
Nmcp    m_b   clk   mp    vdd  pmos_lvt l=20n nfin=1  asej={1*fa}  adej={1*fa}  psej={1*fp}  pdej={1*fp}
Nmcn    m_b   clkb  mn    vss  nmos_lvt l=20n nfin=1  asej={1*fa}  adej={1*fa}  psej={1*fp}  pdej={1*fp}
Nmdn    mn    d     vss   vss  nmos_lvt l=20n nfin=1  asej={1*fa}  adej={1*fa}  psej={1*fp}  pdej={1*fp}
Nmip    m     m_b   vdd   vdd  pmos_lvt l=20n nfin=1  asej={1*fa}  adej={1*fa}  psej={1*fp}  pdej={1*fp}
Nmin    m     m_b   vss   vss  nmos_lvt l=20n nfin=1  asej={1*fa}  adej={1*fa}  psej={1*fp}  pdej={1*fp}
Nmkp    mkp   m     vdd   vdd  pmos_lvt l=20n nfin=1  asej={1*fa}  adej={1*fa}  psej={1*fp}  pdej={1*fp}   $ 1 fin: keeper while clk is high
Nmkcp   m_b   clkb  mkp   vdd  pmos_lvt l=20n nfin=1  asej={1*fa}  adej={1*fa}  psej={1*fp}  pdej={1*fp}
Nmkcn   m_b   clk   mkn   vss  nmos_lvt l=20n nfin=1  asej={1*fa}  adej={1*fa}  psej={1*fp}  pdej={1*fp}
Nmkn    mkn   m     vss   vss  nmos_lvt l=20n nfin=1  asej={1*fa}  adej={1*fa}  psej={1*fp}  pdej={1*fp}

* slave, s_b = not m while clk is high
Nsdp    sp    m     vdd   vdd  pmos_lvt l=20n nfin=2  asej={2*fa}  adej={2*fa}  psej={2*fp}  pdej={2*fp}   $ 2 fins: clock-to-output path, copied in the replica
Nscp    s_b   clkb  sp    vdd  pmos_lvt l=20n nfin=2  asej={2*fa}  adej={2*fa}  psej={2*fp}  pdej={2*fp}
Nscn    s_b   clk   sn    vss  nmos_lvt l=20n nfin=2  asej={2*fa}  adej={2*fa}  psej={2*fp}  pdej={2*fp}   $ clock device next to the output for the fastest clock-to-output
Nsdn    sn    m     vss   vss  nmos_lvt l=20n nfin=2  asej={2*fa}  adej={2*fa}  psej={2*fp}  pdej={2*fp}
Nsip    s     s_b   vdd   vdd  pmos_lvt l=20n nfin=2  asej={2*fa}  adej={2*fa}  psej={2*fp}  pdej={2*fp}   $ 2 fins: drives the keeper and the pre-driver
Nsin    s     s_b   vss   vss  nmos_lvt l=20n nfin=2  asej={2*fa}  adej={2*fa}  psej={2*fp}  pdej={2*fp}
Nskp    skp   s     vdd   vdd  pmos_lvt l=20n nfin=1  asej={1*fa}  adej={1*fa}  psej={1*fp}  pdej={1*fp}   $ 1 fin: keeper while clk is low
Nskcp   s_b   clk   skp   vdd  pmos_lvt l=20n nfin=1  asej={1*fa}  adej={1*fa}  psej={1*fp}  pdej={1*fp}
Nskcn   s_b   clkb  skn   vss  nmos_lvt l=20n nfin=1  asej={1*fa}  adej={1*fa}  psej={1*fp}  pdej={1*fp}
Nskn    skn   s     vss   vss  nmos_lvt l=20n nfin=1  asej={1*fa}  adej={1*fa}  psej={1*fp}  pdej={1*fp}

* driver into the ring's enable
Nqbp    qb    s     vdd   vdd  pmos_lvt l=20n nfin=6  asej={6*fa}  adej={6*fa}  psej={6*fp}  pdej={6*fp}   $ 6 fins: fanout of four into the driver
Nqbn    qb    s     vss   vss  nmos_lvt l=20n nfin=6  asej={6*fa}  adej={6*fa}  psej={6*fp}  pdej={6*fp}
Nqp     q     qb    vdd   vdd  pmos_lvt l=20n nfin=24 asej={24*fa} adej={24*fa} psej={24*fp} pdej={24*fp}  $ 24 fins: 264 fins of footer and clamp gates in the ring's first stage
Nqn     q     qb    vss   vss  nmos_lvt l=20n nfin=24 asej={24*fa} adej={24*fa} psej={24*fp} pdej={24*fp}

* power-up state
Cup_m   m_b   vdd   {2f*cscale}
Cup_s   s_b   vdd   {2f*cscale}

Cw_clkb clkb  vss   {cwire}
Cw_mp   mp    vss   {cwire}
Cw_mn   mn    vss   {cwire}
Cw_m_b  m_b   vss   {cwire}
Cw_m    m     vss   {cwire}
Cw_mkp  mkp   vss   {cwire}
Cw_mkn  mkn   vss   {cwire}
Cw_sp   sp    vss   {cwire}
Cw_sn   sn    vss   {cwire}
Cw_s_b  s_b   vss   {cwire}
Cw_s    s     vss   {cwire}
Cw_skp  skp   vss   {cwire}
Cw_skn  skn   vss   {cwire}
Cw_qb   qb    vss   {cwire}
Cw_q    q     vss   {cwire}
.ends start_flop
