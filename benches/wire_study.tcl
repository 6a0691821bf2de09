#-----------------------------------------------------------------------
# wire_study.tcl    Every corner bench at single and double wire load
#-----------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib wire.tcl]
cd $root

set config    signoff/fcpll.toml
set limits    signoff/fcpll.limits.toml
set study     build/wire-study
set table     doc/wire_study.rst
set loads     {x1 {} x2 0.30e-15}
set labels    {x1 {0.15 fF} x2 {0.30 fF}}

lassign $argv mode jobs
if {$mode ni {run table}} {
    puts stderr "usage: tclsh benches/wire_study.tcl run JOBS | table"
    exit 2
}

#-----------------------------------------------------------------------
# Rows and runs
#-----------------------------------------------------------------------
proc slurp {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

proc spill {path text} {
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

set own_text [slurp $config]
set limit_text [slurp $limits]
set rows [concat [wire::rows $limit_text specification] [wire::rows $own_text configuration]]
set benches [wire::benches $own_text]
set corners [wire::corners $limit_text]
lassign [wire::plan $rows $benches $corners] runs skipped

# Bench minutes set the order, so the longest runs start first.
set minutes [dict create]
foreach entry [wire::entries $own_text bench] {
    set length 10
    if {[dict exists $entry minutes]} { set length [wire::value [dict get $entry minutes]] }
    dict set minutes [wire::value [dict get $entry name]] $length
}

proc folder {load bench corner} {
    return [file join $::study $load $bench-$corner]
}

#-----------------------------------------------------------------------
# Parallel runs
#-----------------------------------------------------------------------
proc start {job} {
    global config running
    lassign $job load cwire bench corner
    set dir [folder $load $bench $corner]
    file delete -force $dir
    file mkdir $dir
    set command [wire::command $config $bench $corner [file join $dir out] $cwire]
    spill [file join $dir command.txt] "[join $command]\n"
    set log [open [file join $dir sim.log] w]
    set channel [open |[list /usr/bin/time -f "%e %U %S" -o [file join $dir time.txt] {*}$command 2>@1] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $channel $log $dir]
    dict set running $channel $job
    puts "started $load $bench $corner"
}

proc collect {channel log dir} {
    global running finished
    puts -nonewline $log [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set code 0
    if {[catch {close $channel} message options]} {
        set code [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $code]} { set code 1 }
    }
    close $log
    spill [file join $dir exit.txt] "$code\n"
    set job [dict get $running $channel]
    dict unset running $channel
    lappend finished $job
    lassign $job load cwire bench corner
    puts "finished $load $bench $corner, exit $code"
}

if {$mode eq "run"} {
    if {![string is integer -strict $jobs] || $jobs < 1} {
        puts stderr "the job count must be a positive whole number, not \"$jobs\""
        exit 2
    }
    file mkdir $study
    set queue {}
    dict for {load cwire} $loads {
        foreach pair $runs {
            lassign $pair bench corner
            lappend queue [list $load $cwire $bench $corner [dict get $minutes $bench] [expr {$corner eq "tt"}]]
        }
    }
    set queue [lsort -integer -decreasing -index 5 $queue]
    set queue [lsort -integer -decreasing -index 4 $queue]
    spill [file join $study commit.txt] "[exec git rev-parse --short HEAD]\n"
    set started [clock seconds]
    set running [dict create]
    set finished {}
    while {[llength $queue] > 0 || [dict size $running] > 0} {
        while {[llength $queue] > 0 && [dict size $running] < $jobs} {
            start [lindex $queue 0]
            set queue [lrange $queue 1 end]
        }
        vwait finished
    }
    spill [file join $study wall.txt] "[expr {[clock seconds] - $started}]\n"
}

#-----------------------------------------------------------------------
# Run results
#-----------------------------------------------------------------------
# Each finished run leaves sim.log, exit.txt, time.txt and the values of
# signoff sim. A run with a fault, or without these files, fails every
# figure that it should have given.
proc result {load bench corner} {
    set dir [folder $load $bench $corner]
    set result [dict create values {} faults {} wall {} cpu {} log {}]
    foreach name {sim.log exit.txt time.txt out/spec/values.csv} {
        if {![file readable [file join $dir $name]]} {
            dict lappend result faults "$name is missing"
        }
    }
    if {[dict get $result faults] ne ""} { return $result }
    set log [slurp [file join $dir sim.log]]
    dict set result faults [wire::faults $log $bench]
    if {[catch {wire::values [slurp [file join $dir out/spec/values.csv]]} values]} {
        dict lappend result faults $values
        set values {}
    }
    dict set result values $values
    if {[catch {wire::times [slurp [file join $dir time.txt]]} times]} {
        dict lappend result faults $times
    } else {
        dict set result wall [dict get $times wall]
        dict set result cpu [dict get $times cpu]
    }
    set notes {}
    foreach path [glob -nocomplain -directory [file join $dir out spec $bench] */command.log] {
        append notes [slurp $path]
    }
    dict set result log $notes
    return $result
}

set results [dict create]
dict for {load cwire} $loads {
    foreach pair $runs {
        lassign $pair bench corner
        dict set results $load $bench $corner [result $load $bench $corner]
    }
}

proc number {value} {
    if {$value eq ""} { return "" }
    return [format %.4g $value]
}

#-----------------------------------------------------------------------
# Row table
#-----------------------------------------------------------------------
set sources {model model model_seeds model}
set lines {}
set failed {}
set losing {}
set compact [dict create]
foreach row $rows {
    set bench [dict get $row bench]
    if {$bench ni $benches} continue
    set own [dict get $row corners]
    if {$own eq ""} { set own $corners }
    set source schematic
    if {[dict exists $sources $bench]} { set source [dict get $sources $bench] }
    foreach corner $own {
        set cells {}
        set margins {}
        foreach load [dict keys $loads] {
            set run [dict get $results $load $bench $corner]
            set values {}
            if {[dict exists $run values [list [dict get $row name] $corner]]} {
                set values [dict get $run values [list [dict get $row name] $corner]]
            }
            if {[dict get $run faults] ne ""} {
                lappend cells failed {}
                lappend margins {}
                lappend failed "[dict get $labels $load] $bench $corner: [join [dict get $run faults] {; }]"
            } elseif {[catch {wire::worst $row $values} worst]} {
                lappend cells failed {}
                lappend margins {}
                lappend failed "[dict get $labels $load] [dict get $row name] $corner: $worst"
            } else {
                lassign $worst value margin
                lappend cells [number $value] [number $margin]
                lappend margins $margin
            }
        }
        lassign $margins single double
        set lost {}
        set share {}
        if {$single ne "" && $double eq "" && ![dict get $row stretch]} {
            lappend losing "[dict get $row name] $corner has no figure at 0.30 fF"
        }
        if {$single ne "" && $double ne ""} {
            lassign [wire::lost $single $double] lost share
            if {[dict get $row stretch]} {
                # stretch rows gate nothing
            } elseif {$double < 0} {
                lappend losing "[dict get $row name] $corner fails at 0.30 fF"
            } elseif {$share ne "" && $share >= 50} {
                lappend losing "[dict get $row name] $corner loses [format %.0f $share] % of its margin"
            }
        }
        set name [dict get $row name]
        if {[dict get $row stretch]} { append name " (stretch)" }
        dict set compact $name limit [results::limit $row]
        dict set compact $name $corner "[lindex $cells 0] / [lindex $cells 2]"
        lappend lines [list $name [results::limit $row] $corner {*}$cells [number $lost] \
            [expr {$share eq "" ? "" : [format %.0f $share]}] $source]
    }
}
set headings {Row Limit Corner {0.15 fF} Margin {0.30 fF} Margin Lost {Lost %} Source}

#-----------------------------------------------------------------------
# Oscillator gain table
#-----------------------------------------------------------------------
# The oscillator bench notes the gain of the band nearest 4.5 GHz, the
# model bench the gain at the lock point of each N, and the loop bench
# the gain at N = 18 with the cycles that the settling run took.
set gains {
    oscillator {Kvco of the band nearest 4.5 GHz, oscillator bench (GHz/V)} {Kvco ([0-9.eE+-]+) GHz/V}
    model      {Kvco at the lock point for N = 14, model bench (GHz/V)}     {N = 14, lock at vctrl \S+ V, Kvco there (\S+) GHz/V}
    model      {Kvco at the lock point for N = 18, model bench (GHz/V)}     {N = 18, lock at vctrl \S+ V, Kvco there (\S+) GHz/V}
    model      {Lock point vctrl for N = 18, model bench (V)}               {N = 18, lock at vctrl (\S+) V}
    loop       {Kvco at the lock point for N = 18, loop bench (GHz/V)}      {Kvco (\S+) GHz/V, trim}
    loop       {Settling run length, loop bench (cycles)}                   {settled after (\d+) compared cycles}
}
set gain_lines {}
foreach {bench label pattern} $gains {
    foreach corner $corners {
        if {[list $bench $corner] ni $runs} continue
        set cells {}
        foreach load [dict keys $loads] {
            set run [dict get $results $load $bench $corner]
            if {[catch {wire::notes [dict get $run log] $pattern} found] || [llength $found] != 1} {
                lappend cells failed
                lappend failed "[dict get $labels $load] $bench $corner: no single note for \"$label\""
            } else {
                lappend cells [number [lindex $found 0]]
            }
        }
        set change {}
        if {"failed" ni $cells} {
            lassign $cells single double
            set change [format %+.1f [expr {100.0 * ($double - $single) / $single}]]
        }
        lappend gain_lines [list $label $corner {*}$cells $change]
    }
}
set gain_headings {Quantity Corner {0.15 fF} {0.30 fF} {Change %}}

#-----------------------------------------------------------------------
# Run table
#-----------------------------------------------------------------------
set run_lines {}
set cpu 0.0
foreach pair $runs {
    lassign $pair bench corner
    foreach load [dict keys $loads] {
        set run [dict get $results $load $bench $corner]
        set state [expr {[dict get $run faults] eq "" ? "ran" : "failed"}]
        if {[dict get $run cpu] ne ""} { set cpu [expr {$cpu + [dict get $run cpu]}] }
        lappend run_lines [list $bench $corner [lindex [dict get $labels $load] 0] \
            [expr {[dict get $run wall] eq "" ? "" : [format %.1f [expr {[dict get $run wall] / 60.0}]]}] \
            [expr {[dict get $run cpu] eq "" ? "" : [format %.1f [expr {[dict get $run cpu] / 60.0}]]}] $state]
    }
}
set run_headings {Bench Corner {Wire (fF)} {Wall (min)} {CPU (min)} Result}

#-----------------------------------------------------------------------
# Printed and written tables
#-----------------------------------------------------------------------
proc columns {headings lines} {
    set widths [lmap heading $headings { string length $heading }]
    foreach line $lines {
        set widths [lmap width $widths cell $line { expr {max($width, [string length $cell])} }]
    }
    set text ""
    foreach line [list $headings {*}$lines] {
        append text [string trimright [join [lmap width $widths cell $line { format "%-*s" $width $cell }] "  "]] \n
    }
    return $text
}

proc list_table {headings lines widths} {
    set text ".. list-table::\n   :header-rows: 1\n   :widths: $widths\n\n"
    foreach line [list $headings {*}$lines] {
        set first 1
        foreach cell $line {
            append text [expr {$first ? "   * - " : "     - "}] $cell \n
            set first 0
        }
    }
    return $text
}

set commit unknown
if {[file readable [file join $study commit.txt]]} { set commit [string trim [slurp [file join $study commit.txt]]] }
set wall {}
if {[file readable [file join $study wall.txt]]} { set wall [string trim [slurp [file join $study wall.txt]]] }
set failed [lsort -unique $failed]
set failed_count [llength $failed]

puts [columns $headings $lines]
puts [columns $gain_headings $gain_lines]
puts [columns $run_headings $run_lines]
foreach line $losing { puts "margin: $line" }
foreach line $failed { puts "failed: $line" }
puts [format "CPU %.0f min, wall %s min, commit %s" [expr {$cpu / 60.0}] \
    [expr {$wall eq "" ? "unknown" : [format %.0f [expr {$wall / 60.0}]]}] $commit]

#-----------------------------------------------------------------------
# Study document
#-----------------------------------------------------------------------
# Only the part between the two markers is rewritten, so the hand-written
# causes after it stay.
set begin ".. generated by benches/wire_study.tcl from the runs in build/wire-study, do not edit"
set end   ".. end of the generated part"

proc paragraph {text} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > 76} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " " $word
        }
    }
    lappend lines $line
    return "[join $lines \n]\n\n"
}

