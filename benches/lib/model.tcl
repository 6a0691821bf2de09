#-----------------------------------------------------------------------
# model.tcl    Block fits and the behavioural loop model
#-----------------------------------------------------------------------

namespace eval model {
    variable fref             250e6
    variable root             [file normalize [file join [file dirname [info script]] .. ..]]

    # controller count windows, in reference cycles
    variable band_cycles      128
    variable gain_cycles      256

    # force ladder taps, in fourteenths of vdd
    variable ladder           {5 6 7 8 9}

    # tuning runs
    variable search_hold      2.0e-9
    variable search_margin    3
    variable settle           0.3e-9

    # calibration run
    variable calibration_stop 10e-6
    variable reference_first  2e-9
    variable tail_compares    8
    variable missed_limit     1e-9

    # register reads after the loop has closed, by name and address
    variable reads            {BAND 1 STATUS 3 GAIN 5}
    variable state_loop       5
    variable gain_tolerance   2

    # sampled loop gain
    variable aliases          40
}

#-----------------------------------------------------------------------
# Ring frequency runs
#-----------------------------------------------------------------------
# The ring and the prescaler that loads it, as the controller's counter
# sees them. Each vctrl level of a list is held for hold seconds in one
# transient, and its frequency is taken from the rising edges of out_div
# after settle. The ring starts on a smooth run edge at 0.6 ns, after
# the supply ramp, and is given 0.4 ns to start.
proc model::ring_deck {band levels hold} {
    set first [expr {1.0e-9 + $hold}]
    set expression [lindex $levels 0]
    set index 0
    foreach level [lrange $levels 1 end] {
        set step [expr {$level - [lindex $levels $index]}]
        set at [expr {$first + $index * $hold}]
        append expression "+($step)*0.5*(1+tanh((time-$at)/5e-12))"
        incr index
    }
    set stop [expr {$first + ([llength $levels] - 1) * $hold}]

    set deck [pll::head "ring and prescaler, band $band"]
    append deck [pll::supply] "Bctrl vctrl 0 V=$expression\n"
    append deck [pll::code band $band 6] [pll::step run run 0.6e-9 1]
    append deck "Vmc mc 0 0\nVrst rst 0 0\n"
    append deck "Xvco vdd 0 vctrl band0 band1 band2 band3 band4 band5 run out_div out_dcc vco\n"
    append deck "Xpre vdd 0 out_div mc rst pclk prescaler\n"
    append deck [model::load_cell]
    append deck "Xcount vdd 0 pclk model_load fins=4\nXslope vdd 0 out_dcc model_load fins=6\n"
    append deck ".tran @STEP@ $stop uic\n"
    append deck ".control\nrun\nset wr_singlescale\nset wr_vecnames\n"
    append deck "wrdata @NAME@.txt v(out_div)\n.endc\n.end\n"
    return [list $deck $first]
}

# Input devices of the next stage (swallow counter 4 fins, slope
# modifier 6 fins)
proc model::load_cell {} {
    return [join {
        ".subckt model_load vdd vss in fins=4"
        ".param fa=1.755e-16 fp=6.7e-8"
        "Nn out in vss vss nmos_lvt l=20n nfin={fins} asej={fins*fa} adej={fins*fa} psej={fins*fp} pdej={fins*fp}"
        "Np out in vdd vdd pmos_lvt l=20n nfin={fins} asej={fins*fa} adej={fins*fa} psej={fins*fp} pdej={fins*fp}"
        "Cw_out out vss {cwire}"
        ".ends model_load"
    } \n]\n
}

proc model::ring_run {name band levels {hold 1.2e-9}} {
    variable settle
    lassign [model::ring_deck $band $levels $hold] deck first
    spice::run_steps $name [string map [list @NAME@ $name] $deck] {2p 1.8p 1.5p}
    set data [wave::read [file join [spice::dir] $name.txt]]
    set edges [wave::crossings [wave::column $data time] [wave::column $data v(out_div)] \
        [expr {[pll::vdd] / 2}] rise]
    set result {}
    for {set index 0} {$index < [llength $levels]} {incr index} {
        set to [expr {$first + $index * $hold}]
        lappend result [model::edge_frequency $edges [expr {$to - $hold + $settle}] $to]
    }
    return $result
}

# Mean frequency of the edges that fall between from and to
proc model::edge_frequency {edges from to} {
    set inside {}
    foreach edge $edges {
        if {$edge >= $from && $edge <= $to} { lappend inside $edge }
    }
    if {[llength $inside] < 3} {
        error "only [llength $inside] ring edges between [format %.3g $from] and [format %.3g $to] s"
    }
    return [expr {1.0 / [wave::period $inside]}]
}

#-----------------------------------------------------------------------
# Band search and gain fit
#-----------------------------------------------------------------------
# Force levels of the ladder at a supply, lowest first. The middle one is
# the window centre, where the band search counts.
proc model::levels {vdd} {
    variable ladder
    if {![string is double -strict $vdd] || $vdd <= 0} { error "supply is not a positive number: $vdd" }
    return [lmap tap $ladder {expr {$vdd * $tap / 14.0}}]
}

# The controller's successive approximation from code 32. A band whose
# ring runs faster than the target keeps its bit, and the search ends on
# whichever of the last fast and last slow bands lies nearer the target,
# the fast one on a tie. Band 0 is tried last only when every band tried
# was slow. measure is a command that gives a band's frequency. Returns
# the band and a dictionary of the bands visited and their frequencies.
#
# The controller decides on whole counts of a window that starts at any
# phase, so a band within margin counts of the target may go either way
# there. The bands of the other way are measured too, so that the band
# table holds every band the controller can visit.
proc model::approximate {measure target {margin 0}} {
    set seen [dict create]
    set band [model::descend $measure $target $margin 0 5 {} {} seen]
    return [list $band $seen]
}

# One step of the search and the steps below it
proc model::descend {measure target margin kept bit fast slow seen_name} {
    variable band_cycles
    upvar 1 $seen_name seen
    if {$bit < 0} {
        if {$fast eq {}} {
            if {[model::visit $measure 0 seen] > $target} { set fast 0 } else { set slow 0 }
        }
        if {$fast ne {} && ($slow eq {} || [dict get $seen $fast] - $target <= $target - [dict get $seen $slow])} {
            return $fast
        }
        return $slow
    }

    set band [expr {$kept | (1 << $bit)}]
    set f [model::visit $measure $band seen]
    set below [expr {$bit - 1}]
    set counts [expr {abs([model::count $f $band_cycles] - [model::count $target $band_cycles])}]
    if {$counts < $margin} {
        # other way, for its bands only
        if {$f > $target} {
            model::descend $measure $target $margin $kept $below $fast $band seen
        } else {
            model::descend $measure $target $margin $band $below $band $slow seen
        }
    }
    if {$f > $target} {
        return [model::descend $measure $target $margin $band $below $band $slow seen]
    }
    return [model::descend $measure $target $margin $kept $below $fast $band seen]
}

# Frequency of a band, measured once
proc model::visit {measure band seen_name} {
    upvar 1 $seen_name seen
    if {![dict exists $seen $band]} {
        set f [{*}$measure $band]
        if {![string is double -strict $f] || $f <= 0} { error "band $band gives no frequency: $f" }
        dict set seen $band $f
    }
    return [dict get $seen $band]
}

