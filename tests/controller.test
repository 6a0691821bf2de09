#-----------------------------------------------------------------------
# controller.test    Tests of the controller results and deck lines
#-----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches lib controller.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc read_case {name} {
    set in [open [file join $::cases $name]]
    set text [read $in]
    close $in
    return $text
}

# Bench results
test result-known "a listed count is read with its failures" -body {
    set text [read_case logic_bench_fail.txt]
    list [controller::result $text failures] [llength [controller::misses $text]]
} -result {2 2}

test result-names "each count is read under its own name, in either order" -body {
    list [controller::result "failures = 2\nunknown_outputs = 5\n" failures] \
         [controller::result "failures = 2\nunknown_outputs = 5\n" unknown_outputs] \
         [controller::result "unknown_outputs = 5\nfailures = 2\n" failures] \
         [controller::result "unknown_outputs = 5\nfailures = 2\n" unknown_outputs]
} -result {2 5 2 5}

test result-zero "a zero is read as zero" -body {
    controller::result "note: nothing\nfailures = 0\n" failures
} -result 0

test result-missing "a missing line fails" -body {
    controller::result "note: N = 14\n" failures
} -returnCodes error -result {no failures line in the output}

test result-empty "an empty output fails" -body {
    controller::result "" unknown_outputs
} -returnCodes error -result {no unknown_outputs line in the output}

test result-garbled "a count that is not a whole number fails" -body {
    list [catch {controller::result "failures = three\n" failures}] \
         [catch {controller::result "failures = -1\n" failures}] \
         [catch {controller::result "failures = 2.5\n" failures}] \
         [catch {controller::result "failures =\n" failures}]
} -result {1 1 1 1}

test result-repeated "two lines of one name fail" -body {
    controller::result "failures = 0\nfailures = 3\n" failures
} -returnCodes error -result {2 failures lines in the output}

# Deck lines
test deck-order "inputs and outputs are listed most significant bit first" -body {
    set library [file join $cases logic_bench_fail.txt]
    set text [controller::deck $library]
    regexp {Actl_in \[([^\]]*)\]} $text -> inputs
    regexp {Actl_out \[[^\]]*\] \[([^\]]*)\]} $text -> outputs
    list [llength $inputs] [lindex $inputs 0] [lindex $inputs 3] [lindex $inputs end-1] [lindex $inputs end] \
         [llength $outputs] [lindex $outputs 0] [lindex $outputs 5] [lindex $outputs 15] [lindex $outputs end]
} -result {23 refclk duty_pin3 pclk 0 30 band5 band0 duty3 lol}

test deck-hold-above "hold_above reads ground unless a map gives its node" -body {
    set library [file join $cases logic_bench_fail.txt]
    set plain [controller::deck $library]
    set mapped [controller::deck $library {hold_above xhold.above}]
    regexp {Actl_in \[([^\]]*)\]} $plain -> first
    regexp {Actl_in \[([^\]]*)\]} $mapped -> second
    list [lindex $first end] [lindex $second end] [lindex $second end-1]
} -result {0 xhold.above pclk}

test deck-force "the force code reaches the pins force2, force1 and force0 in the old switch places" -body {
    set text [controller::deck [file join $cases logic_bench_fail.txt]]
    regexp {Actl_out \[[^\]]*\] \[([^\]]*)\]} $text -> outputs
    list [lrange $outputs 25 27] [lsearch -all -inline $outputs force_*]
} -result {{force2 force1 force0} {}}

test deck-map "a node map renames ports" -body {
    set text [controller::deck [file join $cases logic_bench_fail.txt] {refclk xpll.refclk lock lock_flag}]
    list [regexp {Actl_in \[xpll.refclk } $text] [regexp { lock_flag lol\]} $text]
} -result {1 1}

test deck-irreversible "the hold view declares an irreversible index of its own" -body {
    set library [file join $cases logic_bench_fail.txt]
    lmap choice {cosim readout hold} {
        regexp { d_cosim .* irreversible=(\d+)} [controller::deck $library {} $choice] -> index
        set index
    }
} -result {1 1 2}

test deck-delays "every XSPICE delay is set" -body {
    set text [controller::deck [file join $cases logic_bench_fail.txt]]
    lmap key {rise_delay fall_delay delay t_rise t_fall} {regexp " $key=\[0-9\]" $text}
} -result {1 1 1 1 1}

