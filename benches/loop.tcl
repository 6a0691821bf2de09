#-----------------------------------------------------------------------
# loop.tcl    Closed loop on transistors from a phase error
#-----------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
foreach library {spice wave spectrum pll} {
    source [file join $here lib $library.tcl]
}

set n        18
set lead     58e-12
set settle   34
set tail     8
set duty     7

spice::prepare
set vdd [pll::vdd]
set period [expr {1.0 / $pll::fref}]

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
# The reference is placed so that its first buffered edge leads the
# divider's first edge by lead. The buffer delay is not known here, so
# the start error is measured, not assumed.
set compare [expr {$div_first - $lead}]
set stop [expr {$compare + ($settle + 0.5) * $period}]

set deck [pll::head "closed loop from a phase step" 1]
append deck [pll::supply]
# The pad source runs from time zero, and its edges before the first
# compare fall while the PFD is held clear. It crosses half supply 20 ps
# ahead of the compare time, about one pad RC and the buffer delay.
append deck [pll::clock ref ref_source [expr {$compare - 20e-12}] $period 60e-12]
append deck "Rref ref_source ref 50\nCpin ref 0 100f\n"
append deck "Cck ck 0 100f\nCckb ckb 0 100f\n"
append deck [pll::code band $band 6] [pll::code trim $trim 6] [pll::code sel [expr {$n - 14}] 3] [pll::code duty $duty 4]
append deck [pll::step run run 0.6e-9 1] [pll::step reset div_reset 1.4e-9 0]
append deck [pll::step clear pfd_clear [expr {$compare - 1.5e-9}] 0]
append deck [pll::step hold pump_hold [expr {$compare - 1.5e-9}] 0]
append deck "Vduty duty_hold 0 0\nVgate gate 0 {vdd}\n"
append deck "Xpll vdd 0 ref ck ckb band0 band1 band2 band3 band4 band5\n"
append deck "+ trim0 trim1 trim2 trim3 trim4 trim5 sel0 sel1 sel2 duty0 duty1 duty2 duty3\n"
append deck "+ run div_reset pfd_clear pump_hold duty_hold gate refclk inwin fcpll\n"
append deck ".ic v(xpll.vctrl)=$vctrl v(xpll.xfilter.zero)=$vctrl v(xpll.vc)=[expr {$vdd / 2}]\n"
append deck ".tran @STEP@ $stop uic\n"
append deck ".control\nrun\nset wr_singlescale\nset wr_vecnames\n"
append deck "wrdata loop.txt v(refclk) v(xpll.div) v(xpll.vctrl) i(vdd)\n"
append deck "rusage all\n.endc\n.end\n"
set started [clock milliseconds]
set log [spice::run_steps loop $deck {2p 1.8p}]
set analysis [lindex [regexp -inline -line {Total analysis time \(seconds\) = (\S+)} $log] 1]
puts "note: whole deck [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]] s wall, analysis $analysis s"

#-----------------------------------------------------------------------
# Phase error per reference cycle
#-----------------------------------------------------------------------
set data [wave::read [file join [spice::dir] loop.txt]]
set time [wave::column $data time]
set half [expr {$vdd / 2}]
set reference {}
foreach edge [wave::crossings $time [wave::column $data v(refclk)] $half rise] {
    if {$edge > $compare - $period / 2} { lappend reference $edge }
}
set divider [wave::crossings $time [wave::column $data v(xpll.div)] $half rise]
set errors [wave::phase_errors $reference $divider $period]
if {[llength $errors] < $settle} {
    error "only [llength $errors] compared edges, expected $settle"
}
puts "note: phase error per cycle (ps) [lmap e $errors {format %.1f [expr {$e * 1e12}]}]"

set last [lrange $errors end-[expr {$tail - 1}] end]
set from [lindex $reference end-[expr {$tail - 1}]]
set to [expr {$from + ($tail - 1) * $period}]
set current [wave::average $time [wave::column $data i(vdd)] $from $to]
set ripple [spectrum::tone $time [wave::column $data v(xpll.vctrl)] $pll::fref $from [expr {$tail - 1}]]

spice::figure lock_error_ps [expr {[wave::worst $last] * 1e12}]
spice::figure start_error_ps [expr {abs([lindex $errors 0]) * 1e12}]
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
    set control [spice::write lock_vctrl.txt [join [lmap t $time v [wave::column $data v(xpll.vctrl)] {
        format "%.5f %.5f" [expr {$t * 1e9}] $v
    }] \n]\n]
    set script [spice::write lock_plot.gp [string map [list @OUT@ $env(FCPLL_PLOT) @E@ $table @V@ $control @C@ $env(SIGNOFF_CORNER)] {
set terminal pngcairo size 640,400 font ",9"
set output "@OUT@"
set title "Lock transient, schematic loop bench at @C@"
set xlabel "time (ns)"
set ylabel "phase error (ps)"
set y2label "vctrl (V)"
set ytics nomirror
set y2tics
set grid
plot "@E@" using 1:2 with linespoints pt 7 ps 0.5 title "phase error at the PFD", \
     "@V@" using 1:2 axes x1y2 with lines title "vctrl"
}]]
    exec gnuplot $script
}
