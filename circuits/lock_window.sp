*-----------------------------------------------------------------------
* lock_window.sp    Flags UP and DN edges that rise close together
*-----------------------------------------------------------------------

*-----------------------------------------------------------------------
* Gates
*-----------------------------------------------------------------------
.subckt lock_window_inv vdd vss a y
.param fa=1.755e-16 fp=6.7e-8
Nn      y    a    vss  vss  nmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}  $ 2 fins: equal edges on every path
Np      y    a    vdd  vdd  pmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Cw_y    y    vss  {cwire}
.ends lock_window_inv

.subckt lock_window_driver vdd vss a y
.param fa=1.755e-16 fp=6.7e-8
Nn      y    a    vss  vss  nmos_lvt l=20n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}  $ 4 fins: stays well under Rw into the gate load
Np      y    a    vdd  vdd  pmos_lvt l=20n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Cw_y    y    vss  {cwire}
.ends lock_window_driver

.subckt lock_window_nor2 vdd vss a b y
.param fa=1.755e-16 fp=6.7e-8
Nna     y    a    vss  vss  nmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}  $ 2 fins: output only, read late in the cycle
Nnb     y    b    vss  vss  nmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Npa     mid  a    vdd  vdd  pmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Npb     y    b    mid  vdd  pmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Cw_y    y    vss  {cwire}
Cw_mid  mid  vss  {cwire}
.ends lock_window_nor2

*-----------------------------------------------------------------------
* Edge delays
*-----------------------------------------------------------------------
* The window is the RC delay of the late path less the gate delays and
* the flip-flop setup. Gates slow down more than the resistor at the slow
* corner and speed up more at the fast corner, so the difference moves
* less than either. The delay node carries a gate load of about 1.6 fF,
* so that its wire moves the window by under 1 ps. With the inverter
* gate alone behind a 50 kohm resistor, 0.15 fF more wire widened it by
* 5 ps.
.subckt lock_window_late vdd vss a y yb
.param fa=1.755e-16 fp=6.7e-8
Xa      vdd vss a   s1 lock_window_driver
Rw      s1   s1r  {8.5k*rscale}
Ncn     vss  s1r  vss  vss  nmos_lvt l=20n nfin=17 asej={17*fa} adej={17*fa} psej={17*fp} pdej={17*fp}  $ 17 fins: sets the window with Rw, n and p keep the load even over the swing
Ncp     vdd  s1r  vdd  vdd  pmos_lvt l=20n nfin=17 asej={17*fa} adej={17*fa} psej={17*fp} pdej={17*fp}
Xb      vdd vss s1r yb lock_window_inv
Xc      vdd vss yb  y  lock_window_inv
Cw_s1r  s1r  vss  {cwire}
.ends lock_window_late

.subckt lock_window_early vdd vss a y
.param fa=1.755e-16 fp=6.7e-8
Xa      vdd vss a  y  lock_window_inv
.ends lock_window_early

*-----------------------------------------------------------------------
* Sampling flip-flop
*-----------------------------------------------------------------------
* Static master-slave flip-flop. The master regenerates after the edge,
* so a near-coincident sample settles long before the controller reads it.
.subckt lock_window_flop vdd vss d ck ckb q qb
.param fa=1.755e-16 fp=6.7e-8

* master
Nm1     pm1  d    vdd  vdd  pmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}  $ 2 fins: both halves of the window see the same aperture
Nm2     mb   ck   pm1  vdd  pmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nm3     mb   ckb  nm1  vss  nmos_lvt l=20n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}  $ 4 fins: short setup, the sample point sits near the clock edge
Nm4     nm1  d    vss  vss  nmos_lvt l=20n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Xm      vdd vss mb m lock_window_inv
Nm5     pm2  m    vdd  vdd  pmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}  $ 1 fin: hold path
Nm6     mb   ckb  pm2  vdd  pmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nm7     mb   ck   nm2  vss  nmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nm8     nm2  m    vss  vss  nmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Cw_mb   mb   vss  {cwire}
Cw_pm1  pm1  vss  {cwire}
Cw_nm1  nm1  vss  {cwire}
Cw_pm2  pm2  vss  {cwire}
Cw_nm2  nm2  vss  {cwire}

* slave
Ns1     ps1  mb   vdd  vdd  pmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}  $ 1 fin: the result is read late
Ns2     q    ckb  ps1  vdd  pmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Ns3     q    ck   ns1  vss  nmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Ns4     ns1  mb   vss  vss  nmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Xs      vdd vss q qb lock_window_inv
Ns5     ps2  qb   vdd  vdd  pmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Ns6     q    ck   ps2  vdd  pmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Ns7     q    ckb  ns2  vss  nmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Ns8     ns2  qb   vss  vss  nmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Cw_q    q    vss  {cwire}
Cw_ps1  ps1  vss  {cwire}
Cw_ns1  ns1  vss  {cwire}
Cw_ps2  ps2  vss  {cwire}
Cw_ns2  ns2  vss  {cwire}
.ends lock_window_flop

*-----------------------------------------------------------------------
* Lock window
*-----------------------------------------------------------------------
.subckt lock_window vdd vss up dn inwin
.param fa=1.755e-16 fp=6.7e-8

* input buffers
Xiu     vdd vss up ub lock_window_inv
Xid     vdd vss dn db lock_window_inv

* edge delays
Xul     vdd vss ub ul ulb lock_window_late
Xue     vdd vss ub ue lock_window_early
Xdl     vdd vss db dl dlb lock_window_late
Xde     vdd vss db de lock_window_early

* samplers
* Flop a is high when dn leads the late copy of up, flop b when up leads
* the late copy of dn.
Xfa     vdd vss de ul ulb qa qab lock_window_flop
Xfb     vdd vss ue dl dlb qb qbb lock_window_flop

* output
Xout    vdd vss qab qbb inwin lock_window_nor2
.ends lock_window
