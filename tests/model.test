#-----------------------------------------------------------------------
# model.test    Tests of the loop model fits and measurements
#-----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
foreach library {spice wave pll mismatch model} {
    source [file join $here .. benches lib $library.tcl]
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b))}
}

#-----------------------------------------------------------------------
# Tuning curve fit
#-----------------------------------------------------------------------
# f = 4.5 GHz + 1.4 GHz/V (v - 0.35) - 2 GHz/V^2 (v - 0.35)^2
proc curve {v} { expr {4.5e9 + 1.4e9 * ($v - 0.35) - 2e9 * ($v - 0.35) ** 2} }

test quadratic-exact "a quadratic is fitted exactly" -body {
    set volts {0.25 0.30 0.35 0.40 0.45}
    lassign [model::quadratic $volts [lmap v $volts {curve $v}]] centre a b c
    format "%.3f %.4f %.4f %.4f" $centre [expr {$a / 1e9}] [expr {$b / 1e9}] [expr {$c / 1e9}]
} -result {0.350 4.5000 1.4000 -2.0000}

test quadratic-short "two points do not make a quadratic" -body {
    model::quadratic {0.25 0.45} {4.4e9 4.6e9}
} -returnCodes error -match glob -result {*at least three*}

test lock-point "the lock point and the local slope of a known curve" -body {
    set fit [model::quadratic {0.25 0.30 0.35 0.40 0.45} [lmap v {0.25 0.30 0.35 0.40 0.45} {curve $v}]]
    lassign [model::lock_point $fit [curve 0.38]] v k
    format "%.4f %.4f" $v [expr {$k / 1e9}]
} -result {0.3800 1.2800}

test lock-point-below "a target below the centre gives a lower vctrl" -body {
    set fit [model::quadratic {0.25 0.30 0.35 0.40 0.45} [lmap v {0.25 0.30 0.35 0.40 0.45} {curve $v}]]
    format %.4f [lindex [model::lock_point $fit [curve 0.29]] 0]
} -result {0.2900}

test lock-point-falling "a curve that falls with vctrl is refused" -body {
    set volts {0.25 0.30 0.35 0.40 0.45}
    model::lock_point [model::quadratic $volts [lmap v $volts {expr {5e9 - 1e9 * $v}}]] 4.65e9
} -returnCodes error -match glob -result {*not positive*}

test lock-point-unreached "a target the curve never meets fails" -body {
    set fit [model::quadratic {0.25 0.30 0.35 0.40 0.45} [lmap v {0.25 0.30 0.35 0.40 0.45} {curve $v}]]
    model::lock_point $fit 9e9
} -returnCodes error -match glob -result {*does not reach*}

#-----------------------------------------------------------------------
# Ring edges and band choice
#-----------------------------------------------------------------------
test edge-frequency "edges 250 ps apart read 4 GHz, outside edges ignored" -body {
    set edges {0.1e-9 1.0e-9 1.25e-9 1.5e-9 1.75e-9 3.0e-9}
    format %.4f [expr {[model::edge_frequency $edges 0.9e-9 2.0e-9] / 1e9}]
} -result {4.0000}

test edge-frequency-few "two edges are too few" -body {
    model::edge_frequency {1.0e-9 1.25e-9} 0.9e-9 2.0e-9
} -returnCodes error -match glob -result {*only 2 ring edges*}

test nearest-band "the band nearest the target wins, either order" -body {
    list [model::nearest {15 4.52e9 16 4.44e9} 4.5e9] [model::nearest {16 4.44e9 15 4.52e9} 4.5e9] \
        [model::nearest {15 4.58e9 16 4.47e9} 4.5e9]
} -result {15 15 16}

test nearest-empty "no measured band fails" -body {
    model::nearest {} 4.5e9
} -returnCodes error -result {no band was measured}

#-----------------------------------------------------------------------
# Controller trim rule
#-----------------------------------------------------------------------
test gain-count "200 MHz over 0.2 V counts 102 at divide-by-2 over 256 cycles" -body {
    model::gain_count 4.4e9 4.6e9
} -result 102

test gain-count-saturates "a count above 255 saturates" -body {
    model::gain_count 4.0e9 4.7e9
} -result 255

test gain-count-swapped "ends given the wrong way round fail" -body {
    model::gain_count 4.6e9 4.4e9
} -returnCodes error -match glob -result {*not positive*}

test trim-design "1 GHz/V at N = 16 trims to 22, 46 units of 7 uA = 322 uA" -body {
    model::trim 16 102
} -result 22

test trim-order "more count, less trim; larger N, more trim" -body {
    list [model::trim 18 139] [model::trim 18 120] [model::trim 14 139]
} -result {14 20 5}

test trim-clamp "trim clamps to 0 and 63" -body {
    list [model::trim 14 250] [model::trim 18 50]
} -result {0 63}

test trim-zero "a zero count fails" -body {
    model::trim 16 0
} -returnCodes error -match glob -result {*not positive*}

#-----------------------------------------------------------------------
# Filter fit
#-----------------------------------------------------------------------
proc impedance {r c1 c2 f} {
    # 1 / (j w C2 + 1 / (R + 1 / (j w C1)))
    set w [expr {2 * acos(-1) * $f}]
    set br $r
    set bi [expr {-1.0 / ($w * $c1)}]
    set m [expr {$br * $br + $bi * $bi}]
    set yr [expr {$br / $m}]
    set yi [expr {-$bi / $m + $w * $c2}]
    set m [expr {$yr * $yr + $yi * $yi}]
    return [list [expr {$yr / $m}] [expr {-$yi / $m}]]
}

