* prescaler testbench, 2/3 at 6.5 GHz from a stopped clock
*-----------------------------------------------------------------------
* prescaler.sp    Divide-by-2/3 testbench at 6.5 GHz and restart
*-----------------------------------------------------------------------
.include header.spice
.include ../../circuits/prescaler.sp

* Shunt every node with 10 Gohm because at -40 C the operating point
* otherwise ends in NaN.
.option rshunt=1e10

.param fa=1.755e-16 fp=6.7e-8
.param freq=6.5e9 edge=20p
.param period={1/freq}
.param start=0.6n release=0.5n

*-----------------------------------------------------------------------
* Supplies and controls
*-----------------------------------------------------------------------
Vdd     vdd        0  {vdd}
Vhalf   half       0  {vdd/2}
Vperiod periodref  0  {period}
Vrst    rst        0  PWL(0 {vdd} {release} {vdd} {release+20p} 0)
Vmc     mch        0  {vdd}

*-----------------------------------------------------------------------
* Clocks, stopped low or high before the start
*-----------------------------------------------------------------------
Vlow    srclo  0  PULSE(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
Vhigh   srchi  0  PULSE({vdd} 0 {start-period/2} {edge} {edge} {period/2-edge} {period})

*-----------------------------------------------------------------------
* Counter clock input copy
*-----------------------------------------------------------------------
.subckt counter_input vdd vss a
.param fa=1.755e-16 fp=6.7e-8
Np1  b  a  vdd  vdd  pmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Nn1  b  a  vss  vss  nmos_lvt l=20n nfin=1 asej={1*fa} adej={1*fa} psej={1*fp} pdej={1*fp}
Np2  c  b  vdd  vdd  pmos_lvt l=20n nfin=3 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}
Nn2  c  b  vss  vss  nmos_lvt l=20n nfin=3 asej={3*fa} adej={3*fa} psej={3*fp} pdej={3*fp}
Cw_b b  vss  {cwire}
Cw_c c  vss  {cwire}
.ends counter_input

*-----------------------------------------------------------------------
* Devices under test
*-----------------------------------------------------------------------
Rlo2     srclo  clklo2  150
Rlo3     srclo  clklo3  150
Rhi2     srchi  clkhi2  150
Rhi3     srchi  clkhi3  150
Xlo2     vdd 0 clklo2  0    rst  outlo2  prescaler
Xlo3     vdd 0 clklo3  mch  rst  outlo3  prescaler
Xhi2     vdd 0 clkhi2  0    rst  outhi2  prescaler
Xhi3     vdd 0 clkhi3  mch  rst  outhi3  prescaler
Xloadlo2 vdd 0 outlo2  counter_input
Xloadlo3 vdd 0 outlo3  counter_input
Xloadhi2 vdd 0 outhi2  counter_input
Xloadhi3 vdd 0 outhi3  counter_input

*-----------------------------------------------------------------------
* Measurements
*-----------------------------------------------------------------------

* After release the first out rising edge must come on clk rising edge
* 2 (mc low) or 3 (mc high), and every later period must be exactly 2
* or 3 clk periods.

.control
tran 0.5p 6.2n
let h = v(half)[0]
let t = v(periodref)[0]
let failures = 0
foreach modulus 2 3
  foreach stop lo hi
    let clkedge = -1
    let first = -1
    let later = -1
    meas tran clkedge when v(clk$stop$modulus)=$&h rise=$modulus
    meas tran first when v(out$stop$modulus)=$&h rise=1
    meas tran later when v(out$stop$modulus)=$&h rise=9
    meas tran top max v(out$stop$modulus) from=2n to=6n
    meas tran bottom min v(out$stop$modulus) from=2n to=6n
    let delay_ps = (first - clkedge)*1e12
    let ratio = (later - first)/8/t
    echo "out_delay_ps_$stop$modulus = $&delay_ps"
    echo "period_ratio_$stop$modulus = $&ratio"
    if clkedge < 0 or first < 0 or later < 0
      let failures = failures + 1
    end
    if delay_ps < 0 or delay_ps > t*1e12
      let failures = failures + 1
    end
    if abs(ratio - $modulus) > 0.01
      let failures = failures + 1
    end
    if top < 0.9*2*h or bottom > 0.1*2*h
      let failures = failures + 1
    end
  end
end
let supply = 1
meas tran supply avg i(Vdd) from=2n to=6n
let power_uw = -supply*2*h*1e6/4
echo "power_each_uw = $&power_uw"
if supply >= 0
  let failures = failures + 1
end
echo "failures = $&failures"
.endc
.end
