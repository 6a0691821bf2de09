#-----------------------------------------------------------------------
# relock.tcl    Relock from standby exit on the fitted model
#-----------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
foreach library {spice wave pll mismatch controller tuning blocks loop_model calibration offset standby} {
    source [file join $here lib $library.tcl]
}

set cases       {14 18}
set phases      {0 0.25 0.5 0.75}
set first       2e-9

# Start error of the restart path, positive with the divider late. The
# restart path has no figure of its own yet, so the budget stands in. A
# first argument in ps replaces it.
set start_error 20e-12
if {[llength $argv] > 0} {
    set value [lindex $argv 0]
    if {![string is double -strict $value]} { error "start error is not a number of ps: $value" }
    set start_error [expr {$value * 1e-12}]
}

spice::prepare
set started [clock milliseconds]
set corner [spice::env CORNER]
set period [expr {1.0 / $model::fref}]
set vdd [pll::vdd]

set laps [dict create]
proc lap {name} {
    global laps
    set before [tcl::mathop::+ 0.0 {*}[dict values $laps]]
    dict set laps $name [expr {[pll::bench_seconds] - $before}]
}

#-----------------------------------------------------------------------
# Operating points through the controller
#-----------------------------------------------------------------------
puts "note: the band, lock point and local Kvco come from the transistor ring at this corner and"
puts "note: temperature, and the trim from the controller's own calibration of the behavioural"
puts "note: loop from reset, as in the model bench"
set fit [dict create]
foreach n $cases {
    dict set fit $n [model::controller_point $n]
}
set filter [dict get $fit [lindex $cases 0] filter]
set pump [model::pump_currents pump [lmap n $cases {
    list n$n [dict get $fit $n trim] [dict get $fit $n vctrl]
}]]
set upper [lindex $cases end]
set pulse [model::reset_pulse pfd [dict get $fit $upper trim] [dict get $fit $upper vctrl]]
puts "note: PFD reset pulse [format %.1f [expr {$pulse * 1e12}]] ps at N = $upper"
lap "operating points"

#-----------------------------------------------------------------------
# Lock window
#-----------------------------------------------------------------------
puts "note: inwin in the model comes from its own phase error against the trip points of the"
puts "note: transistor PFD and lock window at this corner, stepped over a fixed grid of phases in"
puts "note: the offset bench's window circuit"
set trips [standby::window_trips window]
puts "note: trip points [format %.2f [dict get $trips ref]] ps with the reference leading, [format %.2f [dict get $trips div]] ps with the divider leading"
lap "lock window"

#-----------------------------------------------------------------------
# Standby droop
#-----------------------------------------------------------------------
puts "note: droop from an operating point of the whole top level on transistors in the held"
puts "note: state (PFD clear, pump held, ring stopped, divider in reset, gate low, duty hold high,"
puts "note: force off, the controller's band and trim), vctrl held at the lock point, over"
puts "note: [format %.0f [expr {$standby::standby_time * 1e6}]] us on C1 + C2 of the filter fit"
set droops [dict create]
foreach n $cases {
    dict with fit $n {}
    set held [standby::droop droop$n [dict create band $band trim $trim sel [expr {$n - 14}] duty 7] $vctrl $filter]
    dict set droops $n $held
    puts "note: N = $n, leakage onto the filter [format %+.3f [expr {[dict get $held current] * 1e9}]] nA, droop [format %+.3f [expr {[dict get $held droop] * 1e3}]] mV at vctrl [format %.4f $vctrl] V"
}
lap droop

#-----------------------------------------------------------------------
# Relock cases
#-----------------------------------------------------------------------
puts "note: each case starts in standby with the filter at the lock point moved by the droop of"
puts "note: its N, with both signs. The controller (RTL through d_cosim) closes the loop into"
puts "note: standby from a manual start with the standby pin high, and its pin falls"
puts "note: [format %.1f [expr {$standby::pin_after * 1e9}]] ns after a rising reference edge. An XSPICE flop in place of the start flop"
puts "note: takes run on the reference, and the ring restarts from rest with the first divider edge"
puts "note: [format %.1f [expr {$start_error * 1e12}]] ps late (stand-in start error). The ring stands at phases [join $phases {, }]"
puts "note: of a ring cycle before exit. cycles counts reference edges from the pin's fall to the"
puts "note: one that raises lock. Each run stops at the lock flag."
set library [controller::library [spice::dir] cosim]
set osdi [model::osdi fcpll_restart_vco]
set results {}
set failures {}
foreach n $cases {
    lassign [dict get $pump n$n] up down
    set parameters [model::parameters [dict get $fit $n] $filter $up $down $pulse]
    dict with parameters {}
    set values [dict create vdd $vdd n $n f0 $f0 v0 $v0 kvco $kvco icp_up $up icp_dn $down \
        treset $treset r $r c1 $c1 c2 $c2 trip_ref [expr {[dict get $trips ref] * 1e-12}] \
        trip_div [expr {[dict get $trips div] * 1e-12}]]
    set parts [standby::relock_parts $library $first $period $n [dict get $fit $n band] [dict get $fit $n trim]]

    # The model's own start flop and bridges make its first divider edge
    # late by a few ps. A run from the lock point with no start error
    # measures that lag, and every case takes it off its own start.
    set aligned [standby::relock_run aligned$n [dict merge $values \
        [dict create vstart $v0 vzero $v0 rest 0 phase0 0]] $osdi $first $parts]
    set lag [dict get $aligned first_error]
    puts "note: N = $n, the model's own start lag is [format %.2f [expr {$lag * 1e12}]] ps"

    set droop [expr {abs([dict get $droops $n droop])}]
    foreach sign {1 -1} {
        set counts {}
        foreach phase $phases {
            set held [expr {$v0 + $sign * $droop}]
            set name relock${n}_[expr {$sign > 0 ? "up" : "down"}]_[expr {round($phase * 100)}]
            set case [dict merge $values [dict create vstart $held vzero $held \
                rest [expr {-($start_error - $lag) * $model::fref}] phase0 [expr {$phase / $n}]]]
            set label "N = $n, droop [format %+.3f [expr {$sign * $droop * 1e3}]] mV, ring phase $phase"
            if {[catch {standby::relock_run $name $case $osdi $first $parts} result]} {
                puts "note: $label: $result"
                lappend failures "$label: $result"
                continue
            }
            dict with result {}
            puts "note: $label: first compare [format %+.2f [expr {$first_error * 1e12}]] ps, lock after $cycles cycles, phase error (ps) [lmap e $errors {format %.1f [expr {$e * 1e12}]}]"
            if {!$window} {
                lappend failures "$label: the phase error reached 10 ps over the compares that raised lock"
            }
            spice::figure cycles $cycles %d
            lappend counts $cycles
            lappend results [list $cycles $label]
        }
        if {[llength [lsort -unique $counts]] > 1} {
            lappend failures "N = $n, droop sign $sign: the count moves with the ring's phase before exit ([join $counts {, }])"
        }
    }
}
lap relock

if {[llength $results] > 0} {
    set worst [lindex [lsort -integer -decreasing -index 0 $results] 0]
    puts "note: worst case [lindex $worst 1], [lindex $worst 0] cycles"
}
puts "note: CPU time (s) [join [lmap {name seconds} $laps {format "%s %.0f" $name $seconds}] {, }]"
puts "note: relock bench at $corner took [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]] s wall"
pll::cpu_note relock
if {[llength $failures] > 0} {
    puts stderr [join $failures \n]
    exit 1
}
