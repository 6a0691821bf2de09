* FCPLL behavioural loop calibrated by the controller
*-----------------------------------------------------------------------
* calibration.sp    Controller calibration of the fitted behavioural loop
*-----------------------------------------------------------------------
* The model bench rewrites the values of these .param lines with the
* fitted ones, so keep one name=value pair for each name. It also writes
* calibration_parts.sp beside the deck, with the controller's readout
* view, its pin stimuli (the CTRL write and the closing register reads)
* and the band table.
.param vdd=0.7 n=18 vcentre=0.35 slope=1.4e9 curve=-2e9
.param treset=42p r=3.25k c1=20p c2=1.33p first=2n tstop=10u

.include calibration_parts.sp

*-----------------------------------------------------------------------
* Reference
*-----------------------------------------------------------------------
Bref    refclk 0  V={vdd/2}*(1+tanh(23.31*sin(2*pi*(time-first)/4n)))
Aref    [refclk] [refd]  tosignal
.model tosignal adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-14 fall_delay=1e-14)

*-----------------------------------------------------------------------
* Oscillator
*-----------------------------------------------------------------------
* The ring is an XSPICE controlled oscillator whose frequency (GHz at
* fring) is the band's centre frequency from the table plus the fitted
* tuning curve about the window centre. It runs throughout and ignores
* the controller's run output. A ring with analog edges needed about
* three times the CPU time for the 8 us calibration.
Bcode   code   0  V=(v(band0)+2*v(band1)+4*v(band2)+8*v(band3)+16*v(band4)+32*v(band5))/{vdd}
Bring   fring  0  V=v(fcentre)+({slope}*(v(vctrl)-{vcentre})+{curve}*(v(vctrl)-{vcentre})^2)/1e9
Aring   fring  ringd  ring
.model ring d_osc(cntl_array=[0 20] freq_array=[0 20e9] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-14 fall_delay=1e-14)

*-----------------------------------------------------------------------
* Prescaler and divider
*-----------------------------------------------------------------------
* The counter's clock is the ring divided by 2 throughout, as the
* prescaler gives it while the controller counts. The loop divider runs
* freely, and the PFD takes up its phase when the loop closes.
Apre    ringd  pclkd  prescaler
.model prescaler d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=1e-14 fall_delay=1e-14)
Adiv    ringd  divd   divider
.model divider d_fdiv(div_factor={n} high_cycles={n/2} i_count=1 rise_delay=1e-14 fall_delay=1e-14)

*-----------------------------------------------------------------------
* Phase detector
*-----------------------------------------------------------------------
Ahold   [pfd_clear] [holdd]  tosignal
Ahigh   high  logic_one
Alow    low   logic_zero
.model logic_one  d_pullup(load=0)
.model logic_zero d_pulldown(load=0)

Aup     high refd low clear up   upb  flop
Adn     high divd low clear dn   dnb  flop
.model flop d_dff(clk_delay=1e-14 set_delay=1e-14 reset_delay=1e-14 ic=0 rise_delay=1e-14 fall_delay=1e-14)
Aboth   [up dn] both  gate_and
.model gate_and d_and(rise_delay={treset} fall_delay=1e-14)
Aclear  [both holdd] clear  gate_or
.model gate_or d_or(rise_delay=1e-14 fall_delay=1e-14)

Aana    [up dn divd refd pclkd] [upa dna diva refm pclk] toanalog
.model toanalog dac_bridge(out_low=0 out_high={vdd} t_rise=5e-12 t_fall=5e-12)

*-----------------------------------------------------------------------
* Pump, force switches and filter
*-----------------------------------------------------------------------
* The pump takes the plan's current for the controller's trim,
* (24 + trim) x 7 uA, and is off while pump_hold is high.
Btrim   trimcode 0  V=(v(trim0)+2*v(trim1)+4*v(trim2)+8*v(trim3)+16*v(trim4)+32*v(trim5))/{vdd}
Bpump   0  vctrl  I=(1-v(pump_hold)/{vdd})*(24+v(trimcode))*7u*(v(upa)-v(dna))/{vdd}

* The ladder taps of the force switches are 5/14, 7/14 and 9/14 of vdd.
Scentre vctrl  tap_centre  force_centre  0  force
Slow    vctrl  tap_low     force_low     0  force
Shigh   vctrl  tap_high    force_high    0  force
.model force sw(vt={vdd/2} vh=0 ron=100 roff=1e12)
Vcentre tap_centre  0  {vdd*7/14}
Vlow    tap_low     0  {vdd*5/14}
Vhigh   tap_high    0  {vdd*9/14}

R1      vctrl  zero  {r}
C1      zero   0     {c1}
C2      vctrl  0     {c2}

.ic v(vctrl)={vcentre} v(zero)={vcentre}
.tran 10p {tstop} 0 100p uic
.end
