* FCPLL behavioural loop
*-----------------------------------------------------------------------
* loop.sp    Behavioural loop with fitted pump and XSPICE logic
*-----------------------------------------------------------------------
* The model bench rewrites the values of these .param lines with the
* fitted ones, so keep one name=value pair for each name.
.param vdd=0.7 n=18 f0=4.5e9 v0=0.35 kvco=1.4e9
.param icp_up=263u icp_dn=263u treset=42p r=3.25k c1=20p c2=1.33p
.param vstart=0.35 vzero=0.35 first=3.72n release=2.2n tstop=160n

*-----------------------------------------------------------------------
* Reference and oscillator
*-----------------------------------------------------------------------
* The reference is a tanh clock whose rising edges cross half supply at
* first + k x 4 ns, with 60 ps edges.
Bref    refa  0  V={vdd/2}*(1+tanh(23.31*sin(2*pi*(time-first)/4n)))
Nvco    vctrl vcoa ring
.model ring fcpll_vco f0={f0} v0={v0} kvco={kvco} vdd={vdd}

Aref    [refa] [refd]  tosignal
Avco    [vcoa] [vcod]  tosignal
.model tosignal adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-14 fall_delay=1e-14)

*-----------------------------------------------------------------------
* Divider and phase detector
*-----------------------------------------------------------------------
* Started at a count of one, the divider's first rising edge comes about
* n - 1 oscillator cycles after start. The PFD is held clear until
* release, as the transistor loop holds it before its first compare.
* Every logic delay is 10 fs, and the phase error is read on the
* reference and divider events after the same bridge, so that the model
* locks at zero error as measured.
Adiv    vcod divd divider
.model divider d_fdiv(div_factor={n} high_cycles={n/2} i_count=1 rise_delay=1e-14 fall_delay=1e-14)

Bhold   holda 0  V={vdd/2}*(1-tanh((time-release)/9.1e-12))
Ahold   [holda] [holdd]  tosignal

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

Aana    [up dn divd refd] [upa dna diva refm] toanalog
.model toanalog dac_bridge(out_low=0 out_high={vdd} t_rise=5e-12 t_fall=5e-12)

*-----------------------------------------------------------------------
* Pump and filter
*-----------------------------------------------------------------------
Bpump   0     vctrl I={icp_up}*v(upa)/{vdd}-{icp_dn}*v(dna)/{vdd}
R1      vctrl zero  {r}
C1      zero  0     {c1}
C2      vctrl 0     {c2}

.ic v(vctrl)={vstart} v(zero)={vzero}
.tran 0.5p {tstop} uic

.control
pre_osdi ../build/model/fcpll_vco.osdi
run
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(refa) v(refm) v(diva) v(vctrl)
.endc
.end