# Ring frequency of one band at the window centre, on transistors
proc model::centre_frequency {n band} {
    variable search_hold
    set centre [lindex [model::levels [pll::vdd]] 2]
    return [lindex [model::ring_run search${n}_band$band $band [list $centre] $search_hold] 0]
}

# Least-squares quadratic through (v, f) about the middle level.
# Returns the centre and the three coefficients.
proc model::quadratic {volts freqs} {
    if {[llength $volts] != [llength $freqs] || [llength $volts] < 3} {
        error "a quadratic fit needs at least three matching points"
    }
    set centre [expr {([tcl::mathfunc::min {*}$volts] + [tcl::mathfunc::max {*}$volts]) / 2.0}]
    foreach name {s0 s1 s2 s3 s4 t0 t1 t2} { set $name 0.0 }
    foreach v $volts f $freqs {
        set x [expr {$v - $centre}]
        set s0 [expr {$s0 + 1}]
        set s1 [expr {$s1 + $x}]
        set s2 [expr {$s2 + $x * $x}]
        set s3 [expr {$s3 + $x ** 3}]
        set s4 [expr {$s4 + $x ** 4}]
        set t0 [expr {$t0 + $f}]
        set t1 [expr {$t1 + $f * $x}]
        set t2 [expr {$t2 + $f * $x * $x}]
    }
    lassign [model::solve3 [list $s0 $s1 $s2 $s1 $s2 $s3 $s2 $s3 $s4] [list $t0 $t1 $t2]] a b c
    return [list $centre $a $b $c]
}

