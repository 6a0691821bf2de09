#-----------------------------------------------------------------------
# loop.tcl    Closed loop on transistors from a phase error
#-----------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
foreach library {spice wave spectrum pll controller model} {
    source [file join $here lib $library.tcl]
}

set n        18
set lead     75e-12
set tail     8
set shortest 12
set longest  64
set spread   1e-12
set duty     7

spice::prepare
set vdd [pll::vdd]
set period [expr {1.0 / $pll::fref}]
set half [expr {$vdd / 2}]

#-----------------------------------------------------------------------
# Operating point at this corner
#-----------------------------------------------------------------------
set tuning [pll::tune $n]
dict with tuning {}
set trim [pll::trim $kvco $n]
puts "note: band $band, vctrl [format %.4f $vctrl] V, Kvco [format %.3f [expr {$kvco / 1e9}]] GHz/V, trim $trim"
puts "note: ring [format %.4f [expr {$ring_hz / 1e9}]] GHz, first divider edge [format %.1f [expr {$div_first * 1e12}]] ps"

#-----------------------------------------------------------------------
# Whole deck
#-----------------------------------------------------------------------
# The controller is reset and written the manual band, trim and N in the
# first reference cycles, as the plan's manual start, and drives the
# codes and the lock flag. The start of the loop itself is the bench's:
# ring, divider, PFD and pump are released by bench controls placed so
# that the reference leads the divider's first edge by lead at the first
# compare, which sets the phase step. The controller's own release
# outputs are left on separate nodes. The reference path delay is not
# known here, so the start error is measured, not assumed; lead is large
# enough that it stays above 50 ps at ss, where that delay is longest.
set first [expr {1e-9}]
set compare [expr {$first + 7 * $period + 20e-12}]
set offset [expr {$compare - $div_first + $lead}]
if {$offset < $first + 5.5 * $period} {
    error "the loop would start before the controller has written its codes"
}
set release [expr {$compare - 1.5e-9}]
set stop [expr {$compare + ($longest + 0.5) * $period}]
set library [controller::library [spice::dir]]

set deck [pll::head "closed loop from a phase step" 1]
append deck [pll::supply]
# The pad source runs from time zero, and its edges before the first
# compare fall while the PFD is held clear. It crosses half supply 20 ps
# ahead of the compare time, about one pad RC and the buffer delay.
append deck [pll::clock ref ref_source [expr {$compare - 20e-12}] $period 60e-12]
append deck "Rref ref_source ref 50\nCpin ref 0 100f\n"
append deck "Cck ck 0 100f\nCckb ckb 0 100f\n"
set ports [dict create run controller_run div_reset controller_div_reset pfd_clear controller_pfd_clear \
    pump_hold controller_pump_hold duty_hold controller_duty_hold gate controller_gate]
append deck [controller::manual_start $first $period $n $band $trim $ports]
append deck [controller::deck $library $ports]
append deck [pll::step run run [expr {$offset + 0.6e-9}] 1] [pll::step reset div_reset [expr {$offset + 1.4e-9}] 0]
append deck [pll::step clear pfd_clear $release 0]
append deck [pll::step hold pump_hold $release 0]
append deck "Vduty duty_hold 0 0\nVgate gate 0 {vdd}\n"
append deck "Xpll vdd 0 ref ck ckb band0 band1 band2 band3 band4 band5\n"
append deck "+ trim0 trim1 trim2 trim3 trim4 trim5 sel0 sel1 sel2 duty0 duty1 duty2 duty3\n"
append deck "+ run div_reset pfd_clear pump_hold duty_hold gate refclk inwin\n"
append deck "+ pclk force_centre force_low force_high fcpll\n"
append deck ".ic v(xpll.vctrl)=$vctrl v(xpll.xfilter.zero)=$vctrl v(xpll.vc)=[expr {$vdd / 2}]\n"
append deck ".tran @STEP@ $stop uic\n"
append deck [pll::settle_control v(refclk) v(xpll.div) $compare $period $half $shortest $longest $tail [expr {0.95 * $spread}] $stop]
append deck "meas tran vctrl_before find v(xpll.vctrl) at=[expr {$release - 20e-12}]\n"
append deck "meas tran vctrl_after find v(xpll.vctrl) at=[expr {$release + 1.2e-9}]\n"
append deck "set wr_singlescale\nset wr_vecnames\n"
append deck "wrdata loop.txt v(refclk) v(xpll.div) v(xpll.out_div) v(xpll.vctrl) v(lock) v(lol) i(vdd)\n"
append deck "rusage all\n.endc\n.end\n"
set started [clock milliseconds]
set log [spice::run_steps loop $deck {2p 1.8p}]
set analysis [lindex [regexp -inline -line {Total analysis time \(seconds\) = (\S+)} $log] 1]
puts "note: whole deck [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]] s wall, analysis $analysis s"
set step_mv [expr {([spice::measure $log vctrl_after] - [spice::measure $log vctrl_before]) * 1e3}]
puts "note: vctrl step at pump release [format %.2f $step_mv] mV"

#-----------------------------------------------------------------------
# Phase error per reference cycle
#-----------------------------------------------------------------------
set data [wave::read [file join [spice::dir] loop.txt]]
set time [wave::column $data time]
set reference [pll::compared [wave::crossings $time [wave::column $data v(refclk)] $half rise] $compare $period]
set divider [wave::crossings $time [wave::column $data v(xpll.div)] $half rise]
set ring [wave::crossings $time [wave::column $data v(xpll.out_div)] $half rise]

