#-----------------------------------------------------------------------
# corrector.test    Tests of the duty measurements and stimuli
#-----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches lib corrector.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

# Known clocks
proc clock_edges {period high count} {
    # Rising edges at k*period and falling edges high seconds later.
    set rises {}
    set falls {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend rises [expr {$k * $period}]
        lappend falls [expr {$k * $period + $high}]
    }
    return [list $rises $falls]
}

# Duty
test duty-known "a 30 % clock reads 30, not 70" -body {
    lassign [clock_edges 200e-12 60e-12 10] rises falls
    format %.3f [corrector::duty $rises $falls 0 2e-9]
} -result {30.000}

test duty-window "only whole periods inside the window count" -body {
    lassign [clock_edges 200e-12 60e-12 10] rises falls
    set falls [lreplace $falls 0 0 [expr {[lindex $falls 0] + 100e-12}]]
    format %.3f [corrector::duty $rises $falls 0.1e-9 2e-9]
} -result {30.000}

test duty-unequal "periods of unequal high time average by time" -body {
    format %.3f [corrector::duty {0 1 3} {0.5 1.5} 0 3]
} -result {33.333}

test duty-short "one rising edge in the window fails" -body {
    corrector::duty {0 1e-9} {0.5e-9} 0.5e-9 2e-9
} -returnCodes error -match glob -result {fewer than two rising edges*}

test duty-stuck "a period with no falling edge fails" -body {
    corrector::duty {0 1 2} {0.5} 0 2
} -returnCodes error -match glob -result {no falling edge*}

test duty-glitch "a period with two falling edges fails" -body {
    corrector::duty {0 1} {0.3 0.6} 0 1
} -returnCodes error -match glob -result {two falling edges*}

# Duty of a window that may have stopped
test settled-running "a running 30 % clock reads as the duty does" -body {
    lassign [clock_edges 200e-12 60e-12 10] rises falls
    format %.3f [corrector::settled_duty {0 1e-9 2e-9} {0 0 0} $rises $falls 0 2e-9 0.35]
} -result {30.000}

test settled-low "a clock stopped low reads 0 %, not 100" -body {
    corrector::settled_duty {0 1e-9 2e-9 3e-9} {0.01 0.02 0.01 0.02} {} {} 0.5e-9 3e-9 0.35
} -result {0.0}

test settled-high "a clock stopped high reads 100 %, not 0" -body {
    corrector::settled_duty {0 1e-9 2e-9 3e-9} {0.69 0.70 0.70 0.69} {} {} 0.5e-9 3e-9 0.35
} -result {100.0}

test settled-outside "samples and edges outside the window do not count" -body {
    corrector::settled_duty {0 1e-9 2e-9 3e-9} {0.7 0.0 0.0 0.7} {0.5e-9} {2.5e-9} 1e-9 2e-9 0.35
} -result {0.0}

test settled-one-edge "a single edge in the window fails" -body {
    corrector::settled_duty {0 1e-9 2e-9} {0 0.7 0.7} {0.5e-9} {} 0 2e-9 0.35
} -returnCodes error -match glob -result {fewer than two rising edges*}

test settled-crossing "a level on both sides with no edge fails" -body {
    corrector::settled_duty {0 1e-9 2e-9} {0 0.7 0.7} {} {} 0 2e-9 0.35
} -returnCodes error -match glob -result {*crosses*without an edge}

test settled-empty "a window without samples fails" -body {
    corrector::settled_duty {0 1e-9} {0 0} {} {} 5e-9 6e-9 0.35
} -returnCodes error -match glob -result {no samples*}

test settled-garbled "a sample that is not a number fails" -body {
    corrector::settled_duty {0 1e-9} {0 x} {} {} 0 2e-9 0.35
} -returnCodes error -match glob -result {sample is not a number*}

test settled-short "a level list shorter than the time fails" -body {
    corrector::settled_duty {0 1e-9 2e-9} {0 0} {} {} 0 2e-9 0.35
} -returnCodes error -match glob -result {*differ in length}

# End of the measuring window
test window-running "a running clock ends the window on its last rise before the end" -body {
    corrector::window_end {0 1e-9 2e-9 3e-9} 2.5e-9 1e-9
} -result {2e-9}

test window-stopped "a clock stopped more than two periods before the end ends it at the end" -body {
    corrector::window_end {0 1e-9} 5e-9 1e-9
} -result {5e-9}

test window-none "a clock with no rise ends the window at the end" -body {
    corrector::window_end {} 5e-9 1e-9
} -result {5e-9}

