#-----------------------------------------------------------------------
# block.test    Tests of the block deck corner reader
#-----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches block.tcl]

proc limits {} {
    set in [open [file join $::here .. signoff fcpll.limits.toml]]
    set text [read $in]
    close $in
    return $text
}

test corners-locked "the locked file gives tt, ss and ff with their own values" -body {
    set corners [block::corners [limits]]
    list [dict keys $corners] [dict get $corners ss process] [dict get $corners ss vdd] \
        [dict get $corners ff temp] [dict get $corners ss params rscale]
} -result {{tt ss ff} ss 0.665 -40 1.2}

test header-ss "the ss header loads the slow models at 125 C" -body {
    set corners [block::corners [limits]]
    block::header [dict get $corners ss] /pdk
} -result ".include /pdk/asap7/models/ngspice/7nm_SS.pm\n.option seed=1\n.temp 125\n.param vdd=0.665\n.param rscale=1.2\n.param cscale=1.2\n.param cwire=0.15e-15\n"

test corners-missing "a corner without a temperature fails" -body {
    block::corners "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 0.7\n"
} -returnCodes error -result {corner entry without temp}

test corners-garbled "a parameter that is not a number fails" -body {
    block::corners "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 0.7\ntemp = 25\nparams = {rscale = high}\n"
} -returnCodes error -match glob -result {*cannot read parameter*}

test corners-none "a file without corners fails" -body {
    block::corners "kind = \"models\"\n"
} -returnCodes error -result {no corner entries}

test cross-ss-cold "a crossing replaces the temperature and one parameter of ss" -body {
    set corners [block::corners [limits]]
    block::header [block::cross [dict get $corners ss] {temp=-40 cscale=0.8}] /pdk
} -result ".include /pdk/asap7/models/ngspice/7nm_SS.pm\n.option seed=1\n.temp -40\n.param vdd=0.665\n.param rscale=1.2\n.param cscale=0.8\n.param cwire=0.15e-15\n"

test cross-ff-hot "the ff crossing keeps its own supply and takes 125 C" -body {
    set corners [block::corners [limits]]
    set corner [block::cross [dict get $corners ff] {temp=125 vdd=0.735}]
    list [dict get $corner temp] [dict get $corner vdd] [dict get $corner process]
} -result {125 0.735 ff}

test cross-garbled "a setting that is not a number fails" -body {
    set corners [block::corners [limits]]
    block::cross [dict get $corners tt] {temp=cold}
} -returnCodes error -result {cannot read setting "temp=cold"}

test cross-unformed "a setting without a value fails" -body {
    set corners [block::corners [limits]]
    block::cross [dict get $corners tt] {temp}
} -returnCodes error -result {cannot read setting "temp"}

test cross-process "the process of a corner cannot be changed" -body {
    set corners [block::corners [limits]]
    block::cross [dict get $corners tt] {process=1}
} -returnCodes error -result {setting process cannot be changed}

test directory-crossing "a crossing runs in its own directory" -body {
    list [block::directory vctrl_force ss {}] [block::directory vctrl_force ss {temp=-40 rscale=1.2}]
} -result {block_vctrl_force_ss block_vctrl_force_ss_temp-40_rscale1.2}

cleanupTests
