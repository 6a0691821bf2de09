* A cell with one device of its own and three uses of a two-device unit
.subckt unit vdd vss a y nfins=2
Nn y a vss vss nmos_lvt l=20n nfin={nfins}
Np y a vdd vdd pmos_lvt l=20n nfin={nfins}
.ends unit

.subckt pair vdd vss in out
Nbias mid mid vss vss nmos_lvt l=40n nfin=2
Xfirst vdd vss in mid unit
Xsecond vdd vss mid out
+ unit
Xwide vdd vss in out unit nfins=4
.ends pair

* A comment after an instance names no subcircuit
.subckt wrapped a y
Xinner vdd vss a y unit nfins=3 $ three fins for the load
.ends wrapped