# The last reference edge may have no divider edge yet when the run
# paused, so only edges with half a period of record behind them count.
set reference [lmap edge $reference {
    if {$edge + $period / 2.0 > [lindex $time end]} continue
    set edge
}]
set errors [wave::phase_errors $reference $divider $period]
puts "note: phase error per cycle (ps) [lmap e $errors {format %.1f [expr {$e * 1e12}]}]"
if {[llength $errors] < $shortest} {
    error "only [llength $errors] compared cycles, expected at least $shortest"
}
if {![pll::settled $errors $tail $spread]} {
    error "the phase error had not settled after [llength $errors] cycles (limit $longest)"
}
puts "note: settled after [llength $errors] compared cycles"

#-----------------------------------------------------------------------
# Divide ratio over the locked cycles
#-----------------------------------------------------------------------
set locked [lrange $reference end-[expr {$tail - 1}] end]
set counts [pll::divider_counts $locked $divider $period]
if {[lsort -unique $counts] ne "1"} {
    error "divider edges per reference period over the last $tail cycles: $counts"
}
set from [expr {[lindex $locked 0] - $period / 2.0}]
set to [expr {[lindex $locked end] + $period / 2.0}]
set paired [lmap edge $divider {
    if {$edge < $from || $edge >= $to} continue
    set edge
}]
set cycles [pll::ring_counts $paired $ring]
if {[lsort -unique $cycles] ne $n} {
    error "ring cycles per divider period over the last $tail cycles: $cycles, not $n"
}
set locked_hz [expr {$n * ([llength $paired] - 1) / ([lindex $paired end] - [lindex $paired 0])}]
puts "note: locked at [format %.5f [expr {$locked_hz / 1e9}]] GHz, $n ring cycles in each of [llength $cycles] divider periods"

#-----------------------------------------------------------------------
# Lock flag
#-----------------------------------------------------------------------
# The controller samples the window result of the compare before each
# reference edge, so the eight cycles that raised the flag are the eight
# compares ahead of its rising edge. The flag counts only if the
# measured phase error stayed under 10 ps over all eight.
set rises [wave::crossings $time [wave::column $data v(lock)] $half rise]
set lock_flag [pll::lock_flag $rises $reference $errors $period 8 10e-12]
if {[llength $rises] > 0} {
    puts "note: lock rose at [format %.2f [expr {[lindex $rises 0] * 1e9}]] ns"
} else {
    puts "note: lock never rose"
}
if {[lindex [wave::column $data v(lol)] end] > $half} {
    puts "note: lol is set at the end of the run"
}

#-----------------------------------------------------------------------
# Fitted model from the same state
#-----------------------------------------------------------------------
# The behavioural loop takes its pump, PFD and filter from block runs at
# this corner and its oscillator from the band search above, and starts
# from the preset filter voltages and the measured start error.
set parameters [model::characterise [dict create n $n vctrl $vctrl kvco $kvco trim $trim]]
set model_errors [model::run_model model_step $parameters \
    [dict create vctrl $vctrl zero $vctrl error [lindex $errors 0]] [llength $errors]]
puts "note: model phase error per cycle (ps) [lmap e $model_errors {format %.1f [expr {$e * 1e12}]}]"
set model_error [model::model_error_pct $errors $model_errors [lindex $errors 0]]

set last [lrange $errors end-[expr {$tail - 1}] end]
set from [lindex $locked 0]
set to [lindex $locked end]
set current [wave::average $time [wave::column $data i(vdd)] $from $to]
set ripple [spectrum::tone $time [wave::column $data v(xpll.vctrl)] $pll::fref $from [expr {$tail - 1}]]

spice::figure lock_error_ps [expr {[wave::worst $last] * 1e12}]
spice::figure start_error_ps [expr {abs([lindex $errors 0]) * 1e12}]
spice::figure lock_flag $lock_flag %d
spice::figure model_error_pct $model_error
spice::figure power_mw [expr {$current * $vdd * 1e3}]
spice::figure spur_dbc [spectrum::spur_dbc $ripple $kvco $pll::fref]

#-----------------------------------------------------------------------
# Lock transient plot
#-----------------------------------------------------------------------
if {[info exists env(FCPLL_PLOT)] && $env(FCPLL_PLOT) ne ""} {
    set table [spice::write lock_plot.txt [join [lmap t $reference e $errors {
        if {$e eq ""} continue
        format "%.4f %.3f" [expr {$t * 1e9}] [expr {$e * 1e12}]
    }] \n]\n]
    set fitted [spice::write lock_model.txt [join [lmap t $reference e $model_errors {
        format "%.4f %.3f" [expr {$t * 1e9}] [expr {$e * 1e12}]
    }] \n]\n]
    set control [spice::write lock_vctrl.txt [join [lmap t $time v [wave::column $data v(xpll.vctrl)] {
        format "%.5f %.5f" [expr {$t * 1e9}] $v
    }] \n]\n]
    set script [spice::write lock_plot.gp [string map [list @OUT@ $env(FCPLL_PLOT) @E@ $table @M@ $fitted @V@ $control @C@ $env(SIGNOFF_CORNER)] {
set terminal pngcairo size 640,400 font ",9"
set output "@OUT@"
set title "Lock transient, schematic loop bench at @C@"
set xlabel "time (ns)"
set ylabel "phase error (ps)"
set y2label "vctrl (V)"
set ytics nomirror
set y2tics
set grid
plot "@E@" using 1:2 with linespoints pt 7 ps 0.5 title "phase error at the PFD, schematic", \
     "@M@" using 1:2 with lines dt 2 title "fitted model from the same state", \
     "@V@" using 1:2 axes x1y2 with lines title "vctrl, schematic"
}]]
    exec gnuplot $script
}
