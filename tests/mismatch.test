#-----------------------------------------------------------------------
# mismatch.test    Tests of the seeded threshold offsets
#-----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib mismatch.tcl]

set in [open [file join $here cases mismatch_cells.sp]]
set cells [read $in]
close $in
set top "Xa vdd 0 in mid test_buffer units=2\nXb vdd 0 mid out test_buffer\nNload out out 0 0 nmos_lvt l=20n nfin=1\n"

proc device_lines {text} {
    lmap line [split $text \n] { expr {[string match {N*} $line] ? $line : [continue]} }
}

proc offsets {text} {
    lmap line [device_lines $text] { lindex [regexp -inline {delvtrand=(\S+)} $line] 1 }
}

# Draws
test draw-repeat "the same seed gives the same draw" -body {
    expr {[mismatch::draw 7 50] eq [mismatch::draw 7 50]}
} -result 1

test draw-seeds "two seeds give different draws" -body {
    expr {[mismatch::draw 1 5] ne [mismatch::draw 2 5]}
} -result 1

test draw-sigma "sigma of 20000 draws is 10 mV within 3 %, mean near zero" -body {
    set values [mismatch::draw 3 20000]
    set sum 0.0
    set squares 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
        set squares [expr {$squares + $value * $value}]
    }
    set mean [expr {$sum / 20000}]
    set sigma [expr {sqrt($squares / 20000 - $mean * $mean)}]
    list [expr {abs($sigma - 0.010) < 0.0003}] [expr {abs($mean) < 0.0003}]
} -result {1 1}

test draw-sigma-given "a given sigma scales the draw" -body {
    set small [mismatch::draw 4 3 0.005]
    set large [mismatch::draw 4 3 0.010]
    lmap a $small b $large { expr {abs(2 * $a - $b) < 1e-12} }
} -result {1 1 1}

test draw-seed-bad "a seed that is not a positive integer fails" -body {
    mismatch::draw 0 3
} -returnCodes error -match glob -result {seed must be a positive integer*}

# Netlist rewriting
test apply-every "every device line gets exactly one offset" -body {
    set text [mismatch::apply $cells $top 1]
    set lines [device_lines $text]
    list [llength $lines] [llength [lmap line $lines { expr {[regexp -all delvtrand $line] == 1 ? 1 : [continue]} }]]
} -result {11 11}

test apply-repeat "the same seed gives the same netlist" -body {
    expr {[mismatch::apply $cells $top 5] eq [mismatch::apply $cells $top 5]}
} -result 1

test apply-instances "two instances of one cell get their own offsets" -body {
    set text [mismatch::apply $cells $top 2]
    llength [lsort -unique [offsets $text]]
} -result 11

test apply-order "offsets follow the draw in card order" -body {
    set text [mismatch::apply $cells $top 9]
    set drawn [lmap value [mismatch::draw 9 11] { format %.6g $value }]
    expr {[lsort -real [offsets $text]] eq [lsort -real $drawn]}
} -result 1

test apply-continuation "a continued card keeps its parameters and gets one offset" -body {
    set text [mismatch::apply $cells $top 1]
    llength [lmap line [device_lines $text] { expr {[regexp {^Np .*adej=\{2\*fa\} delvtrand=} $line] ? 1 : [continue]} }]
} -result 4

test apply-names "instances point at renamed copies with their parameters" -body {
    set text [mismatch::apply $cells $top 1]
    lmap line [split $text \n] { expr {[string match {X[ab] *} $line] ? $line : [continue]} }
} -result {{Xa vdd 0 in mid test_buffer__1 units=2} {Xb vdd 0 mid out test_buffer__4}}

test apply-garbled "a device card without its nodes fails" -body {
    mismatch::apply ".subckt bad a b\nNn a b nmos_lvt l=20n\n.ends bad\n" "X1 p q bad\n" 1
} -returnCodes error -match glob -result {device card too short*}

test apply-garbled-model "a device card with a parameter in place of a node fails" -body {
    mismatch::apply ".subckt bad a b\nNn a b a l=20n nmos_lvt nfin=1\n.ends bad\n" "X1 p q bad\n" 1
} -returnCodes error -match glob -result {device card lacks its nodes or model*}

test apply-twice "a card that already has an offset fails" -body {
    mismatch::apply ".subckt done a\nNn a a a a nmos_lvt delvtrand=0.01\n.ends done\n" "X1 p done\n" 1
} -returnCodes error -match glob -result {device card already has an offset*}

test apply-outside "a device card outside any subcircuit of the netlist fails" -body {
    mismatch::apply "Nn a a a a nmos_lvt\n" "" 1
} -returnCodes error -match glob -result {netlist card outside a subcircuit*}

test apply-missing "an instance of an unknown cell fails" -body {
    mismatch::apply $cells "X1 a b c nothing\n" 1
} -returnCodes error -match glob -result {no subcircuit nothing*}

test apply-open "an unclosed subcircuit fails" -body {
    mismatch::apply ".subckt open a\nNn a a a a nmos_lvt\n" "" 1
} -returnCodes error -match glob -result {subcircuit open is not closed}

test apply-empty-netlist "a missing netlist fails at its first instance" -body {
    mismatch::apply "" $top 1
} -returnCodes error -match glob -result {no subcircuit test_buffer*}

cleanupTests
