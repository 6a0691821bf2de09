#-----------------------------------------------------------------------
# results.tcl    README results table from a sign-off run
#-----------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
namespace eval results {}

# Rows of the configuration
# Each [[spec]] entry gives name, figure, min, max, unit and about.
proc results::rows {text} {
    set result {}
    set starts [regexp -all -inline -indices {(?m)^\[\[spec\]\]} $text]
    foreach start $starts {
        set rest [string range $text [expr {[lindex $start 1] + 1}] end]
        if {[regexp -indices {(?m)^\[} $rest next]} {
            set rest [string range $rest 0 [expr {[lindex $next 0] - 1}]]
        }
        set row [dict create min {} max {} unit {} stretch 0 corners {}]
        foreach key {name figure about unit} {
            if {[regexp -line "^$key\\s*=\\s*\"(\[^\"\]*)\"" $rest -> value]} {
                dict set row $key $value
            }
        }
        foreach key {min max} {
            if {[regexp -line "^$key\\s*=\\s*(\\S+)" $rest -> value]} {
                if {![string is double -strict $value]} { error "row limit $key is not a number: $value" }
                dict set row $key $value
            }
        }
        if {[regexp -line {^stretch\s*=\s*true} $rest]} { dict set row stretch 1 }
        if {[regexp -line {^corners\s*=\s*\[(.*)\]} $rest -> list]} {
            dict set row corners [string map {\" "" , " "} $list]
        }
        foreach key {name figure} {
            if {![dict exists $row $key]} { error "a row has no $key" }
        }
        lappend result $row
    }
    return $result
}

# Figures of the run
# values.csv holds one line per row and place: row, where, value, unit,
# netlist. A place names the corner first.
proc results::values {text} {
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "values file has an unknown header: [lindex $lines 0]"
    }
    set result [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} { error "values line not understood: $line" }
        lassign $fields row where value unit netlist
        set corner [lindex [split $where " ;:"] 0]
        dict lappend result $row [list $corner $value $netlist]
    }
    return $result
}

# Worst figure per corner
# A row with both limits is judged by the value with the least margin to
# either, a row with only a max by its highest value and a row with only
# a min by its lowest. A value that is not a number is shown as it stands.
proc results::worst {row entries corner} {
    set values {}
    set other {}
    foreach entry $entries {
        if {[lindex $entry 0] ne $corner} continue
        if {[string is double -strict [lindex $entry 1]]} {
            lappend values [lindex $entry 1]
        } else {
            lappend other [lindex $entry 1]
        }
    }
    if {[llength $other] > 0} { return [join $other " "] }
    if {[llength $values] == 0} { return "" }
    set min [dict get $row min]
    set max [dict get $row max]
    if {$min ne "" && $max ne ""} {
        set worst {}
        foreach value $values {
            set margin [expr {min($value - $min, $max - $value)}]
            if {$worst eq {} || $margin < $least} {
                set worst $value
                set least $margin
            }
        }
        return $worst
    }
    if {$max ne ""} {
        return [tcl::mathfunc::max {*}$values]
    }
    return [tcl::mathfunc::min {*}$values]
}

proc results::limit {row} {
    set min [dict get $row min]
    set max [dict get $row max]
    set unit [dict get $row unit]
    if {$min ne "" && $max ne ""} { return [string trimright "$min to $max $unit"] }
    if {$max ne ""} { return [string trimright "at most $max $unit"] }
    return [string trimright "at least $min $unit"]
}

# Table
proc results::table {rows values} {
    set text "| Row | Description | Limit | tt | ss | ff | Bench | Source |\n"
    append text "|---|---|---|---|---|---|---|---|\n"
    foreach row $rows {
        set name [dict get $row name]
        set bench [lindex [split [dict get $row figure] .] 0]
        set source [expr {$bench in {model model_seeds relock} ? "model" : $bench eq "logic" ? "RTL" : $bench eq "flow" ? "layout" : "schematic"}]
        set entries [expr {[dict exists $values $name] ? [dict get $values $name] : {}}]
        set cells {}
        foreach corner {tt ss ff} {
            if {[llength [dict get $row corners]] > 0 && $corner ni [dict get $row corners]} {
                lappend cells ""
                continue
            }
            set worst [results::worst $row $entries $corner]
            lappend cells [expr {[string is double -strict $worst] ? [format %.4g $worst] : $worst}]
        }
        append text "| $name | [expr {[dict exists $row about] ? [dict get $row about] : ""}] | [results::limit $row][expr {[dict get $row stretch] ? ", stretch" : ""}] | [join $cells " | "] | $bench | $source |\n"
    }
    return $text
}

# README section
# Replaces the lines between the two results markers.
proc results::splice {readme table} {
    set begin "<!-- results: written by doc/results.tcl -->"
    set end "<!-- end of results -->"
    set first [string first $begin $readme]
    set last [string first $end $readme]
    if {$first < 0 || $last < $first} { error "README has no results markers" }
    return "[string range $readme 0 [expr {$first + [string length $begin]}]]$table[string range $readme $last end]"
}

# Later runs over earlier ones
# Figures of a later run replace those of the same row and corner.
proc results::merge {earlier later} {
    set result $earlier
    dict for {row entries} $later {
        set corners [lsort -unique [lmap entry $entries {lindex $entry 0}]]
        set kept {}
        if {[dict exists $result $row]} {
            foreach entry [dict get $result $row] {
                if {[lindex $entry 0] ni $corners} { lappend kept $entry }
            }
        }
        dict set result $row [concat $kept $entries]
    }
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set readme ""
    set files {}
    foreach argument $argv {
        if {[string match *.md $argument]} { set readme $argument } else { lappend files $argument }
    }
    if {[llength $files] == 0} { set files [list [file join $root build signoff fcpll spec values.csv]] }
    set text ""
    foreach name {fcpll.limits.toml fcpll.toml} {
        set in [open [file join $root signoff $name]]
        append text [read $in] \n
        close $in
    }
    set values [dict create]
    foreach csv $files {
        set in [open $csv]
        set values [results::merge $values [results::values [read $in]]]
        close $in
    }
    set table [results::table [results::rows $text] $values]
    if {$readme eq ""} {
        puts -nonewline $table
    } else {
        set in [open $readme]
        set old [read $in]
        close $in
        set out [open $readme w]
        puts -nonewline $out [results::splice $old $table]
        close $out
    }
}