# Cramer's rule for a 3 x 3 system given row by row
proc model::solve3 {m r} {
    lassign $m a b c d e f g h i
    set det [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
    if {abs($det) < 1e-300} { error "singular fit" }
    lassign $r p q s
    set x [expr {($p * ($e * $i - $f * $h) - $b * ($q * $i - $f * $s) + $c * ($q * $h - $e * $s)) / $det}]
    set y [expr {($a * ($q * $i - $f * $s) - $p * ($d * $i - $f * $g) + $c * ($d * $s - $q * $g)) / $det}]
    set z [expr {($a * ($e * $s - $q * $h) - $b * ($d * $s - $q * $g) + $p * ($d * $h - $e * $g)) / $det}]
    return [list $x $y $z]
}

# Control voltage at which the fitted tuning curve meets the target,
# and the local gain there. The root nearest the centre is taken.
proc model::lock_point {fit target} {
    lassign $fit centre a b c
    if {abs($c) < 1e-6 * abs($b)} {
        set x [expr {($target - $a) / double($b)}]
    } else {
        set disc [expr {$b * $b - 4.0 * $c * ($a - $target)}]
        if {$disc < 0} { error "the fitted tuning curve does not reach [format %.4g $target] Hz" }
        set x1 [expr {(-$b + sqrt($disc)) / (2.0 * $c)}]
        set x2 [expr {(-$b - sqrt($disc)) / (2.0 * $c)}]
        set x [expr {abs($x1) < abs($x2) ? $x1 : $x2}]
    }
    set kvco [expr {$b + 2.0 * $c * $x}]
    if {$kvco <= 0} { error "oscillator gain is not positive at the lock point: $kvco Hz/V" }
    return [list [expr {$centre + $x}] $kvco]
}

# Band, lock point, local gain, gain count and trim at one N
# Band, lock point and local gain at one N from a quadratic fitted to
# all five levels. The bands that the search visits are kept for the
# oscillator's band table, and the quadratic through the two gain levels
# and the centre is kept for its tuning curve, so that the controller
# counts the gain that the ring gives at those levels.
proc model::tune {n} {
    variable fref
    variable search_margin
    set target [expr {$n * $fref}]
    lassign [model::approximate [list model::centre_frequency $n] $target $search_margin] band seen
    set levels [model::levels [pll::vdd]]
    set freqs [model::ring_run gain$n $band $levels]
    set fit [model::quadratic $levels $freqs]
    lassign [model::lock_point $fit $target] vctrl kvco
    set ends [lmap index {0 2 4} {lindex $levels $index}]
    set oscillator [model::quadratic $ends [lmap index {0 2 4} {lindex $freqs $index}]]
    lassign [pll::window] low high
    if {$vctrl < $low || $vctrl > $high} {
        error "N = $n: band $band locks at vctrl = [format %.3f $vctrl] V, outside the window"
    }
    set visited [lmap {b f} $seen {format "%d (%.4f)" $b [expr {$f / 1e9}]}]
    puts "note: N = $n, search visits bands [join $visited {, }] GHz at the window centre"
    puts "note: N = $n, band $band, ring [join [lmap f $freqs {format %.4f [expr {$f / 1e9}]}] { }] GHz at vctrl [join [lmap v $levels {format %.4f $v}] { }] V"
    puts "note: N = $n, lock at vctrl [format %.4f $vctrl] V, Kvco there [format %.3f [expr {$kvco / 1e9}]] GHz/V"
    return [dict create n $n band $band vctrl $vctrl kvco $kvco curve $oscillator seen $seen]
}

#-----------------------------------------------------------------------
# Loop filter fit
#-----------------------------------------------------------------------
# From the filter impedance (real, imaginary) at a low frequency and at
# a high frequency: the high one gives C2, the low one the series R
# and C1 once C2 is taken off the admittance.
proc model::filter_fit {f_low z_low f_high z_high} {
    set pi [expr {acos(-1)}]
    lassign $z_high re im
    set w [expr {2 * $pi * $f_high}]
    set mag [expr {$re * $re + $im * $im}]
    if {$mag <= 0} { error "filter impedance is zero at $f_high Hz" }
    set c2 [expr {($im / -$mag) / $w}]
    lassign $z_low re im
    set w [expr {2 * $pi * $f_low}]
    set mag [expr {$re * $re + $im * $im}]
    if {$mag <= 0} { error "filter impedance is zero at $f_low Hz" }
    set yre [expr {$re / $mag}]
    set yim [expr {-$im / $mag - $w * $c2}]
    set ymag [expr {$yre * $yre + $yim * $yim}]
    if {$ymag <= 0} { error "no series branch left in the filter" }
    set r [expr {$yre / $ymag}]
    set c1 [expr {1.0 / ($w * $yim / $ymag)}]
    foreach value [list $r $c1 $c2] {
        if {!($value > 0)} { error "filter fit is not physical: R $r, C1 $c1, C2 $c2" }
    }
    return [dict create r $r c1 $c1 c2 $c2]
}

#-----------------------------------------------------------------------
# Linear loop
#-----------------------------------------------------------------------
# Continuous open-loop gain Icp Kvco Z(s) / (N s) at s = j 2 pi f, as
# (real, imaginary). The pump pulses are narrow against the reference
# period, so the loop samples the phase error with impulses. That is
# taken in by summing the gain over the aliases f + k fref.
proc model::gain {loop f} {
    dict with loop {}
    set w [expr {2 * acos(-1) * $f}]
    # Z = (1 + s R C1) / (s (C1 + C2) (1 + s R Cs)), Cs = C1 C2 / (C1 + C2)
    set cs [expr {$c1 * $c2 / ($c1 + $c2)}]
    set ar 1.0
    set ai [expr {$w * $r * $c1}]
    set br [expr {-$w * $w * ($c1 + $c2) * $r * $cs}]
    set bi [expr {$w * ($c1 + $c2)}]
    # divided by s once more for the oscillator
    set cr [expr {-$w * $bi}]
    set ci [expr {$w * $br}]
    set den [expr {$cr * $cr + $ci * $ci}]
    set k [expr {$icp * $kvco / $n}]
    return [list [expr {$k * ($ar * $cr + $ai * $ci) / $den}] [expr {$k * ($ai * $cr - $ar * $ci) / $den}]]
}

proc model::sampled_gain {loop f} {
    variable aliases
    set fs [dict get $loop fref]
    set re 0.0
    set im 0.0
    for {set k -$aliases} {$k <= $aliases} {incr k} {
        set shifted [expr {$f + $k * $fs}]
        if {$shifted == 0} { error "the sampled gain is not defined at a multiple of the reference" }
        lassign [model::gain $loop $shifted] gr gi
        set re [expr {$re + $gr}]
        set im [expr {$im + $gi}]
    }
    return [list $re $im]
}

# Unity-gain frequency of the sampled open-loop gain, and the phase
# margin there, in Hz and degrees.
proc model::crossover {loop} {
    foreach key {icp kvco n r c1 c2 fref} {
        if {![dict exists $loop $key]} { error "loop parameter $key is missing" }
        if {![string is double -strict [dict get $loop $key]] || [dict get $loop $key] <= 0} {
            error "loop parameter $key is not a positive number: [dict get $loop $key]"
        }
    }
    set low 1e4
    set high [expr {[dict get $loop fref] / 3.0}]
    if {[model::magnitude $loop $low] < 1 || [model::magnitude $loop $high] > 1} {
        error "the open-loop gain does not cross unity between [format %.3g $low] and [format %.3g $high] Hz"
    }
    for {set i 0} {$i < 60} {incr i} {
        set mid [expr {sqrt($low * $high)}]
        if {[model::magnitude $loop $mid] > 1} { set low $mid } else { set high $mid }
    }
    set f [expr {sqrt($low * $high)}]
    lassign [model::sampled_gain $loop $f] re im
    set margin [expr {180.0 + atan2($im, $re) * 180.0 / acos(-1)}]
    return [list $f $margin]
}

# Loop parameters from the filter fit, the oscillator fit and the
# measured pump currents, whose mean sets the gain
proc model::loop {filter tuning up down} {
    variable fref
    return [dict merge $filter [dict create icp [expr {($up + $down) / 2.0}] \
        kvco [dict get $tuning kvco] n [dict get $tuning n] fref $fref]]
}

proc model::magnitude {loop f} {
    lassign [model::sampled_gain $loop $f] re im
    return [expr {hypot($re, $im)}]
}

#-----------------------------------------------------------------------
# Comparison with the transistor loop
#-----------------------------------------------------------------------
# Largest difference of the per-cycle phase error between two runs over
# the settling, relative to the start error, in percent.
proc model::model_error_pct {transistor_errors model_errors start_error} {
    if {[llength $transistor_errors] == 0} { error "no transistor phase errors" }
    if {[llength $transistor_errors] != [llength $model_errors]} {
        error "[llength $transistor_errors] transistor cycles against [llength $model_errors] model cycles"
    }
    if {![string is double -strict $start_error] || $start_error == 0} {
        error "start error must be a non-zero number: $start_error"
    }
    set worst 0.0
    foreach a $transistor_errors b $model_errors {
        foreach value [list $a $b] {
            if {![string is double -strict $value]} { error "phase error is not a number: $value" }
        }
        set worst [expr {max($worst, abs($a - $b))}]
    }
    return [expr {100.0 * $worst / abs($start_error)}]
}

#-----------------------------------------------------------------------
# Pump currents
#-----------------------------------------------------------------------
# Deck head with the corner header and the cells
proc model::head {title} {
    return "* $title\n.include [spice::env HEADER]\n.include [spice::env NETLIST]\n"
}

# Bias and pump with vctrl held at a level. The duty pump's input device
# loads the bias as in the loop.
proc model::pump_parts {trim vctrl} {
    set text "Xbias vdd 0 ib_cp ib_dcc bias\n"
    append text "Xpump vdd 0 up upb dn dnb ib_cp trim0 trim1 trim2 trim3 trim4 trim5 hold out charge_pump\n"
    append text "Nduty ib_dcc ib_dcc 0 0 nmos_lvt l=40n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-8} pdej={2*6.7e-8}\n"
    append text [pll::code trim $trim 6] "Vhold hold 0 0\nVctrl vctrl 0 $vctrl\n"
    append text "Vsense out vctrl 0\n"
    return $text
}

# Offsets are drawn in card order, so the reference buffers and the PFD
# stand idle ahead of bias and pump as in the offset bench. A seed then
# gives bias, pump and the duty pump's input device the offsets that the
# offset bench draws for it.
proc model::draw_order {} {
    set text "Xrefbuf vdd 0 0 idle_ref reference_buffer\n"
    append text "Xdivbuf vdd 0 0 idle_div reference_buffer\n"
    append text "Xpfd vdd 0 idle_ref idle_div vdd idle_up idle_upb idle_dn idle_dnb pfd\n"
    return $text
}

proc model::cells {} {
    set in [open [spice::env NETLIST]]
    set cells [read $in]
    close $in
    return $cells
}

# Operating points with UP alone and DN alone on, for each case, a list
# of tag, trim and vctrl. With a seed every device carries its own
# threshold offset.
proc model::pump_deck {cases {seed {}}} {
    set vdd [pll::vdd]
    set parts "Vdd vdd 0 {vdd}\n[model::pump_parts 0 0.35]"
    append parts "Vup up 0 0\nVupb upb 0 {vdd}\nVdn dn 0 0\nVdnb dnb 0 {vdd}\n"
    if {$seed eq {}} {
        set deck [model::head "pump currents"]
        append deck [model::shunt] $parts
    } else {
        set deck "* pump currents, mismatch seed $seed\n.include [spice::env HEADER]\n"
        append deck [model::shunt] [mismatch::apply [model::cells] "[model::draw_order]$parts" $seed]
    }
    append deck ".control\n"
    foreach case $cases {
        lassign $case tag trim vctrl
        append deck "alter vctrl dc = $vctrl\n"
        for {set bit 0} {$bit < 6} {incr bit} {
            append deck "alter vtrim$bit dc = [expr {($trim >> $bit) & 1 ? $vdd : 0}]\n"
        }
        foreach {side on off} {up up dn dn dn up} {
            append deck "alter v$on dc = $vdd\nalter v${on}b dc = 0\n"
            append deck "alter v$off dc = 0\nalter v${off}b dc = $vdd\n"
            append deck "op\nlet current = i(vsense)\necho ${side}_$tag = \$&current\n"
        }
    }
    append deck ".endc\n.end\n"
    return $deck
}

# A 1 Tohm shunt on every node of the pump and noise decks. Without it
# the pump's operating point with both sides off, and some mismatch
# seeds, passed through a singular matrix during gmin stepping, which the
# log check takes as a failure. Its current and noise are far below the
# devices'.
proc model::shunt {} {
    return ".option rshunt=1e12\n"
}

# Up and down currents of each case, in amperes, both positive
proc model::pump_currents {name cases {seed {}}} {
    set log [spice::run [spice::write $name.sp [model::pump_deck $cases $seed]]]
    set result [dict create]
    foreach case $cases {
        set tag [lindex $case 0]
        set up [spice::measure $log up_$tag]
        set down [expr {-[spice::measure $log dn_$tag]}]
        if {$up <= 0 || $down <= 0} {
            error "pump case $tag gives up [format %.3g $up] A and down [format %.3g $down] A"
        }
        dict set result $tag [list $up $down]
    }
    return $result
}

#-----------------------------------------------------------------------
# PFD reset pulse
#-----------------------------------------------------------------------
# The reference comes through its pad and buffer, the divider edge
# through 200 ohm, about together, into the PFD loaded by the lock
# window and the pump. The reset pulse is the time from the later of
# the UP and DN rising edges to the fall of UP.
proc model::pfd_deck {trim vctrl} {
    set deck [model::head "PFD reset pulse"]
    append deck [pll::supply]
    append deck [pll::clock pad ref_pad 1.2e-9 4e-9 60e-12] "Rref ref_pad ref 50\nCpin ref 0 100f\n"
    append deck [pll::clock div div_source 1.22e-9 4e-9 20e-12] "Rdiv div_source div 200\n"
    append deck [pll::step clear clear 0.6e-9 0]
    append deck "Xrefbuf vdd 0 ref refclk reference_buffer\n"
    append deck "Xpfd vdd 0 refclk div clear up upb dn dnb pfd\n"
    append deck "Xwindow vdd 0 up dn inwin lock_window\n"
    append deck [model::pump_parts $trim $vctrl]
    append deck ".tran @STEP@ 1.8n uic\n"
    foreach signal {up dn} {
        append deck ".meas tran ${signal}_rise when v($signal)={vdd/2} rise=1 from=1.0n\n"
        append deck ".meas tran ${signal}_fall when v($signal)={vdd/2} fall=1 from=1.0n\n"
    }
    append deck ".end\n"
    return $deck
}

proc model::reset_pulse {name trim vctrl} {
    set log [spice::run_steps $name [model::pfd_deck $trim $vctrl] {2p 1.5p 1p}]
    foreach edge {up_rise dn_rise up_fall dn_fall} { set $edge [spice::measure $log $edge] }
    if {$up_fall < $up_rise || $dn_fall < $dn_rise} { error "PFD pulse ends before it starts" }
    set pulse [expr {$up_fall - max($up_rise, $dn_rise)}]
    if {$pulse <= 0} { error "PFD reset pulse is not positive: $pulse s" }
    return $pulse
}

#-----------------------------------------------------------------------
# Loop filter
#-----------------------------------------------------------------------
# The loop_filter cell driven by a 1 A small-signal current at vctrl,
# read at 100 kHz and 100 GHz.
proc model::filter_values {name} {
    set deck [model::head "loop filter impedance"]
    append deck "Vdd vdd 0 {vdd}\nXfilter vdd 0 vctrl loop_filter\n"
    append deck "Iin 0 vctrl dc 0 ac 1\nRdc vctrl 0 1e15\n"
    append deck ".save v(vctrl)\n.ac dec 10 1e4 1e12\n"
    foreach f {1e5 1e11} tag {low high} {
        append deck ".meas ac re_$tag find vr(vctrl) at=$f\n.meas ac im_$tag find vi(vctrl) at=$f\n"
    }
    append deck ".end\n"
    set log [spice::run [spice::write $name.sp $deck]]
    foreach tag {low high} {
        set z_$tag [list [spice::measure $log re_$tag] [spice::measure $log im_$tag]]
    }
    return [model::filter_fit 1e5 $z_low 1e11 $z_high]
}

#-----------------------------------------------------------------------
# Impulse sensitivity of the ring
#-----------------------------------------------------------------------
# Two equal rings at the lock band and vctrl in one transient. The first
# takes a small charge kick into ring1 every spacing cycles, each a
# further 1/count of a cycle along, and the second runs untouched as the
# phase reference. Kicks are Gaussian current pulses, smooth for the
# step control. Their sign alternates, so that the shifts do not pile
# up and crowd the later kicks into part of the cycle.
proc model::isf_deck {name band vctrl period count spacing charge start} {
    set width 3e-12
    set terms {}
    for {set k 0} {$k < $count} {incr k} {
        set at [expr {$start + $k * $spacing * $period + double($k) / $count * $period}]
        lappend terms "[expr {$k % 2 ? "-" : "+"}]exp(-((time-$at)/$width)^2)"
    }
    set stop [expr {$start + $count * $spacing * $period + $period}]
    set scale [expr {$charge / ($width * sqrt(acos(-1)))}]
    set deck [model::head "ring impulse sensitivity, band $band"]
    append deck [pll::supply] "Vctrl vctrl 0 $vctrl\n"
    append deck [pll::code band $band 6] [pll::step run run 0.6e-9 1]
    append deck [model::load_cell]
    foreach ring {kick ref} {
        append deck "X$ring vdd 0 vctrl band0 band1 band2 band3 band4 band5 run div_$ring dcc_$ring vco\n"
        append deck "X${ring}_div vdd 0 div_$ring model_load fins=4\nX${ring}_dcc vdd 0 dcc_$ring model_load fins=6\n"
    }
    append deck "Bkick 0 xkick.ring1 I=$scale*([join $terms {}])\n"
    append deck ".tran @STEP@ $stop uic\n"
    append deck ".control\nrun\nset wr_singlescale\nset wr_vecnames\n"
    append deck "wrdata $name.txt v(xkick.ring1) v(xref.ring1) v(xref.ring3)\n.endc\n.end\n"
    return $deck
}

# Timing shift per unit charge (s/C) and the cycle phase of each kick,
# whose charge alternates in sign.
# Each shift is the mean offset of the kicked ring's ring1 edges from the
# reference ring's over the cycles before the next kick, less the shift
# before it. The phase is read on the kicked ring, which the earlier
# kicks have already moved.
proc model::isf {times kicked reference level start period count spacing charge} {
    set edges [concat [wave::crossings $times $reference $level rise] [wave::crossings $times $reference $level fall]]
    set rises [wave::crossings $times $kicked $level rise]
    set moved [concat $rises [wave::crossings $times $kicked $level fall]]
    set previous [model::edge_shift $edges $moved [expr {$start - 2.2 * $period}] [expr {$start - 0.2 * $period}]]
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set at [expr {$start + $k * $spacing * $period + double($k) / $count * $period}]
        set shift [model::edge_shift $edges $moved [expr {$at + 1.2 * $period}] \
            [expr {$at + ($spacing - 0.2) * $period}]]
        set last {}
        foreach edge $rises { if {$edge <= $at} { set last $edge } }
        if {$last eq {}} { error "no ring edge before the kick at $at s" }
        set phase [expr {fmod(($at - $last) / $period, 1.0)}]
        set sign [expr {$k % 2 ? -1.0 : 1.0}]
        lappend result [list $phase [expr {($shift - $previous) / ($sign * $charge)}]]
        set previous $shift
    }
    return [lsort -real -index 0 $result]
}