test window-garbled "an edge that is not a number fails" -body {
    corrector::window_end {0 x} 5e-9 1e-9
} -returnCodes error -match glob -result {edge is not a number*}

# Codes
proc ideal_codes {} {
    lmap code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {corrector::ideal $code}
}

test ideal-centre "code 0111 is 50 % and code 1111 is 62.5 %" -body {
    list [corrector::ideal 7] [corrector::ideal 15] [format %.4f [corrector::ideal 0]]
} -result {50.0 62.5 39.0625}

test step-ideal "ideal codes step by 1.5625 points" -body {
    format %.4f [corrector::min_step [ideal_codes]]
} -result {1.5625}

test step-negative "a code below its neighbour gives a negative step" -body {
    set duties [ideal_codes]
    lset duties 9 [expr {[lindex $duties 8] - 0.2}]
    format %.3f [corrector::min_step $duties]
} -result {-0.200}

test step-orders "the smallest step is found at either end" -body {
    set first [ideal_codes]
    lset first 1 [expr {[lindex $first 0] + 0.5}]
    set last [ideal_codes]
    lset last 15 [expr {[lindex $last 14] + 0.5}]
    list [format %.3f [corrector::min_step $first]] [format %.3f [corrector::min_step $last]]
} -result {0.500 0.500}

test inl-ideal "ideal codes have no INL" -body {
    corrector::inl [ideal_codes]
} -result {0.0}

test inl-sign "an error below the ideal counts as much as one above" -body {
    set low [ideal_codes]
    lset low 3 [expr {[lindex $low 3] - 0.8}]
    set high [ideal_codes]
    lset high 12 [expr {[lindex $high 12] + 0.6}]
    list [format %.3f [corrector::inl $low]] [format %.3f [corrector::inl $high]]
} -result {0.800 0.600}

test inl-offset "a duty offset on every code counts, not only its curvature" -body {
    format %.3f [corrector::inl [lmap d [ideal_codes] {expr {$d + 0.7}}]]
} -result {0.700}

test inl-reversed "codes listed in the wrong order show a large INL" -body {
    format %.3f [corrector::inl [lreverse [ideal_codes]]]
} -result {23.438}

test codes-count "fifteen codes fail" -body {
    corrector::inl [lrange [ideal_codes] 0 14]
} -returnCodes error -match glob -result {expected 16 duties*}

test codes-garbled "a code that is not a number fails" -body {
    set duties [ideal_codes]
    lset duties 4 nan?
    corrector::min_step $duties
} -returnCodes error -match glob -result {duty is not a number*}

# Ratio
test ratio-known "equal currents give 50 % and 3 to 1 gives 75 %, not 25" -body {
    set up [lrepeat 16 1.0]
    set down [lrepeat 16 1.0]
    lset up 1 3.0
    lrange [corrector::ratio_duties $up $down] 0 1
} -result {50.0 75.0}

test ratio-ideal "unit currents in the code ratio give the ideal duties" -body {
    set up {}
    set down {}
    for {set code 0} {$code < 16} {incr code} {
        lappend up [expr {(25 + $code) * 2.5e-6}]
        lappend down [expr {(39 - $code) * 2.5e-6}]
    }
    set worst 0.0
    foreach d [corrector::ratio_duties $up $down] i [ideal_codes] {
        set worst [expr {max($worst, abs($d - $i))}]
    }
    expr {$worst < 1e-9}
} -result 1

test ratio-sign "a current of the wrong sign fails" -body {
    corrector::ratio_duties [lrepeat 16 1e-6] [lreplace [lrepeat 16 1e-6] 3 3 -1e-6]
} -returnCodes error -match glob -result {current is not positive*}

test ratio-count "a short list fails" -body {
    corrector::ratio_duties [lrepeat 15 1e-6] [lrepeat 16 1e-6]
} -returnCodes error -match glob -result {expected 16*}

# Worst sample
test worst-orders "the sample farthest from 50 % is kept in either order" -body {
    list [corrector::worst {48.9 50.8 50.3} 50.0] [corrector::worst {50.3 50.8 48.9} 50.0] \
        [corrector::worst {51.1 48.7 50.0} 50.0]
} -result {48.9 48.9 48.7}

test worst-empty "no samples fail" -body {
    corrector::worst {} 50.0
} -returnCodes error -result {no samples}

test worst-garbled "a sample that is not a number fails" -body {
    corrector::worst {50.1 x} 50.0
} -returnCodes error -match glob -result {sample is not a number*}

