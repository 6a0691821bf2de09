#-----------------------------------------------------------------------
# model.test    Tests of the loop model fits and measurements
#-----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
foreach library {spice wave pll mismatch controller model} {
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

#-----------------------------------------------------------------------
# Band search
#-----------------------------------------------------------------------
test levels-known "the ladder taps are 5 to 9 fourteenths of the supply" -body {
    list [lmap v [model::levels 0.7] {format %.4f $v}] [format %.4f [lindex [model::levels 0.665] 2]]
} -result {{0.2500 0.3000 0.3500 0.4000 0.4500} 0.3325}

test levels-garbled "a supply that is not a positive number fails" -body {
    list [catch {model::levels x}] [catch {model::levels 0}] [catch {model::levels {}}]
} -result {1 1 1}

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

#-----------------------------------------------------------------------
# Calibration through the controller
#-----------------------------------------------------------------------
test band-table-known "bands are held a quarter code either side, in code order" -body {
    model::band_table {32 4.0e9 16 5.0e9}
} -result "Bcentre fcentre 0 V=pwl(v(code),15.75,5.000000,16.25,5.000000,31.75,4.000000,32.25,4.000000)\nBmiss miss 0 V=1-(abs(v(code)-16)<0.25)-(abs(v(code)-32)<0.25)\n"

test band-table-empty "an empty table fails" -body {
    model::band_table {}
} -returnCodes error -result {the band table is empty}

test band-table-garbled "a band outside 0 to 63, a fraction or a bad frequency fails" -body {
    list [catch {model::band_table {64 4e9}}] [catch {model::band_table {-1 4e9}}] \
        [catch {model::band_table {2.5 4e9}}] [catch {model::band_table {3 0}}] [catch {model::band_table {3 fast}}]
} -result {1 1 1 1 1}

proc level {text node at} {
    # value of a controller::drive source at a time, by its tanh steps
    regexp -line "^B\\S+ $node 0 V=\\{vdd\\}\\*\\((.*)\\)$" $text -> expression
    set expression [string map {time $at tanh tanh} $expression]
    expr [string map {tanh( tanh(} $expression]
}

test start-writes-known "CTRL gets N = 18 on edge 3, with no manual bit" -body {
    set text [model::start_writes 2e-9 4e-9 18]
    set at 13.8e-9
    set data 0
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        set data [expr {2 * $data + round([level $text reg_wdata$bit $at])}]
    }
    list $data [expr {round([level $text reg_en $at])}] [expr {round([level $text reg_we $at])}] \
        [expr {round([level $text reg_en 18e-9])}] [expr {round([level $text reset_n 3e-9])}] \
        [expr {round([level $text reset_n 5e-9])}] [expr {round([level $text reg_addr0 $at])}]
} -result {18 1 1 0 0 1 0}

test start-writes-other "N = 14 writes 14" -body {
    set text [model::start_writes 2e-9 4e-9 14]
    set data 0
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        set data [expr {2 * $data + round([level $text reg_wdata$bit 13.8e-9])}]
    }
    set data
} -result 14

test start-writes-range "N outside 14 to 18 fails" -body {
    list [catch {model::start_writes 2e-9 4e-9 13}] [catch {model::start_writes 2e-9 4e-9 19}]
} -result {1 1}

proc port_address {text at} {
    set address 0
    foreach bit {2 1 0} {
        set address [expr {2 * $address + round([level $text reg_addr$bit $at])}]
    }
    return $address
}

test start-writes-reads "a read holds reg_en and its address about its edge only, with reg_we low" -body {
    set text [model::start_writes 2e-9 4e-9 18 {10 3 12 5}]
    set result {}
    foreach at {40.5e-9 42e-9 46e-9 50e-9 54e-9} {
        lappend result [list [expr {round([level $text reg_en $at])}] [expr {round([level $text reg_we $at])}] \
            [port_address $text $at]]
    }
    lappend result [expr {round([level $text reg_en 13.8e-9])}] [expr {round([level $text reg_we 13.8e-9])}]
} -result {{1 0 3} {1 0 3} {0 0 0} {1 0 5} {0 0 0} 1 1}

test start-writes-no-reads "without reads the address stays at CTRL" -body {
    set text [model::start_writes 2e-9 4e-9 18]
    list [port_address $text 42e-9] [expr {round([level $text reg_en 42e-9])}]
} -result {0 0}

test start-writes-read-order "a read on the write's edge, on the edge after a read or out of order fails" -body {
    list [catch {model::start_writes 2e-9 4e-9 18 {3 3}} message] $message \
        [catch {model::start_writes 2e-9 4e-9 18 {10 3 11 5}}] \
        [catch {model::start_writes 2e-9 4e-9 18 {12 3 10 5}}] \
        [catch {model::start_writes 2e-9 4e-9 18 {10 8}}] \
        [catch {model::start_writes 2e-9 4e-9 18 {10 x}}] \
        [catch {model::start_writes 2e-9 4e-9 18 {ten 3}}]
} -result {1 {read edge 3 lies before edge 4, the first free one} 1 1 1 1 1}

test read-plan-known "BAND, STATUS and GAIN on every second edge, the last data a whole period before the stop" -body {
    lmap {name edge address at} [model::read_plan 2e-9 4e-9 10e-6] {
        list $name $edge $address [format %.4g $at]
    }
} -result {{BAND 2493 1 9.978e-06} {STATUS 2495 3 9.986e-06} {GAIN 2497 5 9.994e-06}}

test read-plan-short "a run too short for the reads fails" -body {
    model::read_plan 2e-9 4e-9 30e-9
} -returnCodes error -result {the run stops before the registers can be read}

test calibration-measures-reads "each read takes its eight data bits at its time" -body {
    set text [model::calibration_measures 6e-9 10e-6 4e-9 8 {STATUS 9.986e-6 GAIN 9.994e-6}]
    list [regexp -all -line {^\.meas tran read_status_\d find v\(reg_rdata\d\) at=9\.986e-06$} $text] \
        [regexp -all -line {^\.meas tran read_gain_\d find v\(reg_rdata\d\) at=9\.994e-06$} $text] \
        [regexp -line {^\.meas tran read_gain_0 find v\(reg_rdata0\) } $text] \
        [regexp -line {^\.meas tran read_status_7 find v\(reg_rdata7\) } $text]
} -result {8 8 1 1}

test calibration-measures "every code bit, edge and compare is measured" -body {
    set text [model::calibration_measures 6e-9 10e-6 4e-9 8]
    list [regexp -all -line {^\.meas tran end_} $text] [regexp -all -line {^\.meas tran error_\d+ param='div_\d+-ref_\d+'$} $text] \
        [regexp -line {^\.meas tran missed integ v\(miss\) from=6e-09 to=1e-05$} $text] \
        [regexp -line {^\.meas tran ref_8 when v\(refm\)=\{vdd/2\} rise=1 from=9\.966e-06$} $text]
} -result {15 8 1 1}

proc code_log {values} {
    set text ""
    foreach port {band5 band4 band3 band2 band1 band0} value $values {
        append text "end_$port = $value\n"
    }
    return $text
}

test code-known "bits are read most significant first" -body {
    list [model::code [code_log {0 0.7 0 0.7 0.7 0.7}] band 6 0.7] [model::code [code_log {0.7 0 0 0 0 0}] band 6 0.7]
} -result {23 32}

test code-between "a bit between the logic levels fails" -body {
    model::code [code_log {0 0.7 0 0.35 0.7 0.7}] band 6 0.7
} -returnCodes error -match glob -result {band2 sits at 0.350 V*}

test code-missing "a missing bit fails" -body {
    model::code "end_band5 = 0\n" band 6 0.7
} -returnCodes error -result {measurement end_band4 is missing}

proc register_log {name values} {
    set text ""
    foreach bit {7 6 5 4 3 2 1 0} value $values {
        append text "read_${name}_$bit = $value\n"
    }
    return $text
}

test register-known "data bits are read most significant first" -body {
    list [model::register [register_log status {0.7 0 0.7 0 0 0.7 0 0}] STATUS 0.7] \
        [model::register [register_log gain {0 0 0 0 0 0 0 0.7}] GAIN 0.7] \
        [model::register [register_log gain {0.7 0 0 0 0 0 0 0}] GAIN 0.7]
} -result {164 1 128}

test register-unknown "a data bit at the bridge's unknown level fails" -body {
    model::register [register_log status {0.7 0 0.7 0 0 0.35 0 0}] STATUS 0.7
} -returnCodes error -result {STATUS bit 2 sits at 0.350 V, between the logic levels}

test register-missing "a read with a missing or failed bit fails" -body {
    list [catch {model::register "read_gain_7 = 0\n" GAIN 0.7} message] $message \
        [catch {model::register [string map {"read_gain_3 = 0" "read_gain_3 = failed"} \
            [register_log gain {0 0 0 0 0 0 0 0}]] GAIN 0.7}] \
        [catch {model::register "" GAIN 0.7}]
} -result {1 {measurement read_gain_6 is missing} 1 1}

test count-known "4.5 GHz counts 18 x 64 over 128 cycles at divide-by-2" -body {
    list [model::count 4.5e9 128] [model::count 3.5e9 256]
} -result {1152.0 1792.0}

test gain-difference "270 MHz between the levels counts 138.24, negative when the ends are swapped" -body {
    list [format %.2f [model::gain_difference 4.35e9 4.62e9]] [format %.2f [model::gain_difference 4.62e9 4.35e9]]
} -result {138.24 -138.24}

set good_tuning [dict create n 18 band 23]
set good_result [dict create band 23 trim 13 band_read 23 status 0xa4 gain 138 read_at 9.974e-6 \
    close_at 8.02e-6 f_chosen 4.4916e9 f_low 4.3416e9 f_high 4.6116e9 missed 2.5e-11 run 1 pfd_clear 0 pump_hold 0]

test faults-none "a closed loop with its calibration done and a GAIN near the oscillator's has no faults" -body {
    model::calibration_faults $good_result $good_tuning
} -result {}

test faults-band "another band than the transistor search is refused" -body {
    model::calibration_faults [dict replace $good_result band 22 band_read 22] $good_tuning
} -result {{the controller chose band 22, the transistor search 23}}

test faults-table "time on a band outside the table is refused" -body {
    model::calibration_faults [dict replace $good_result missed 4e-9] $good_tuning
} -result {{the oscillator spent 4 ns on a band outside its table}}

test faults-cal-fail "the controller's cal_fail refuses the run" -body {
    model::calibration_faults [dict replace $good_result status 0xac] $good_tuning
} -result {{the controller set cal_fail (STATUS 0xac)}}

test faults-cfg-err "the controller's cfg_err refuses the run" -body {
    model::calibration_faults [dict replace $good_result status 0xb4] $good_tuning
} -result {{the controller set cfg_err (STATUS 0xb4)}}

test faults-state "STATUS outside the closed loop or without cal_done is refused" -body {
    list [model::calibration_faults [dict replace $good_result status 0x84] $good_tuning] \
        [model::calibration_faults [dict replace $good_result status 0xa0] $good_tuning] \
        [model::calibration_faults [dict replace $good_result status 0xc4] $good_tuning]
} -result {{{STATUS reads 0x84, not the closed loop with the calibration done}} {{STATUS reads 0xa0, not the closed loop with the calibration done}} {{STATUS reads 0xc4, not the closed loop with the calibration done}}}

test faults-unread "registers that were never read (all zero) are refused" -body {
    set faults [model::calibration_faults [dict replace $good_result band_read 0 status 0 gain 0] $good_tuning]
    list [llength $faults] [lindex $faults 0]
} -result {3 {STATUS reads 0x00, not the closed loop with the calibration done}}

test faults-band-read "BAND must read the band outputs, so a reversed bit order is refused" -body {
    list [model::calibration_faults [dict replace $good_result band_read 58] $good_tuning] \
        [llength [model::calibration_faults [dict replace $good_result band_read 22] $good_tuning]]
} -result {{{BAND reads 58, the band outputs 23}} 1}

test faults-gain "GAIN under two counts from the oscillator's 138.24 passes either way, two or more fails" -body {
    lmap gain {140 137 141 136 69 255} {
        llength [model::calibration_faults [dict replace $good_result gain $gain] $good_tuning]
    }
} -result {0 0 1 1 1 1}

test faults-gain-message "a GAIN off the oscillator names both" -body {
    model::calibration_faults [dict replace $good_result gain 141] $good_tuning
} -result {{GAIN reads 141, 2.8 counts from the oscillator's 138.2}}

test faults-read-early "registers read before the loop closed are refused" -body {
    model::calibration_faults [dict replace $good_result read_at 8.0e-6] $good_tuning
} -result {{the registers were read at 8.000 us, before the loop closed at 8.020 us}}

test faults-open "a loop left open is refused" -body {
    list [llength [model::calibration_faults [dict replace $good_result pfd_clear 1] $good_tuning]] \
        [llength [model::calibration_faults [dict replace $good_result run 0] $good_tuning]] \
        [llength [model::calibration_faults [dict replace $good_result pump_hold 1] $good_tuning]]
} -result {1 1 1}

test faults-missing "a result without a key or with a garbled value fails" -body {
    list [catch {model::calibration_faults [dict remove $good_result trim] $good_tuning}] \
        [catch {model::calibration_faults [dict remove $good_result status] $good_tuning}] \
        [catch {model::calibration_faults [dict replace $good_result f_low x] $good_tuning}] \
        [catch {model::calibration_faults $good_result {n 18}}]
} -result {1 1 1 1}

test faults-register-garbled "a register value that is not a byte fails" -body {
    lmap {key value} {gain 138.5 gain 256 status -1 band_read x gain {}} {
        list [catch {model::calibration_faults [dict replace $good_result $key $value] $good_tuning} message] $message
    }
} -result {{1 {calibration result gain is not a register value: 138.5}} {1 {calibration result gain is not a register value: 256}} {1 {calibration result status is not a register value: -1}} {1 {calibration result band_read is not a number: x}} {1 {calibration result gain is not a number: }}}

test calibration-deck "fitted values and the parts file replace the deck's own" -body {
    set deck [model::template_deck calibration.sp {n 14 slope 1.2e9 c2 1.6e-12 tstop 9e-6} \
        {".include calibration_parts.sp" ".include cal14_parts.sp"}]
    list [regexp -line {^\.param vdd=0\.7 n=14 vcentre=0\.35 slope=1\.2e9 curve=-2e9$} $deck] \
        [regexp -line {c2=1\.6e-12 } $deck] [regexp -line {tstop=9e-6$} $deck] \
        [regexp -line {^\.include cal14_parts\.sp$} $deck]
} -result {1 1 1 1}

test calibration-deck-unknown "a value or line the deck does not hold fails" -body {
    list [catch {model::template_deck calibration.sp {kvco 1e9} {}} message] $message \
        [catch {model::template_deck calibration.sp {n 14} {".include nothing.sp" x}}]
} -result {1 {model/calibration.sp does not set kvco exactly once} 1}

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
