#-----------------------------------------------------------------------
# pll.test    Tests of the loop bench's code and trim helpers
#-----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set lib [file join [file dirname [info script]] .. benches lib]
source [file join $lib spice.tcl]
source [file join $lib pll.tcl]

# Code sources
test code-bits "code 37 sets bits 0, 2 and 5, LSB first" -body {
    lmap line [split [string trim [pll::code band 37 6]] \n] {lindex $line 3}
} -result {vdd 0 vdd 0 0 vdd}

test code-range "a code wider than its bits fails" -body {
    pll::code sel 8 3
} -returnCodes error -match glob -result {*does not fit*}

test code-negative "a negative code fails" -body {
    pll::code sel -1 3
} -returnCodes error -match glob -result {*does not fit*}

test code-alters "alters set code 5 on bits 0 and 2 to the supply" -body {
    lmap line [split [string trim [pll::code_alters band 5 6 0.665]] \n] {list [lindex $line 1] [lindex $line end]}
} -result {{Vband0 0.665} {Vband1 0} {Vband2 0.665} {Vband3 0} {Vband4 0} {Vband5 0}}

test code-alters-range "an altered code wider than its bits fails" -body {
    pll::code_alters band 64 6 0.7
} -returnCodes error -match glob -result {*does not fit*}

# Trim
test trim-design "1 GHz/V at N = 16 gives 320 uA, trim 22" -body {
    pll::trim 1e9 16
} -result 22

test trim-gain "half the gain asks for twice the current" -body {
    pll::trim 0.5e9 16
} -result 63

test trim-order "a larger N needs more current, a larger gain less" -body {
    list [expr {[pll::trim 1e9 18] > [pll::trim 1e9 14]}] [expr {[pll::trim 1.2e9 16] < [pll::trim 0.8e9 16]}]
} -result {1 1}

test trim-floor "a very high gain clamps at zero" -body {
    pll::trim 5e9 14
} -result 0

# Environment
test env-missing "an unset sign-off variable fails" -body {
    unset -nocomplain ::env(SIGNOFF_NOTHING)
    spice::env NOTHING
} -returnCodes error -result {SIGNOFF_NOTHING is not set}

# Measure lines
test measure-failed "a failed meas is an error, not a stale value" -body {
    spice::measure "ring_ghz            =   failed\n" ring_ghz
} -returnCodes error -result {measurement ring_ghz failed}

test measure-good "a meas value is read" -body {
    spice::measure "ta                  =  1.234000e-09 targ= 1\n" ta
} -result 1.234000e-09

test measure-missing "an absent meas is an error" -body {
    spice::measure "tb = 1\n" ta
} -returnCodes error -result {measurement ta is missing}

# Compared reference edges
test compared-window "edges from half a period before the compare on are kept" -body {
    pll::compared {1e-9 5e-9 9e-9 13e-9} 10e-9 4e-9
} -result {9e-9 13e-9}

test compared-none "no edge after the compare fails" -body {
    pll::compared {1e-9 5e-9} 20e-9 4e-9
} -returnCodes error -match glob -result {no reference edge*}

# Settling
test settled-yes "a spread of 0.5 ps over the last 8 cycles has settled" -body {
    pll::settled {50e-12 20e-12 3e-12 2.5e-12 2.2e-12 2.0e-12 2.3e-12 2.4e-12 2.5e-12 2.1e-12 2.0e-12} 8 1e-12
} -result 1

test settled-no "a decaying tail of 4 ps over 8 cycles has not" -body {
    pll::settled {50e-12 20e-12 10e-12 9e-12 8e-12 7e-12 6.5e-12 6e-12 5.5e-12 5e-12 6e-12} 8 1e-12
} -result 0

test settled-sign "an error that swings through zero is not settled" -body {
    pll::settled {0.6e-12 -0.6e-12 0.6e-12 -0.6e-12 0.6e-12 -0.6e-12 0.6e-12 -0.6e-12} 8 1e-12
} -result 0

test settled-early-cycles "only the last 8 cycles count, whatever came first" -body {
    list [pll::settled {-90e-12 0 0 0 0 0 0 0 0} 8 1e-12] [pll::settled {0 0 0 0 0 0 0 0 -90e-12} 8 1e-12]
} -result {1 0}

test settled-short "fewer cycles than the count fails" -body {
    pll::settled {1e-12 2e-12} 8 1e-12
} -returnCodes error -match glob -result {only 2 compared cycles*}

