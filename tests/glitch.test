#-----------------------------------------------------------------------
# glitch.test    Tests of the output pulse measurements
#-----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches lib glitch.tcl]

# Pulses
test pulses-kinds "a rise then a fall is a high pulse, a fall then a rise a low one" -body {
    lmap pulse [glitch::pulses {1e-9 2e-9} {1.3e-9} 0 3e-9] {
        lassign $pulse kind start width
        format "%s %.1f %.1f" $kind [expr {$start * 1e9}] [expr {$width * 1e12}]
    }
} -result {{high 1.0 300.0} {low 1.3 700.0}}

test pulses-window "pulses that start before the window or end after it are left out" -body {
    set pulses [glitch::pulses {1e-9 2e-9 3e-9} {1.5e-9 2.5e-9} 1.2e-9 2.8e-9]
    lmap pulse $pulses {lindex $pulse 0}
} -result {low high}

test pulses-order "edges given out of order are sorted first" -body {
    llength [glitch::pulses {2e-9 1e-9} {2.4e-9 1.4e-9} 0 3e-9]
} -result 3

test pulses-repeated "two rising edges in a row fail" -body {
    glitch::pulses {1e-9 1.5e-9} {2e-9} 0 3e-9
} -returnCodes error -match glob -result {two rise edges in a row*}

test pulses-garbled "an edge that is not a number fails" -body {
    glitch::pulses {1e-9 x} {1.5e-9} 0 3e-9
} -returnCodes error -match glob -result {edge time is not a number*}

# Shortest
test shortest-either-order "the narrowest pulse is found whichever comes first" -body {
    list [lindex [glitch::shortest {{high 0 8e-11} {low 1 3e-11}}] 2] \
        [lindex [glitch::shortest {{low 1 3e-11} {high 0 8e-11}}] 2]
} -result {3e-11 3e-11}

test shortest-runt "a runt of a quarter of the width is not taken for the wider pulses" -body {
    set pulses [glitch::pulses {0 2.22e-10 4.44e-10 5e-10} {1.11e-10 3.33e-10 4.72e-10} 0 1e-9]
    set best [glitch::shortest $pulses]
    list [lindex $best 0] [format %.0f [expr {[lindex $best 2] * 1e12}]]
} -result {high 28}

test shortest-empty "no pulse at all fails" -body {
    glitch::shortest {}
} -returnCodes error -result {no complete pulse}

# First full cycle
test full-cycle "the cycle ends at the second rising edge after the time" -body {
    glitch::first_full_cycle {8.3e-9 8.6e-9 8.9e-9} {8.45e-9 8.75e-9} 2e-9
} -result 8.6e-9

test full-cycle-after "edges before the time are not counted" -body {
    glitch::first_full_cycle {1e-9 8.3e-9 8.6e-9} {1.2e-9 8.45e-9} 2e-9
} -result 8.6e-9

test full-cycle-no-fall "two rising edges without a fall between fail" -body {
    glitch::first_full_cycle {8.3e-9 8.6e-9} {9e-9} 2e-9
} -returnCodes error -match glob -result {no falling edge*}

test full-cycle-missing "a single rising edge after the time fails" -body {
    glitch::first_full_cycle {8.3e-9} {8.45e-9} 2e-9
} -returnCodes error -match glob -result {fewer than two rising edges*}

cleanupTests