test deck-library "a missing library fails" -body {
    controller::deck [file join $cases no_such_library.so]
} -returnCodes error -match glob -result {cannot read the controller library*}

test deck-readout "the readout wrapper lists reg_rdata in place of sel and duty_code" -body {
    set text [controller::deck [file join $cases logic_bench_fail.txt] {} readout]
    regexp {Actl_out \[[^\]]*\] \[([^\]]*)\]} $text -> outputs
    list [llength $outputs] [lindex $outputs 0] [lindex $outputs 11] [lindex $outputs 12] \
         [lindex $outputs 19] [lindex $outputs 20] [lindex $outputs end] [lsearch -all -inline $outputs sel*]
} -result {31 band5 trim0 reg_rdata7 reg_rdata0 run lol {}}

test deck-choice-unknown "an unknown wrapper choice fails" -body {
    controller::deck [file join $cases logic_bench_fail.txt] {} nokit
} -returnCodes error -result {no controller wrapper nokit (choices: cosim, readout, hold)}

test deck-hold "the hold view drives the hold code and servo, most significant first" -body {
    set text [controller::deck [file join $cases logic_bench_fail.txt] {} hold]
    regexp {Actl_hold_out \[[^\]]*\] \[([^\]]*)\]} $text -> outputs
    regexp {Actl_hold_in \[([^\]]*)\]} $text -> inputs
    list [llength $outputs] [lindex $outputs 0] [lindex $outputs 6] [lindex $outputs 7] [lindex $outputs end] \
         [llength $inputs] [lindex $inputs end]
} -result {9 hold_code6 hold_code0 hold_up hold_down 23 0}

# Instance, model and digital node names of a deck's lines
proc deck_names {text} {
    set names {}
    foreach line [split $text \n] {
        if {[regexp {^(A\S+) \[([^\]]*)\] \[([^\]]*)\] (\S+)$} $line -> instance first second -]} {
            lappend names $instance
            foreach node [concat $first $second] {
                if {[string match *_in_* $node] || [string match *_out_* $node]} { lappend names $node }
            }
        } elseif {[regexp {^\.model (\S+) } $line -> model]} {
            lappend names $model
        }
    }
    return [lsort -unique $names]
}

test deck-both "the hold view and the main view share no instance, model or digital node" -body {
    set library [file join $cases logic_bench_fail.txt]
    set main [deck_names [controller::deck $library]]
    set hold [deck_names [controller::deck $library {} hold]]
    set readout [deck_names [controller::deck $library {} readout]]
    set shared {}
    foreach name $hold {
        if {$name in $main || $name in $readout} { lappend shared $name }
    }
    list [llength $main] [llength $hold] $shared
} -result {59 38 {}}

# Output bits of a wrapper, most significant first, as its port map
# assigns them
proc wrapper_outputs {source} {
    set in [open [file join $controller::root $source]]
    set text [read $in]
    close $in
    set bits {}
    foreach {- port high low} [regexp -all -inline -line {\.(\w+)\s*\(outputs\[(\d+)(?::(\d+))?\]\)} $text] {
        if {$low eq {}} {
            dict set bits $high $port
            continue
        }
        for {set bit $high} {$bit >= $low} {incr bit -1} {
            dict set bits $bit $port[expr {$bit - $low}]
        }
    }
    return [lmap bit [lsort -integer -decreasing [dict keys $bits]] {dict get $bits $bit}]
}

test wrapper-lists "each output list matches its wrapper's port map bit for bit" -body {
    lmap choice {cosim readout hold} {
        lassign [controller::wrapper $choice] source - list
        expr {[join [wrapper_outputs $source]] eq [join [set controller::$list]]}
    }
} -result {1 1 1}

test wrapper-width "the readout vector stays within the 31 bits the shim keeps" -body {
    list [llength $controller::readout_outputs] [llength $controller::outputs] [llength $controller::hold_outputs] \
         [llength $controller::inputs]
} -result {31 30 9 23}