# Mean offset of moved edges from their nearest reference edges between
# from and to
proc model::edge_shift {edges moved from to} {
    set sum 0.0
    set count 0
    foreach edge $edges {
        if {$edge < $from || $edge > $to} continue
        set best {}
        foreach other $moved {
            if {$best eq {} || abs($other - $edge) < abs($best)} { set best [expr {$other - $edge}] }
        }
        if {$best eq {}} { error "the kicked ring has no edges" }
        set sum [expr {$sum + $best}]
        incr count
    }
    if {$count < 2} { error "only $count reference edges between $from and $to s" }
    return [expr {$sum / $count}]
}

# Runs the kicked rings and returns the sensitivity of each kick (phase
# and s/C, by phase) and the stage's bias points (ring3 and ring1 volts)
# at the same phases of the cycle before the first kick.
proc model::sensitivity {name band vctrl period count spacing charge start} {
    set deck [model::isf_deck $name $band $vctrl $period $count $spacing $charge $start]
    spice::run_steps $name $deck {1p 0.8p 0.6p}
    set data [wave::read [file join [spice::dir] $name.txt]]
    set time [wave::column $data time]
    set ring1 [wave::column $data v(xref.ring1)]
    set ring3 [wave::column $data v(xref.ring3)]
    set half [expr {[pll::vdd] / 2}]
    set isf [model::isf $time [wave::column $data v(xkick.ring1)] $ring1 $half \
        $start $period $count $spacing $charge]

    set before {}
    foreach rise [wave::crossings $time $ring1 $half rise] {
        if {$rise < $start - 1.2 * $period} { set before $rise }
    }
    if {$before eq {}} { error "no ring cycle before the first kick" }
    set points [lmap point $isf {
        set at [expr {$before + [lindex $point 0] * $period}]
        list [model::sample $time $ring3 $at] [model::sample $time $ring1 $at]
    }]
    return [list $isf $points]
}

