*-----------------------------------------------------------------------
* pump_cells.sp    Stand-in cells for the seeded pump deck tests
*-----------------------------------------------------------------------
.subckt test_inv vdd vss a y
Nn      y       a       vss     vss     nmos_lvt l=20n nfin=2
Np      y       a       vdd     vdd     pmos_lvt l=20n nfin=2
.ends test_inv

.subckt reference_buffer vdd vss in out
Xfirst  vdd vss in mid test_inv
Xsecond vdd vss mid out test_inv
.ends reference_buffer

.subckt pfd vdd vss ref div clear up upb dn dnb
Xup     vdd vss ref upb test_inv
Xdn     vdd vss div dnb test_inv
Nclear  up      clear   vss     vss     nmos_lvt l=20n nfin=1
Ndn     dn      clear   vss     vss     nmos_lvt l=20n nfin=1
.ends pfd

.subckt bias vdd vss ib_cp ib_dcc
Ncp     ib_cp   vdd     vss     vss     nmos_lvt l=40n nfin=2
Ndcc    ib_dcc  vdd     vss     vss     nmos_lvt l=40n nfin=2
.ends bias

.subckt charge_pump vdd vss up upb dn dnb ib trim0 trim1 trim2 trim3 trim4 trim5 hold vctrl
Nmirror ib      ib      vss     vss     nmos_lvt l=40n nfin=4
Nsink   vctrl   dn      ib      vss     nmos_lvt l=20n nfin=4
Nsource vctrl   upb     vdd     vdd     pmos_lvt l=20n nfin=4
Xhold   vdd vss hold vctrl test_inv
.ends charge_pump
