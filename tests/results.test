#-----------------------------------------------------------------------
# results.test    Tests of the README results table
#-----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. doc results.tcl]

set config {
[[spec]]
name   = "lock"
figure = "loop.lock_error_ps"
max    = 10
unit   = "ps"
about  = "Phase error"

[[spec]]
name   = "band_high"
figure = "oscillator.f_high_ghz"
min    = 4.5
unit   = "GHz"
about  = "Highest band"
}

test rows-read "rows keep their name, figure and limits" -body {
    lmap row [results::rows $config] {list [dict get $row name] [dict get $row max] [dict get $row min]}
} -result {{lock 10 {}} {band_high {} 4.5}}

test rows-garbled "a limit that is not a number fails" -body {
    results::rows "\[\[spec\]\]\nname = \"x\"\nfigure = \"a.b\"\nmax = ten\n"
} -returnCodes error -match glob -result {row limit max*}

test values-header "a values file with another header fails" -body {
    results::values "name,value\nlock,1\n"
} -returnCodes error -match glob -result {*unknown header*}

test values-garbled "a short values line fails" -body {
    results::values "row,where,value,unit,netlist\nlock,tt,3.2\n"
} -returnCodes error -match glob -result {values line not understood*}

set csv "row,where,value,unit,netlist\nlock,tt,3.2,ps,schematic\nlock,tt,8.1,ps,schematic\nlock,ss,9.0,ps,schematic\nband_high,tt,4.9,GHz,schematic\nband_high,tt,4.6,GHz,schematic\n"

test worst-max "a row with a max reads its highest value at each corner" -body {
    set rows [results::rows $config]
    set values [results::values $csv]
    list [results::worst [lindex $rows 0] [dict get $values lock] tt] [results::worst [lindex $rows 0] [dict get $values lock] ss]
} -result {8.1 9.0}

test worst-max-order "the highest value wins in either order" -body {
    set rows [results::rows $config]
    set values [results::values "row,where,value,unit,netlist\nlock,tt,8.1,ps,schematic\nlock,tt,3.2,ps,schematic\n"]
    results::worst [lindex $rows 0] [dict get $values lock] tt
} -result 8.1

test worst-min "a row with only a min reads its lowest value" -body {
    set rows [results::rows $config]
    set values [results::values $csv]
    results::worst [lindex $rows 1] [dict get $values band_high] tt
} -result 4.6

set window "\[\[spec\]\]\nname = \"duty\"\nfigure = \"c.duty_pct\"\nmin = 48.5\nmax = 51.5\nunit = \"%\"\n"

test worst-both-low "a row with both limits reads the value nearest or past either limit, in either order" -body {
    set row [lindex [results::rows $window] 0]
    list [results::worst $row [dict get [results::values "row,where,value,unit,netlist\nduty,ff,47.45,%,schematic\nduty,ff,47.88,%,schematic\n"] duty] ff] \
        [results::worst $row [dict get [results::values "row,where,value,unit,netlist\nduty,ff,47.88,%,schematic\nduty,ff,47.45,%,schematic\n"] duty] ff]
} -result {47.45 47.45}

test worst-both-sides "a row with both limits weighs the high side against the low side, in either order" -body {
    set row [lindex [results::rows $window] 0]
    list [results::worst $row [dict get [results::values "row,where,value,unit,netlist\nduty,tt,49.0,%,schematic\nduty,tt,51.2,%,schematic\n"] duty] tt] \
        [results::worst $row [dict get [results::values "row,where,value,unit,netlist\nduty,tt,51.2,%,schematic\nduty,tt,49.0,%,schematic\n"] duty] tt] \
        [results::worst $row [dict get [results::values "row,where,value,unit,netlist\nduty,tt,48.7,%,schematic\nduty,tt,51.2,%,schematic\n"] duty] tt]
} -result {51.2 51.2 48.7}

test worst-missing "a corner without a figure stays empty" -body {
    set rows [results::rows $config]
    set values [results::values $csv]
    results::worst [lindex $rows 1] [dict get $values band_high] ff
} -result {}

test splice-markers "a README without markers fails" -body {
    results::splice "# FCPLL\n" "| a |\n"
} -returnCodes error -result {README has no results markers}

test worst-text "a value that is not a number is shown, not dropped" -body {
    set rows [results::rows $config]
    set values [results::values "row,where,value,unit,netlist\nlock,tt,3.2,ps,schematic\nlock,tt,failed,ps,schematic\n"]
    results::worst [lindex $rows 0] [dict get $values lock] tt
} -result failed

test merge-later "a later run replaces its own corners and keeps the others" -body {
    set earlier [results::values "row,where,value,unit,netlist\nlock,tt,2.5,ps,schematic\nlock,ss,,ps,schematic\n"]
    set later [results::values "row,where,value,unit,netlist\nlock,ss,3.9,ps,schematic\n"]
    lsort -index 0 [dict get [results::merge $earlier $later] lock]
} -result {{ss 3.9 schematic} {tt 2.5 schematic}}

cleanupTests
