#-----------------------------------------------------------------------
# wire.tcl    Rows, runs and margins of the wire-load study
#-----------------------------------------------------------------------

namespace eval wire {}

# The README table's script runs its own main part only as a script, and
# is sourced in a procedure so that its top-level names stay local.
apply {{path} { source $path }} [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] doc results.tcl]

#-----------------------------------------------------------------------
# Configuration
#-----------------------------------------------------------------------

# Entries of one kind
# Each [[KIND]] entry becomes a dict of its keys and raw value texts.
# A value that opens a bracket runs on until its brackets close.
proc wire::entries {text kind} {
    set result {}
    set entry {}
    set inside 0
    set key {}
    set open 0
    foreach line [split $text \n] {
        if {$open > 0} {
            append value " " [wire::strip $line]
            incr open [wire::depth $line]
            if {$open == 0} { dict set entry $key [string trim $value] }
            continue
        }
        set bare [string trim [wire::strip $line]]
        if {$bare eq ""} continue
        if {[regexp {^\[\[?([^\]]+)\]\]?$} $bare -> name]} {
            if {$inside} { lappend result $entry }
            set inside [expr {$name eq $kind && [string match {\[\[*} $bare]}]
            set entry {}
            continue
        }
        if {!$inside} continue
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $bare -> key value]} {
            error "line not understood in \[\[$kind\]\]: $bare"
        }
        set open [wire::depth $value]
        if {$open == 0} { dict set entry $key [string trim $value] }
    }
    if {$open > 0} { error "unclosed value of $key in \[\[$kind\]\]" }
    if {$inside} { lappend result $entry }
    return $result
}

# Comment removal outside strings
proc wire::strip {line} {
    set quoted 0
    for {set i 0} {$i < [string length $line]} {incr i} {
        set c [string index $line $i]
        if {$c eq "\""} { set quoted [expr {!$quoted}] }
        if {$c eq "#" && !$quoted} { return [string range $line 0 [expr {$i - 1}]] }
    }
    return $line
}

proc wire::depth {text} {
    set text [regsub -all {"[^"]*"} $text ""]
    return [expr {[regexp -all {[\[\{]} $text] - [regexp -all {[\]\}]} $text]}]
}

# One value
# Strings lose their quotes, lists become Tcl lists and inline tables
# dicts. Numbers are checked, so a garbled limit fails here.
proc wire::value {text} {
    set text [string trim $text]
    if {[regexp {^"([^"]*)"$} $text -> inner]} { return $inner }
    if {$text in {true false}} { return [expr {$text eq "true"}] }
    if {[string match {\[*\]} $text]} {
        return [lmap part [wire::split_top [string range $text 1 end-1]] { wire::value $part }]
    }
    if {[string match "\{*\}" $text]} {
        set result [dict create]
        foreach part [wire::split_top [string range $text 1 end-1]] {
            if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $part -> key inner]} {
                error "inline table entry not understood: $part"
            }
            dict set result $key [wire::value $inner]
        }
        return $result
    }
    if {[string is double -strict $text]} { return $text }
    error "value not understood: $text"
}

# Top-level commas of a list or inline table
proc wire::split_top {text} {
    set parts {}
    set depth 0
    set quoted 0
    set part ""
    foreach c [split $text ""] {
        if {$c eq "\""} { set quoted [expr {!$quoted}] }
        if {!$quoted} {
            if {$c in {[ \{}} { incr depth }
            if {$c in {] \}}} { incr depth -1 }
            if {$c eq "," && $depth == 0} {
                lappend parts $part
                set part ""
                continue
            }
        }
        append part $c
    }
    if {[string trim $part] ne ""} { lappend parts $part }
    return [lmap part $parts {
        if {[string trim $part] eq ""} { error "empty entry in: $text" }
        string trim $part
    }]
}

# Specification rows
# Every row gets bench, quantity, min, max, unit, corners (empty for
# every corner), at, stretch, about and the file it came from.
proc wire::rows {text source} {
    set result {}
    foreach entry [wire::entries $text spec] {
        set row [dict create min {} max {} unit {} corners {} at {} stretch 0 about {} source $source]
        foreach key {name figure} {
            if {![dict exists $entry $key]} { error "a row in $source has no $key" }
        }
        dict for {key raw} $entry {
            set value [wire::value $raw]
            if {$key in {min max} && ![string is double -strict $value]} {
                error "row [wire::value [dict get $entry name]]: $key is not a number: $raw"
            }
            dict set row $key $value
        }
        if {![regexp {^([A-Za-z0-9_]+)\.([A-Za-z0-9_]+)$} [dict get $row figure] -> bench quantity]} {
            error "row [dict get $row name]: figure [dict get $row figure] is not BENCH.NAME"
        }
        dict set row bench $bench
        dict set row quantity $quantity
        lappend result $row
    }
    return $result
}

