* slope modifier and pulse combiner open-loop duty against vc
*-----------------------------------------------------------------------
* slope_modifier.sp    Open-loop ramp delays and duty against vc
*-----------------------------------------------------------------------

.include header.spice
.include ../../circuits/slope_modifier.sp
.include ../../circuits/pulse_combiner.sp
.include ../../circuits/output_buffer.sp

.param freq=4.5e9 duty=0.5 vcv=0.35 sharp=6

*-----------------------------------------------------------------------
* Supply and ring-like clock
*-----------------------------------------------------------------------
* The clock starts low and crosses half supply a duty share of each
* period apart, with tanh edges of about 15 ps and no corner.
Vdd     vdd      0        {vdd}
Vc      vc       0        {vcv}
Bring   ring_src 0        V={vdd/2}*(1+tanh(sharp*(-cos(2*pi*freq*time)-cos(pi*duty))))
Rring   ring_src ck_in    500
Cw_in   ck_in    0        {cwire}

*-----------------------------------------------------------------------
* Device under test and its loads
*-----------------------------------------------------------------------
Xslope   vdd 0 ck_in vc ck_hd ck_ld    slope_modifier
Xcombine vdd 0 ck_hd ck_ld ck_o ck_ob  pulse_combiner
Xout     vdd 0 ck_o ck_ob vdd ck ckb ck_ready output_buffer
Cck      ck  0 100f
Cckb     ckb 0 100f

.tran 2p 2.4n

*-----------------------------------------------------------------------
* Sweep of vc over the supply
*-----------------------------------------------------------------------
.control
set noaskquit
echo "sweep   freq_ghz duty_in_pct vc_v d_hd_ps d_ld_ps duty_out_pct"
foreach f 3.5e9 4.5e9
  foreach d 0.35 0.5 0.65
    foreach v 0.05 0.10 0.15 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65
      alterparam freq=$f
      alterparam duty=$d
      alterparam vcv=$v
      reset
      run
      let half = v(vdd)[0]/2
      let tp = 1/$f
      let start = 1.2e-9

      * A failed meas keeps its old value, so each edge is preset to a
      * time past the run and a missing edge reads as a stuck output.
      let ti_r = 1
      let ti_f = 1
      let thd = 1
      let tld = 1
      let tr = 1
      let tf = 1
      let tr2 = 1
      meas tran ti_r when v(ck_in)=$&half rise=1 td=$&start
      meas tran ti_f when v(ck_in)=$&half fall=1 td=$&ti_r
      meas tran thd when v(ck_hd)=$&half fall=1 td=$&ti_r
      meas tran tld when v(ck_ld)=$&half rise=1 td=$&ti_f
      meas tran tr when v(ck)=$&half rise=1 td=$&start
      meas tran tf when v(ck)=$&half fall=1 td=$&tr
      meas tran tr2 when v(ck)=$&half rise=1 td=$&tf

      * delays within their half period, else -1
      let dhd = -1
      let dld = -1
      if thd < ti_f
        let dhd = (thd - ti_r)*1e12
      end
      if tld < ti_r + tp
        let dld = (tld - ti_f)*1e12
      end

      * output duty, 0 or 100 when stuck
      let dout = 100*(tf - tr)/(tr2 - tr)
      if tr2 > 2.4e-9
        meas tran level avg v(ck) from=$&start to=2.4e-9
        let dout = 0
        if level > half
          let dout = 100
        end
      end
      let fg = $f/1e9
      let dp = $d*100
      echo "sweep   $&fg $&dp $v $&dhd $&dld $&dout"
      destroy all
    end
  end
end
.endc

.end
