#-----------------------------------------------------------------------
# tuning.test    Tests of ring runs, band search and local gain
#-----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
foreach library {spice wave pll tuning} {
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
test ring-deck-supply "the vco cell runs from its own sensed supply, and the run writes that current" -body {
    set saved [array get ::env SIGNOFF_*]
    array set ::env {SIGNOFF_HEADER header.spice SIGNOFF_NETLIST cells.spice SIGNOFF_VDD 0.7}
    set status [catch {model::ring_deck 15 {0.3 0.325} 1.2e-9} result]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} { unset -nocomplain ::env($name) }
    array set ::env $saved
    lassign $result deck first
    list $status [regexp -line {^Vring vdd vdd_ring 0$} $deck] [regexp -line {^Xvco vdd_ring 0 vctrl } $deck] \
        [regexp -line {^wrdata \S+ v\(out_div\) i\(vring\)$} $deck] [format %.2g $first]
} -result {0 1 1 1 2.2e-09}

test edge-frequency "edges 250 ps apart read 4 GHz, outside edges ignored" -body {
    set edges {0.1e-9 1.0e-9 1.25e-9 1.5e-9 1.75e-9 3.0e-9}
    format %.4f [expr {[model::edge_frequency $edges 0.9e-9 2.0e-9] / 1e9}]
} -result {4.0000}

test edge-frequency-few "two edges are too few" -body {
    model::edge_frequency {1.0e-9 1.25e-9} 0.9e-9 2.0e-9
} -returnCodes error -match glob -result {*only 2 ring edges*}

#-----------------------------------------------------------------------
# Local gain at the lock point
#-----------------------------------------------------------------------
# The ring at ff, N = 18, band 43: 4.3623 to 4.6671 GHz at vctrl 0.2625
# to 0.4725 V in 52.5 mV steps, S-shaped, with its lock point in the
# steep middle. A natural cubic spline through those points stands for
# the ring between them, straight with the end slopes beyond.
set s_curve_volts {0.2625 0.315 0.3675 0.42 0.4725}
set s_curve_freqs {4.3623e9 4.4247e9 4.5205e9 4.6074e9 4.6671e9}

proc spline_moments {volts freqs} {
    # second derivatives at the knots, zero at the ends
    set count [llength $volts]
    set h [expr {[lindex $volts 1] - [lindex $volts 0]}]
    set diagonal {}
    set right {}
    for {set i 1} {$i < $count - 1} {incr i} {
        lappend diagonal 4.0
        lappend right [expr {6.0 / ($h * $h) * ([lindex $freqs $i+1] - 2 * [lindex $freqs $i] + [lindex $freqs $i-1])}]
    }
    # forward sweep and back substitution, unit off-diagonals
    set m [llength $diagonal]
    for {set i 1} {$i < $m} {incr i} {
        set ratio [expr {1.0 / [lindex $diagonal $i-1]}]
        lset diagonal $i [expr {[lindex $diagonal $i] - $ratio}]
        lset right $i [expr {[lindex $right $i] - $ratio * [lindex $right $i-1]}]
    }
    set inner [lrepeat $m 0.0]
    for {set i [expr {$m - 1}]} {$i >= 0} {incr i -1} {
        set next [expr {$i + 1 < $m ? [lindex $inner $i+1] : 0.0}]
        lset inner $i [expr {([lindex $right $i] - $next) / [lindex $diagonal $i]}]
    }
    return [list 0.0 {*}$inner 0.0]
}

set s_curve_moments [spline_moments $s_curve_volts $s_curve_freqs]

# Segment of a level and its offsets from the segment's ends
proc spline_segment {x} {
    set volts $::s_curve_volts
    set h [expr {[lindex $volts 1] - [lindex $volts 0]}]
    set i [expr {min(int(floor(($x - [lindex $volts 0]) / $h)), [llength $volts] - 2)}]
    set i [expr {max($i, 0)}]
    list $i $h [expr {[lindex $volts $i+1] - $x}] [expr {$x - [lindex $volts $i]}]
}