# Linear interpolation of a waveform at one time
proc model::sample {times values at} {
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    if {$at < $t0 || $at > [lindex $times end]} { error "time $at lies outside the waveform" }
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$at <= $t1} {
            if {$t1 == $t0} { return $v1 }
            return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $v0
}

#-----------------------------------------------------------------------
# Device noise decks
#-----------------------------------------------------------------------
# Each .noise runs on the default Sparse solver, since KLU breaks it.
# Output currents are read through a zero-volt source and a unit
# transresistance, which adds no noise of its own.
proc model::noise_sweep {} {
    return "dec 10 1e3 1e11 1"
}

# One ring stage held at each bias point of the cycle (input ring3,
# output ring1 and vctrl), its output noise current per device.
proc model::stage_noise {name vctrl points} {
    set deck [model::head "ring stage noise at the bias points of one cycle"]
    append deck [model::shunt]
    append deck "Vdd vdd 0 {vdd}\nVctrl vctrl 0 dc $vctrl ac 1\n"
    append deck "Vin in 0 0\nVforce force 0 0\nVsense force out 0\nHmeas meas 0 Vsense 1\n"
    append deck "Xstage vdd 0 in out vctrl vdd vco_stage\n"
    append deck ".control\nset wr_singlescale\nset wr_vecnames\n"
    set index 0
    set files {}
    foreach point $points {
        lassign $point input output
        append deck "alter vin dc = $input\nalter vforce dc = $output\n"
        append deck "noise v(meas) vctrl [model::noise_sweep]\n"
        append deck "setplot noise[expr {2 * $index + 1}]\nwrdata ${name}_$index.txt all\n"
        lappend files [file join [spice::dir] ${name}_$index.txt]
        incr index
    }
    append deck ".endc\n.end\n"
    spice::run [spice::write $name.sp $deck]
    return $files
}

# Pump output current noise with UP and DN both on (the reset pulse)
# and both off, at the trim and lock point.
proc model::pump_noise {name trim vctrl} {
    set vdd [pll::vdd]
    set deck [model::head "pump noise"]
    append deck [model::shunt]
    append deck "Vdd vdd 0 dc {vdd} ac 1\n" [model::pump_parts $trim $vctrl] "Hmeas meas 0 Vsense 1\n"
    append deck "Vup up 0 {vdd}\nVupb upb 0 0\nVdn dn 0 {vdd}\nVdnb dnb 0 0\n"
    append deck ".control\nset wr_singlescale\nset wr_vecnames\n"
    append deck "noise v(meas) vdd [model::noise_sweep]\nsetplot noise1\nwrdata ${name}_on.txt all\n"
    append deck "alter vup dc = 0\nalter vupb dc = $vdd\nalter vdn dc = 0\nalter vdnb dc = $vdd\n"
    append deck "noise v(meas) vdd [model::noise_sweep]\nsetplot noise3\nwrdata ${name}_off.txt all\n"
    append deck ".endc\n.end\n"
    spice::run [spice::write $name.sp $deck]
    return [list [file join [spice::dir] ${name}_on.txt] [file join [spice::dir] ${name}_off.txt]]
}

# Open-circuit noise voltage of the loop filter at vctrl
proc model::filter_noise {name} {
    set deck [model::head "loop filter noise"]
    append deck "Vdd vdd 0 {vdd}\nXfilter vdd 0 vctrl loop_filter\n"
    append deck "Iin 0 vctrl dc 0 ac 1\nRdc vctrl 0 1e15 noisy=0\n"
    append deck ".control\nset wr_singlescale\nset wr_vecnames\n"
    append deck "noise v(vctrl) iin [model::noise_sweep]\nsetplot noise1\nwrdata $name.txt all\n"
    append deck ".endc\n.end\n"
    spice::run [spice::write $name.sp $deck]
    return [file join [spice::dir] $name.txt]
}

# Reference pad and buffer, loaded by the PFD, held at the input level
# where the buffer output crosses half supply. Returns the noise table,
# input-referred to the pad source, whose 50 ohm is counted too.
proc model::reference_noise {name} {
    set deck [model::head "reference buffer noise at its trip point"]
    append deck [model::shunt]
    append deck "Vdd vdd 0 {vdd}\nVpad pad 0 dc 0.35 ac 1\nRref pad ref 50\nCpin ref 0 100f\n"
    append deck "Xrefbuf vdd 0 ref refclk reference_buffer\n"
    append deck "Vdiv div 0 0\nVclear clear 0 {vdd}\nXpfd vdd 0 refclk div clear up upb dn dnb pfd\n"
    append deck ".control\nset wr_singlescale\nset wr_vecnames\n"
    append deck "dc vpad 0 [pll::vdd] 0.0005\nmeas dc trip when v(refclk)=[expr {[pll::vdd] / 2}]\n"
    append deck "echo trip = \$&trip\nalter vpad dc = \$&trip\n"
    append deck "noise v(refclk) vpad [model::noise_sweep]\nsetplot noise1\nwrdata $name.txt all\n"
    append deck ".endc\n.end\n"
    set log [spice::run [spice::write $name.sp $deck]]
    spice::measure $log trip
    return [file join [spice::dir] $name.txt]
}

#-----------------------------------------------------------------------
# Noise budget inputs
#-----------------------------------------------------------------------
# A flat JSON object of numbers and file names, and of lists of numbers
proc model::json {scalars lists} {
    set items {}
    dict for {key value} $scalars {
        lappend items "\"$key\": [model::json_value $value]"
    }
    dict for {key value} $lists {
        lappend items "\"$key\": \[[join [lmap item $value {model::json_value $item}] {, }]\]"
    }
    return "{\n  [join $items ",\n  "]\n}\n"
}

