*-----------------------------------------------------------------------
* vco.sp    Three-stage ring oscillator with switched-capacitor bands
*-----------------------------------------------------------------------

*-----------------------------------------------------------------------
* Ring stage
*-----------------------------------------------------------------------
* The pull-down runs through a fixed footer and a vctrl footer in
* parallel, so vctrl trims the falling edge by a few percent only. With
* en low both footers open and the clamp holds the output high, which
* stops the ring. Stages that never stop tie en to vdd and keep the same
* devices, so all three nodes carry the same load.
.subckt vco_stage vdd vss in out vctrl en
.param fa=1.755e-16 fp=6.7e-8
Np      out  in     vdd   vdd  pmos_lvt l=40n nfin=128 asej={128*fa} adej={128*fa} psej={128*fp} pdej={128*fp}  $ 2x length against flicker noise, drive sets power near 1.2 mW
Nn      out  in     tail  vss  nmos_lvt l=40n nfin=128 asej={128*fa} adej={128*fa} psej={128*fp} pdej={128*fp}  $ matches the pull-up so the ring duty stays near 50 %
Nfix    tail en     vss   vss  nmos_lvt l=40n nfin=128 asej={128*fa} adej={128*fa} psej={128*fp} pdej={128*fp}  $ fixed footer, light starving
Ntune   tail vctrl  mid   vss  nmos_lvt l=40n nfin=108 asej={108*fa} adej={108*fa} psej={108*fp} pdej={108*fp}  $ vctrl footer, 7 to 8 % tuning, Kvco 0.9 to 1.85 GHz/V at the lock points
Nenable mid  en     vss   vss  nmos_lvt l=20n nfin=128 asej={128*fa} adej={128*fa} psej={128*fp} pdej={128*fp}  $ wide so the vctrl footer keeps its gain
Nclamp  out  en     vdd   vdd  pmos_lvt l=20n nfin=8   asej={8*fa}   adej={8*fa}   psej={8*fp}   pdej={8*fp}    $ only holds the stopped node high
Cw_tail tail vss    {cwire}
Cw_mid  mid  vss    {cwire}
.ends vco_stage

*-----------------------------------------------------------------------
* Band capacitors of one node
*-----------------------------------------------------------------------
* Binary weights of a 5.6 fF unit. Each switch scales with its capacitor
* so every bit has the same RC and the steps stay uniform. An open plate
* is tied to the node through a large resistor, so it follows the node
* instead of floating below ground. A floating plate was clamped by its
* own switch and drifted for tens of cycles, moving band 0 by 3.5 %. The
* resistors scale against the weights for an 18 ns settling time.
.subckt vco_bank vdd vss node band0 band1 band2 band3 band4 band5
.param fa=1.755e-16 fp=6.7e-8
C0      node plate0 {5.6f*cscale}
C1      node plate1 {11.2f*cscale}
C2      node plate2 {22.4f*cscale}
C3      node plate3 {44.8f*cscale}
C4      node plate4 {89.6f*cscale}
C5      node plate5 {179.2f*cscale}
Ns0     plate0 band0 vss vss nmos_lvt l=20n nfin=4   asej={4*fa}   adej={4*fa}   psej={4*fp}   pdej={4*fp}    $ 4 fins a unit
Ns1     plate1 band1 vss vss nmos_lvt l=20n nfin=8   asej={8*fa}   adej={8*fa}   psej={8*fp}   pdej={8*fp}    $ 4 fins a unit
Ns2     plate2 band2 vss vss nmos_lvt l=20n nfin=16  asej={16*fa}  adej={16*fa}  psej={16*fp}  pdej={16*fp}   $ 4 fins a unit
Ns3     plate3 band3 vss vss nmos_lvt l=20n nfin=32  asej={32*fa}  adej={32*fa}  psej={32*fp}  pdej={32*fp}   $ 4 fins a unit
Ns4     plate4 band4 vss vss nmos_lvt l=20n nfin=64  asej={64*fa}  adej={64*fa}  psej={64*fp}  pdej={64*fp}   $ 4 fins a unit
Ns5     plate5 band5 vss vss nmos_lvt l=20n nfin=128 asej={128*fa} adej={128*fa} psej={128*fp} pdej={128*fp}  $ 4 fins a unit
R0      node plate0 {3.2meg*rscale}
R1      node plate1 {1.6meg*rscale}
R2      node plate2 {800k*rscale}
R3      node plate3 {400k*rscale}
R4      node plate4 {200k*rscale}
R5      node plate5 {100k*rscale}
Cw_p0   plate0 vss {cwire}
Cw_p1   plate1 vss {cwire}
Cw_p2   plate2 vss {cwire}
Cw_p3   plate3 vss {cwire}
Cw_p4   plate4 vss {cwire}
Cw_p5   plate5 vss {cwire}
.ends vco_bank