proc spline_slope {x} {
    set x [expr {min(max($x, [lindex $::s_curve_volts 0]), [lindex $::s_curve_volts end])}]
    lassign [spline_segment $x] i h a b
    set m0 [lindex $::s_curve_moments $i]
    set m1 [lindex $::s_curve_moments $i+1]
    set f0 [lindex $::s_curve_freqs $i]
    set f1 [lindex $::s_curve_freqs $i+1]
    expr {-$m0 * $a * $a / (2 * $h) + $m1 * $b * $b / (2 * $h) - ($f0 / $h - $m0 * $h / 6) + ($f1 / $h - $m1 * $h / 6)}
}

proc spline_hz {x} {
    set first [lindex $::s_curve_volts 0]
    set last [lindex $::s_curve_volts end]
    if {$x < $first} { return [expr {[lindex $::s_curve_freqs 0] + [spline_slope $first] * ($x - $first)}] }
    if {$x > $last} { return [expr {[lindex $::s_curve_freqs end] + [spline_slope $last] * ($x - $last)}] }
    lassign [spline_segment $x] i h a b
    set m0 [lindex $::s_curve_moments $i]
    set m1 [lindex $::s_curve_moments $i+1]
    set f0 [lindex $::s_curve_freqs $i]
    set f1 [lindex $::s_curve_freqs $i+1]
    expr {$m0 * $a ** 3 / (6 * $h) + $m1 * $b ** 3 / (6 * $h) + ($f0 / $h - $m0 * $h / 6) * $a + ($f1 / $h - $m1 * $h / 6) * $b}
}

# The measure command that the tuning procedure calls, which records
# the levels of each run
proc spline_ring {levels} {
    lappend ::spline_runs $levels
    lmap v $levels { spline_hz $v }
}

# Lock point of the spline by bisection, and its slope there
proc spline_lock {target} {
    set low 0.315
    set high 0.42
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {[spline_hz $middle] < $target} { set low $middle } else { set high $middle }
    }
    set v [expr {($low + $high) / 2}]
    list $v [spline_slope $v]
}

# Kvco within 5 % of the curve's slope and the lock point within 2 mV
proc within {kvco vctrl} {
    lassign [spline_lock 4.5e9] v slope
    list [expr {abs($kvco / $slope - 1) <= 0.05}] [expr {abs($vctrl - $v) <= 2e-3}]
}

test spline-knots "the spline passes its points and its slope matches a difference quotient" -body {
    set slope [spline_slope 0.36]
    set quotient [expr {([spline_hz 0.36001] - [spline_hz 0.35999]) / 2e-5}]
    list [lmap v $s_curve_volts {format %.4f [expr {[spline_hz $v] / 1e9}]}] [near $slope $quotient 1e-4]
} -result {{4.3623 4.4247 4.5205 4.6074 4.6671} 1}

test spline-lock "the curve meets 4.5 GHz at 0.3568 V with a slope of 1.925 GHz/V" -body {
    lassign [spline_lock 4.5e9] v slope
    format "%.4f %.3f" $v [expr {$slope / 1e9}]
} -result {0.3568 1.925}

test local-gain-s-curve "the local gain of the S-shaped curve lies within 5 % and 2 mV" -body {
    set ::spline_runs {}
    set result [model::local_gain spline_ring 0.735 4.5e9]
    list {*}[within [dict get $result kvco] [dict get $result vctrl]] \
        [format %.3f [expr {[dict get $result kvco] / 1e9}]] [format %.4f [dict get $result vctrl]]
} -result {1 1 1.877 0.3568}

test local-gain-runs "the taps run first at 12 to 16 28ths of vdd, then the lock point and 25 mV either side" -body {
    set ::spline_runs {}
    model::local_gain spline_ring 0.735 4.5e9
    lassign $::spline_runs taps lock
    list [llength $::spline_runs] [lmap v $taps {format %.5f $v}] \
        [format %.4f [expr {[lindex $lock 1] - [lindex $lock 0]}]] [format %.4f [expr {[lindex $lock 2] - [lindex $lock 1]}]] \
        [format %.4f [lindex $lock 1]]
} -result {2 {0.31500 0.34125 0.36750 0.39375 0.42000} 0.0250 0.0250 0.3568}

