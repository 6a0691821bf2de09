#-----------------------------------------------------------------------
# timing.tcl    Sign-off timing of the routed controller at one corner
#-----------------------------------------------------------------------

foreach name {FCPLL_CORNER FCPLL_LIBERTY FCPLL_RESULTS FCPLL_SDC} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
}
set results $::env(FCPLL_RESULTS)

#-----------------------------------------------------------------------
# Design and parasitics
#-----------------------------------------------------------------------
foreach library $::env(FCPLL_LIBERTY) {
    read_liberty $library
}
read_db [file join $results 6_final.odb]

set ::clock_tree_built 1
source $::env(FCPLL_SDC)

# The SPEF is read after the SDC, because a load set after the SPEF is
# timed wrongly until the SPEF is read again.
read_spef [file join $results 6_final.spef]

#-----------------------------------------------------------------------
# Report
#-----------------------------------------------------------------------
# Reports in ns. The unit changes only here, because the SDC is in ps.
set_cmd_units -time ns
puts "corner $::env(FCPLL_CORNER)"
report_units
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 4
