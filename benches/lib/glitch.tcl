#-----------------------------------------------------------------------
# glitch.tcl    Output pulses across standby entry and exit
#-----------------------------------------------------------------------

namespace eval glitch {}

# Complete pulses of one output
# Rising and falling crossings of one waveform at one level must
# alternate. Each pulse is a kind (high or low), its start and its
# width, and only pulses that start and end inside the window count.
proc glitch::pulses {rises falls from to} {
    set edges {}
    foreach list [list $rises $falls] kind {rise fall} {
        foreach edge $list {
            if {![string is double -strict $edge]} { error "edge time is not a number: $edge" }
            lappend edges [list $edge $kind]
        }
    }
    set edges [lsort -real -index 0 $edges]
    set pulses {}
    set last {}
    foreach edge $edges {
        lassign $edge at kind
        if {$last ne ""} {
            lassign $last before previous
            if {$kind eq $previous} {
                error "two $kind edges in a row at [format %.4g $before] and [format %.4g $at] s"
            }
            if {$before >= $from && $at <= $to} {
                lappend pulses [list [expr {$previous eq "rise" ? "high" : "low"}] $before [expr {$at - $before}]]
            }
        }
        set last $edge
    }
    return $pulses
}

# Narrowest pulse of a list, and the first of equal ones
proc glitch::shortest {pulses} {
    if {[llength $pulses] == 0} { error "no complete pulse" }
    set best [lindex $pulses 0]
    foreach pulse [lrange $pulses 1 end] {
        if {[lindex $pulse 2] < [lindex $best 2]} { set best $pulse }
    }
    return $best
}

# End of the first full cycle after a time
# A full cycle runs from a rising edge over its falling edge to the next
# rising edge, all after the time.
proc glitch::first_full_cycle {rises falls after} {
    set later [lmap edge [lsort -real $rises] {
        if {$edge <= $after} continue
        set edge
    }]
    if {[llength $later] < 2} { error "fewer than two rising edges after [format %.4g $after] s" }
    lassign $later start end
    foreach edge $falls {
        if {$edge > $start && $edge < $end} { return $end }
    }
    error "no falling edge between the rising edges at [format %.4g $start] and [format %.4g $end] s"
}
