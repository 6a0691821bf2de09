#-----------------------------------------------------------------------
# model.tcl    Fitted loop model: bandwidth, phase margin, jitter
#-----------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
foreach library {spice wave pll model} {
    source [file join $here lib $library.tcl]
}

set cases {14 18}

spice::prepare
set started [clock milliseconds]
set corner [spice::env CORNER]

#-----------------------------------------------------------------------
# Oscillator gain and trim
#-----------------------------------------------------------------------
# The controller's trim rule is applied here in Tcl until the controller
# runs in this bench.
set fit [dict create]
foreach n $cases {
    set target [expr {$n * $model::fref}]
    set band [model::search $n]
    set freqs [model::ring_run gain$n $band $model::levels]
    set curve [model::quadratic $model::levels $freqs]
    lassign [model::lock_point $curve $target] vctrl kvco
    lassign [pll::window] low high
    if {$vctrl < $low || $vctrl > $high} {
        error "N = $n: band $band locks at vctrl = [format %.3f $vctrl] V, outside the window"
    }
    set count [model::gain_count [lindex $freqs 0] [lindex $freqs end]]
    set trim [model::trim $n $count]
    dict set fit $n [dict create band $band vctrl $vctrl kvco $kvco count $count trim $trim]
    puts "note: N = $n, band $band, ring [join [lmap f $freqs {format %.4f [expr {$f / 1e9}]}] { }] GHz at vctrl $model::levels V"
    puts "note: N = $n, lock at vctrl [format %.4f $vctrl] V, Kvco there [format %.3f [expr {$kvco / 1e9}]] GHz/V, gain count $count, trim $trim"
    if {$count >= $model::gain_limit} { puts "note: N = $n, gain count saturated, the controller sets cal_fail" }
}

#-----------------------------------------------------------------------
# Pump, PFD and filter
#-----------------------------------------------------------------------
set pump [model::pump_currents pump [lmap n $cases {
    list n$n [dict get $fit $n trim] [dict get $fit $n vctrl]
}]]
set upper [lindex $cases end]
set pulse [model::reset_pulse pfd [dict get $fit $upper trim] [dict get $fit $upper vctrl]]
set filter [model::filter_values filter]
puts "note: PFD reset pulse [format %.1f [expr {$pulse * 1e12}]] ps at N = $upper"
puts "note: loop filter R [format %.0f [dict get $filter r]] ohm, C1 [format %.2f [expr {[dict get $filter c1] * 1e12}]] pF, C2 [format %.3f [expr {[dict get $filter c2] * 1e12}]] pF"

#-----------------------------------------------------------------------
# Linear loop after trim
#-----------------------------------------------------------------------
puts "note: bandwidth and phase margin come from the fitted linear loop, Icp Kvco Z(s) / (N s)"
puts "note: with Icp the mean of the measured up and down currents, Kvco the slope of the fitted"
puts "note: tuning curve at the lock point and the filter fitted from the loop_filter cell. The pump's"
puts "note: narrow pulses sample the phase error, which is taken in by summing the gain over 40"
puts "note: aliases either side. The reset pulse adds equal up and down charge and enters only"
puts "note: through the current offset, as a static phase offset."
set loops [dict create]
foreach n $cases {
    lassign [dict get $pump n$n] up down
    set icp [expr {($up + $down) / 2.0}]
    set loop [dict merge $filter [dict create icp $icp kvco [dict get $fit $n kvco] n $n fref $model::fref]]
    dict set loops $n $loop
    lassign [model::crossover $loop] crossover margin
    set offset [expr {$pulse * ($down - $up) / $icp}]
    puts "note: N = $n, trim [dict get $fit $n trim], up [format %.1f [expr {$up * 1e6}]] uA, down [format %.1f [expr {$down * 1e6}]] uA, static phase offset [format %.2f [expr {$offset * 1e12}]] ps"
    spice::figure bandwidth_mhz [expr {$crossover / 1e6}]
    spice::figure phase_margin_deg $margin
}

puts "note: model bench at $corner took [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]] s wall"
