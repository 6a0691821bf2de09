#-----------------------------------------------------------------------
# corrector.tcl    Duty measurements and bench stimuli
#-----------------------------------------------------------------------

namespace eval corrector {}

#-----------------------------------------------------------------------
# Duty over whole periods
#-----------------------------------------------------------------------
# Duty in percent between the first and the last rising crossing that
# fall inside the window, so only whole periods count.
proc corrector::duty {rises falls from to} {
    set edges {}
    foreach edge $rises {
        if {$edge >= $from && $edge <= $to} { lappend edges $edge }
    }
    if {[llength $edges] < 2} {
        error "fewer than two rising edges between $from and $to s"
    }
    set high 0.0
    foreach start [lrange $edges 0 end-1] stop [lrange $edges 1 end] {
        set fall {}
        foreach edge $falls {
            if {$edge > $start && $edge < $stop} {
                if {$fall ne {}} { error "two falling edges in the period from $start s" }
                set fall $edge
            }
        }
        if {$fall eq {}} { error "no falling edge in the period from $start s" }
        set high [expr {$high + $fall - $start}]
    }
    return [expr {100.0 * $high / ([lindex $edges end] - [lindex $edges 0])}]
}

# Duty of a window that may hold no edge at all: a clock stopped low
# reads 0 % and one stopped high 100 %, from its level at every sample
# in the window. A window with edges is read as above.
proc corrector::settled_duty {time level rises falls from to threshold} {
    set edges 0
    foreach edge [concat $rises $falls] {
        if {$edge >= $from && $edge <= $to} { incr edges }
    }
    if {$edges > 0} { return [corrector::duty $rises $falls $from $to] }
    set high 0
    set low 0
    foreach t $time value $level {
        if {$t eq {} || $value eq {}} { error "time and level differ in length" }
        if {![string is double -strict $t] || ![string is double -strict $value]} {
            error "sample is not a number: $t $value"
        }
        if {$t < $from || $t > $to} continue
        if {$value > $threshold} { incr high } else { incr low }
    }
    if {$high + $low == 0} { error "no samples between $from and $to s" }
    if {$high > 0 && $low > 0} { error "the level crosses between $from and $to s without an edge" }
    return [expr {$high > 0 ? 100.0 : 0.0}]
}

# End of a case's measuring window: the last rising edge at or before
# end, or end itself when ck has no rising edge in the two periods before
# it, so that a stopped clock is read over the case's last periods.
proc corrector::window_end {rises end period} {
    foreach value [list $end $period] {
        if {![string is double -strict $value]} { error "end and period must be numbers: $end $period" }
    }
    set last {}
    foreach edge $rises {
        if {![string is double -strict $edge]} { error "edge is not a number: $edge" }
        if {$edge <= $end} { set last $edge }
    }
    if {$last eq {} || $last < $end - 2 * $period} { return $end }
    return $last
}

#-----------------------------------------------------------------------
# Code linearity
#-----------------------------------------------------------------------
# Ideal duty of a code in percent.
proc corrector::ideal {code} {
    return [expr {100.0 * (25 + $code) / 64.0}]
}

proc corrector::check_codes {duties} {
    if {[llength $duties] != 16} {
        error "expected 16 duties, one a code, not [llength $duties]"
    }
    foreach value $duties {
        if {![string is double -strict $value]} { error "duty is not a number: $value" }
    }
}

# Smallest step between adjacent codes in points of duty.
proc corrector::min_step {duties} {
    corrector::check_codes $duties
    set smallest {}
    foreach low [lrange $duties 0 end-1] high [lrange $duties 1 end] {
        set step [expr {$high - $low}]
        if {$smallest eq {} || $step < $smallest} { set smallest $step }
    }
    return $smallest
}

# Largest distance from the ideal duty over the codes, in points.
proc corrector::inl {duties} {
    corrector::check_codes $duties
    set worst 0.0
    set code 0
    foreach value $duties {
        set error [expr {abs($value - [corrector::ideal $code])}]
        if {$error > $worst} { set worst $error }
        incr code
    }
    return $worst
}

# Duty of each code from the up and down currents of the pump.
proc corrector::ratio_duties {up down} {
    if {[llength $up] != 16 || [llength $down] != 16} {
        error "expected 16 up and 16 down currents"
    }
    set result {}
    foreach source $up sink $down {
        if {![string is double -strict $source] || ![string is double -strict $sink]} {
            error "current is not a number: $source $sink"
        }
        if {$source <= 0 || $sink <= 0} { error "current is not positive: $source $sink" }
        lappend result [expr {100.0 * $source / ($source + $sink)}]
    }
    return $result
}

# The sample farthest from the target, returned as it is.
proc corrector::worst {values target} {
    if {[llength $values] == 0} { error "no samples" }
    set worst {}
    foreach value $values {
        if {![string is double -strict $value]} { error "sample is not a number: $value" }
        if {$worst eq {} || abs($value - $target) > abs($worst - $target)} {
            set worst $value
        }
    }
    return $worst
}

