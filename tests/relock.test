#-----------------------------------------------------------------------
# relock.test    Tests of the relock count and deck
#-----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
foreach library {spice wave pll tuning offset loop_model standby} {
    source [file join $here .. benches lib $library.tcl]
}

#-----------------------------------------------------------------------
# Count
#-----------------------------------------------------------------------
# Reference edges 4 ns apart after a pin at 0.1 ns, the PFD released at
# 10 ns and lock raised 50 ps after edge number rise_edge (counted from
# 1). The divider edges follow the reference by the listed errors from
# the first compare on.
set period 4e-9
proc edges {errors rise_edge} {
    global period
    set reference {}
    for {set k 1} {$k <= 30} {incr k} { lappend reference [expr {$k * $period}] }
    set divider {}
    set k 3
    foreach error $errors {
        lappend divider [expr {$k * $period + $error}]
        incr k
    }
    set rises [list [expr {$rise_edge * $period + 50e-12}]]
    return [list $reference $divider $rises]
}

proc decay {from count} {
    set errors {}
    set value $from
    for {set k 0} {$k < $count} {incr k} {
        lappend errors $value
        set value [expr {$value * 0.7}]
    }
    return $errors
}

test count-cycles "lock on the 19th edge after the pin reads 19 cycles" -body {
    lassign [edges [decay 20e-12 28] 19] reference divider rises
    set result [standby::relock_count $reference $divider $rises 10e-9 0.0 0.7 $period]
    list [dict get $result cycles] [dict get $result window] [format %.1f [expr {[dict get $result first_error] * 1e12}]]
} -result {19 1 20.0}

test count-factor "a flag twice as late reads twice the cycles" -body {
    lassign [edges [decay 20e-12 28] 13] reference divider rises
    set early [dict get [standby::relock_count $reference $divider $rises 10e-9 0.0 0.7 $period] cycles]
    lassign [edges [decay 20e-12 28] 26] reference divider rises
    set late [dict get [standby::relock_count $reference $divider $rises 10e-9 0.0 0.7 $period] cycles]
    list $early $late
} -result {13 26}

test count-window "an error of 10.5 ps among the ten compares ahead of the flag fails the window" -body {
    set errors [decay 2e-12 28]
    set errors [lreplace $errors 9 9 10.5e-12]
    lassign [edges $errors 15] reference divider rises
    dict get [standby::relock_count $reference $divider $rises 10e-9 0.0 0.7 $period] window
} -result 0

test count-window-sign "a divider leading by 10.5 ps fails the window too" -body {
    set errors [decay 2e-12 28]
    set errors [lreplace $errors 9 9 -10.5e-12]
    lassign [edges $errors 15] reference divider rises
    dict get [standby::relock_count $reference $divider $rises 10e-9 0.0 0.7 $period] window
} -result 0

test count-window-before "an error before the ten compares does not fail the window" -body {
    set errors [decay 2e-12 28]
    set errors [lreplace $errors 1 1 30e-12]
    lassign [edges $errors 15] reference divider rises
    dict get [standby::relock_count $reference $divider $rises 10e-9 0.0 0.7 $period] window
} -result 1

test count-early "lock after fewer compares than the controller needs fails" -body {
    lassign [edges [decay 2e-12 28] 8] reference divider rises
    standby::relock_count $reference $divider $rises 10e-9 0.0 0.7 $period
} -returnCodes error -result {lock rose after 5 compares, the controller counts 8 and takes 2 more}

test count-held "lock high at exit fails" -body {
    lassign [edges [decay 20e-12 28] 19] reference divider rises
    standby::relock_count $reference $divider $rises 10e-9 0.7 0.7 $period
} -returnCodes error -result {lock was high at standby exit}

test count-never "a flag that never rose fails" -body {
    lassign [edges [decay 20e-12 28] 19] reference divider rises
    standby::relock_count $reference $divider {} 10e-9 0.0 0.7 $period
} -returnCodes error -result {lock never rose}

test count-before-release "a flag before the PFD's release fails" -body {
    lassign [edges [decay 20e-12 28] 19] reference divider rises
    standby::relock_count $reference $divider {8.05e-9} 10e-9 0.0 0.7 $period
} -returnCodes error -match glob -result {lock rose at * before the PFD was released}

test count-lost-edge "a compare with no divider edge near it fails" -body {
    lassign [edges [decay 20e-12 28] 19] reference divider rises
    set divider [lreplace $divider 5 5]
    standby::relock_count $reference $divider $rises 10e-9 0.0 0.7 $period
} -returnCodes error -match glob -result {no divider edge near the reference edge at *}

test count-garbled "a garbled release time fails" -body {
    lassign [edges [decay 20e-12 28] 19] reference divider rises
    standby::relock_count $reference $divider $rises 10ns 0.0 0.7 $period
} -returnCodes error -result {relock input is not a number: 10ns}

#-----------------------------------------------------------------------
# Run times and deck
#-----------------------------------------------------------------------
test times-order "the preset ends ahead of the pin, the stop 61 periods after it" -body {
    set times [standby::times 2e-9 4e-9]
    lmap key {preset_end exit stop} { format %.2f [expr {[dict get $times $key] * 1e9}] }
} -result {61.10 66.10 310.10}

set env(SIGNOFF_VDD) 0.735
set values [dict create vdd 0.735 n 14 f0 3.5e9 v0 0.35 kvco 1.2e9 icp_up 200e-6 icp_dn 201e-6 \
    treset 40e-12 r 2600 c1 16e-12 c2 1.064e-12 vstart 0.351 vzero 0.351 rest -0.005 phase0 0 \
    trip_ref 7.7e-12 trip_div 8.1e-12]

test deck-changes "the deck stops at the lock flag at half the corner supply and names its own files" -body {
    set deck [standby::relock_deck case14 $values /run/fcpll_restart_vco.osdi 2e-9]
    list [regexp -line {^stop when v\(lock\) > 0.3675$} $deck] [regexp -line {^\.include case14_parts\.sp$} $deck] \
        [regexp -line {^pre_osdi /run/fcpll_restart_vco\.osdi$} $deck] [regexp -line {^wrdata case14\.txt } $deck] \
        [regexp -line {^\.tran 4e-11 \{tstop\} uic$} $deck] [regexp -line {^\.param .*\mpreset_end=6\.11e-08\M} $deck]
} -result {1 1 1 1 1 1}

test deck-pause "a run that stops short of tstop announces its pause" -body {
    set deck [standby::relock_deck case14 $values /run/fcpll_restart_vco.osdi 2e-9]
    regexp {run\nif time\[length\(time\)-1\] < 3\.10099e-07\n  echo pause\nend\n} $deck
} -result 1

test deck-missing "a value the template does not hold fails" -body {
    standby::relock_deck case14 [dict merge $values {spare 1}] /run/fcpll_restart_vco.osdi 2e-9
} -returnCodes error -result {model/relock.sp does not set spare exactly once}

cleanupTests
