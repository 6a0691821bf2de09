* FCPLL behavioural loop
*-----------------------------------------------------------------------
* loop.sp    Behavioural loop with ideal pump and XSPICE logic
*-----------------------------------------------------------------------
.param vdd=0.7 rscale=1.0 cscale=1.0
.param n=18 icp=360u kvco=1.0e9 f0=4.5e9 v0=0.35 lead=80p
.param treset=45p tstop=320n

*-----------------------------------------------------------------------
* Reference and oscillator
*-----------------------------------------------------------------------
Vref    refa  0  pulse(0 {vdd} {(n-1)/f0-lead} 20p 20p 1.98n 4n)
Nvco    vctrl vcoa ring
.model ring fcpll_vco f0={f0} v0={v0} kvco={kvco} vdd={vdd}

Aref    [refa] [refd]  tosignal
Avco    [vcoa] [vcod]  tosignal
.model tosignal adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)

*-----------------------------------------------------------------------
* Divider and phase detector
*-----------------------------------------------------------------------
* Started at a count of one, the divider's first rising edge comes n - 1
* oscillator cycles after start; lead sets the reference ahead of it at
* the first compare.
Adiv    vcod divd divider
.model divider d_fdiv(div_factor={n} high_cycles={n/2} i_count=1 rise_delay=1e-12 fall_delay=1e-12)

Ahigh   high  logic_one
Alow    low   logic_zero
.model logic_one  d_pullup(load=0)
.model logic_zero d_pulldown(load=0)

Aup     high refd low clear up   upb  flop
Adn     high divd low clear dn   dnb  flop
.model flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
Aclear  [up dn] clear  gate_and
.model gate_and d_and(rise_delay={treset} fall_delay=1e-12)

Aana    [up dn divd] [upa dna diva] toanalog
.model toanalog dac_bridge(out_low=0 out_high={vdd} t_rise=5e-12 t_fall=5e-12)

*-----------------------------------------------------------------------
* Pump and filter
*-----------------------------------------------------------------------
Bpump   0     vctrl I={icp}*(v(upa)-v(dna))/{vdd}
R1      vctrl zero  {3.25k*rscale}
C1      zero  0     {20p*cscale}
C2      vctrl 0     {1.33p*cscale}

.ic v(vctrl)={v0} v(zero)={v0}
.tran 2p {tstop} uic

.control
pre_osdi ../build/model/fcpll_vco.osdi
run
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(refa) v(diva) v(vctrl)
.endc
.end
