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
set nominal   0.15e-15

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
    puts "finished [lrange $job 0 0] [lrange $job 2 3], exit $code"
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
