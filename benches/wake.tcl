#-----------------------------------------------------------------------
# wake.tcl    Relock of the whole deck from the held standby state
#-----------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
foreach library {spice wave pll controller tuning blocks loop_model calibration standby_deck} {
    source [file join $here lib $library.tcl]
}

set n          18
set hold_cycles 12
set limit      48
set count      8
set error_limit 10e-12

spice::prepare
set vdd [pll::vdd]
set half [expr {$vdd / 2}]
set period [expr {1.0 / $pll::fref}]
set first $standby_deck::first

#-----------------------------------------------------------------------
# Held state at this corner
#-----------------------------------------------------------------------
# Band and trim as the controller's calibration chooses them here, and
# the filter at the lock point moved by the droop of 10 us of standby.
set point [model::controller_point $n]
foreach name {band trim vctrl} { set $name [dict get $point $name] }
set droop 0.0
puts "note: controller band $band, trim $trim at N = $n, lock point [format %.4f $vctrl] V, droop [format %.3f [expr {$droop * 1e3}]] mV"
set held [expr {$vctrl + $droop}]
set library [controller::library [spice::dir] cosim]
set hold_library [controller::library [spice::dir] hold]

#-----------------------------------------------------------------------
# Run
#-----------------------------------------------------------------------
# The standby pin is high from reset, so the manual start closes the
# loop straight into the stopped state, the controller holds vc, and
# the ring has not run. The pin falls 100 ps after a rising pad edge,
# the latest phase in a reference period. The run stops once the lock
# flag rises, or after the row's count of reference cycles.
set close_edge 8
set fall_edge [expr {$close_edge + 1 + 7 + $hold_cycles}]
set fall_at [expr {$first + $fall_edge * $period + 100e-12}]
set stop [expr {$fall_at + ($limit + 0.5) * $period}]
set running [list [list [expr {$first + ($fall_edge + 1.5) * $period}] $stop]]
set control "let stopat = $stop\nstop when v(lock) > $half\nrun\n"
append control "let tnow = time\[length(time)-1\]\nif tnow < stopat - 1p\n  echo pause\nend\n"
set settings [dict create n $n band $band trim $trim duty 7 standby [list 0 1 $fall_at 0] \
    vctrl $held zero $held vc $half running $running stop $stop control $control \
    records "wake.txt v(refclk) v(xpll.ref_pfd) v(xpll.div) v(xpll.vctrl) v(lock) v(lol) v(pfd_clear) v(run) v(ck)"]
set deck [standby_deck::deck "relock from the held standby state" $library $hold_library $settings]
set log [spice::run_steps wake $deck {50p 20p}]

#-----------------------------------------------------------------------
# Phase error and lock
#-----------------------------------------------------------------------
set data [wave::read [file join [spice::dir] wake.txt]]
set time [wave::column $data time]
set lock_level [model::sample $time [wave::column $data v(lock)] $fall_at]
if {$lock_level > $half} { error "lock is high at the standby exit" }
set release {}
foreach edge [wave::crossings $time [wave::column $data v(pfd_clear)] $half fall] {
    if {$edge > $fall_at} { set release $edge ; break }
}
if {$release eq ""} { error "the PFD was not released after the exit" }
set compare {}
foreach edge [wave::crossings $time [wave::column $data v(xpll.ref_pfd)] $half rise] {
    if {$edge > $release} { lappend compare $edge }
}
set divider [wave::crossings $time [wave::column $data v(xpll.div)] $half rise]
set rises [wave::crossings $time [wave::column $data v(lock)] $half rise]
if {[llength $rises] == 0} {
    puts stderr "lock did not rise within $limit reference cycles of the exit"
    exit 1
}
set lock_at [lindex $rises 0]
set compare [lmap edge $compare {
    if {$edge > $lock_at} continue
    set edge
}]
set errors [wave::phase_errors $compare $divider $period]
puts "note: phase error per cycle from the first compare (ps) [lmap e $errors {format %.1f [expr {$e * 1e12}]}]"
puts "note: start error [format %.2f [expr {[lindex $errors 0] * 1e12}]] ps at the first compare, [format %.3f [expr {$release * 1e9}]] ns"
set flag [pll::lock_flag $rises $compare $errors $period $count $error_limit]
set cycles 0
foreach edge [wave::crossings $time [wave::column $data v(refclk)] $half rise] {
    if {$edge > $fall_at && $edge <= $lock_at} { incr cycles }
}
puts "note: lock rose at [format %.3f [expr {$lock_at * 1e9}]] ns, [format %.1f [expr {($lock_at - $fall_at) * 1e9}]] ns after the pin fell"
if {!$flag} {
    puts stderr "the phase error was not under [format %.0f [expr {$error_limit * 1e12}]] ps over the $count compares before lock rose"
    exit 1
}
spice::figure relock_cycles $cycles %d

pll::cpu_note wake
