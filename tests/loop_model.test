#-----------------------------------------------------------------------
# loop_model.test    Tests of the linear and behavioural loop models
#-----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
foreach library {spice wave pll tuning blocks loop_model} {
    source [file join $here .. benches lib $library.tcl]
}

#-----------------------------------------------------------------------
# Linear loop
#-----------------------------------------------------------------------
set design [dict create icp 320e-6 kvco 1e9 n 16 r 3250 c1 20e-12 c2 1.33e-12 fref 250e6]

# Closed form of the continuous loop: the phase margin is
# atan(w/wz) - atan(w/wp), and the gain is one at the crossover.
proc closed_form {loop f} {
    dict with loop {}
    set w [expr {2 * acos(-1) * $f}]
    set cs [expr {$c1 * $c2 / ($c1 + $c2)}]
    set margin [expr {(atan($w * $r * $c1) - atan($w * $r * $cs)) * 180 / acos(-1)}]
    set gain [expr {$icp * $kvco / ($n * $w * $w * ($c1 + $c2))
        * hypot(1, $w * $r * $c1) / hypot(1, $w * $r * $cs)}]
    return [list $gain $margin]
}

test crossover-continuous "without aliases the design loop crosses near 9.7 MHz with 62 deg" -body {
    set model::aliases 0
    lassign [model::crossover $design] f margin
    lassign [closed_form $design $f] gain expected
    set model::aliases 40
    list [format %.2f [expr {$f / 1e6}]] [format %.2f $margin] [format %.4f $gain] [format %.2f $expected]
} -result {9.71 61.96 1.0000 61.96}

test crossover-sampled "sampling costs about one degree at a 25th of the reference" -body {
    lassign [model::crossover $design] f margin
    list [format %.2f [expr {$f / 1e6}]] [format %.2f $margin]
} -result {9.79 60.97}

test crossover-current "twice the pump current moves the crossover up by 1.3 to 2 times" -body {
    lassign [model::crossover $design] f1
    lassign [model::crossover [dict replace $design icp 640e-6]] f2
    expr {$f2 / $f1 > 1.3 && $f2 / $f1 < 2.0}
} -result 1

test crossover-sign "the margin falls when C2 grows toward C1" -body {
    lassign [model::crossover $design] f1 m1
    lassign [model::crossover [dict replace $design c2 13.3e-12]] f2 m2
    list [expr {$m2 < 30}] [expr {$m1 > 55}]
} -result {1 1}

test crossover-missing "a missing loop parameter fails" -body {
    model::crossover [dict remove $design kvco]
} -returnCodes error -result {loop parameter kvco is missing}

test crossover-garbled "a garbled loop parameter fails" -body {
    model::crossover [dict replace $design icp 3x20u]
} -returnCodes error -match glob -result {*not a positive number*}

test loop-current "the loop takes the mean of up and down current" -body {
    set loop [model::loop {r 1 c1 1 c2 1} {n 18 kvco 1.4e9} 200e-6 300e-6]
    list [format %.1f [expr {[dict get $loop icp] * 1e6}]] [dict get $loop n]
} -result {250.0 18}

#-----------------------------------------------------------------------
# Model against transistors
#-----------------------------------------------------------------------
test model-error-known "a 5 ps largest difference on a 50 ps start is 10 %" -body {
    format %.2f [model::model_error_pct {50e-12 20e-12 5e-12 0} {50e-12 25e-12 4e-12 1e-12} 50e-12]
} -result {10.00}

test model-error-order "the same in both orders" -body {
    format %.2f [model::model_error_pct {50e-12 25e-12 4e-12 1e-12} {50e-12 20e-12 5e-12 0} 50e-12]
} -result {10.00}

test model-error-sign "a difference of sign counts in full, a negative start by its size" -body {
    format %.2f [model::model_error_pct {-60e-12 -10e-12 3e-12} {-60e-12 10e-12 3e-12} -60e-12]
} -result {33.33}

test model-error-length "cycle counts that differ fail" -body {
    model::model_error_pct {1 2 3} {1 2} 1
} -returnCodes error -match glob -result {*3 transistor cycles against 2 model cycles*}

test model-error-empty "no cycles fail" -body {
    model::model_error_pct {} {} 1
} -returnCodes error -result {no transistor phase errors}

test model-error-garbled "a garbled phase error fails" -body {
    model::model_error_pct {1e-12 x} {1e-12 2e-12} 1e-12
} -returnCodes error -match glob -result {*not a number*}

test model-error-zero-start "a zero start error fails" -body {
    model::model_error_pct {1e-12} {1e-12} 0
} -returnCodes error -match glob -result {*non-zero*}

test behavioural-deck "fitted values replace the deck's own, once each" -body {
    set deck [model::behavioural_deck step {n 14 kvco 1.2e9 c2 1.6e-12} /tmp/ring.osdi]
    list [regexp -line {^\.param vdd=0\.7 n=14 f0=4\.5e9 v0=0\.35 kvco=1\.2e9$} $deck] \
        [regexp -line {c2=1\.6e-12 *$} $deck] [regexp -line {^pre_osdi /tmp/ring\.osdi$} $deck] \
        [regexp -line {^wrdata step\.txt } $deck]
} -result {1 1 1 1}

test behavioural-deck-unknown "a value the deck does not set fails" -body {
    model::behavioural_deck step {n 14 gain 3} /tmp/ring.osdi
} -returnCodes error -result {model/loop.sp does not set gain exactly once}

test characterise-missing "an operating point without a trim fails" -body {
    model::characterise {n 18 vctrl 0.34 kvco 1.4e9}
} -returnCodes error -result {operating point has no trim}

cleanupTests
