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

cleanupTests
