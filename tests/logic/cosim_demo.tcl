#-----------------------------------------------------------------------
# cosim_demo.tcl    Manual start of the controller through d_cosim
#-----------------------------------------------------------------------

if {$argc != 2} {
    puts stderr "usage: tclsh cosim_demo.tcl LIBRARY FOLDER"
    exit 2
}
lassign $argv library folder
set here [file dirname [file normalize [info script]]]
foreach name {spice pll controller} {
    source [file join $here .. .. benches lib $name.tcl]
}
set env(SIGNOFF_DIR) $folder

set first   2e-9
set period  4e-9
set n       17
set band    45
set trim    19
set release [expr {$first + 8 * $period}]

#-----------------------------------------------------------------------
# Deck
#-----------------------------------------------------------------------
# The reference drives refclk directly and pclk runs at 7 cycles a
# reference period, as the locked prescaler gives. inwin is high
# throughout, so the lock window that starts on the release passes, and
# lock must rise when its count has been read, eleven edges after the
# release, ignoring the window result from before it.
set deck "* controller manual start through d_cosim\n.param vdd=0.7\n"
append deck [pll::clock ref refclk $first $period 60e-12]
append deck [pll::clock prescaler pclk [expr {$first + $period / 14}] [expr {$period / 7}] 30e-12]
append deck [controller::manual_start $first $period $n $band $trim]
append deck [controller::drive inwin inwin 1 {}]
append deck [controller::deck $library]
append deck ".tran 5p [expr {$release + 13 * $period}]\n"
set at [expr {$release + 2.5 * $period}]
foreach port {band5 band4 band3 band2 band1 band0 trim5 trim4 trim3 trim2 trim1 trim0 sel2 sel1 sel0
              run gate pfd_clear pump_hold duty_hold div_reset force2 force1 force0} {
    append deck ".meas tran $port find v($port) at=$at\n"
}
append deck ".meas tran run_rise when v(run)=0.35 rise=1\n"
append deck ".meas tran clear_fall when v(pfd_clear)=0.35 fall=1\n"
append deck ".meas tran hold_fall when v(duty_hold)=0.35 fall=1\n"
append deck ".meas tran lock_rise when v(lock)=0.35 rise=1\n"
append deck ".end\n"
file mkdir $folder
set log [spice::run [spice::write demo.sp $deck]]

#-----------------------------------------------------------------------
# Codes and release times
#-----------------------------------------------------------------------
proc code {log prefix bits} {
    set value 0
    foreach bit $bits {
        set value [expr {2 * $value + ([spice::measure $log $prefix$bit] > 0.35)}]
    }
    return $value
}

set failures 0
set found [dict create band [code $log band {5 4 3 2 1 0}] trim [code $log trim {5 4 3 2 1 0}] sel [code $log sel {2 1 0}]]
set wanted [dict create band $band trim $trim sel [expr {$n - 14}]]
dict for {name value} $found {
    puts "$name = $value"
    if {$value != [dict get $wanted $name]} {
        puts "FAIL $name code $value, written [dict get $wanted $name]"
        incr failures
    }
}
foreach {port level} {run 1 gate 1 pfd_clear 0 pump_hold 0 duty_hold 0 div_reset 0 force2 0 force1 0 force0 0} {
    if {([spice::measure $log $port] > 0.35) != $level} {
        puts "FAIL $port is not $level after the manual start"
        incr failures
    }
}
foreach {name edge} {run_rise 8 clear_fall 8 hold_fall 9 lock_rise 19} {
    set time [spice::measure $log $name]
    set expected [expr {$first + $edge * $period}]
    puts "$name = [format %.3f [expr {$time * 1e9}]] ns"
    if {$time < $expected || $time > $expected + 0.2e-9} {
        puts "FAIL $name at [format %.3f [expr {$time * 1e9}]] ns, expected just after reference edge $edge"
        incr failures
    }
}
puts "failures = $failures"
exit [expr {$failures > 0}]