# Pump sweep
test sweep-points "the sweep visits each code at each clock level once" -body {
    set points [corrector::sweep_points]
    list [llength $points] [llength [lsort -unique $points]] [lindex $points 0] [lindex $points end]
} -result {32 32 {0 1} {8 1}}

test sweep-neighbours "one input moves between neighbouring points" -body {
    set worst 0
    foreach a [lrange [corrector::sweep_points] 0 end-1] b [lrange [corrector::sweep_points] 1 end] {
        set moved [expr {([lindex $a 1] != [lindex $b 1])}]
        set bits [expr {[lindex $a 0] ^ [lindex $b 0]}]
        while {$bits} { incr moved [expr {$bits & 1}]; set bits [expr {$bits >> 1}] }
        set worst [expr {max($worst, $moved)}]
    }
    set worst
} -result 1

test sweep-level "the level holds each value around its point and moves between them" -body {
    set text [corrector::sweep_level s {0 1 1 0} 0.5]
    set values {}
    foreach at {0.5 1.0 1.5 2.5 3.0 3.5} {
        set expression [string map [list v(s) $at] $text]
        lappend values [expr $expression]
    }
    set values
} -result {0 0.5 1 1 0.5 0}

test sweep-width "a width outside 0 to 1 fails" -body {
    corrector::sweep_level s {0 1} 1.0
} -returnCodes error -match glob -result {width must lie*}

# Time step
test step-fast "4.5 GHz with 5 ps gives 44.25 steps a period" -body {
    format %.4f [expr {1e12 * [corrector::grid_step [expr {1 / 4.5e9}] 5e-12]}]
} -result 5.0220

test step-slow "3.5 GHz with 5 ps gives 57.25 steps a period, never above 5 ps" -body {
    format %.4f [expr {1e12 * [corrector::grid_step [expr {1 / 3.5e9}] 5e-12]}]
} -result 4.9906

test step-quarter "four periods hold a whole number of steps" -body {
    set period [expr {1 / 4.5e9}]
    set steps [expr {4 * $period / [corrector::grid_step $period 5e-12]}]
    expr {abs($steps - round($steps)) < 1e-9}
} -result 1

test step-long "a step longer than the period fails" -body {
    corrector::grid_step 1e-12 5e-12
} -returnCodes error -match glob -result {*does not fit*}

test step-garbled "a period that is not a number fails" -body {
    corrector::grid_step 2.2e-10x 5e-12
} -returnCodes error -match glob -result {period and step must be positive*}

# Supply ramp
test ramp-known "a ramp of 10 ns in 4 steps rises to vdd at 10 ns, linear between" -body {
    corrector::ramp 10e-9 4
} -result {PWL(0 0 2.5e-09 {vdd*0.25} 5e-09 {vdd*0.5} 7.5e-09 {vdd*0.75} 1e-08 {vdd*1})}

test ramp-steps "100 steps give 101 points, each 0.1 ns on" -body {
    set text [string range [corrector::ramp 10e-9 100] 4 end-1]
    set points [regexp -all -inline {\S+} $text]
    list [expr {[llength $points] / 2}] [lindex $points 2] [lindex $points end-1] [lindex $points end]
} -result {101 1e-10 1e-08 {{vdd*1}}}

test ramp-length "a ramp of no length fails" -body {
    corrector::ramp 0 10
} -returnCodes error -match glob -result {ramp length must be*}

test ramp-garbled "a step count that is not a whole number fails" -body {
    corrector::ramp 10e-9 2.5
} -returnCodes error -match glob -result {ramp steps must be*}

# Run time
test analysis-known "the analysis time is read from its own line, not the elapsed time" -body {
    corrector::analysis_time "Total elapsed time (seconds) = 48.2\nTotal analysis time (seconds) = 46.2062\n"
} -result 46.2062

test analysis-last "the last of two running totals counts" -body {
    corrector::analysis_time "Total analysis time (seconds) = 3.5\nop\nTotal analysis time (seconds) = 19.1\n"
} -result 19.1

test analysis-missing "a log without the line fails" -body {
    corrector::analysis_time "Total elapsed time (seconds) = 48.2\n"
} -returnCodes error -result {the log gives no analysis time}

test analysis-garbled "a value that is not a number fails" -body {
    corrector::analysis_time "Total analysis time (seconds) = n/a\n"
} -returnCodes error -match glob -result {analysis time is not a number*}

cleanupTests
