#-----------------------------------------------------------------------
# wire.test    Tests of the wire-load study's rows and margins
#-----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib wire.tcl]

proc case {name} {
    set in [open [file join $::here cases $name]]
    set text [read $in]
    close $in
    return $text
}

set config [case wire_rows.toml]
set rows [wire::rows $config configuration]

proc row {name} {
    foreach row $::rows {
        if {[dict get $row name] eq $name} { return $row }
    }
    error "no row $name"
}

#-----------------------------------------------------------------------
# Configuration
#-----------------------------------------------------------------------
test rows-limits "rows keep their bench, quantity and limits" -body {
    lmap row $rows {list [dict get $row name] [dict get $row bench] [dict get $row quantity] [dict get $row min] [dict get $row max]}
} -result {{ring_low ring f_low_ghz {} 3.5} {duty ring duty_pct 48.5 51.5} {spread seeds spread_ps {} 3} {rules_count rules failures {} 0}}

test rows-conditions "corners and at are read as lists" -body {
    list [dict get [row duty] at] [dict get [row spread] corners] [dict get [row ring_low] corners]
} -result {{temp {-40 125}} tt {}}

test rows-garbled "a limit that is not a number fails" -body {
    wire::rows "\[\[spec\]\]\nname = \"x\"\nfigure = \"a.b\"\nmax = 1.5.2\n" test
} -returnCodes error -match glob -result {value not understood: 1.5.2}

test rows-figure "a figure without its bench fails" -body {
    wire::rows "\[\[spec\]\]\nname = \"x\"\nfigure = \"lonely\"\nmax = 1\n" test
} -returnCodes error -match glob -result {*is not BENCH.NAME}

test rows-unclosed "an unclosed list fails" -body {
    wire::entries "\[\[bench\]\]\nname = \"a\"\ncell = \[\"x\",\n" bench
} -returnCodes error -match glob -result {unclosed value of cell*}

test benches-corners "benches with corners and the corner names" -body {
    list [wire::benches $config] [wire::corners $config]
} -result {{ring seeds} {tt ss}}

test plan-skips "pairs that no row needs are skipped" -body {
    wire::plan $rows [wire::benches $config] [wire::corners $config]
} -result {{{ring tt} {ring ss} {seeds tt}} {{seeds ss}}}

test command-double "the double load is added with --at" -body {
    list [wire::command c.toml ring ss out {}] [wire::command c.toml ring ss out 0.30e-15]
} -result {{signoff sim c.toml ring --corner ss --out out -j 1} {signoff sim c.toml ring --corner ss --out out -j 1 --at cwire=0.30e-15}}

#-----------------------------------------------------------------------
# Run files
#-----------------------------------------------------------------------
test values-read "values are grouped by row and corner" -body {
    wire::values [case wire_values.csv]
} -result {{ring_low tt} 3.1 {duty tt} {50.2 51.1} {duty ss} 48.9}

test values-header "a values file with another header fails" -body {
    wire::values "name,value\nduty,50\n"
} -returnCodes error -match glob -result {*unknown header*}

test values-garbled "a short values line fails" -body {
    wire::values "row,where,value,unit,netlist\nduty,tt,50.2\n"
} -returnCodes error -match glob -result {values line not understood*}

test faults-point "a point whose run stopped is a fault" -body {
    wire::faults [case wire_sim.log] ring
} -result {{tt temp=125 cwire=3e-16: the command of bench ring printed: Error: timestep too small; see build/ring/tt/command.log}}

test faults-unfinished "a log without its last line is a fault" -body {
    wire::faults "ring tt: f_low_ghz=3.1\n" ring
} -result {{signoff sim did not finish}}

test faults-empty "a log that names no run is a fault" -body {
    wire::faults "Not a sign-off.\n" ring
} -result {{no run of bench ring was reported}}

test times-read "wall and CPU seconds from the time file" -body {
    wire::times [case wire_time.txt]
} -match glob -result {wall 1021.50 cpu 1016.3*}

test times-garbled "a garbled time line fails" -body {
    wire::times "1021.5 abc 4\n"
} -returnCodes error -match glob -result {time line not understood*}

#-----------------------------------------------------------------------
# Margins
#-----------------------------------------------------------------------
test margin-max "margin below a maximum" -body {
    wire::margin 1.25 {} 1.5
} -result 0.25

test margin-min "margin above a minimum, negative when not met" -body {
    list [wire::margin 62 55 {}] [wire::margin 50 55 {}]
} -result {7 -5}

test margin-two-sided "a two-sided limit takes the nearer end" -body {
    list [wire::margin 51.2 48.5 51.5] [wire::margin 49.0 48.5 51.5] [wire::margin 52.0 48.5 51.5]
} -match glob -result {0.2999* 0.5 -0.5}

test margin-garbled "a figure that is not a number fails" -body {
    wire::margin 5,3 {} 10
} -returnCodes error -result {figure "5,3" is not a number}

test margin-nan "a NaN figure fails" -body {
    wire::margin NaN {} 10
} -returnCodes error -result {figure "NaN" is not a number}

test worst-two-values "the value with the least margin is the figure" -body {
    wire::worst [row duty] {50.2 51.1}
} -match glob -result {51.1 0.39999*}

test worst-missing "a row with no figure fails" -body {
    wire::worst [row duty] {}
} -returnCodes error -result {no figure}

test lost-share "margin lost and its share" -body {
    wire::lost 2.0 0.5
} -result {1.5 75.0}

test lost-failing "a row already failing has no share" -body {
    wire::lost -0.5 -1.0
} -result {0.5 {}}

test limit-text "limits in words, through the README table's wording" -body {
    list [results::limit [row ring_low]] [results::limit [row duty]] [results::limit [row rules_count]]
} -result {{at most 3.5 GHz} {48.5 to 51.5 %} {at most 0}}

test notes-read "numbers from note lines" -body {
    wire::notes "note: N = 14, lock at vctrl 0.3512 V, Kvco there 1.234 GHz/V\nnote: N = 18, lock at vctrl 0.37 V, Kvco there 1.3 GHz/V\n" \
        {N = 18, lock at vctrl \S+ V, Kvco there (\S+) GHz/V}
} -result 1.3

test notes-garbled "a note value that is not a number fails" -body {
    wire::notes "note: Kvco nan GHz/V, trim 3\n" {Kvco (\S+) GHz/V}
} -returnCodes error -match glob -result {note value "nan" is not a number*}

cleanupTests