proc model::json_value {value} {
    if {[string is double -strict $value]} {
        if {$value != $value || abs($value) == Inf} { error "not a finite number: $value" }
        return $value
    }
    return "\"[string map {\\ \\\\ \" \\\"} $value]\""
}

# Frequency grid of the budget, 20 points a decade from 10 kHz to
# 125 MHz, and the sampled loop gain on it
proc model::budget_grid {low high} {
    set grid {}
    set decades [expr {log10($high / $low)}]
    set points [expr {int(ceil($decades * 20))}]
    for {set i 0} {$i <= $points} {incr i} {
        lappend grid [expr {$low * 10 ** ($decades * $i / $points)}]
    }
    return $grid
}

# Runs the noise budget and returns its figure line and notes
proc model::run_budget {inputs {table {}}} {
    variable root
    set python [expr {[info exists ::env(FCPLL_PYTHON)] ? $::env(FCPLL_PYTHON) : "/usr/bin/python3"}]
    set command [list $python [file join $root model noise_budget.py] $inputs]
    if {$table ne {}} { lappend command $table }
    if {[catch {exec {*}$command 2>@1} output]} {
        error "noise budget failed: $output"
    }
    if {![regexp -line {^jitter_ps = (\S+)$} $output -> value] || ![string is double -strict $value]} {
        error "noise budget printed no jitter: $output"
    }
    set notes [lsearch -all -inline [split $output \n] {note:*}]
    return [list $value $notes]
}

#-----------------------------------------------------------------------
# Phase noise plot
#-----------------------------------------------------------------------
proc model::plot_noise {table output corner n} {
    set script [spice::write phase_noise.gp [string map [list @T@ $table @O@ $output @C@ $corner @N@ $n] {
set terminal pngcairo size 640,400 font ",9"
set output "@O@"
set title "Output phase noise by source, model bench at @C@, N = @N@ (estimate)"
set xlabel "offset frequency (Hz)"
set ylabel "L(f) (dBc/Hz)"
set logscale x
set xrange [1e4:1.25e8]
set format x "10^{%T}"
set grid
set key bottom left
plot "@T@" using 1:2 with lines lw 2 title "total", \
     "" using 1:3 with lines title "ring", \
     "" using 1:4 with lines title "pump", \
     "" using 1:5 with lines title "filter", \
     "" using 1:6 with lines title "reference buffer"
}]]
    exec gnuplot $script
}

#-----------------------------------------------------------------------
# Behavioural loop
#-----------------------------------------------------------------------
# A behavioural model of model/ is compiled into the run folder, so that
# the run uses the committed source.
proc model::osdi {{name fcpll_vco}} {
    variable root
    set path [file join [spice::dir] $name.osdi]
    if {![file exists $path]} {
        if {[catch {exec openvaf [file join $root model $name.va] -o $path 2>@1} message]} {
            error "openvaf failed on model/$name.va: $message"
        }
    }
    return $path
}

# A deck of model/ with its .param values replaced and the listed lines
# changed
proc model::template_deck {file values changes} {
    variable root
    set in [open [file join $root model $file]]
    set text [read $in]
    close $in
    set lines {}
    set found [dict create]
    foreach line [split $text \n] {
        if {[string match .param* $line]} {
            dict for {key value} $values {
                if {[regsub "\\m$key=\\S+" $line "$key=$value" line]} { dict incr found $key }
            }
        }
        lappend lines $line
    }
    dict for {key value} $values {
        if {![dict exists $found $key] || [dict get $found $key] != 1} {
            error "model/$file does not set $key exactly once"
        }
    }
    set text [join $lines \n]
    foreach {old new} $changes {
        if {[string first $old $text] < 0} { error "model/$file has no line \"$old\"" }
        set text [string map [list $old $new] $text]
    }
    return $text
}

# The deck of model/loop.sp with its .param values replaced
proc model::behavioural_deck {name values osdi} {
    return [model::template_deck loop.sp $values [list "pre_osdi ../build/model/fcpll_vco.osdi" "pre_osdi $osdi" \
        "wrdata loop.txt" "wrdata $name.txt"]]
}

# Runs the fitted behavioural loop from a state for a number of
# reference cycles and returns the phase error at each compare,
# positive when the divider lags. The params dict holds n, f0, v0,
# kvco, up, down, treset, r, c1 and c2, and the state dict vctrl, zero
# and error. A first short run finds the first divider edge and the
# delay of the reference through its bridges, and the reference is then
# placed error ahead of that edge.
proc model::run_model {name params state cycles} {
    variable fref
    set period [expr {1.0 / $fref}]
    dict with params {}
    dict with state {}
    set values [dict create vdd [pll::vdd] n $n f0 $f0 v0 $v0 kvco $kvco icp_up $up icp_dn $down \
        treset $treset r $r c1 $c1 c2 $c2 vstart $vctrl vzero $zero]

    set start [expr {$f0 + $kvco * ($vctrl - $v0)}]
    if {$start <= 0} { error "the model oscillator does not run at vctrl = $vctrl V" }
    set probe [expr {($n + 1) / $start + 1e-9}]
    set osdi [model::osdi]
    set deck [model::behavioural_deck ${name}_probe [dict merge $values \
        [dict create first 1 release 1 tstop $probe]] $osdi]
    spice::run [spice::write ${name}_probe.sp $deck]
    set data [wave::read [file join [spice::dir] ${name}_probe.txt]]
    set time [wave::column $data time]
    set half [expr {[pll::vdd] / 2}]
    set edges [wave::crossings $time [wave::column $data v(diva)] $half rise]
    if {[llength $edges] == 0} { error "the model divider gives no edge in [format %.3g $probe] s" }
    set divider [lindex $edges 0]
    set bridge [lindex [wave::phase_errors [wave::crossings $time [wave::column $data v(refa)] $half rise] \
        [wave::crossings $time [wave::column $data v(refm)] $half rise] $period] 0]

    set first [expr {$divider - $error - $bridge}]
    set release [expr {min($first, $divider) - 1.5e-9}]
    if {$release < 0.2e-9} { error "the first compare comes too early to release the PFD" }
    set stop [expr {$first + ($cycles - 0.5) * $period}]
    set deck [model::behavioural_deck $name [dict merge $values \
        [dict create first $first release $release tstop $stop]] $osdi]
    spice::run [spice::write $name.sp $deck]
    set data [wave::read [file join [spice::dir] $name.txt]]
    set time [wave::column $data time]
    set reference [lmap edge [wave::crossings $time [wave::column $data v(refm)] $half rise] {
        if {$edge < $first - $period / 2} continue
        set edge
    }]
    set errors [wave::phase_errors $reference \
        [wave::crossings $time [wave::column $data v(diva)] $half rise] $period]
    if {[llength $errors] < $cycles} { error "the model run gave [llength $errors] compares, not $cycles" }
    return [lrange $errors 0 [expr {$cycles - 1}]]
}

