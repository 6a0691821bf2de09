#-----------------------------------------------------------------------
# fit.tcl    Loop gain fitted to a transistor phase step
#-----------------------------------------------------------------------

namespace eval fit {
    variable low        0.4
    variable high       2.5
    variable tolerance  0.05
    variable keys       {corner vdd step errors state parameters}
}

#-----------------------------------------------------------------------
# Cost and search
#-----------------------------------------------------------------------
# Sum of squared differences of two equal lists of phase errors
proc fit::squares {measured modelled} {
    if {[llength $measured] == 0} { error "no measured phase errors" }
    if {[llength $measured] != [llength $modelled]} {
        error "[llength $measured] measured cycles against [llength $modelled] modelled cycles"
    }
    set sum 0.0
    foreach a $measured b $modelled {
        foreach value [list $a $b] {
            if {![string is double -strict $value]} { error "phase error is not a number: $value" }
        }
        set sum [expr {$sum + ($a - $b) ** 2}]
    }
    return $sum
}

# Golden-section search for the scale that minimises a cost command,
# on a log scale between low and high. The search stops once the
# bracket is narrower than tolerance in log units, and a parabola
# through the best point and its two neighbours gives the result. A
# minimum at either end of the range is an error, since the loop then
# lies outside what the search can fit. Returns the scale and a
# dictionary of every scale tried and its cost.
proc fit::search {cost low high tolerance} {
    if {!($low > 0 && $high > $low)} { error "the search range $low to $high is not a positive range" }
    if {!($tolerance > 0)} { error "the tolerance must be positive" }
    set golden [expr {(sqrt(5.0) - 1) / 2}]
    set a [expr {log($low)}]
    set d [expr {log($high)}]
    set b [expr {$d - $golden * ($d - $a)}]
    set c [expr {$a + $golden * ($d - $a)}]
    set tried [dict create]
    set fb [fit::evaluate $cost $b tried]
    set fc [fit::evaluate $cost $c tried]
    while {$d - $a > $tolerance} {
        if {$fb <= $fc} {
            set d $c
            set c $b
            set fc $fb
            set b [expr {$d - $golden * ($d - $a)}]
            set fb [fit::evaluate $cost $b tried]
        } else {
            set a $b
            set b $c
            set fb $fc
            set c [expr {$a + $golden * ($d - $a)}]
            set fc [fit::evaluate $cost $c tried]
        }
    }

    # parabola through the best point and its neighbours
    set points [lsort -real -index 0 [lmap {u value} [dict get $tried logs] {list $u $value}]]
    set best 0
    for {set k 1} {$k < [llength $points]} {incr k} {
        if {[lindex $points $k 1] < [lindex $points $best 1]} { set best $k }
    }
    if {$best == 0 || $best == [llength $points] - 1} {
        set edge [format %.3g [expr {exp([lindex $points $best 0])}]]
        error "the best scale $edge lies at the end of the range tried, $low to $high"
    }
    lassign [lindex $points [expr {$best - 1}]] u1 f1
    lassign [lindex $points $best] u2 f2
    lassign [lindex $points [expr {$best + 1}]] u3 f3
    set denominator [expr {($u2 - $u1) * ($f2 - $f3) - ($u2 - $u3) * ($f2 - $f1)}]
    set u $u2
    if {$denominator != 0} {
        set vertex [expr {$u2 - 0.5 * (($u2 - $u1) ** 2 * ($f2 - $f3) - ($u2 - $u3) ** 2 * ($f2 - $f1)) / $denominator}]
        if {$vertex > $u1 && $vertex < $u3} { set u $vertex }
    }
    return [list [expr {exp($u)}] [dict get $tried scales]]
}

# One cost evaluation, kept by log scale and by scale
proc fit::evaluate {cost u name} {
    upvar 1 $name tried
    set scale [expr {exp($u)}]
    set value [{*}$cost $scale]
    if {![string is double -strict $value] || !($value >= 0 && $value < Inf)} {
        error "the cost at scale [format %.4g $scale] is not a non-negative number: $value"
    }
    dict lappend tried logs $u $value
    dict set tried scales $scale $value
    return $value
}