*-----------------------------------------------------------------------
* Output buffer
*-----------------------------------------------------------------------
.subckt vco_buffer vdd vss in out
.param fa=1.755e-16 fp=6.7e-8
Nn1     mid  in   vss  vss  nmos_lvt l=20n nfin=4  asej={4*fa}  adej={4*fa}  psej={4*fp}  pdej={4*fp}   $ small against the ring node
Np1     mid  in   vdd  vdd  pmos_lvt l=20n nfin=4  asej={4*fa}  adej={4*fa}  psej={4*fp}  pdej={4*fp}
Nn2     out  mid  vss  vss  nmos_lvt l=20n nfin=12 asej={12*fa} adej={12*fa} psej={12*fp} pdej={12*fp}  $ drives the prescaler clock or the slope modifier
Np2     out  mid  vdd  vdd  pmos_lvt l=20n nfin=12 asej={12*fa} adej={12*fa} psej={12*fp} pdej={12*fp}
Cw_mid  mid  vss  {cwire}
.ends vco_buffer

*-----------------------------------------------------------------------
* Oscillator
*-----------------------------------------------------------------------
.subckt vco vdd vss vctrl band0 band1 band2 band3 band4 band5 run out_div out_dcc

* ring
Xstage1  vdd vss ring3 ring1 vctrl run                                vco_stage
Xstage2  vdd vss ring1 ring2 vctrl vdd                                vco_stage
Xstage3  vdd vss ring2 ring3 vctrl vdd                                vco_stage

* fixed load
* The bands span 1.8 to 7.5 GHz at tt, far wider than the output range,
* because ring speed and capacitor spread move the set by about 0.6 to
* 1.8 times over the corners.
Cfix1    ring1 vss {65f*cscale}
Cfix2    ring2 vss {65f*cscale}
Cfix3    ring3 vss {65f*cscale}

* bands
Xbank1   vdd vss ring1 band0 band1 band2 band3 band4 band5            vco_bank
Xbank2   vdd vss ring2 band0 band1 band2 band3 band4 band5            vco_bank
Xbank3   vdd vss ring3 band0 band1 band2 band3 band4 band5            vco_bank

* outputs, with a spare buffer so the three nodes see the same load
* The divider taps ring3. A start lets ring1 fall first, and ring3 first
* rises five sixths of a period later, so the first divider edge comes a
* sixth of a ring period short of N periods after the start where ring1
* would leave half a period, which no count preset can remove.
Xdiv     vdd vss ring3 out_div                                        vco_buffer
Xdcc     vdd vss ring2 out_dcc                                        vco_buffer
Xspare   vdd vss ring1 spare                                          vco_buffer

Cw_ring1   ring1   vss {cwire}
Cw_ring2   ring2   vss {cwire}
Cw_ring3   ring3   vss {cwire}
Cw_out_div out_div vss {cwire}
Cw_out_dcc out_dcc vss {cwire}
Cw_spare   spare   vss {cwire}
.ends vco
