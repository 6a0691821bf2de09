* two cells for the mismatch copy test
.subckt pair vdd vss a y
.param fa=1.755e-16 fp=6.7e-8
Nn y a vss vss nmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Np y a vdd vdd pmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp} $ pull-up
Cw_y y vss {cwire}
.ends pair
.subckt doubled vdd vss a y
X1 vdd vss a m pair
X2 vdd vss m y pair
R1 y vss {10k*rscale}
.ends doubled