# Model error as a gain error, in percent: a model whose gain is 1.3 or
# 0.7 times the fitted one reads 30 either way.
proc fit::gain_error_pct {fitted} {
    if {![string is double -strict $fitted] || $fitted <= 0} { error "the fitted scale must be positive: $fitted" }
    return [expr {100.0 * abs(1.0 / $fitted - 1.0)}]
}

#-----------------------------------------------------------------------
# Loop gain of the behavioural model
#-----------------------------------------------------------------------
# Phase errors of the behavioural loop with both pump currents scaled,
# which scales Icp x Kvco and leaves the zero where it was.
proc fit::response {name parameters state cycles scale} {
    dict set parameters up [expr {[dict get $parameters up] * $scale}]
    dict set parameters down [expr {[dict get $parameters down] * $scale}]
    return [model::run_model $name $parameters $state $cycles]
}

proc fit::cost {name parameters state measured scale} {
    return [fit::squares $measured [fit::response $name $parameters $state [llength $measured] $scale]]
}

# Scale on the model's pump current that makes the behavioural loop
# reproduce the measured phase errors from the same start. Returns a
# dictionary of the scale, the model error in percent, the rms residual,
# the phase errors at the fitted scale and the scales tried.
proc fit::loop_gain {name parameters state measured} {
    variable low
    variable high
    variable tolerance
    lassign [fit::search [list fit::cost $name $parameters $state $measured] $low $high $tolerance] scale tried
    set errors [fit::response $name $parameters $state [llength $measured] $scale]
    set residual [expr {sqrt([fit::squares $measured $errors] / [llength $measured])}]
    return [dict create scale $scale error_pct [fit::gain_error_pct $scale] residual $residual errors $errors tried $tried]
}

#-----------------------------------------------------------------------
# Recorded phase steps
#-----------------------------------------------------------------------
# A recorded step is a comment line that names its generator, then a
# dictionary of the corner, the supply, the phase step, the phase
# errors of the compared cycles, the start state and the model
# parameters.
proc fit::write_case {path header record} {
    fit::check_case $record
    set out [open $path w]
    puts $out "# $header"
    dict for {key value} $record {
        puts $out [list $key $value]
    }
    close $out
    return $path
}

proc fit::read_case {path} {
    if {![file readable $path]} { error "cannot read the recorded step $path" }
    set in [open $path]
    set text [read $in]
    close $in
    set lines [split $text \n]
    if {![string match "# Generated by *" [lindex $lines 0]]} {
        error "$path does not begin with a line that names its generator"
    }
    set body [join [lmap line [lrange $lines 1 end] {
        if {[string match #* $line]} continue
        set line
    }] \n]
    if {[catch {dict size $body}]} { error "$path does not hold a dictionary" }
    fit::check_case $body
    return $body
}

proc fit::check_case {record} {
    variable keys
    foreach key $keys {
        if {![dict exists $record $key]} { error "the recorded step has no $key" }
    }
    foreach key {vdd step} {
        if {![string is double -strict [dict get $record $key]]} { error "$key is not a number: [dict get $record $key]" }
    }
    if {[llength [dict get $record errors]] < 3} { error "the recorded step has fewer than three compared cycles" }
    foreach value [dict get $record errors] {
        if {![string is double -strict $value]} { error "phase error is not a number: $value" }
    }
    foreach {group names} {
        state      {vctrl zero error}
        parameters {n f0 v0 kvco up down treset r c1 c2}
    } {
        foreach name $names {
            if {![dict exists [dict get $record $group] $name]} { error "the recorded $group has no $name" }
            set value [dict get $record $group $name]
            if {![string is double -strict $value]} { error "$group $name is not a number: $value" }
        }
    }
    return 1
}
