#-----------------------------------------------------------------------
# bands.test    Tests of the band overlap measurement
#-----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. benches lib bands.tcl]

proc near {value expected} {
    return [expr {abs($value - $expected) < 1e-6 * max(1.0, abs($expected))}]
}

# known answers
test overlap-pair {two bands with a third of the narrower band shared} -body {
    set pairs [bands::overlaps {4.0e9 3.8e9} {4.4e9 4.1e9}]
    list [llength $pairs] [near [lindex $pairs 0] [expr {100.0 / 3}]]
} -result {1 1}

test overlap-range {lowest and highest frequency of the set} -body {
    set summary [bands::summary {4.0e9 3.8e9} {4.4e9 4.1e9}]
    list [near [dict get $summary f_low] 3.8e9] [near [dict get $summary f_high] 4.4e9]
} -result {1 1}

# smallest of unequal overlaps, both orders
test smallest-last {smallest overlap on the second pair} -body {
    set summary [bands::summary {10 9 8.6} {12 11 9.2}]
    list [near [dict get $summary smallest] [expr {100.0 / 3}]] [dict get $summary worst]
} -result {1 1}

test smallest-first {smallest overlap on the first pair} -body {
    set summary [bands::summary {8.6 9 10} {9.2 11 12}]
    list [near [dict get $summary smallest] [expr {100.0 / 3}]] [dict get $summary worst]
} -result {1 0}

# gap between bands
test gap-negative {a gap comes out negative} -body {
    set pairs [bands::overlaps {5.0 4.0} {5.5 4.8}]
    near [lindex $pairs 0] -40.0
} -result 1

# refused input
test refuse-empty {no bands} -body {
    bands::overlaps {} {}
} -returnCodes error -match glob -result {need at least two bands*}

test refuse-single {one band has no pair} -body {
    bands::overlaps {4.0} {4.4}
} -returnCodes error -match glob -result {need at least two bands*}

test refuse-lengths {unequal lists} -body {
    bands::overlaps {4.0 3.8 3.6} {4.4 4.1}
} -returnCodes error -match glob -result {*high-end frequencies*}

test refuse-text {a garbled value} -body {
    bands::overlaps {4.0 failed} {4.4 4.1}
} -returnCodes error -match glob -result {*is not a number}

test refuse-nan {a value that is not finite} -body {
    bands::overlaps {4.0 NaN} {4.4 4.1}
} -returnCodes error -match glob -result {*is not a number}

test refuse-swapped {low and high ends exchanged} -body {
    bands::overlaps {4.4 4.1} {4.0 3.8}
} -returnCodes error -match glob -result {*falls or stays flat*}

# A failed test must fail the run, and cleanupTests clears the count.
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