test local-gain-taps "the tap curve keeps the ring's own frequency at every tap" -body {
    set result [model::local_gain spline_ring 0.735 4.5e9]
    expr {[dict get $result tap_freqs] eq [lmap v [dict get $result taps] {spline_hz $v}]}
} -result 1

test whole-window-fails "a quadratic over the whole window reads 1.518 GHz/V, outside the tolerance" -body {
    set fit [model::quadratic $s_curve_volts $s_curve_freqs]
    lassign [model::lock_point $fit 4.5e9] vctrl kvco
    list {*}[within $kvco $vctrl] [format %.3f [expr {$kvco / 1e9}]]
} -result {0 1 1.518}

test secant-fails "a secant over 0.25 to 0.45 V reads 1.470 GHz/V, outside the tolerance" -body {
    set kvco [expr {([spline_hz 0.45] - [spline_hz 0.25]) / 0.2}]
    list [lindex [within $kvco [lindex [spline_lock 4.5e9] 0]] 0] [format %.3f [expr {$kvco / 1e9}]]
} -result {0 1.470}

# A ring that gives a fixed reply whatever the levels
proc fixed_ring {reply levels} { return $reply }

# A straight line of 1.4 GHz/V through 4.5 GHz at 0.35 V
proc line_ring {levels} { lmap v $levels { expr {4.5e9 + 1.4e9 * ($v - 0.35)} } }

test local-gain-line "a straight curve gives its slope and the exact lock point, below and above the centre" -body {
    lmap target {4.45e9 4.5e9 4.55e9} {
        set result [model::local_gain line_ring 0.7 $target]
        format "%.4f %.4f" [dict get $result vctrl] [expr {[dict get $result kvco] / 1e9}]
    }
} -result {{0.3143 1.4000} {0.3500 1.4000} {0.3857 1.4000}}

test local-gain-garbled "a ring run that gives a word, zero or a negative frequency fails" -body {
    lmap reply {{4.4e9 4.45e9 fast 4.55e9 4.6e9} {4.4e9 4.45e9 0 4.55e9 4.6e9} {4.4e9 -4.45e9 4.5e9 4.55e9 4.6e9}} {
        list [catch {model::local_gain [list fixed_ring $reply] 0.7 4.5e9} message] $message
    }
} -result {{1 {the ring gives no frequency at vctrl 0.3500 V: fast}} {1 {the ring gives no frequency at vctrl 0.3500 V: 0}} {1 {the ring gives no frequency at vctrl 0.3250 V: -4.45e9}}}

test local-gain-missing "a ring run that misses a level fails" -body {
    model::local_gain [list fixed_ring {4.4e9 4.45e9 4.55e9 4.6e9}] 0.7 4.5e9
} -returnCodes error -result {4 ring frequencies for 5 vctrl levels}

proc short_ring {levels} {
    set freqs [line_ring $levels]
    if {[llength $levels] == 3} { return [lrange $freqs 0 1] }
    return $freqs
}

test local-gain-missing-lock "a lock run that misses a level fails" -body {
    model::local_gain short_ring 0.7 4.5e9
} -returnCodes error -result {2 ring frequencies for 3 vctrl levels}

test local-gain-falling "a curve that falls with vctrl fails" -body {
    model::local_gain [list fixed_ring {4.6e9 4.55e9 4.5e9 4.45e9 4.4e9}] 0.7 4.5e9
} -returnCodes error -match glob -result {the tuning curve does not rise between*}

test curve-level "the piecewise-linear curve meets the target in its segment, and straight beyond the ends" -body {
    set volts {0.30 0.325 0.35 0.375 0.40}
    set freqs {4.40e9 4.44e9 4.50e9 4.54e9 4.56e9}
    lmap target {4.47e9 4.55e9 4.30e9 4.60e9} { format %.4f [model::curve_level $volts $freqs $target] }
} -result {0.3375 0.3875 0.2375 0.4500}

#-----------------------------------------------------------------------
# Band search
#-----------------------------------------------------------------------
test taps-known "the force taps are 12 to 16 28ths of the supply, code 3 at the centre" -body {
    list [lmap v [model::taps 0.7] {format %.4f $v}] [format %.4f [model::tap 0.665 3]] [format %.5f [model::tap 0.735 1]]
} -result {{0.3000 0.3250 0.3500 0.3750 0.4000} 0.3325 0.31500}