set skipped_benches [dict create]
foreach pair $skipped {
    dict lappend skipped_benches [lindex $pair 0] [lindex $pair 1]
}
set skipped_text [join [lmap {bench names} $skipped_benches {
    format "%s at %s" $bench [join $names " and "]
}] " or "]
set timing "[format %.0f [expr {$cpu / 60.0}]] CPU minutes"
if {$wall ne ""} { append timing " in [format %.0f [expr {$wall / 60.0}]] minutes of wall time" }

set text "1 Study\n=======\n\n"
append text [paragraph "Every bench of the sign-off configuration that a corner bears on was run
    with signoff sim at each corner that one of its rows needs, once with the default wire load
    of 0.15 fF on every net and once with 0.30 fF (--at cwire=0.30e-15). The runs are of commit
    $commit. The divider ran at -40 and 125 C at each corner and corrector_start at ss and -40 C,
    as their rows ask. No row needs $skipped_text, so those runs were left out. The logic and flow
    benches have no corners and no wire, and the relock, wake and standby benches are not built.
    The [llength $run_lines] runs took $timing. Sections 1 to 5 are written by
    benches/wire_study.tcl (make wire-study) from those runs."]

append text "2 Rows\n======\n\n"
append text [paragraph "Each figure is the worst value at its corner, from the schematic or from
    the fitted model as the source column says. The margin is the distance from the figure to the
    limit on the passing side, negative for a row that is not met, and for a two-sided limit it is
    taken to the nearer end. Lost is the margin at 0.15 fF less the margin at 0.30 fF, also given
    as a share of the first margin. A stretch row gates nothing. A run that failed or printed no
    figure is shown as failed. The rows of the specification and of the project's own
    configuration that these benches feed are listed below."]
append text [list_table $headings $lines "18 12 6 8 8 8 8 8 8 10"] \n

append text "3 Oscillator gain\n=================\n\n"
append text [paragraph "The oscillator gain and the lock point that the model and the loop take
    are read from the note lines of the benches, and the band overlap is the band_overlap row
    above. The gains at both loads are given below."]
append text [list_table $gain_headings $gain_lines "52 10 12 12 14"] \n

append text "4 Runs\n======\n\n"
append text [paragraph "Every run of the study is listed below with its times."]
append text [list_table $run_headings $run_lines "20 12 14 14 14 14"] \n

append text "5 Summary\n=========\n\n"
if {[llength $losing] == 0} {
    append text [paragraph "No row fails at 0.30 fF, gives no figure there, or loses half of its
        margin or more."]
} else {
    append text [paragraph "The rows below fail at 0.30 fF, give no figure there, or lose half of
        their margin or more."]
    foreach line $losing { append text "- $line\n" }
}
if {$failed_count > 0} {
    append text "\n" [paragraph "The runs and notes below gave no figure."]
    foreach line $failed { append text "- ``$line``\n" }
}

set generated "$begin\n\n$text\n$end\n"
if {[file readable $table]} {
    set old [slurp $table]
    set first [string first $begin $old]
    set last [string first $end $old]
    if {$first < 0 || $last < $first} { error "$table has no generated part between its markers" }
    set document [string replace $old $first [expr {$last + [string length $end] - 1}] [string trimright $generated \n]]
} else {
    set document "..\n   wire_study.rst    Wire-load study of the FCPLL\n\n"
    append document "=====================\nFCPLL wire-load study\n=====================\n\n"
    append document $generated
}
spill $table $document
puts "written $table"

#-----------------------------------------------------------------------
# Datasheet table
#-----------------------------------------------------------------------
# One line a row with both loads at each corner, between markers in the
# datasheet, which names the run in its own text.
set sheet      doc/datasheet.rst
set sheet_from ".. wire-load table: written by benches/wire_study.tcl (make wire-study), do not edit"
set sheet_to   ".. end of the wire-load table"
set compact_lines {}
dict for {name entry} $compact {
    set line [list $name [dict get $entry limit]]
    foreach corner $corners {
        lappend line [expr {[dict exists $entry $corner] ? [dict get $entry $corner] : ""}]
    }
    lappend compact_lines $line
}
set compact_headings [list Row Limit {*}[lmap corner $corners { format "%s, 0.15 / 0.30 fF" $corner }]]
set old [slurp $sheet]
set first [string first $sheet_from $old]
set last [string first $sheet_to $old]
if {$first < 0 || $last < $first} { error "$sheet has no wire-load table between its markers" }
set block "$sheet_from\n\n[list_table $compact_headings $compact_lines "22 18 20 20 20"]\n$sheet_to"
spill $sheet [string replace $old $first [expr {$last + [string length $sheet_to] - 1}] $block]
puts "written $sheet"

if {$failed_count > 0} {
    puts stderr "$failed_count figures could not be read"
    exit 1
}
