*-----------------------------------------------------------------------
* output_buffer.sp    Glitch-free clock gate and link drivers
*-----------------------------------------------------------------------

*-----------------------------------------------------------------------
* Gates
*-----------------------------------------------------------------------
.subckt output_buffer_inv vdd vss a y
.param fa=1.755e-16 fp=6.7e-8
Nn  y  a  vss  vss  nmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}  $ latch and enable logic, speed only
Np  y  a  vdd  vdd  pmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
.ends output_buffer_inv

.subckt output_buffer_pass vdd vss a y on onb
.param fa=1.755e-16 fp=6.7e-8
Nn  y  on   a  vss  nmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}  $ transmission gate of the enable latch
Np  y  onb  a  vdd  pmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
.ends output_buffer_pass

.subckt output_buffer_driver vdd vss a y nfins=4 pfins=4
.param fa=1.755e-16 fp=6.7e-8
Nn  y  a  vss  vss  nmos_lvt l=20n nfin={nfins} asej={nfins*fa} adej={nfins*fa} psej={nfins*fp} pdej={nfins*fp}
Np  y  a  vdd  vdd  pmos_lvt l=20n nfin={pfins} asej={pfins*fa} adej={pfins*fa} psej={pfins*fp} pdej={pfins*fp}
.ends output_buffer_driver

*-----------------------------------------------------------------------
* Gate and drivers
*-----------------------------------------------------------------------
* The enable latch is transparent while in is low, so en changes only
* between high pulses. ck = in.en and ckb = inb + !en, each through one
* two-input gate and three inverters, so both outputs see the same depth.
.subckt output_buffer vdd vss in inb gate ck ckb
.param fa=1.755e-16 fp=6.7e-8

* enable latch
Xpass   vdd vss gate   held   inb in   output_buffer_pass
Xhold   vdd vss en     held   in  inb  output_buffer_pass
Xinv1   vdd vss held   enb    output_buffer_inv
Xinv2   vdd vss enb    en     output_buffer_inv

* true path, NAND of in and en
Nna1    nand  in   nsa   vss  nmos_lvt l=20n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}  $ stacked pair, twice the fins of the pull-up
Nna2    nsa   en   vss   vss  nmos_lvt l=20n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Npa1    nand  in   vdd   vdd  pmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}  $ input load equal to the NOR side
Npa2    nand  en   vdd   vdd  pmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}

* complement path, NOR of inb and enb
Nnb1    nor   inb  vss   vss  nmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}  $ mirror of the NAND so both paths match
Nnb2    nor   enb  vss   vss  nmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Npb1    nor   inb  psb   vdd  pmos_lvt l=20n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}  $ stacked pair
Npb2    psb   enb  vdd   vdd  pmos_lvt l=20n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}

* drivers, fanout of four into 100 fF
Xt1     vdd vss nand  t1   output_buffer_driver nfins=10  pfins=12   $ fanout about 3.5 a stage
Xt2     vdd vss t1    t2   output_buffer_driver nfins=38  pfins=50
Xt3     vdd vss t2    ck   output_buffer_driver nfins=136 pfins=184  $ under 25 ps into 100 fF at ss, p fins for the slower rise
Xc1     vdd vss nor   c1   output_buffer_driver nfins=10  pfins=12
Xc2     vdd vss c1    c2   output_buffer_driver nfins=38  pfins=50
Xc3     vdd vss c2    ckb  output_buffer_driver nfins=136 pfins=184

* wire load
Cw_held held vss {cwire}
Cw_enb  enb  vss {cwire}
Cw_en   en   vss {cwire}
Cw_nsa  nsa  vss {cwire}
Cw_psb  psb  vss {cwire}
Cw_nand nand vss {cwire}
Cw_nor  nor  vss {cwire}
Cw_t1   t1   vss {cwire}
Cw_t2   t2   vss {cwire}
Cw_c1   c1   vss {cwire}
Cw_c2   c2   vss {cwire}
Cw_ck   ck   vss {cwire}
Cw_ckb  ckb  vss {cwire}
.ends output_buffer