# Parameters of the behavioural loop from the block fits at one N
proc model::parameters {tuning filter up down pulse} {
    variable fref
    set n [dict get $tuning n]
    return [dict create n $n f0 [expr {$n * $fref}] v0 [dict get $tuning vctrl] \
        kvco [dict get $tuning kvco] up $up down $down treset $pulse \
        r [dict get $filter r] c1 [dict get $filter c1] c2 [dict get $filter c2]]
}

# Pump, PFD and filter fits at an operating point (a dict of n, vctrl,
# kvco and trim), and the behavioural loop parameters from them
proc model::characterise {tuning} {
    foreach key {n vctrl kvco trim} {
        if {![dict exists $tuning $key]} { error "operating point has no $key" }
    }
    dict with tuning {}
    lassign [dict get [model::pump_currents pump$n [list [list n$n $trim $vctrl]]] n$n] up down
    set pulse [model::reset_pulse pfd$n $trim $vctrl]
    set filter [model::filter_values filter$n]
    return [model::parameters $tuning $filter $up $down $pulse]
}

#-----------------------------------------------------------------------
# Calibration through the controller
#-----------------------------------------------------------------------
# Centre frequency of the oscillator (GHz at fcentre) over the band code,
# and a flag (miss) that is 1 while the code is not a band of the table.
# Each band holds its value for a quarter code either side, so a code
# passing through others on a band step raises the flag for a few ps only.
proc model::band_table {seen} {
    if {[dict size $seen] == 0} { error "the band table is empty" }
    set points {}
    set misses {}
    foreach band [lsort -integer [dict keys $seen]] {
        if {![string is integer -strict $band] || $band < 0 || $band > 63} {
            error "band $band is not a code from 0 to 63"
        }
        set f [dict get $seen $band]
        if {![string is double -strict $f] || $f <= 0} { error "band $band has no frequency: $f" }
        set ghz [format %.6f [expr {$f / 1e9}]]
        lappend points "[expr {$band - 0.25}],$ghz" "[expr {$band + 0.25}],$ghz"
        lappend misses "(abs(v(code)-$band)<0.25)"
    }
    set text "Bcentre fcentre 0 V=pwl(v(code),[join $points ,])\n"
    append text "Bmiss miss 0 V=1-[join $misses -]\n"
    return $text
}

# Reset release, static pins and the one register write of a calibration
# from reset: CTRL with N and neither manual bit, on rising edge 3. Lines
# change on falling reference edges, as in the manual start. Each read
# of the list (rising edge and address) holds reg_en for the one cycle
# about its edge. Reads lie at least two edges apart, so that the data
# of each stands still at the edge after it, where it is taken.
proc model::start_writes {first period n {reads {}}} {
    if {$n < 14 || $n > 18} { error "N = $n is outside 14 to 18" }
    set half [expr {$period / 2.0}]
    set start [expr {$first + 2 * $period + $half}]
    set end [expr {$start + $period}]

    # read windows
    set enable [list $start 1 $end 0]
    set addresses {0 {} 1 {} 2 {}}
    set free 4
    foreach {edge address} $reads {
        if {![string is integer -strict $edge] || $edge < $free} {
            error "read edge $edge lies before edge $free, the first free one"
        }
        if {![string is integer -strict $address] || $address < 0 || $address > 7} {
            error "read address $address is outside 0 to 7"
        }
        set from [expr {$first + ($edge - 1) * $period + $half}]
        set to [expr {$from + $period}]
        lappend enable $from 1 $to 0
        foreach bit {0 1 2} {
            dict lappend addresses $bit $from [expr {($address >> $bit) & 1}] $to 0
        }
        set free [expr {$edge + 2}]
    }

    set text [controller::drive reset_n [controller::node reset_n {}] 0 [list [expr {$first + $half}] 1]]
    append text [controller::drive standby [controller::node standby {}] 0 {}]
    foreach bit {3 2 1 0} {
        append text [controller::drive duty$bit [controller::node duty$bit {}] [expr {(7 >> $bit) & 1}] {}]
    }
    append text [controller::drive inwin [controller::node inwin {}] 0 {}]
    append text [controller::drive reg_en [controller::node reg_en {}] 0 $enable]
    append text [controller::drive reg_we [controller::node reg_we {}] 0 [list $start 1 $end 0]]
    for {set bit 0} {$bit < 3} {incr bit} {
        append text [controller::drive reg_addr$bit [controller::node reg_addr$bit {}] 0 [dict get $addresses $bit]]
    }
    for {set bit 0} {$bit < 8} {incr bit} {
        set level [expr {($n >> $bit) & 1}]
        append text [controller::drive reg_wdata$bit [controller::node reg_wdata$bit {}] 0 \
            [expr {$level ? [list $start 1 $end 0] : {}}]]
    }
    return $text
}

# Measures of the calibration run. The oscillator is read at the force
# edges, where the switches change and vctrl has not yet moved: the band
# chosen at the centre as force_low rises, and the two gain levels as
# force_low and force_high fall, each on the edge's far side from the
# switch threshold. The controller's outputs read 0 until its first
# evaluation, so time on a band outside the table (the integral of the
# 1 V flag) is counted from start on. The last compares of the closed
# loop are read from the reference and divider edges after their
# bridges. Each register read (name and time) takes the eight read data
# bits at its time.
proc model::calibration_measures {start stop period compares {reads {}}} {
    set text ""
    foreach port {band5 band4 band3 band2 band1 band0 trim5 trim4 trim3 trim2 trim1 trim0 run pfd_clear pump_hold} {
        append text ".meas tran end_$port find v($port) at=[format %.6g [expr {$stop - 2e-9}]]\n"
    }
    append text ".meas tran close_at when v(pfd_clear)={vdd/2} fall=1\n"
    append text ".meas tran f_chosen find v(fring) when v(force_low)={vdd/10} rise=1\n"
    append text ".meas tran f_low find v(fring) when v(force_low)={vdd*0.9} fall=1\n"
    append text ".meas tran f_high find v(fring) when v(force_high)={vdd*0.9} fall=1\n"
    append text ".meas tran f_end find v(fring) at=[format %.6g [expr {$stop - 2e-9}]]\n"
    append text ".meas tran missed integ v(miss) from=[format %.6g $start] to=[format %.6g $stop]\n"
    for {set k 1} {$k <= $compares} {incr k} {
        set from [format %.6g [expr {$stop - ($k + 0.5) * $period}]]
        append text ".meas tran ref_$k when v(refm)={vdd/2} rise=1 from=$from\n"
        append text ".meas tran div_$k when v(diva)={vdd/2} rise=1 from=$from\n"
        append text ".meas tran error_$k param='div_$k-ref_$k'\n"
    }
    foreach {name at} $reads {
        for {set bit 7} {$bit >= 0} {incr bit -1} {
            append text ".meas tran read_[string tolower $name]_$bit find v(reg_rdata$bit) at=[format %.6g $at]\n"
        }
    }
    return $text
}

# A code read from its bits, most significant first, at half supply
proc model::code {log prefix width vdd} {
    set names {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend names $prefix$bit end_$prefix$bit
    }
    return [model::bits $log $names $vdd]
}

# A register read from its eight data bits. An unknown bit sits at half
# supply on the bridge, so it fails as a level between the logic levels.
proc model::register {log name vdd} {
    set names {}
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        lappend names "$name bit $bit" read_[string tolower $name]_$bit
    }
    return [model::bits $log $names $vdd]
}

