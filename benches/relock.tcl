#-----------------------------------------------------------------------
# relock.tcl    Relock from standby exit on the fitted model
#-----------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
foreach library {spice wave pll mismatch controller tuning blocks loop_model calibration offset standby restart} {
    source [file join $here lib $library.tcl]
}

set cases       {14 18}
set phases      {0 0.25 0.5 0.75}
set first       2e-9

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
# Model inputs at this corner
#-----------------------------------------------------------------------
set inputs [standby::model_inputs $cases]
dict with inputs {}
lap "model inputs"

#-----------------------------------------------------------------------
# Relock cases
#-----------------------------------------------------------------------
puts "note: each case starts in standby with the filter at the lock point moved by the droop of"
puts "note: its N, with both signs. The controller (RTL through d_cosim) closes the loop into"
puts "note: standby from a manual start with the standby pin high, and its pin falls"
puts "note: [format %.1f [expr {$standby::pin_after * 1e9}]] ns after a rising reference edge. An XSPICE flop in place of the start flop"
puts "note: takes run on the reference, and the ring restarts from rest with the first divider edge"
puts "note: late by the start error of the transistor restart path at its N. The ring stands at phases [join $phases {, }]"
puts "note: of a ring cycle before exit. cycles counts reference edges from the pin's fall to the"
puts "note: one that raises lock. Each run stops at the lock flag."
set library [controller::library [spice::dir] cosim]
set osdi [model::osdi fcpll_restart_vco]
set points [dict create]
foreach n $cases { dict set points $n [dict get $fit $n] }
lassign [standby::relock_cases $points $filter $pump $pulse $trips $droops $starts $phases $library $osdi $first] \
    results failures
foreach result $results {
    spice::figure cycles [dict get $result cycles] %d
}
lap relock

if {[llength $results] > 0} {
    set worst [standby::worst_case $results]
    puts "note: worst case [dict get $worst label], [dict get $worst cycles] cycles"
}
puts "note: CPU time (s) [join [lmap {name seconds} $laps {format "%s %.0f" $name $seconds}] {, }]"
puts "note: relock bench at $corner took [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]] s wall"
pll::cpu_note relock
if {[llength $failures] > 0} {
    puts stderr [join $failures \n]
    exit 1
}
