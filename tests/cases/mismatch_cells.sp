*-----------------------------------------------------------------------
* mismatch_cells.sp    Two-level netlist for the mismatch tests
*-----------------------------------------------------------------------
.subckt test_inv vdd vss a y
.param fa=1.755e-16 fp=6.7e-8
Nn      y    a    vss  vss  nmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa}  $ pull-down
Np      y    a    vdd  vdd  pmos_lvt l=20n nfin=2 asej={2*fa}
+       adej={2*fa}
Cw_y    y    vss  {cwire}
.ends test_inv

.subckt test_buffer vdd vss a y units=1
Xfirst  vdd vss a mid test_inv
Xsecond vdd vss mid y test_inv
Nkeep   mid  y    vss  vss  nmos_lvt l=20n nfin={units}
.ends test_buffer
