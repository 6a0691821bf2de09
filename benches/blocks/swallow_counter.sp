* swallow_counter testbench, prescaler and counter from release
*-----------------------------------------------------------------------
* swallow_counter.sp    Feedback divider testbench, N = 14 to 18
*-----------------------------------------------------------------------
.include header.spice
.include ../../circuits/prescaler.sp
.include ../../circuits/swallow_counter.sp

* Shunt every node with 10 Gohm because at -40 C the operating point
* otherwise ends in NaN with either solver.
.option rshunt=1e10

.param fa=1.755e-16 fp=6.7e-8
.param edge=20p start=0.6n release=0.5n

*-----------------------------------------------------------------------
* Supplies and controls
*-----------------------------------------------------------------------
Vdd     vdd    0  {vdd}
Vdd45   vdd45  0  {vdd}
Vhalf   half   0  {vdd/2}
Vrst    rst    0  PWL(0 {vdd} {release} {vdd} {release+20p} 0)
Vsel    one    0  {vdd}

*-----------------------------------------------------------------------
* Ring clocks, stopped low until the start
*-----------------------------------------------------------------------
Vclk35  src35  0  PULSE(0 {vdd} {start} {edge} {edge} {0.5/3.5e9-edge} {1/3.5e9})
Vclk45  src45  0  PULSE(0 {vdd} {start} {edge} {edge} {0.5/4.5e9-edge} {1/4.5e9})
Vclk50  src50  0  PULSE(0 {vdd} {start} {edge} {edge} {0.5/5.0e9-edge} {1/5.0e9})
Vclk65  src65  0  PULSE(0 {vdd} {start} {edge} {edge} {0.5/6.5e9-edge} {1/6.5e9})

*-----------------------------------------------------------------------
* Divider with its source impedance and PFD input load
*-----------------------------------------------------------------------
.subckt divider supply load vss source rst sel0 sel1 sel2 clk div
.param fa=1.755e-16 fp=6.7e-8
Rsource   source  clk  150
Xprescale supply  vss  clk   mc    rst   pclk  prescaler
Xcounter  supply  vss  pclk  sel0  sel1  sel2  rst  mc  div  swallow_counter
Np1  l1  div  load load pmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nn1  l1  div  vss  vss  nmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Np2  l2  div  load load pmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Nn2  l2  div  vss  vss  nmos_lvt l=20n nfin=2 asej={2*fa} adej={2*fa} psej={2*fp} pdej={2*fp}
Cw_l1  l1  vss  {cwire}
Cw_l2  l2  vss  {cwire}
.ends divider

*-----------------------------------------------------------------------
* Cases, named by ring frequency and N
*-----------------------------------------------------------------------
Xf35n14  vdd    vdd  0  src35  rst  0    0    0    clkf35n14  divf35n14  divider
Xf35n18  vdd    vdd  0  src35  rst  0    0    one  clkf35n18  divf35n18  divider
Xf45n16  vdd45  vdd  0  src45  rst  0    one  0    clkf45n16  divf45n16  divider
Xf50n14  vdd    vdd  0  src50  rst  0    0    0    clkf50n14  divf50n14  divider
Xf50n18  vdd    vdd  0  src50  rst  0    0    one  clkf50n18  divf50n18  divider
Xf65n17  vdd    vdd  0  src65  rst  one  one  0    clkf65n17  divf65n17  divider

*-----------------------------------------------------------------------
* Measurements
*-----------------------------------------------------------------------

* The first div rising edge after release must follow ring edge N
* within one ring period, and each later div period must be exactly N
* ring periods. Latency is from ring edge N at the clk pin to div.

.control
tran 2p 10.8n
let h = v(half)[0]
compose moduli values 14 18 16 14 18 17
compose periods values 1 1 1 2 1 2
let k = 0
let failures = 0
foreach case f35n14 f35n18 f45n16 f50n14 f50n18 f65n17
  let n = moduli[k]
  let last = periods[k] + 1
  let ring = -1
  let clkedge = -1
  let first = -1
  let final = -1
  meas tran ring trig v(clk$case) val=$&h rise=5 targ v(clk$case) val=$&h rise=15
  meas tran clkedge when v(clk$case)=$&h rise=$&n
  meas tran first when v(div$case)=$&h rise=1
  meas tran final when v(div$case)=$&h rise=$&last
  let latency_ps = (first - clkedge)*1e12
  let ratio = (final - first)/periods[k]/(ring/10)
  echo "latency_ps_$case = $&latency_ps"
  echo "period_ratio_$case = $&ratio"
  if ring < 0 or clkedge < 0 or first < 0 or final < 0
    let failures = failures + 1
  end
  if latency_ps < 0 or latency_ps > ring/10*1e12
    let failures = failures + 1
  end
  if abs(ratio - n) > 0.01
    let failures = failures + 1
  end
  let k = k + 1
end
let supply = 1
meas tran begin when v(divf45n16)=$&h rise=1
meas tran end when v(divf45n16)=$&h rise=2
meas tran supply avg i(Vdd45) from=$&begin to=$&end
let power_uw = -supply*2*h*1e6
echo "power_uw_f45n16 = $&power_uw"
if supply >= 0
  let failures = failures + 1
end
echo "failures = $&failures"
.endc
.end
