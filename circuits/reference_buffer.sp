*-----------------------------------------------------------------------
* reference_buffer.sp    Squaring buffer for the reference pad
*-----------------------------------------------------------------------
.subckt reference_buffer vdd vss in out
.param fa=1.755e-16 fp=6.7e-8
Nn1     mid  in   vss  vss  nmos_lvt l=20n nfin=3 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}  $ small input, the pad edge is slow anyway
Np1     mid  in   vdd  vdd  pmos_lvt l=20n nfin=3 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}  $ equal fins, ASAP7 p and n drive alike
Nn2     out  mid  vss  vss  nmos_lvt l=20n nfin=8 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp}  $ 20 ps edge into the PFD and the controller
Np2     out  mid  vdd  vdd  pmos_lvt l=20n nfin=8 asej={8*fa} adej={8*fa} psej={8*fp} pdej={8*fp}
Cw_mid  mid  vss  {cwire}
Cw_out  out  vss  {cwire}
.ends reference_buffer