# Input bits of a wrapper, most significant first, as its port map
# assigns them
proc wrapper_inputs {source} {
    set in [open [file join $controller::root $source]]
    set text [read $in]
    close $in
    set bits {}
    foreach {- port high low} [regexp -all -inline -line {\.(\w+)\s*\(inputs\[(\d+)(?::(\d+))?\]\)} $text] {
        if {$low eq {}} {
            dict set bits $high $port
            continue
        }
        for {set bit $high} {$bit >= $low} {incr bit -1} {
            dict set bits $bit $port[expr {$bit - $low}]
        }
    }
    return [lmap bit [lsort -integer -decreasing [dict keys $bits]] {dict get $bits $bit}]
}

test wrapper-inputs "every wrapper takes the input list bit for bit, hold_above last" -body {
    lmap choice {cosim readout hold} {
        lassign [controller::wrapper $choice] source
        expr {[join [wrapper_inputs $source]] eq [join $controller::inputs]}
    }
} -result {1 1 1}

test library-unknown "an unknown wrapper choice builds nothing" -body {
    set folder [makeDirectory library_unknown]
    list [catch {controller::library $folder nokit} message] $message [glob -nocomplain -directory $folder *]
} -result {1 {no controller wrapper nokit (choices: cosim, readout, hold)} {}}

# Build cache keys
test build-key "the key follows the command and every byte of every input" -body {
    set folder [makeDirectory build_key]
    set first [makeFile "module a; endmodule" a.sv $folder]
    set second [makeFile "module b; endmodule" b.sv $folder]
    set key [controller::build_key "ngspice vlnggen a.sv b.sv" [list $first $second]]
    set same [controller::build_key "ngspice vlnggen a.sv b.sv" [list $first $second]]
    set command [controller::build_key "ngspice vlnggen b.sv a.sv" [list $first $second]]
    set order [controller::build_key "ngspice vlnggen a.sv b.sv" [list $second $first]]
    makeFile "module b; endmodule " b.sv $folder
    set byte [controller::build_key "ngspice vlnggen a.sv b.sv" [list $first $second]]
    list [regexp {^[0-9a-f]{40}$} $key] [expr {$key eq $same}] [expr {$key ne $command}] [expr {$key ne $order}] [expr {$key ne $byte}]
} -result {1 1 1 1 1}

test build-key-missing "a missing input fails" -body {
    controller::build_key "ngspice vlnggen" [list [file join [temporaryDirectory] no_such.sv]]
} -returnCodes error -match glob -result {cannot read *no_such.sv}

# Stimuli
test drive-steps "each change of level is one step of the right sign" -body {
    controller::drive en en 0 {1e-9 1 2e-9 1 3e-9 0}
} -result "Ben en 0 V={vdd}*(0+0.5*(1+tanh((time-1e-09)/9.10332e-12))-0.5*(1+tanh((time-3e-09)/9.10332e-12)))\n"

test manual-data "write data carries N, band and trim on consecutive cycles" -body {
    set text [controller::manual_start 2e-9 4e-9 17 45 19]
    set steps {}
    foreach bit {5 4 0} {
        regexp -line "^Breg_wdata$bit .*$" $text line
        lappend steps [regexp -all -inline {[+-]0\.5\*\(1\+tanh\(\(time-[0-9.e-]+} $line]
    }
    set steps
} -result {{+0.5*(1+tanh((time-1.2e-08 -0.5*(1+tanh((time-2e-08} {+0.5*(1+tanh((time-1.2e-08 -0.5*(1+tanh((time-1.6e-08 +0.5*(1+tanh((time-2e-08 -0.5*(1+tanh((time-2.4e-08} {+0.5*(1+tanh((time-1.2e-08 -0.5*(1+tanh((time-2.4e-08}}

test manual-reset "reset falls ahead of the supply ramp and is released on the falling edge after the first reference edge" -body {
    regexp -line {^Breset_n reset_n 0 V=\{vdd\}\*\(1-0\.5\*\(1\+tanh\(\(time-([0-9.e-]+)\)/[0-9.e-]+\)\)\+0\.5\*\(1\+tanh\(\(time-([0-9.e-]+)\)} \
        [controller::manual_start 2e-9 4e-9 17 45 19] -> fall release
    list $fall $release
} -result {2e-11 4e-09}

test manual-range "N outside 14 to 18 fails" -body {
    controller::manual_start 2e-9 4e-9 19 45 19
} -returnCodes error -result {N = 19 is outside 14 to 18}

cleanupTests
