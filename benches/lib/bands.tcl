#-----------------------------------------------------------------------
# bands.tcl    Coverage and overlap of the oscillator bands
#-----------------------------------------------------------------------

namespace eval bands {}

# Input check
# Each band is given by its frequency at the low and the high end of the
# control window, in band-code order. A band that does not rise with the
# control voltage is refused, because its overlap would have no meaning.
proc bands::check {lows highs} {
    set count [llength $lows]
    if {$count < 2} {
        error "need at least two bands, got $count"
    }
    if {[llength $highs] != $count} {
        error "[llength $highs] high-end frequencies for $count bands"
    }
    for {set band 0} {$band < $count} {incr band} {
        set low [lindex $lows $band]
        set high [lindex $highs $band]
        foreach value [list $low $high] {
            if {![string is double -strict $value] || $value != $value
                    || abs($value) == Inf} {
                error "band $band: frequency \"$value\" is not a number"
            }
        }
        if {$low <= 0} {
            error "band $band: frequency $low is not positive"
        }
        if {$high <= $low} {
            error "band $band: frequency falls or stays flat with vctrl ($low to $high)"
        }
    }
}

# Adjacent overlaps
# The overlap of bands i and i+1 is the intersection of their ranges as a
# percentage of the narrower width. A gap gives a negative value.
proc bands::overlaps {lows highs} {
    bands::check $lows $highs
    set result {}
    for {set band 0} {$band < [llength $lows] - 1} {incr band} {
        set low1  [lindex $lows $band]
        set high1 [lindex $highs $band]
        set low2  [lindex $lows [expr {$band + 1}]]
        set high2 [lindex $highs [expr {$band + 1}]]
        set common [expr {min($high1, $high2) - max($low1, $low2)}]
        set narrow [expr {min($high1 - $low1, $high2 - $low2)}]
        lappend result [expr {100.0 * $common / $narrow}]
    }
    return $result
}

# Band set summary
# Returns f_low, f_high, the list of overlaps, the smallest overlap and
# the first pair that has it.
proc bands::summary {lows highs} {
    set pairs [bands::overlaps $lows $highs]
    set worst 0
    for {set pair 1} {$pair < [llength $pairs]} {incr pair} {
        if {[lindex $pairs $pair] < [lindex $pairs $worst]} {
            set worst $pair
        }
    }
    return [dict create \
        f_low    [tcl::mathfunc::min {*}$lows] \
        f_high   [tcl::mathfunc::max {*}$highs] \
        overlaps $pairs \
        smallest [lindex $pairs $worst] \
        worst    $worst]
}
