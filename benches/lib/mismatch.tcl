#-----------------------------------------------------------------------
# mismatch.tcl    Seeded threshold offsets on every device of a netlist
#-----------------------------------------------------------------------

namespace eval mismatch {
    variable default_sigma 0.010
}

#-----------------------------------------------------------------------
# Random draws
#-----------------------------------------------------------------------
# A Park-Miller generator with Box-Muller pairs, written out here so that
# a seed gives the same offsets with any Tcl build.
proc mismatch::generator {seed} {
    if {![string is integer -strict $seed] || $seed < 1} {
        error "seed must be a positive integer, not $seed"
    }
    set state [expr {(($seed * 48271) ^ 0x5DEECE6) % 2147483647}]
    if {$state == 0} { set state 1 }
    return [dict create state $state spare {}]
}

proc mismatch::uniform {generatorName} {
    upvar 1 $generatorName generator
    set state [expr {([dict get $generator state] * 16807) % 2147483647}]
    dict set generator state $state
    return [expr {double($state) / 2147483647.0}]
}

proc mismatch::gauss {generatorName sigma} {
    upvar 1 $generatorName generator
    set spare [dict get $generator spare]
    if {$spare ne ""} {
        dict set generator spare {}
        return [expr {$sigma * $spare}]
    }
    set u1 [mismatch::uniform generator]
    set u2 [mismatch::uniform generator]
    set radius [expr {sqrt(-2.0 * log($u1))}]
    set angle [expr {2.0 * acos(-1) * $u2}]
    dict set generator spare [expr {$radius * sin($angle)}]
    return [expr {$sigma * $radius * cos($angle)}]
}

proc mismatch::draw {seed count {sigma {}}} {
    if {$sigma eq ""} { set sigma $mismatch::default_sigma }
    set generator [mismatch::generator $seed]
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        lappend values [mismatch::gauss generator $sigma]
    }
    return $values
}

#-----------------------------------------------------------------------
# Netlist parsing
#-----------------------------------------------------------------------
# Continuation lines are joined and comments dropped, so each card is
# one line.
proc mismatch::cards {text} {
    set cards {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[regexp {^\s*\+(.*)$} $line -> rest]} {
            if {[llength $cards] == 0} { error "continuation line with nothing to continue: $line" }
            lset cards end "[lindex $cards end] [string trim $rest]"
            continue
        }
        lappend cards $line
    }
    set result {}
    foreach card $cards {
        regsub {\s+\$.*$} $card {} card
        if {[regexp {^\s*\*} $card] || [string trim $card] eq ""} continue
        lappend result [string trim $card]
    }
    return $result
}

# The subcircuit name of an instance card is its last word without an
# equals sign.
proc mismatch::instance_target {card} {
    set target ""
    foreach word [lrange [split [regsub -all {\s+} $card " "] " "] 1 end] {
        if {[string first = $word] < 0} { set target $word }
    }
    if {$target eq ""} { error "instance without a subcircuit name: $card" }
    return $target
}

# Device card check
# A device needs four nodes and a model, and may not carry an offset yet.
proc mismatch::device {card value} {
    set words [split [regsub -all {\s+} $card " "] " "]
    if {[llength $words] < 6} { error "device card too short: $card" }
    foreach word [lrange $words 1 5] {
        if {[string first = $word] >= 0 || [string first "\{" $word] >= 0} {
            error "device card lacks its nodes or model: $card"
        }
    }
    if {[regexp -nocase {delvtrand} $card]} { error "device card already has an offset: $card" }
    return "$card delvtrand=[format %.6g $value]"
}

#-----------------------------------------------------------------------
# Offsets on every device
#-----------------------------------------------------------------------
# Each subcircuit instance gets its own copy of the definition, named
# after the original and a count, so that every device of every
# instance draws its own offset. Draws follow the order of the top
# cards and, within a copy, the order of its cards.
proc mismatch::apply {netlist top seed {sigma {}}} {
    if {$sigma eq ""} { set sigma $mismatch::default_sigma }
    set generator [mismatch::generator $seed]
    set definitions [dict create]
    set name ""
    foreach card [mismatch::cards $netlist] {
        set words [split [regsub -all {\s+} $card " "] " "]
        set word [string tolower [lindex $words 0]]
        if {$word eq ".subckt"} {
            if {[llength $words] < 2} { error "subcircuit without a name: $card" }
            if {$name ne ""} { error "subcircuit [lindex $words 1] opens inside $name" }
            set name [lindex $words 1]
            dict set definitions $name [dict create head $card body {}]
        } elseif {$word eq ".ends"} {
            if {$name eq ""} { error ".ends without .subckt" }
            set name ""
        } elseif {$name ne ""} {
            dict with definitions $name { lappend body $card }
        } elseif {[string match {[nNxX]*} $card]} {
            error "netlist card outside a subcircuit: $card"
        }
    }
    if {$name ne ""} { error "subcircuit $name is not closed" }

    set copies {}
    set count 0
    set lines [mismatch::rewrite [mismatch::cards $top] $definitions generator $sigma copies count]
    return "[join $copies \n]\n[join $lines \n]\n"
}

proc mismatch::rewrite {cards definitions generatorName sigma copiesName countName} {
    upvar 1 $generatorName generator $copiesName copies $countName count
    set result {}
    foreach card $cards {
        switch -glob -- $card {
            [nN]* {
                lappend result [mismatch::device $card [mismatch::gauss generator $sigma]]
            }
            [xX]* {
                set target [mismatch::instance_target $card]
                set key [lsearch -inline -nocase [dict keys $definitions] $target]
                if {$key eq ""} { error "no subcircuit $target for $card" }
                incr count
                set copy "${key}__$count"
                set head [dict get $definitions $key head]
                set body [mismatch::rewrite [dict get $definitions $key body] $definitions generator $sigma copies count]
                regsub {^(\S+\s+)\S+} $head "\\1$copy" head
                lappend copies $head {*}$body ".ends $copy"
                set at [string last $target $card]
                lappend result "[string range $card 0 [expr {$at - 1}]]$copy[string range $card [expr {$at + [string length $target]}] end]"
            }
            default {
                lappend result $card
            }
        }
    }
    return $result
}