test taps-garbled "a supply that is not a positive number or a code off the ladder fails" -body {
    list [catch {model::taps x}] [catch {model::taps 0}] [catch {model::taps {}}] \
        [catch {model::tap 0.7 0}] [catch {model::tap 0.7 6}] [catch {model::tap 0.7 two}]
} -result {1 1 1 1 1 1}

# Bands from 6.6 GHz at code 0 down to 2.3 GHz at code 63
proc band_hz {band} { expr {6.6e9 * pow(2.3 / 6.6, $band / 63.0)} }
proc table_hz {table band} { dict get $table $band }

test approximate-known "4.5 GHz visits 32, 16, 24, 20, 22, 23 and keeps 23" -body {
    lassign [model::approximate band_hz 4.5e9] band seen
    list $band [dict keys $seen]
} -result {23 {32 16 24 20 22 23}}

test approximate-slower "a lower target ends on a higher code" -body {
    lindex [model::approximate band_hz 3.5e9] 0
} -result 38

test approximate-nearest "the nearer of the last fast and last slow bands wins, either way round" -body {
    set fast_near {32 4.0e9 16 4.6e9 24 4.52e9 28 4.4e9 26 4.46e9 25 4.47e9}
    set slow_near {32 4.0e9 16 4.6e9 24 4.56e9 28 4.4e9 26 4.46e9 25 4.499e9}
    list [lindex [model::approximate [list table_hz $fast_near] 4.5e9] 0] \
        [lindex [model::approximate [list table_hz $slow_near] 4.5e9] 0]
} -result {24 25}

test approximate-tie "a tie keeps the fast band" -body {
    set table {32 4.0e9 16 4.6e9 24 4.55e9 28 4.4e9 26 4.42e9 25 4.45e9}
    lindex [model::approximate [list table_hz $table] 4.5e9] 0
} -result 24

test approximate-all-slow "when every band is slow, band 0 is tried last" -body {
    lassign [model::approximate band_hz 7e9] band seen
    list $band [dict keys $seen]
} -result {0 {32 16 8 4 2 1 0}}

test approximate-all-fast "when every band is fast, the search ends on 63" -body {
    lassign [model::approximate band_hz 2e9] band seen
    list $band [dict keys $seen]
} -result {63 {32 48 56 60 62 63}}

# Band 32 runs 1.3 counts above a 4.5 GHz target
proc close_hz {band} { expr {4.505e9 * pow(2.3 / 6.6, ($band - 32) / 63.0)} }

test approximate-margin "a band within the margin has both ways measured, and the search keeps its own" -body {
    lassign [model::approximate close_hz 4.5e9 3] band seen
    lassign [model::approximate close_hz 4.5e9 0] alone only
    list $band [lsort -integer [dict keys $seen]] $alone [lsort -integer [dict keys $only]]
} -result {32 {16 24 28 30 31 32 33 34 36 40 48} 32 {32 33 34 36 40 48}}

test approximate-garbled "a band with no frequency fails" -body {
    list [catch {model::approximate [list table_hz {32 4e9 16 x}] 4.5e9}] \
        [catch {model::approximate [list table_hz {32 4e9 16 0}] 4.5e9}] \
        [catch {model::approximate [list table_hz {32 4e9}] 4.5e9}]
} -result {1 1 1}

test count-known "4.5 GHz counts 18 x 64 over 128 cycles at divide-by-2" -body {
    list [model::count 4.5e9 128] [model::count 3.5e9 256]
} -result {1152.0 1792.0}

#-----------------------------------------------------------------------
# Waveform sample
#-----------------------------------------------------------------------
test sample-known "interpolation halfway between samples" -body {
    model::sample {0 1 2} {0.0 10.0 30.0} 1.5
} -result 20.0

test sample-outside "a time outside the waveform fails" -body {
    model::sample {0 1 2} {0 1 2} 3
} -returnCodes error -match glob -result {*outside*}

cleanupTests
