*-----------------------------------------------------------------------
* restart_replica.sp    Restart path copy in the PFD reference branch
*-----------------------------------------------------------------------

* Each stage copies one stage of the path from the start edge to the
* first divider edge, with its data input tied so that it passes the
* clock, and a single pull-up in place of the stacked one where the
* rising input edge is not the copied one. The ring's own stages and
* the oscillator's tap buffer are not copied. Their delay stands
* against the part of a ring period by which the first counted ring
* edge comes short of a whole period after the start.

.subckt restart_replica vdd vss clk out
.param fa=1.755e-16 fp=6.7e-8

*-----------------------------------------------------------------------
* Start flop, slave to enable driver
*-----------------------------------------------------------------------
Nscn    s_b   clk   sn    vss  nmos_lvt l=20n nfin=2   asej={2*fa}   adej={2*fa}   psej={2*fp}   pdej={2*fp}    $ as the flop's slave stack, data tied high
Nsdn    sn    vdd   vss   vss  nmos_lvt l=20n nfin=2   asej={2*fa}   adej={2*fa}   psej={2*fp}   pdej={2*fp}
Nscp    s_b   clk   vdd   vdd  pmos_lvt l=20n nfin=2   asej={2*fa}   adej={2*fa}   psej={2*fp}   pdej={2*fp}
Nsip    s     s_b   vdd   vdd  pmos_lvt l=20n nfin=2   asej={2*fa}   adej={2*fa}   psej={2*fp}   pdej={2*fp}
Nsin    s     s_b   vss   vss  nmos_lvt l=20n nfin=2   asej={2*fa}   adej={2*fa}   psej={2*fp}   pdej={2*fp}
Nqbp    qb    s     vdd   vdd  pmos_lvt l=20n nfin=6   asej={6*fa}   adej={6*fa}   psej={6*fp}   pdej={6*fp}
Nqbn    qb    s     vss   vss  nmos_lvt l=20n nfin=6   asej={6*fa}   adej={6*fa}   psej={6*fp}   pdej={6*fp}
Nqp     q     qb    vdd   vdd  pmos_lvt l=20n nfin=24  asej={24*fa}  adej={24*fa}  psej={24*fp}  pdej={24*fp}
Nqn     q     qb    vss   vss  nmos_lvt l=20n nfin=24  asej={24*fa}  adej={24*fa}  psej={24*fp}  pdej={24*fp}

* gates of the ring's fixed and enable footers, and the power-up capacitor
Nload1  vss   q     vss   vss  nmos_lvt l=40n nfin=128 asej={128*fa} adej={128*fa} psej={128*fp} pdej={128*fp}  $ 128 fins: fixed footer
Nload2  vss   q     vss   vss  nmos_lvt l=20n nfin=200 asej={200*fa} adej={200*fa} psej={200*fp} pdej={200*fp}  $ 200 fins: enable footer, clamp and the footers' drain coupling
Cup_s   s_b   vdd   {2f*cscale}
Cw_sn   sn    vss   {cwire}
Cw_s_b  s_b   vss   {cwire}
Cw_s    s     vss   {cwire}
Cw_qb   qb    vss   {cwire}
Cw_q    q     vss   {cwire}

*-----------------------------------------------------------------------
* Oscillator tap buffer
*-----------------------------------------------------------------------
Ntap1p  tap1  q     vdd   vdd  pmos_lvt l=20n nfin=3   asej={3*fa}   adej={3*fa}   psej={3*fp}   pdej={3*fp}
Ntap1n  tap1  q     vss   vss  nmos_lvt l=20n nfin=3   asej={3*fa}   adej={3*fa}   psej={3*fp}   pdej={3*fp}
Ntap2p  tap   tap1  vdd   vdd  pmos_lvt l=20n nfin=12  asej={12*fa}  adej={12*fa}  psej={12*fp}  pdej={12*fp}
Ntap2n  tap   tap1  vss   vss  nmos_lvt l=20n nfin=12  asej={12*fa}  adej={12*fa}  psej={12*fp}  pdej={12*fp}
Nload5  vss   tap   vss   vss  nmos_lvt l=20n nfin=36  asej={36*fa}  adej={36*fa}  psej={36*fp}  pdej={36*fp}   $ 36 fins: the prescaler's other clocked gates
Cw_tap1 tap1  vss   {cwire}
Cw_tap  tap   vss   {cwire}

