#-----------------------------------------------------------------------
# duty_plot.tcl    Duty transfer curve from a corrector bench log
#-----------------------------------------------------------------------
# tclsh doc/duty_plot.tcl LOG RUN OUT.png
# LOG is a corrector bench's command.log, RUN names the run for the
# title. The measured duty by code is drawn against (25 + code) / 64.

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh doc/duty_plot.tcl LOG RUN OUT.png"
    exit 2
}
lassign $argv log run out
set in [open $log]
set text [read $in]
close $in
if {![regexp -line {^note: duty by code at 4\.5 GHz and 50 % ring duty \(%\) (.*)$} $text -> values]} {
    error "$log has no duty by code line"
}
if {[llength $values] != 16} { error "$log gives [llength $values] duties, not 16" }
foreach value $values {
    if {![string is double -strict $value]} { error "duty is not a number: $value" }
}

set table [file join [file dirname [file normalize $out]] duty_plot.txt]
set handle [open $table w]
set code 0
foreach value $values {
    puts $handle [format "%d %.4f %.4f" $code $value [expr {100.0 * (25 + $code) / 64}]]
    incr code
}
close $handle

set script [string map [list @OUT@ $out @T@ $table @R@ $run] {
set terminal pngcairo size 640,400 font ",9"
set output "@OUT@"
set title "Duty by code at 4.5 GHz and 50 % ring duty, @R@, schematic"
set xlabel "duty code"
set ylabel "ck duty (%)"
set xrange [-0.5:15.5]
set xtics 1
set grid
set key top left
plot "@T@" using 1:3 with lines dt 2 title "(25 + code) / 64", \
     "@T@" using 1:2 with linespoints pt 7 ps 0.6 title "measured"
}]
set pipe [open "|gnuplot" w]
puts $pipe $script
close $pipe
file delete $table
