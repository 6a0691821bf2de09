#-----------------------------------------------------------------------
# block.tcl    Runs one block deck at a locked corner
#-----------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
namespace eval block {}

# Corner table
# Reads the [[corner]] entries of the locked limits, each as a dict of
# name, process, vdd, temp and params.
proc block::corners {text} {
    set result [dict create]
    foreach section [lrange [regexp -all -inline -indices {(?m)^\[\[corner\]\]} $text] 0 end] {
        set from [expr {[lindex $section 1] + 1}]
        set rest [string range $text $from end]
        if {[regexp -indices {(?m)^\[} $rest next]} {
            set rest [string range $rest 0 [expr {[lindex $next 0] - 1}]]
        }
        set corner [dict create]
        foreach key {name process vdd temp} {
            if {![regexp -line "^$key\\s*=\\s*\"?(\[^\"\\s\]+)\"?\\s*$" $rest -> value]} {
                error "corner entry without $key"
            }
            dict set corner $key $value
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $corner $key]]} {
                error "corner [dict get $corner name]: $key is not a number"
            }
        }
        set params [dict create]
        if {[regexp -line {^params\s*=\s*\{(.*)\}\s*$} $rest -> list]} {
            foreach pair [split $list ,] {
                if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $pair -> key value]
                        || ![string is double -strict $value]} {
                    error "corner [dict get $corner name]: cannot read parameter \"$pair\""
                }
                dict set params $key $value
            }
        }
        dict set corner params $params
        dict set result [dict get $corner name] $corner
    }
    if {[dict size $result] == 0} { error "no corner entries" }
    return $result
}

# Header
proc block::header {corner pdk} {
    set text ".include $pdk/asap7/models/ngspice/7nm_[string toupper [dict get $corner process]].pm\n"
    append text ".option seed=1\n.temp [dict get $corner temp]\n.param vdd=[dict get $corner vdd]\n"
    dict for {key value} [dict get $corner params] {
        append text ".param $key=$value\n"
    }
    return $text
}

# Crossing
# Applies name=value settings over a corner: vdd and temp replace the
# corner's own, and any other name sets a deck parameter.
proc block::cross {corner settings} {
    foreach setting $settings {
        if {![regexp {^(\w+)=(\S+)$} $setting -> key value]
                || ![string is double -strict $value]} {
            error "cannot read setting \"$setting\""
        }
        if {$key in {vdd temp}} {
            dict set corner $key $value
        } elseif {$key in {name process}} {
            error "setting $key cannot be changed"
        } else {
            dict set corner params $key $value
        }
    }
    return $corner
}

# Run directory name
proc block::directory {cell corner settings} {
    set name block_${cell}_$corner
    foreach setting $settings {
        append name _[string map {= {}} $setting]
    }
    return $name
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    # Settings come after the corner or in AT, which make passes on, for
    # example make block CELL=vctrl_force CORNER=ss AT="temp=-40".
    set settings [lassign $argv cell corner]
    if {[info exists ::env(AT)]} {
        lappend settings {*}[split [string trim $::env(AT)] " ,"]
    }
    set settings [lsearch -all -inline -not -exact $settings {}]
    if {$cell eq "" || $corner eq ""} {
        puts stderr "usage: tclsh benches/block.tcl CELL CORNER ?NAME=VALUE ...?"
        exit 2
    }
    set deck [file join $root benches blocks $cell.sp]
    if {![file readable $deck]} { error "no block deck $deck" }
    set in [open [file join $root signoff fcpll.limits.toml]]
    set corners [block::corners [read $in]]
    close $in
    if {![dict exists $corners $corner]} { error "no corner $corner (have [dict keys $corners])" }

    # The decks include ../../circuits, so they run two levels below the root.
    set dir [file join $root build [block::directory $cell $corner $settings]]
    file mkdir $dir
    set out [open [file join $dir header.spice] w]
    puts -nonewline $out [block::header [block::cross [dict get $corners $corner] $settings] $::env(PDK_ROOT)]
    close $out
    set out [open [file join $dir .spiceinit] w]
    puts $out "set num_threads=1\nset ng_nomodcheck\nosdi $::env(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi"
    close $out
    file copy -force $deck [file join $dir $cell.sp]
    set status [catch {exec sh -c "cd '$dir' && exec ngspice -b '$cell.sp'" > [file join $dir $cell.log] 2>@1} message]
    set in [open [file join $dir $cell.log]]
    set log [read $in]
    close $in
    puts $log
    if {$status} { error "ngspice failed on $cell at $corner: $message" }
}
