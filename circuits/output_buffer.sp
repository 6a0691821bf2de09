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

* Count stage, set once while clock and previous are both high and
* cleared while gate is low. The keeper's pull-down returns through a
* footer that gate turns off, so the clear never fights it.
.subckt output_buffer_count vdd vss clock previous gate footer q
.param fa=1.755e-16 fp=6.7e-8
Nset    qb   previous mid     vss  nmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}  $ stacked pair outdrives the keeper at ss
Nclock  mid  clock    vss     vss  nmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}  $ clock device away from qb, so idle edges kick only mid
Nclear  qb   gate     vdd     vdd  pmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}  $ clears within a low phase of in
Nkeepp  qb   q        vdd     vdd  pmos_lvt l=40n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}  $ weak keeper, 40 nm
Nkeepn  qb   q        footer  vss  nmos_lvt l=40n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nn      q    qb       vss     vss  nmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}  $ drives the next stage or the enable latch
Np      q    qb       vdd     vdd  pmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Cw_qb   qb   vss {cwire}
Cw_mid  mid  vss {cwire}
Cw_q    q    vss {cwire}
.ends output_buffer_count

*-----------------------------------------------------------------------
* Gate and drivers
*-----------------------------------------------------------------------
* The enable latch is transparent while in is low, so en changes only
* between high pulses. ck = in.en and ckb = inb + !en, each through one
* two-input gate and three inverters, so both outputs see the same depth.
*
* A restarted ring gives a short first pulse, so the latch takes gate
* only through a count of the ring's pulses: three stages, clocked in
* turn on in, inb and in, which the low gate holds clear. The last stage
* sets during the second high pulse after gate rises, while the latch is
* opaque, and the third pulse is the first to reach ck. When gate falls
* the stages clear at once and the latch closes after the pulse in
* progress, as before. A stopped ring never sets the first stage. en is
* a pin, so that the duty pump knows when ck follows in.
.subckt output_buffer vdd vss in inb gate ck ckb en
.param fa=1.755e-16 fp=6.7e-8

* pulse count
Xcount1 vdd vss in     gate   gate footer first   output_buffer_count
Xcount2 vdd vss inb    first  gate footer second  output_buffer_count
Xcount3 vdd vss in     second gate footer open    output_buffer_count
Nfooter footer gate vss vss nmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}  $ carries only the keepers' hold current
Nload   vss    inb  vss vss nmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}  $ matches the second clock device on in

* enable latch
Xpass   vdd vss open   held   inb in   output_buffer_pass
Xhold   vdd vss en     held   in  inb  output_buffer_pass
Xinv1   vdd vss held   enb    output_buffer_inv
Xinv2   vdd vss enb    en     output_buffer_inv

* true path, NAND of in and en
* The gate sizes and the split of the last drivers align ckb's crossings
* with ck's within half a picosecond at every corner, where equal halves
* left ckb falling 5 ps late and rising 3.5 ps early at ss.
Nna1    nand  in   nsa   vss  nmos_lvt l=20n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}  $ stacked pair, sets ck's rise against the NOR's pull-up
Nna2    nsa   en   vss   vss  nmos_lvt l=20n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Npa1    nand  in   vdd   vdd  pmos_lvt l=20n nfin=3 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}  $ equal to the NOR's pull-down, sets ck's fall
Npa2    nand  en   vdd   vdd  pmos_lvt l=20n nfin=3 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}

* complement path, NOR of inb and enb
Nnb1    nor   inb  vss   vss  nmos_lvt l=20n nfin=3 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}  $ equal to the NAND's pull-up, sets ckb's rise
Nnb2    nor   enb  vss   vss  nmos_lvt l=20n nfin=3 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}
Npb1    nor   inb  psb   vdd  pmos_lvt l=20n nfin=6 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}  $ stacked pair, 1.5 times the NAND's stack for the weaker p devices
Npb2    psb   enb  vdd   vdd  pmos_lvt l=20n nfin=6 asej={6*fa} adej={6*fa} psej={6*fp} pdej={6*fp}

* drivers, fanout of four into 100 fF
Xt1     vdd vss nand  t1   output_buffer_driver nfins=10  pfins=12   $ fanout about 3.5 a stage
Xt2     vdd vss t1    t2   output_buffer_driver nfins=38  pfins=50
Xt3     vdd vss t2    ck   output_buffer_driver nfins=136 pfins=170  $ under 25 ps into 100 fF at ss
Xc1     vdd vss nor   c1   output_buffer_driver nfins=10  pfins=12
Xc2     vdd vss c1    c2   output_buffer_driver nfins=38  pfins=50
Xc3     vdd vss c2    ckb  output_buffer_driver nfins=128 pfins=170  $ 8 fewer n fins delay ckb's fall onto ck's rise

* wire load
Cw_footer  footer vss {cwire}
Cw_first   first  vss {cwire}
Cw_second  second vss {cwire}
Cw_open    open   vss {cwire}
Cw_held    held   vss {cwire}
Cw_enb     enb    vss {cwire}
Cw_en      en     vss {cwire}
Cw_nsa     nsa    vss {cwire}
Cw_psb     psb    vss {cwire}
Cw_nand    nand   vss {cwire}
Cw_nor     nor    vss {cwire}
Cw_t1      t1     vss {cwire}
Cw_t2      t2     vss {cwire}
Cw_c1      c1     vss {cwire}
Cw_c2      c2     vss {cwire}
Cw_ck      ck     vss {cwire}
Cw_ckb     ckb    vss {cwire}
.ends output_buffer
