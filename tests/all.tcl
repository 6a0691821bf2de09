#-----------------------------------------------------------------------
# all.tcl    Runs every measurement test file
#-----------------------------------------------------------------------

package require tcltest

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}

foreach path [lsort [glob -directory $here *.test]] {
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output
    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $output -> total pass skip fail]} {
        # A file that dies before its summary counts as one failure.
        lappend broken [file tail $path]
        incr failed
        continue
    }
    incr passed $pass
    incr failed $fail
    if {$skip > 0} {
        lappend broken "[file tail $path] skipped $skip"
        incr failed $skip
    }
}

foreach name $broken { puts "broken: $name" }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
