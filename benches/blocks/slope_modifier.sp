* slope modifier and pulse combiner open-loop duty sweep
*-----------------------------------------------------------------------
* slope_modifier.sp    Open-loop output duty against vc
*-----------------------------------------------------------------------

.include header.spice
.include ../../circuits/slope_modifier.sp
.include ../../circuits/pulse_combiner.sp

.param freq=3.5e9 duty=0.5 vcv=0.35
.param period={1/freq} edge=20p

*-----------------------------------------------------------------------
* Output buffer input stand-in
*-----------------------------------------------------------------------
.subckt load_inverter vdd vss a
.param fa=1.755e-16 fp=6.7e-8
Np   y a vdd vdd pmos_lvt l=20n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Nn   y a vss vss nmos_lvt l=20n nfin=4 asej={4*fa} adej={4*fa} psej={4*fp} pdej={4*fp}
Cy   y vss {1f+cwire}
.ends load_inverter

*-----------------------------------------------------------------------
* Supplies and clock source
*-----------------------------------------------------------------------
Vdd     vdd   0     {vdd}
Vload   vddl  0     {vdd}
Vc      vc    0     {vcv}
Vclock  src   0     pulse(0 {vdd} {period/2} {edge} {edge} {duty*period-edge} {period})
Rsource src   ck_in 100
Cw_in   ck_in 0     {cwire}

*-----------------------------------------------------------------------
* Device under test
*-----------------------------------------------------------------------
Xslope   vdd  0 ck_in vc ck_hd ck_ld slope_modifier
Xcomb    vdd  0 ck_hd ck_ld ck_o ck_ob pulse_combiner
Xload_o  vddl 0 ck_o  load_inverter
Xload_ob vddl 0 ck_ob load_inverter

.tran 1p 3n 0 1p

*-----------------------------------------------------------------------
* Sweep of vc from 0.15 V to vdd - 0.15 V
*-----------------------------------------------------------------------
.control
set noaskquit
op
let supply = v(vdd)
set vtop = $&supply
destroy all
echo "sweep   freq_ghz duty_in_pct vc_v duty_out_pct d_hd_ps d_ld_ps skew_rise_ps skew_fall_ps power_uw"

foreach f 3.5e9 4.5e9
  foreach d 0.35 0.5 0.65
    set vc_prev = -1
    set duty_prev = -1
    foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
      let vc_step = floor((0.15 + $k*($vtop - 0.3)/16)*1000 + 0.5)/1000
      set v = $&vc_step
      alterparam freq=$f
      alterparam duty=$d
      alterparam vcv=$v
      reset
      run
      if length(time) < 100
        echo "sweep   failed $f $d $v"
        destroy all
        set vc_prev = -1
        set duty_prev = -1
        continue
      end
      let vh = $vtop/2
      let tp = 1/$f
      let tstart = 1.5e-9
      let tend = tstart + 4*tp

      * A failed meas leaves its vector unchanged, so each edge time is
      * preset to 1 s and a missing edge reads as a stuck output.
      let thd = 1
      let tld = 1
      let to_r = 1
      let to_f = 1
      let to_r2 = 1
      let tb_f = 1
      let tb_r = 1

      * input duty
      meas tran ti_r when v(ck_in)=$&vh rise=1 td=$&tstart
      meas tran ti_f when v(ck_in)=$&vh fall=1 td=$&ti_r
      meas tran ti_r2 when v(ck_in)=$&vh rise=1 td=$&ti_f
      let din = (ti_f-ti_r)/(ti_r2-ti_r)*100

      * modifier delays
      let dhd = -1
      let dld = -1
      meas tran thd when v(ck_hd)=$&vh fall=1 td=$&ti_r
      if thd < ti_f
        let dhd = (thd-ti_r)*1e12
      end
      meas tran tld when v(ck_ld)=$&vh rise=1 td=$&ti_f
      if tld < ti_r2
        let dld = (tld-ti_f)*1e12
      end

      * output duty and crossing skew
      let skr = 0
      let skf = 0
      meas tran to_r when v(ck_o)=$&vh rise=1 td=$&tstart
      meas tran to_f when v(ck_o)=$&vh fall=1 td=$&to_r
      meas tran to_r2 when v(ck_o)=$&vh rise=1 td=$&to_f
      if to_r2 < tend
        let dout = (to_f-to_r)/(to_r2-to_r)*100
        let tw = to_r - 30e-12
        meas tran tb_f when v(ck_ob)=$&vh fall=1 td=$&tw
        let tw = to_f - 30e-12
        meas tran tb_r when v(ck_ob)=$&vh rise=1 td=$&tw
        let skr = (tb_f-to_r)*1e12
        let skf = (tb_r-to_f)*1e12
      else
        meas tran vo_avg avg v(ck_o) from=$&tstart to=$&tend
        let dout = 0
        if vo_avg > vh
          let dout = 100
        end
      end

      * block power
      meas tran idd avg i(vdd) from=$&tstart to=$&tend
      let pwr = -idd*$vtop*1e6
      let fg = $f/1e9
      echo "sweep   $&fg $&din $v $&dout $&dhd $&dld $&skr $&skf $&pwr"

      * vc for 50 % output
      let vc_now = $v
      let vc_last = $vc_prev
      let duty_last = $duty_prev
      if duty_last > 0 & duty_last < 50 & dout >= 50 & dout < 100
        let vc_half = vc_last + (50-duty_last)/(dout-duty_last)*(vc_now-vc_last)
        let din_nominal = $d*100
        echo "vc_50   $&fg $&din_nominal $&vc_half"
      end
      set vc_prev = $v
      set duty_prev = $&dout
      destroy all
    end
  end
end
.endc

.end