# Divider edges per reference period
test divider-counts-locked "one divider edge in each reference period" -body {
    pll::divider_counts {0 4e-9 8e-9} {0.05e-9 4.05e-9 7.95e-9} 4e-9
} -result {1 1 1}

test divider-counts-missing "a missing divider edge reads 0" -body {
    pll::divider_counts {0 4e-9 8e-9} {0.05e-9 7.95e-9} 4e-9
} -result {1 0 1}

test divider-counts-extra "an extra divider edge reads 2" -body {
    pll::divider_counts {0 4e-9 8e-9} {0.05e-9 3.9e-9 5.5e-9 7.95e-9} 4e-9
} -result {1 2 1}

# Ring cycles per divider period
proc ring {period count {offset 0}} {
    set edges {}
    for {set k 0} {$k < $count} {incr k} { lappend edges [expr {$offset + $k * $period}] }
    return $edges
}

test ring-counts-18 "18 ring cycles per divider period read 18, not 17 or 9" -body {
    set ring [ring 222.2e-12 80]
    pll::ring_counts [list [expr {[lindex $ring 2] + 60e-12}] [expr {[lindex $ring 20] + 60e-12}] [expr {[lindex $ring 38] + 60e-12}]] $ring
} -result {18 18}

test ring-counts-17 "a divider that divides by 17 reads 17" -body {
    set ring [ring 222.2e-12 80]
    pll::ring_counts [list [expr {[lindex $ring 2] + 60e-12}] [expr {[lindex $ring 19] + 60e-12}] [expr {[lindex $ring 37] + 60e-12}]] $ring
} -result {17 18}

test ring-counts-outside "divider edges outside the ring record fail" -body {
    pll::ring_counts {1e-9 5e-9} [ring 222e-12 10]
} -returnCodes error -match glob -result {ring edges end before*}

test ring-counts-short "one divider edge is no period" -body {
    pll::ring_counts {1e-9} [ring 222e-12 10]
} -returnCodes error -match glob -result {*at least two divider edges*}

# Lock flag
proc compares {errors} {
    set edges {}
    for {set k 0} {$k < [llength $errors]} {incr k} { lappend edges [expr {$k * 4e-9}] }
    return $edges
}

test lock-flag-good "a rise after eight cycles under 10 ps counts" -body {
    set errors {60e-12 30e-12 9e-12 8e-12 -7e-12 6e-12 5e-12 -4e-12 3e-12 2e-12 1e-12}
    pll::lock_flag [list [expr {11 * 4e-9 + 40e-12}]] [compares $errors] $errors 4e-9 8 10e-12
} -result 1

test lock-flag-late-error "an 11 ps error in the last counted cycle spoils it" -body {
    set errors {60e-12 30e-12 9e-12 8e-12 -7e-12 6e-12 5e-12 -4e-12 3e-12 2e-12 -11e-12}
    pll::lock_flag [list [expr {11 * 4e-9 + 40e-12}]] [compares $errors] $errors 4e-9 8 10e-12
} -result 0

test lock-flag-early-error "an 11 ps error in the first counted cycle spoils it too" -body {
    set errors {60e-12 30e-12 9e-12 11e-12 -7e-12 6e-12 5e-12 -4e-12 3e-12 2e-12 1e-12}
    pll::lock_flag [list [expr {11 * 4e-9 + 40e-12}]] [compares $errors] $errors 4e-9 8 10e-12
} -result 0

test lock-flag-before "errors after the rise do not count" -body {
    set errors {1e-12 1e-12 1e-12 1e-12 1e-12 1e-12 1e-12 1e-12 90e-12 90e-12}
    pll::lock_flag [list [expr {8 * 4e-9 + 40e-12}]] [compares $errors] $errors 4e-9 8 10e-12
} -result 1

test lock-flag-too-soon "a rise after fewer than eight compares is false" -body {
    set errors {1e-12 1e-12 1e-12 1e-12 1e-12 1e-12 1e-12 1e-12 1e-12 1e-12}
    pll::lock_flag [list [expr {5 * 4e-9 + 40e-12}]] [compares $errors] $errors 4e-9 8 10e-12
} -result 0

test lock-flag-none "no rise reads 0" -body {
    pll::lock_flag {} {0 4e-9} {1e-12 1e-12} 4e-9 8 10e-12
} -result 0

test lock-flag-lengths "unequal edge and error lists fail" -body {
    pll::lock_flag {1e-9} {0 4e-9} {1e-12} 4e-9 8 10e-12
} -returnCodes error -match glob -result {*reference edges for 1 phase errors*}

cleanupTests