# Value of measured bits given most significant first, as pairs of a
# label and a measure name
proc model::bits {log names vdd} {
    set value 0
    foreach {label measure} $names {
        set level [spice::measure $log $measure]
        if {$level > 0.1 * $vdd && $level < 0.9 * $vdd} {
            error "$label sits at [format %.3f $level] V, between the logic levels"
        }
        set value [expr {2 * $value + ($level > $vdd / 2)}]
    }
    return $value
}

# Counts of the divide-by-2 prescaler output over a window of reference
# cycles for a ring frequency, as the controller's counter takes them
proc model::count {f cycles} {
    variable fref
    return [expr {$f / 2.0 * $cycles / $fref}]
}

# Count difference of the gain step between the two force levels
proc model::gain_difference {f_low f_high} {
    variable gain_cycles
    return [expr {[model::count $f_high $gain_cycles] - [model::count $f_low $gain_cycles]}]
}

# Register reads at the end of a run that stops at stop: each register
# of the read list on every second rising reference edge, the data of
# the last taken on the last edge a whole period before the stop.
# Returns name, read edge, address and the time of the edge after the
# read, where its data is taken.
proc model::read_plan {first period stop} {
    variable reads
    set final [expr {int(floor(($stop - $first) / $period)) - 1}]
    set edge [expr {$final - 2 * [dict size $reads] + 1}]
    if {$edge < 4} { error "the run stops before the registers can be read" }
    set plan {}
    foreach {name address} $reads {
        lappend plan $name $edge $address [expr {$first + ($edge + 1) * $period}]
        incr edge 2
    }
    return $plan
}

# The controller run from reset at one N: the behavioural loop with the
# band table of the visited bands and the fitted tuning curve of the
# chosen band. The library is the controller's readout wrapper, whose
# register port is read at the end of the run. Returns the controller's
# band and trim at the end, its BAND, STATUS and GAIN registers, the
# oscillator at the chosen band and at the two gain levels with their
# count difference, the time the loop closed and the time of the first
# read, the time spent on a band outside the table and the phase errors
# of the last compares.
proc model::calibrate {name library tuning filter pulse} {
    variable fref
    variable calibration_stop
    variable reference_first
    variable tail_compares
    set period [expr {1.0 / $fref}]
    set vdd [pll::vdd]
    dict with tuning {}
    lassign $curve centre a slope bend
    set values [dict create vdd $vdd n $n vcentre $centre slope $slope curve $bend treset $pulse \
        r [dict get $filter r] c1 [dict get $filter c1] c2 [dict get $filter c2] \
        first $reference_first tstop $calibration_stop]
    set plan [model::read_plan $reference_first $period $calibration_stop]
    set reads {}
    set samples {}
    foreach {register edge address at} $plan {
        lappend reads $edge $address
        lappend samples $register $at
    }
    set parts "* controller, pin stimuli and band table\n"
    append parts [controller::deck $library {} readout] [model::start_writes $reference_first $period $n $reads]
    append parts [model::band_table $seen]
    append parts [model::calibration_measures [expr {$reference_first + $period}] $calibration_stop \
        $period $tail_compares $samples]
    spice::write ${name}_parts.sp $parts
    set deck [model::template_deck calibration.sp $values \
        [list ".include calibration_parts.sp" ".include ${name}_parts.sp"]]
    set log [spice::run [spice::write $name.sp $deck]]

    set result [dict create band [model::code $log band 6 $vdd] trim [model::code $log trim 6 $vdd]]
    set keys {BAND band_read STATUS status GAIN gain}
    foreach {register - - -} $plan {
        dict set result [dict get $keys $register] [model::register $log $register $vdd]
    }
    dict set result read_at [expr {$reference_first + [lindex $plan 1] * $period}]
    foreach key {close_at f_chosen f_low f_high f_end missed} {
        dict set result $key [spice::measure $log $key]
    }
    foreach key {f_chosen f_low f_high f_end} {
        dict set result $key [expr {[dict get $result $key] * 1e9}]
    }
    dict set result oscillator_gain [model::gain_difference [dict get $result f_low] [dict get $result f_high]]
    foreach port {run pfd_clear pump_hold} {
        dict set result $port [expr {[spice::measure $log end_$port] > $vdd / 2}]
    }
    set errors {}
    for {set k $tail_compares} {$k >= 1} {incr k -1} {
        lappend errors [spice::measure $log error_$k]
    }
    dict set result errors $errors
    return $result
}

# Reasons to refuse a calibration run, empty when there are none. The
# controller's own verdict is its STATUS register, read after the loop
# has closed, and a run is refused when cal_fail or cfg_err is set, or
# when STATUS does not show the closed loop with the calibration done
# (which a read that never happened would also give). BAND must read the
# band outputs, and GAIN must agree with the oscillator's count
# difference over the two windows.
#
# GAIN is the difference of two whole counts, each within one count of
# the oscillator's exact count over a window of any phase, so it stays
# under two counts from the oscillator's difference, and two counts or
# more refuse the run. A wrong bit or a factor of two lies far outside.
proc model::calibration_faults {result tuning} {
    variable missed_limit
    variable state_loop
    variable gain_tolerance
    foreach key {band trim band_read status gain read_at close_at f_low f_high missed run pfd_clear pump_hold} {
        if {![dict exists $result $key]} { error "calibration result has no $key" }
        if {![string is double -strict [dict get $result $key]]} {
            error "calibration result $key is not a number: [dict get $result $key]"
        }
    }
    foreach key {band_read status gain} {
        set value [dict get $result $key]
        if {![string is integer -strict $value] || $value < 0 || $value > 255} {
            error "calibration result $key is not a register value: $value"
        }
    }
    foreach key {n band} {
        if {![dict exists $tuning $key]} { error "tuning has no $key" }
    }
    dict with result {}
    set faults {}
    if {$missed > $missed_limit} {
        lappend faults "the oscillator spent [format %.3g [expr {$missed * 1e9}]] ns on a band outside its table"
    }
    if {$band != [dict get $tuning band]} {
        lappend faults "the controller chose band $band, the transistor search [dict get $tuning band]"
    }

    # registers
    set word [format 0x%02x $status]
    if {$status >> 5 != $state_loop || !($status >> 2 & 1)} {
        lappend faults "STATUS reads $word, not the closed loop with the calibration done"
    }
    if {$status >> 3 & 1} { lappend faults "the controller set cal_fail (STATUS $word)" }
    if {$status >> 4 & 1} { lappend faults "the controller set cfg_err (STATUS $word)" }
    if {$read_at <= $close_at} {
        lappend faults "the registers were read at [format %.3f [expr {$read_at * 1e6}]] us, before the loop closed at [format %.3f [expr {$close_at * 1e6}]] us"
    }
    if {$band_read != $band} { lappend faults "BAND reads $band_read, the band outputs $band" }
    set oscillator [model::gain_difference $f_low $f_high]
    if {abs($gain - $oscillator) >= $gain_tolerance} {
        lappend faults "GAIN reads $gain, [format %.1f [expr {abs($gain - $oscillator)}]] counts from the oscillator's [format %.1f $oscillator]"
    }

    if {!$run || $pfd_clear || $pump_hold} {
        lappend faults "the loop is not closed at the end of the run"
    }
    return $faults
}
