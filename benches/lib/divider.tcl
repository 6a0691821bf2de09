#-----------------------------------------------------------------------
# divider.tcl    Edge counts and runs of the divider bench
#-----------------------------------------------------------------------

namespace eval divider {}

# Edge list check
proc divider::edges {name times} {
    set last -Inf
    foreach time $times {
        if {![string is double -strict $time] || $time != $time || abs($time) == Inf} {
            error "$name edge \"$time\" is not a time"
        }
        if {$time <= $last} {
            error "$name edges are not in rising order at $time s"
        }
        set last $time
    }
}

# Ring cycles per output period
# Both lists hold rising-edge times from the same start. The first period
# is counted from the first ring edge, so an output that should follow
# ring edge m gives m. The tail is the count of ring edges after the last
# output edge. It may equal the modulus when the record ends just before
# an output edge, and anything more is a missing edge.
proc divider::count {ring out modulus} {
    if {![string is integer -strict $modulus] || $modulus < 1} {
        error "modulus \"$modulus\" is not a positive whole number"
    }
    divider::edges ring $ring
    divider::edges output $out
    if {[llength $ring] < $modulus + 1} {
        error "[llength $ring] ring edges cannot show a period of $modulus"
    }
    set counts {}
    set index 0
    set total [llength $ring]
    foreach edge $out {
        if {$edge > [lindex $ring end]} break
        set start $index
        while {$index < $total && [lindex $ring $index] < $edge} { incr index }
        lappend counts [expr {$index - $start}]
    }
    set tail [expr {$total - $index}]
    set good [expr {$tail <= $modulus}]
    foreach value $counts {
        if {$value != $modulus} { set good 0 }
    }
    return [dict create counts $counts tail $tail good $good]
}

# Band table from the run log
# The deck echoes one line per run, "band CODE KIND FREQUENCY", where kind
# is search or count.
proc divider::runs {log} {
    set result {}
    foreach line [split $log \n] {
        if {![string match "band *" $line]} continue
        if {[llength $line] != 4} { error "band line has [llength $line] fields: $line" }
        lassign $line - code kind frequency
        if {![string is integer -strict $code] || $code < 0 || $code > 63} {
            error "band line has no band code: $line"
        }
        if {$kind ni {search count}} { error "band line has no run kind: $line" }
        if {![string is double -strict $frequency] || $frequency <= 0} {
            error "band line has no frequency: $line"
        }
        lappend result [list $code $kind $frequency]
    }
    if {[llength $result] == 0} { error "the log has no band runs" }
    return $result
}