#-----------------------------------------------------------------------
# Time step
#-----------------------------------------------------------------------
# Largest step at most largest seconds that slips a quarter step against
# the clock each period, so that any four whole periods sample the clock
# at four evenly spread phases of the time grid.
proc corrector::grid_step {period largest} {
    foreach value [list $period $largest] {
        if {![string is double -strict $value] || $value <= 0} {
            error "period and step must be positive numbers: $period $largest"
        }
    }
    set whole [expr {floor($period / $largest)}]
    if {$whole < 1} { error "a step of $largest s does not fit in a period of $period s" }
    return [expr {$period / ($whole + 0.25)}]
}

#-----------------------------------------------------------------------
# Run time
#-----------------------------------------------------------------------
# Analysis seconds from an ngspice log. Each rusage report is a running
# total, so the last one counts.
proc corrector::analysis_time {log} {
    set values [regexp -all -inline -line {Total analysis time \(seconds\) =\s*(\S*)} $log]
    if {[llength $values] == 0} { error "the log gives no analysis time" }
    set seconds [lindex $values end]
    if {![string is double -strict $seconds] || $seconds < 0} {
        error "analysis time is not a number: $seconds"
    }
    return $seconds
}

#-----------------------------------------------------------------------
# Bench stimuli
#-----------------------------------------------------------------------
# A smooth step from 0 to 1 at time at, for building schedules.
proc corrector::rise {at {width 40e-12}} {
    return "0.5*(1+tanh((time-$at)/$width))"
}

# A ring-like clock whose duty follows a schedule of {time duty} pairs,
# the first taken from time zero. Rising edges cross half supply where
# -cos of the phase meets cos(pi*duty), so the high share of each period
# is exactly the duty, with 10 to 90 % edges of about edge seconds at
# 50 %. The clock starts low, which the operating point needs. A duty
# change takes a few times width, as a ring's duty drifts rather than
# jumps, so the duty loop tracks it instead of sticking.
proc corrector::ring {name node period edge schedule {width 1e-9}} {
    set sharp [expr {2.197 * $period / (2 * acos(-1) * $edge)}]
    lassign [lindex $schedule 0] - duty
    set level [format %.6f [expr {cos(acos(-1) * $duty)}]]
    foreach pair [lrange $schedule 1 end] {
        lassign $pair at next
        set change [expr {cos(acos(-1) * $next) - cos(acos(-1) * $duty)}]
        append level [format "+(%.6f)*%s" $change [corrector::rise $at $width]]
        set duty $next
    }
    return "B$name $node 0 V={vdd/2}*(1+tanh($sharp*(-cos(2*pi*time/$period)-($level))))\n"
}

# A linear supply ramp from 0 to vdd over length seconds, as a PWL
# source value with a breakpoint at each of steps equal steps, so that
# no time step of the ramp is longer than one of them.
proc corrector::ramp {length steps} {
    if {![string is double -strict $length] || $length <= 0} { error "ramp length must be a positive number: $length" }
    if {![string is integer -strict $steps] || $steps < 1} { error "ramp steps must be a positive whole number: $steps" }
    set points [list 0 0]
    for {set k 1} {$k <= $steps} {incr k} {
        lappend points [format %.6g [expr {$k * double($length) / $steps}]] "{vdd*[format %.6g [expr {double($k) / $steps}]]}"
    }
    return "PWL([join $points { }])"
}

#-----------------------------------------------------------------------
# Pump sweep
#-----------------------------------------------------------------------
# The 32 static points of the pump, {code ck}, in Gray order with ck
# high first and toggled within each code, so that one input moves
# between neighbours.
proc corrector::sweep_points {} {
    set points {}
    set ck 1
    for {set index 0} {$index < 16} {incr index} {
        set code [expr {$index ^ ($index >> 1)}]
        lappend points [list $code $ck]
        set ck [expr {1 - $ck}]
        lappend points [list $code $ck]
    }
    return $points
}

# Expression of v(node) that holds values(k) around node = k + 0.5 and
# moves linearly to the next value over width about each whole number.
proc corrector::sweep_level {node values width} {
    if {$width <= 0 || $width >= 1} { error "width must lie between 0 and 1: $width" }
    if {[llength $values] < 1} { error "no values to sweep" }
    set text [lindex $values 0]
    set index 0
    foreach from [lrange $values 0 end-1] to [lrange $values 1 end] {
        incr index
        if {$to != $from} {
            append text "+([expr {$to - $from}])*min(max((v($node)-[expr {$index - $width / 2.0}])/$width,0),1)"
        }
    }
    return $text
}

# Code bits that follow a schedule of {time code} pairs.
proc corrector::code_bits {prefix schedule} {
    set text {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lassign [lindex $schedule 0] - code
        set level [expr {($code >> $bit) & 1}]
        foreach pair [lrange $schedule 1 end] {
            lassign $pair at next
            set change [expr {(($next >> $bit) & 1) - (($code >> $bit) & 1)}]
            if {$change != 0} { append level "+($change)*[corrector::rise $at]" }
            set code $next
        }
        append text "B$prefix$bit $prefix$bit 0 V={vdd}*($level)\n"
    }
    return $text
}
