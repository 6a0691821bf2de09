#-----------------------------------------------------------------------
# divider.test    Tests of the divider bench's edge counts
#-----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib divider.tcl]

# Ring edges every 250 ps from 1 ns, and an output edge 30 ps after
# every modulus-th ring edge.
proc ring {count} {
    set result {}
    for {set k 0} {$k < $count} {incr k} { lappend result [expr {1e-9 + $k * 250e-12}] }
    return $result
}

proc output {ring modulus} {
    set result {}
    for {set k $modulus} {$k <= [llength $ring]} {incr k $modulus} {
        lappend result [expr {[lindex $ring [expr {$k - 1}]] + 30e-12}]
    }
    return $result
}

# Known signals
test count-two "one output edge per two ring edges counts 2 each time" -body {
    set r [ring 9]
    divider::count $r [output $r 2] 2
} -result {counts {2 2 2 2} tail 1 good 1}

test count-eighteen "a divide-by-18 output counts 18" -body {
    set r [ring 40]
    divider::count $r [output $r 18] 18
} -result {counts {18 18} tail 4 good 1}

test count-factor "a divide-by-4 output fails a divide-by-2 check" -body {
    set r [ring 17]
    dict get [divider::count $r [output $r 4] 2] good
} -result 0

test count-half "a divide-by-7 output fails a divide-by-14 check" -body {
    set r [ring 30]
    dict get [divider::count $r [output $r 7] 14] counts
} -result {7 7 7 7}

# Missing and extra edges
test count-missing "a missing output edge gives a double period" -body {
    set r [ring 60]
    set out [lreplace [output $r 14] 1 1]
    divider::count $r $out 14
} -result {counts {14 28 14} tail 4 good 0}

test count-missing-last "a missing last edge shows in the tail" -body {
    set r [ring 40]
    set out [lrange [output $r 18] 0 0]
    divider::count $r $out 18
} -result {counts 18 tail 22 good 0}

test count-none "no output edge at all is a miscount" -body {
    set r [ring 10]
    divider::count $r {} 2
} -result {counts {} tail 10 good 0}

test count-extra "an extra output edge splits a period" -body {
    set r [ring 9]
    set out [lsort -real [concat [output $r 2] [expr {[lindex $r 4] + 30e-12}]]]
    divider::count $r $out 2
} -result {counts {2 2 1 1 2} tail 1 good 0}

test count-seventeen "a period one ring cycle short fails" -body {
    set r [ring 40]
    set out [list [expr {[lindex $r 17] + 30e-12}] [expr {[lindex $r 34] + 30e-12}]]
    divider::count $r $out 18
} -result {counts {18 17} tail 5 good 0}

test count-early "an output edge before its ring edge counts one less" -body {
    set r [ring 5]
    set out [list [expr {[lindex $r 1] - 30e-12}]]
    divider::count $r $out 2
} -result {counts 1 tail 4 good 0}

test count-before "an output edge before the first ring edge counts 0" -body {
    set r [ring 5]
    divider::count $r [concat 0.5e-9 [output $r 2]] 2
} -result {counts {0 2 2} tail 1 good 0}

# Garbled input
test count-text "a ring edge that is not a number fails" -body {
    divider::count {1e-9 abc 2e-9 3e-9} {} 2
} -returnCodes error -result {ring edge "abc" is not a time}

test count-order "output edges out of order fail" -body {
    divider::count [ring 10] {2e-9 1.5e-9} 2
} -returnCodes error -match glob -result {output edges are not in rising order*}

test count-short "too few ring edges for one period fail" -body {
    divider::count [ring 10] {} 14
} -returnCodes error -result {10 ring edges cannot show a period of 14}

test count-modulus "a modulus of zero fails" -body {
    divider::count [ring 10] {} 0
} -returnCodes error -match glob -result {modulus "0" is not*}

test count-nan "a NaN edge fails" -body {
    divider::count [list 1e-9 NaN 3e-9] {} 1
} -returnCodes error -match glob -result {ring edge "NaN" is not a time}

# Band lines of the log
test runs-read "band lines are read in order" -body {
    set in [open [file join $here cases divider_bands.log]]
    set log [read $in]
    close $in
    divider::runs $log
} -result {{32 search 3.28637E+09} {16 search 4.78017E+09} {18 count 4.53213E+09}}

test runs-none "a log without band lines fails" -body {
    divider::runs "retry 12 at a step of 1.5e-12\n"
} -returnCodes error -result {the log has no band runs}

test runs-code "a band code out of range fails" -body {
    divider::runs "band 64 search 3e9\n"
} -returnCodes error -match glob -result {band line has no band code*}

test runs-frequency "a band line without a frequency fails" -body {
    divider::runs "band 12 count failed\n"
} -returnCodes error -match glob -result {band line has no frequency*}

test runs-fields "a cut band line fails" -body {
    divider::runs "band 12 count\n"
} -returnCodes error -match glob -result {band line has 3 fields*}

cleanupTests
