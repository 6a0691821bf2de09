#-----------------------------------------------------------------------
# noise.test    Tests of the ring sensitivity and noise budget inputs
#-----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
foreach library {spice wave pll tuning blocks loop_model noise} {
    source [file join $here .. benches lib $library.tcl]
}

#-----------------------------------------------------------------------
# Impulse sensitivity
#-----------------------------------------------------------------------
# Two sine rings of period 200 ps. The kicked one is moved by a known
# shift after each of 4 kicks, 3 periods apart and a quarter cycle along
# each time; the sensitivity must come back as shift over charge, and
# the phase as seen on the moved ring.
proc rings {shifts} {
    set period 200e-12
    set start 1.01e-9
    set times {}
    set kicked {}
    set reference {}
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * 1e-12}]
        set moved 0.0
        set k 0
        foreach shift $shifts {
            set at [expr {$start + $k * 3 * $period + $k / 4.0 * $period}]
            if {$t > $at + 20e-12} { set moved [expr {$moved + $shift}] }
            incr k
        }
        lappend times $t
        lappend reference [expr {sin(2 * acos(-1) * $t / $period)}]
        lappend kicked [expr {sin(2 * acos(-1) * ($t - $moved) / $period)}]
    }
    return [list $times $kicked $reference]
}

test isf-known "shifts of 2, -4, 6 and 0 ps for kicks of +4, -4, +4 and -4 fC, at the kicked ring's phase" -body {
    lassign [rings {2e-12 -4e-12 6e-12 0}] t k r
    set result [model::isf $t $k $r 0 1.01e-9 200e-12 4 3 4e-15]
    lmap point $result {format "%.2f %.3f" [lindex $point 0] [expr {[lindex $point 1] * 1e-15 * 1e12}]}
} -result {{0.05 0.500} {0.29 1.000} {0.56 1.500} {0.78 -0.000}}

test isf-flat-ring "a ring with no edges fails" -body {
    set t {}
    set v {}
    for {set i 0} {$i <= 3000} {incr i} { lappend t [expr {$i * 1e-12}]; lappend v 0.0 }
    model::isf $t $v $v 0.5 1e-9 200e-12 4 3 4e-15
} -returnCodes error -match glob -result {*reference edges*}

#-----------------------------------------------------------------------
# Noise budget inputs
#-----------------------------------------------------------------------
test budget-grid "the budget grid runs from 10 kHz to 125 MHz" -body {
    set grid [model::budget_grid 1e4 125e6]
    list [llength $grid] [format %.4g [lindex $grid 0]] [format %.4g [lindex $grid end]]
} -result {83 1e+04 1.25e+08}

test json-form "numbers stay numbers, names are quoted, lists are arrays" -body {
    model::json {n 18 filter /tmp/a.txt} {band {1e4 125e6} one {5}}
} -result "{\n  \"n\": 18,\n  \"filter\": \"/tmp/a.txt\",\n  \"band\": \[1e4, 125e6\],\n  \"one\": \[5\]\n}\n"

test json-nan "a value that is not finite fails" -body {
    model::json {x NaN} {}
} -returnCodes error -match glob -result {*not a finite number*}

test noise-budget-python "the Python noise budget passes its own tests" -body {
    set python [expr {[info exists ::env(FCPLL_PYTHON)] ? $::env(FCPLL_PYTHON) : "/usr/bin/python3"}]
    set status [catch {exec $python [file join $here noise_budget_test.py] 2>@1} output]
    list $status [regexp -line {^OK} $output]
} -result {0 1}

cleanupTests