test filter-fit "R, C1 and C2 come back from two impedances" -body {
    set fit [model::filter_fit 1e5 [impedance 3250 20e-12 1.33e-12 1e5] 1e11 [impedance 3250 20e-12 1.33e-12 1e11]]
    format "%.0f %.3f %.4f" [dict get $fit r] [expr {[dict get $fit c1] * 1e12}] [expr {[dict get $fit c2] * 1e12}]
} -result {3250 20.000 1.3300}

test filter-fit-decade "C2 typed ten times too large is seen" -body {
    set fit [model::filter_fit 1e5 [impedance 3250 20e-12 13.3e-12 1e5] 1e11 [impedance 3250 20e-12 13.3e-12 1e11]]
    format "%.0f %.2f %.3f" [dict get $fit r] [expr {[dict get $fit c1] * 1e12}] [expr {[dict get $fit c2] * 1e12}]
} -result {3250 20.00 13.300}

test filter-fit-zero "a zero impedance fails" -body {
    model::filter_fit 1e5 {0 0} 1e11 {0 -1}
} -returnCodes error -match glob -result {*zero*}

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

test budget-grid "the budget grid runs from 10 kHz to 125 MHz" -body {
    set grid [model::budget_grid 1e4 125e6]
    list [llength $grid] [format %.4g [lindex $grid 0]] [format %.4g [lindex $grid end]]
} -result {83 1e+04 1.25e+08}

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

test sample-known "interpolation halfway between samples" -body {
    model::sample {0 1 2} {0.0 10.0 30.0} 1.5
} -result 20.0

test sample-outside "a time outside the waveform fails" -body {
    model::sample {0 1 2} {0 1 2} 3
} -returnCodes error -match glob -result {*outside*}

#-----------------------------------------------------------------------
# Seeded pump deck
#-----------------------------------------------------------------------
proc with_cells {script} {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_NETLIST) [file join $::here cases pump_cells.sp]
    set ::env(SIGNOFF_HEADER)  header.spice
    set ::env(SIGNOFF_VDD)     0.7
    set status [catch {uplevel 1 $script} result options]
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_VDD} { unset -nocomplain ::env($name) }
    array set ::env $saved
    return -options $options $result
}

# Copy 12 is the hold inverter inside the pump.
proc pump_offsets {text} {
    set result {}
    set cell top
    foreach line [split $text \n] {
        if {[regexp {^\.subckt (\S+)} $line -> cell]} continue
        if {[regexp {^\.ends} $line]} { set cell top }
        if {[regexp {^(N\S+) .*delvtrand=(\S+)} $line -> device value] && [regexp {^(bias__|charge_pump__|test_inv__12$|top$)} $cell]} {
            lappend result [regsub {^Nduty$} $device Ndcc] $value
        }
    }
    return $result
}

# The order of the offset bench's pump deck
set offset_order "Xrefbuf vdd 0 ref refclk reference_buffer\nXdivbuf vdd 0 div_pad div reference_buffer\n"
append offset_order "Xpfd vdd 0 refclk div clear up upb dn dnb pfd\nXbias vdd 0 ib_cp ib_dcc bias\n"
append offset_order "Xpump vdd 0 up upb dn dnb ib_cp trim0 trim1 trim2 trim3 trim4 trim5 hold vctrl charge_pump\n"
append offset_order "Ndcc ib_dcc ib_dcc 0 0 nmos_lvt l=40n nfin=2\n"

test pump-seed-draws "bias, pump and duty input draw the offsets of the offset bench's order" -body {
    with_cells {
        set deck [model::pump_deck {{n14 20 0.35}} 3]
        set reference [mismatch::apply [model::cells] $offset_order 3]
    }
    set ours [pump_offsets $deck]
    list [llength $ours] [expr {$ours eq [pump_offsets $reference]}]
} -result {16 1}

test pump-seed-alone "a seeded deck holds its own copies and no cell include" -body {
    with_cells { set deck [model::pump_deck {{n14 20 0.35}} 3] }
    list [regexp -all {\.include} $deck] [regexp -all -line {^N\S+ } $deck] [regexp -all {delvtrand=} $deck]
} -result {1 22 22}

test pump-seed-differ "two seeds give two decks, one seed the same deck" -body {
    with_cells {
        set first [model::pump_deck {{n14 20 0.35}} 1]
        list [expr {$first eq [model::pump_deck {{n14 20 0.35}} 1]}] [expr {$first eq [model::pump_deck {{n14 20 0.35}} 2]}]
    }
} -result {1 0}

test pump-nominal "the nominal deck includes the cells and carries no offset" -body {
    with_cells { set deck [model::pump_deck {{n14 20 0.35}}] }
    list [regexp -all {\.include} $deck] [regexp -all {delvtrand} $deck]
} -result {2 0}

test pump-seed-missing "a seeded deck without its netlist fails" -body {
    with_cells {
        set ::env(SIGNOFF_NETLIST) [file join $::here cases no_such_cells.sp]
        model::pump_deck {{n14 20 0.35}} 1
    }
} -returnCodes error -match glob -result {couldn't open*}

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

#-----------------------------------------------------------------------
# Noise budget inputs
#-----------------------------------------------------------------------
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