*-----------------------------------------------------------------------
* Prescaler, clocked evaluate to output
*-----------------------------------------------------------------------
Nb1p    b1    tap   vdd   vdd  pmos_lvt l=20n nfin=2   asej={2*fa}   adej={2*fa}   psej={2*fp}   pdej={2*fp}    $ precharge
Nb1a    b1    vdd   n2a   vss  nmos_lvt l=20n nfin=2   asej={2*fa}   adej={2*fa}   psej={2*fp}   pdej={2*fp}    $ a1 tied high
Nb1c    n2a   tap   vss   vss  nmos_lvt l=20n nfin=2   asej={2*fa}   adej={2*fa}   psej={2*fp}   pdej={2*fp}    $ evaluate
Nq1p    q1    b1    vdd   vdd  pmos_lvt l=20n nfin=2   asej={2*fa}   adej={2*fa}   psej={2*fp}   pdej={2*fp}
Nq1n    q1    b1    vss   vss  nmos_lvt l=20n nfin=2   asej={2*fa}   adej={2*fa}   psej={2*fp}   pdej={2*fp}
Nload6  vdd   q1    vdd   vdd  pmos_lvt l=20n nfin=8   asej={8*fa}   adej={8*fa}   psej={8*fp}   pdej={8*fp}    $ 8 fins: q1's own stage
Nq1bp   q1b   q1    vdd   vdd  pmos_lvt l=20n nfin=2   asej={2*fa}   adej={2*fa}   psej={2*fp}   pdej={2*fp}
Nq1bn   q1b   q1    vss   vss  nmos_lvt l=20n nfin=2   asej={2*fa}   adej={2*fa}   psej={2*fp}   pdej={2*fp}
Npcp    pclk  q1b   vdd   vdd  pmos_lvt l=20n nfin=3   asej={3*fa}   adej={3*fa}   psej={3*fp}   pdej={3*fp}
Npcn    pclk  q1b   vss   vss  nmos_lvt l=20n nfin=3   asej={3*fa}   adej={3*fa}   psej={3*fp}   pdej={3*fp}
Cw_b1   b1    vss   {cwire}
Cw_n2a  n2a   vss   {cwire}
Cw_q1   q1    vss   {cwire}
Cw_q1b  q1b   vss   {cwire}
Cw_pclk pclk  vss   {cwire}

*-----------------------------------------------------------------------
* Counter, clock buffers to divider output
*-----------------------------------------------------------------------
Nckbp   clkb  pclk  vdd   vdd  pmos_lvt l=20n nfin=1   asej={1*fa}   adej={1*fa}   psej={1*fp}   pdej={1*fp}
Nckbn   clkb  pclk  vss   vss  nmos_lvt l=20n nfin=1   asej={1*fa}   adej={1*fa}   psej={1*fp}   pdej={1*fp}
Nckip   clki  clkb  vdd   vdd  pmos_lvt l=20n nfin=3   asej={3*fa}   adej={3*fa}   psej={3*fp}   pdej={3*fp}
Nckin   clki  clkb  vss   vss  nmos_lvt l=20n nfin=3   asej={3*fa}   adej={3*fa}   psej={3*fp}   pdej={3*fp}
Nload3  vss   clki  vss   vss  nmos_lvt l=20n nfin=18  asej={18*fa}  adej={18*fa}  psej={18*fp}  pdej={18*fp}   $ 18 fins: clock gates of the other two count flops
Nbp     b     clki  vdd   vdd  pmos_lvt l=20n nfin=2   asej={2*fa}   adej={2*fa}   psej={2*fp}   pdej={2*fp}    $ precharge
Nba     b     vdd   s3    vss  nmos_lvt l=20n nfin=2   asej={2*fa}   adej={2*fa}   psej={2*fp}   pdej={2*fp}    $ a tied high
Nbc     s3    clki  vss   vss  nmos_lvt l=20n nfin=2   asej={2*fa}   adej={2*fa}   psej={2*fp}   pdej={2*fp}    $ evaluate
Nxp     xb    b     vdd   vdd  pmos_lvt l=20n nfin=2   asej={2*fa}   adej={2*fa}   psej={2*fp}   pdej={2*fp}
Nxn     xb    b     vss   vss  nmos_lvt l=20n nfin=1   asej={1*fa}   adej={1*fa}   psej={1*fp}   pdej={1*fp}
Nload7  vss   xb    vss   vss  nmos_lvt l=20n nfin=16  asej={16*fa}  adej={16*fa}  psej={16*fp}  pdej={16*fp}   $ 16 fins: next-count gates on c2b
Nc2p    c2    xb    vdd   vdd  pmos_lvt l=20n nfin=1   asej={1*fa}   adej={1*fa}   psej={1*fp}   pdej={1*fp}
Nc2n    c2    xb    vss   vss  nmos_lvt l=20n nfin=1   asej={1*fa}   adej={1*fa}   psej={1*fp}   pdej={1*fp}
Nload4  vdd   c2    vdd   vdd  pmos_lvt l=20n nfin=12  asej={12*fa}  adej={12*fa}  psej={12*fp}  pdej={12*fp}   $ 12 fins: next-count and modulus gates on c2
Noutp   out   c2    vdd   vdd  pmos_lvt l=20n nfin=3   asej={3*fa}   adej={3*fa}   psej={3*fp}   pdej={3*fp}
Noutn   out   c2    vss   vss  nmos_lvt l=20n nfin=3   asej={3*fa}   adej={3*fa}   psej={3*fp}   pdej={3*fp}
Cw_clkb clkb  vss   {cwire}
Cw_clki clki  vss   {cwire}
Cw_b    b     vss   {cwire}
Cw_s3   s3    vss   {cwire}
Cw_xb   xb    vss   {cwire}
Cw_c2   c2    vss   {cwire}
Cw_out  out   vss   {cwire}
.ends restart_replica
