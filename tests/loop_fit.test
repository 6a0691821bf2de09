#-----------------------------------------------------------------------
# loop_fit.test    Fitted loop gain against a recorded transistor step
#-----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set lib [file join $here .. benches lib]
foreach library {spice wave pll tuning loop_model fit} {
    source [file join $lib $library.tcl]
}

# Behavioural runs go to a folder of their own. The model is compiled
# by openvaf and run by ngspice, and a missing tool fails the tests
# below rather than skipping them.
set recorded [fit::read_case [file join $here cases loop_step_tt.txt]]
set ::env(SIGNOFF_DIR) [file normalize [file join $here .. build tests loop_fit]]
set ::env(SIGNOFF_VDD) [dict get $recorded vdd]
file delete -force $::env(SIGNOFF_DIR)
file mkdir $::env(SIGNOFF_DIR)
set out [open [file join $::env(SIGNOFF_DIR) .spiceinit] w]
puts $out "set num_threads=1"
close $out

proc scaled {record scale} {
    set parameters [dict get $record parameters]
    foreach key {up down} {
        dict set parameters $key [expr {[dict get $parameters $key] * $scale}]
    }
    return $parameters
}

test tools "ngspice and openvaf are on the path" -body {
    list [expr {[auto_execok ngspice] ne ""}] [expr {[auto_execok openvaf] ne ""}]
} -result {1 1}

# Known answers
# A response that the model itself makes at a known scale, from the
# recorded start, must return that scale.
foreach truth {1.25 0.8} {
    test synthetic-$truth "a model response made at $truth returns $truth within 2 %" -body {
        set parameters [dict get $recorded parameters]
        set state [dict get $recorded state]
        set made [fit::response made $parameters $state [llength [dict get $recorded errors]] $truth]
        set scale [dict get [fit::loop_gain fit $parameters $state $made] scale]
        expr {abs($scale / $truth - 1) < 0.02}
    } -result 1
}

# Recorded transistor step
test recorded-model "the model as characterised stays under 20 %" -body {
    set result [fit::loop_gain fit [dict get $recorded parameters] [dict get $recorded state] [dict get $recorded errors]]
    expr {[dict get $result error_pct] <= 20}
} -result 1

foreach factor {1.3 0.7} {
    test recorded-$factor "the model with its pump current scaled by $factor reads over 20 %" -body {
        set result [fit::loop_gain fit [scaled $recorded $factor] [dict get $recorded state] [dict get $recorded errors]]
        expr {[dict get $result error_pct] > 20}
    } -result 1
}

cleanupTests
