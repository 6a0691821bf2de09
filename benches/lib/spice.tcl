#-----------------------------------------------------------------------
# spice.tcl    ngspice runs for the command benches
#-----------------------------------------------------------------------

namespace eval spice {}

# Sign-off environment
proc spice::env {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "SIGNOFF_$name is not set"
    }
    return $::env(SIGNOFF_$name)
}

proc spice::dir {} {
    set dir [spice::env DIR]
    file mkdir $dir
    return $dir
}

# Run folder set-up
proc spice::prepare {} {
    set dir [spice::dir]
    foreach name {HEADER NETLIST} {
        set path [spice::env $name]
        if {![file readable $path]} { error "SIGNOFF_$name: cannot read $path" }
    }
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set osdi [file join $::env(PDK_ROOT) asap7 models osdi bsimcmg.osdi]
    if {![file readable $osdi]} { error "cannot read $osdi" }
    set out [open [file join $dir .spiceinit] w]
    puts $out "set num_threads=1"
    puts $out "set ng_nomodcheck"
    puts $out "osdi $osdi"
    close $out
    return $dir
}

# Deck writing
proc spice::write {name text} {
    set path [file join [spice::dir] $name]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

# Batch run
# ngspice can stop a transient early and still exit 0, so the log is read
# for the usual failure lines as well as the exit code.
proc spice::run {deck} {
    set dir [spice::dir]
    set log [file rootname $deck].log
    set status [catch {
        exec sh -c "cd '$dir' && exec ngspice -b '[file tail $deck]'" > [file join $dir $log] 2>@1
    } message]
    set in [open [file join $dir $log]]
    set text [read $in]
    close $in
    foreach pattern {
        {(?i)timestep too small.*$} {(?i)^\s*error\M.*$} {(?i)singular matrix.*$}
        {(?i)simulation\(s\) aborted} {(?i)simulation interrupted}
        {(?i)no such vector.*$} {(?i)^\s*fatal.*$}
    } {
        if {[regexp -line $pattern $text line]} {
            error "ngspice reported a failure in $deck: [string trim $line]"
        }
    }
    if {$status} {
        error "ngspice failed on $deck: $message"
    }
    return $text
}

# Batch run with a shorter step on a stop
# ASAP7 rings now and then stop a transient with a timestep too small at
# one ring node, at a time that moves with the largest step. The deck
# carries @STEP@ for that step, and each stop is retried with the next
# step of the list. Any other failure is final.
proc spice::run_steps {name text steps} {
    foreach step $steps {
        set path [spice::write $name.sp [string map [list @STEP@ $step] $text]]
        if {![catch {spice::run $path} log]} {
            return $log
        }
        if {![string match -nocase "*timestep too small*" $log]} {
            error $log
        }
        puts "note: $name stopped with a timestep too small at a largest step of $step"
    }
    error "$name stopped at every largest step of $steps"
}

# Measure lines
# Reads "name = value" from a log, and fails on a meas that failed.
proc spice::measure {text name} {
    if {[regexp -line "^$name\\s*=\\s*failed" $text]} {
        error "measurement $name failed"
    }
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value]} {
        error "measurement $name is missing"
    }
    if {![string is double -strict $value]} {
        error "measurement $name is not a number: $value"
    }
    return $value
}

# Figure output
proc spice::figure {name value {format %.4g}} {
    if {![string is double -strict $value]} {
        error "figure $name is not a number: $value"
    }
    puts "$name = [format $format $value]"
}