# Benches that the corners bear on
proc wire::benches {text} {
    set result {}
    foreach entry [wire::entries $text bench] {
        if {[dict exists $entry no_corners]} continue
        lappend result [wire::value [dict get $entry name]]
    }
    return $result
}

proc wire::corners {text} {
    return [lmap entry [wire::entries $text corner] { wire::value [dict get $entry name] }]
}

#-----------------------------------------------------------------------
# Runs
#-----------------------------------------------------------------------

# Bench and corner pairs
# A pair is run when a row of that bench holds at that corner. The
# others are returned as skipped.
proc wire::plan {rows benches corners} {
    set runs {}
    set skipped {}
    foreach bench $benches {
        set wanted {}
        foreach row $rows {
            if {[dict get $row bench] ne $bench} continue
            set own [dict get $row corners]
            if {$own eq ""} { set own $corners }
            foreach corner $own {
                if {$corner ni $corners} { error "row [dict get $row name] names an unknown corner $corner" }
                if {$corner ni $wanted} { lappend wanted $corner }
            }
        }
        foreach corner $corners {
            if {$corner in $wanted} {
                lappend runs [list $bench $corner]
            } else {
                lappend skipped [list $bench $corner]
            }
        }
    }
    return [list $runs $skipped]
}

# Command line of one run
# The row's own conditions (temp) are kept by signoff sim, and --at
# adds the wire load beside them.
proc wire::command {config bench corner out cwire} {
    set command [list signoff sim $config $bench --corner $corner --out $out -j 1]
    if {$cwire ne ""} { lappend command --at cwire=$cwire }
    return $command
}

# Time file of /usr/bin/time -f "%e %U %S"
proc wire::times {text} {
    set words [lindex [split [string trim $text] \n] end]
    if {[llength $words] != 3} { error "time line not understood: $words" }
    foreach word $words {
        if {![string is double -strict $word]} { error "time line not understood: $words" }
    }
    lassign $words wall user system
    return [dict create wall $wall cpu [expr {$user + $system}]]
}

#-----------------------------------------------------------------------
# Figures
#-----------------------------------------------------------------------

# Values file of one run
# The README table's reader parses values.csv. The result maps row and
# corner to a list of values.
proc wire::values {text} {
    set result [dict create]
    dict for {row entries} [results::values $text] {
        foreach entry $entries {
            lassign $entry corner value
            if {$row eq "" || $corner eq ""} { error "values line not understood: $row,$corner,$value" }
            dict lappend result [list $row $corner] $value
        }
    }
    return $result
}

# Faults of one run
# signoff sim prints one line per bench and point. A run that went
# through gives name=value words, anything else is its fault.
proc wire::faults {log bench} {
    set faults {}
    set points 0
    set finished 0
    foreach line [split $log \n] {
        if {[string match "Not a sign-off.*" $line]} { set finished 1 }
        if {![regexp "^[list $bench] (\[^:\]+): (.*)$" $line -> point summary]} continue
        incr points
        if {![regexp {^\w+=\S+(, \w+=\S+)*$} $summary]} {
            lappend faults "$point: $summary"
        }
    }
    if {!$finished} { lappend faults "signoff sim did not finish" }
    if {$points == 0} { lappend faults "no run of bench $bench was reported" }
    return $faults
}

# Margin to the limit
# Positive inside the limit, negative outside, to the nearer end of a
# two-sided limit.
proc wire::margin {value min max} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "figure \"$value\" is not a number"
    }
    if {$min eq "" && $max eq ""} { error "the row has no limit" }
    set sides {}
    if {$min ne ""} { lappend sides [expr {$value - $min}] }
    if {$max ne ""} { lappend sides [expr {$max - $value}] }
    return [tcl::mathfunc::min {*}$sides]
}

# Worst figure of a row at one corner
# The value with the least margin is the figure. No value at all fails.
proc wire::worst {row values} {
    if {[llength $values] == 0} { error "no figure" }
    set best {}
    foreach value $values {
        set margin [wire::margin $value [dict get $row min] [dict get $row max]]
        if {$best eq "" || $margin < [lindex $best 1]} { set best [list $value $margin] }
    }
    return $best
}

# Margin lost and the share of the first margin that it is
proc wire::lost {single double} {
    set lost [expr {$single - $double}]
    if {$single > 0} {
        return [list $lost [expr {100.0 * $lost / $single}]]
    }
    return [list $lost {}]
}

# Numbers from note lines
# Every match of the pattern in the log gives its first group, which
# must be a number.
proc wire::notes {log pattern} {
    set result {}
    foreach {line value} [regexp -all -inline -line $pattern $log] {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "note value \"$value\" is not a number: $line"
        }
        lappend result $value
    }
    return $result
}
