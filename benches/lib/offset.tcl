#-----------------------------------------------------------------------
# offset.tcl    Static phase offset and lock window measurements
#-----------------------------------------------------------------------

namespace eval offset {}

#-----------------------------------------------------------------------
# Stepped-phase clock
#-----------------------------------------------------------------------
# A square clock whose k-th rising edge crosses half supply at
# first + k*period + delay(k). Each delay step is a tanh a quarter period
# after a rising edge, where the clock is flat, so the edges stay clean
# and the source has no corners.
proc offset::clock {name node first period edge delays} {
    set sharp [expr {2.197 * $period / (2 * acos(-1) * $edge)}]
    set tau [expr {$period / 40.0}]
    set shift 0
    set previous 0.0
    set k 0
    foreach delay $delays {
        set change [expr {$delay - $previous}]
        if {$change != 0} {
            set at [expr {$first + ($k - 0.75) * $period}]
            append shift "+[format %.6g $change]*0.5*(1+tanh((time-[format %.9g $at])/[format %.6g $tau]))"
        }
        set previous $delay
        incr k
    }
    return "B$name $node 0 V={vdd/2}*(1+tanh($sharp*sin(2*pi*(time-$first-($shift))/$period)))\n"
}

#-----------------------------------------------------------------------
# Cycle figures
#-----------------------------------------------------------------------
# For each reference edge after start: the phase (divider edge less
# reference edge, the nearest within half a period), the charge into the
# held vctrl from a quarter period before the edge to three quarters
# after, and the window flag read 0.8 period after the edge.
proc offset::cycles {time reference divider current flag period threshold start} {
    set edges [wave::crossings $time $reference $threshold rise]
    set others [wave::crossings $time $divider $threshold rise]
    set result {}
    foreach edge $edges {
        if {$edge < $start} continue
        set to [expr {$edge + 0.75 * $period}]
        if {$to > [lindex $time end]} break
        set from [expr {$edge - 0.25 * $period}]
        set phase [lindex [wave::phase_errors [list $edge] $others $period] 0]
        set charge [expr {[wave::average $time $current $from $to] * $period}]
        set read [offset::sample $time $flag [expr {$edge + 0.8 * $period}]]
        lappend result [dict create edge $edge phase $phase charge $charge inside [expr {$read > $threshold}]]
    }
    if {[llength $result] == 0} { error "no reference edge after [format %.3g $start] s" }
    return $result
}

proc offset::sample {times values at} {
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        error "sample time $at lies outside the waveform"
    }
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$t1 >= $at} {
            if {$t1 == $t0} { return $v1 }
            return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return [lindex $values end]
}

#-----------------------------------------------------------------------
# Static phase offset
#-----------------------------------------------------------------------
# A straight line through charge against phase gives the phase of zero
# net charge, where the loop settles. The charge must rise with the
# divider's lag, since the reference then leads and UP is longer.
proc offset::zero_phase {phases charges} {
    set count [llength $phases]
    if {$count < 2 || $count != [llength $charges]} {
        error "a zero phase needs two or more phase and charge pairs"
    }
    set sx 0.0
    set sy 0.0
    foreach x $phases y $charges {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $count}]
    set my [expr {$sy / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $phases y $charges {
        set sxx [expr {$sxx + ($x - $mx) * ($x - $mx)}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx <= 0} { error "the phases do not differ" }
    set slope [expr {$sxy / $sxx}]
    if {$slope <= 0} { error "charge does not rise with the divider lag (slope $slope C/s)" }
    return [expr {$mx - $my / $slope}]
}

#-----------------------------------------------------------------------
# Lock window trip point
#-----------------------------------------------------------------------
# Points are phase magnitudes with their window flags. The trip point is
# halfway between the largest inside point below the first outside point
# and that outside point.
proc offset::trip {magnitudes flags} {
    if {[llength $magnitudes] == 0 || [llength $magnitudes] != [llength $flags]} {
        error "a trip point needs matching phase and flag lists"
    }
    set points [lsort -real -index 0 [lmap m $magnitudes f $flags {
        if {$m < 0} { error "phase magnitude is negative: $m" }
        if {$f ni {0 1}} { error "window flag is not 0 or 1: $f" }
        list $m $f
    }]]
    set inside {}
    foreach point $points {
        lassign $point magnitude flag
        if {!$flag} {
            if {$inside eq ""} { error "no point inside the window below [format %.3g $magnitude]" }
            return [expr {($inside + $magnitude) / 2.0}]
        }
        set inside $magnitude
    }
    error "no point outside the window up to [format %.3g $inside]"
}
