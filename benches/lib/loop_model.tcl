#-----------------------------------------------------------------------
# loop_model.tcl    Linear and behavioural loop models
#-----------------------------------------------------------------------

namespace eval model {
    # sampled loop gain
    variable aliases          40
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
