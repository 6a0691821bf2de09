#-----------------------------------------------------------------------
# corrector.tcl    Duty-cycle corrector on transistors
#-----------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
foreach library {spice wave pll corrector} {
    source [file join $here lib $library.tcl]
}

# Run lengths
set first       12e-9
set settle      5e-9
set change      12e-9
set seed_settle 9e-9
set window      6
set tolerance   0.1
set edge        15e-12

# Mismatch
set seeds       16
set sigma       0.010

spice::prepare
set vdd [pll::vdd]
set corner [spice::env CORNER]
set netlist [spice::env NETLIST]
set in [open $netlist]
set cells [read $in]
close $in

#-----------------------------------------------------------------------
# Pump currents at operating points
#-----------------------------------------------------------------------
# The summing node and the dump are held at the pump's reference by the
# bench and vc by a source, so each code and clock phase is one static
# point. Gmin stepping now and then meets a singular matrix at a device's
# internal node and the log check stops the run, so the deck is run again
# with another shunt or gmin, which moves no current by more than 1 nA.
# The reference also gives the start value of the summing node for the
# transients.
proc pump_currents {name include} {
    foreach options {"rshunt=1e12" "rshunt=1e12 gmin=1e-10" "rshunt=1e10"} {
        set deck "* duty pump currents by code\n.include [spice::env HEADER]\n.include $include\n"
        append deck "Vdd vdd 0 {vdd}\n"
        append deck "Xbias vdd 0 ib_cp ib_dcc bias\n"
        append deck "Ncp ib_cp ib_cp 0 0 nmos_lvt l=40n nfin=6\n"
        append deck "Vck ck 0 0\nVckb ckb 0 0\nVhold hold 0 0\nVvc vc 0 {vdd/2}\n"
        for {set bit 0} {$bit < 4} {incr bit} { append deck "Vduty$bit duty$bit 0 0\n" }
        append deck "Xduty vdd 0 ck ckb duty0 duty1 duty2 duty3 hold ib_dcc vc duty_pump\n"
        append deck "Ehold held 0 xduty.reference 0 1\nVsum held xduty.summing 0\nVdump held xduty.dump 0\n"
        append deck ".options $options\n.control\n"
        set vdd [spice::env VDD]
        for {set code 0} {$code < 16} {incr code} {
            for {set bit 0} {$bit < 4} {incr bit} {
                append deck "alter vduty$bit dc=[expr {($code >> $bit) & 1 ? $vdd : 0}]\n"
            }
            append deck "alter vck dc=$vdd\nalter vckb dc=0\nop\nlet current = i(vsum)\n"
            append deck "echo down_$code = \$&current\n"
            append deck "alter vck dc=0\nalter vckb dc=$vdd\nop\nlet current = i(vsum)\n"
            append deck "echo up_$code = \$&current\nlet level = v(xduty.reference)\n"
            append deck "echo reference_$code = \$&level\ndestroy all\n"
        }
        append deck ".endc\n.end\n"
        if {[catch {spice::run [spice::write $name.sp $deck]} log]} {
            if {![string match -nocase "*singular matrix*" $log]} { error $log }
            puts "note: $name met a singular matrix with .options $options and is run again"
            continue
        }
        set up {}
        set down {}
        for {set code 0} {$code < 16} {incr code} {
            lappend up [spice::measure $log up_$code]
            lappend down [expr {-[spice::measure $log down_$code]}]
        }
        return [dict create up $up down $down reference [spice::measure $log reference_7]]
    }
    error "$name met a singular matrix with every set of options"
}

#-----------------------------------------------------------------------
# Corrector transient
#-----------------------------------------------------------------------
# Each case of cases is {code duty seconds}. The duty loop settles and
# the last cycles of each case are measured. A ring duty change is
# centred 3 ns into its case, clear of the window before it. The run
# starts from an operating point with vc and the summing node held at
# start values.
proc corrector_run {name include period cases vc reference} {
    global edge window
    set deck "* duty-cycle corrector\n.include [spice::env HEADER]\n.include $include\n"
    append deck "Vdd vdd 0 {vdd}\n"

    set at 0.0
    set duties {}
    set codes {}
    set ends {}
    foreach case $cases {
        lassign $case code duty length
        lappend duties [list [expr {$at > 0 ? $at + 3e-9 : 0.0}] $duty]
        lappend codes [list $at $code]
        set at [expr {$at + $length}]
        lappend ends $at
    }
    append deck [corrector::ring ring ring_source $period $edge $duties]
    append deck "Rring ring_source ck_in 500\n"
    append deck [corrector::code_bits duty $codes]
    append deck "Vhold hold 0 0\nVgate gate 0 {vdd}\n"

    append deck "Xslope   vdd 0 ck_in vc ck_hd ck_ld                          slope_modifier\n"
    append deck "Xcombine vdd 0 ck_hd ck_ld ck_o ck_ob                        pulse_combiner\n"
    append deck "Xout     vdd 0 ck_o ck_ob gate ck ckb                        output_buffer\n"
    append deck "Xduty    vdd 0 ck ckb duty0 duty1 duty2 duty3 hold ib_dcc vc duty_pump\n"
    append deck "Xbias    vdd 0 ib_cp ib_dcc                                  bias\n"
    append deck "Ncp ib_cp ib_cp 0 0 nmos_lvt l=40n nfin=6\n"
    append deck "Cck ck 0 100f\nCckb ckb 0 100f\n"
    append deck ".ic v(vc)=$vc v(xduty.summing)=$reference\n.options rshunt=1e12\n"
    append deck ".tran @STEP@ $at\n"
    append deck ".control\nrun\nset wr_singlescale\nset wr_vecnames\n"
    append deck "wrdata $name.txt v(ck) v(vc)\nrusage all\n.endc\n.end\n"
    set log [spice::run_steps $name $deck {2p 1.5p}]
    set analysis [lindex [regexp -inline -line {Total analysis time \(seconds\) = (\S+)} $log] 1]
    puts "note: $name analysis $analysis s"

    set data [wave::read [file join [spice::dir] $name.txt]]
    set time [wave::column $data time]
    set level [spice::env VDD]
    set rises [wave::crossings $time [wave::column $data v(ck)] [expr {$level / 2}] rise]
    set falls [wave::crossings $time [wave::column $data v(ck)] [expr {$level / 2}] fall]
    set vcs [wave::column $data v(vc)]
    set result {}
    foreach case $cases end $ends {
        set late [corrector::duty $rises $falls [expr {$end - $window * $period}] $end]
        set early [corrector::duty $rises $falls [expr {$end - 2 * $window * $period}] [expr {$end - $window * $period}]]
        if {abs($late - $early) > $::tolerance} {
            error "$name: duty still moving at code [lindex $case 0], ring duty [lindex $case 1]: [format %.3f $early] then [format %.3f $late] %"
        }
        set index [lsearch -sorted -real -bisect $time $end]
        lappend result [list $late [lindex $vcs $index]]
    }
    return $result
}

#-----------------------------------------------------------------------
# Nominal pump
#-----------------------------------------------------------------------
set nominal [pump_currents pump_nominal $netlist]
set reference [dict get $nominal reference]
set ratio [corrector::ratio_duties [dict get $nominal up] [dict get $nominal down]]
puts "note: pump ratio duty by code (%) [lmap d $ratio {format %.3f $d}]"

#-----------------------------------------------------------------------
# Codes and ring duty at 4.5 GHz
#-----------------------------------------------------------------------
# The ring duty steps from 35 % into the codes and out to 65 % at the
# end, so no step jumps from one extreme of vc to the other.
set fast [expr {1 / 4.5e9}]
set measure [expr {2 * $window * $fast}]
set cases [list [list 7 0.35 [expr {$first + $measure}]]]
for {set code 0} {$code < 16} {incr code} {
    lappend cases [list $code 0.5 [expr {($code == 0 ? $change : $settle) + $measure}]]
}
lappend cases [list 7 0.65 [expr {$change + $measure}]]
set results [corrector_run corrector_fast $netlist $fast $cases [expr {$vdd / 2}] $reference]
set centre [list [lindex $results 0 0] [lindex $results end 0]]
set vc_low [lindex $results 0 1]
set vc_high [lindex $results end 1]
set duties [lmap result [lrange $results 1 end-1] {lindex $result 0}]
puts "note: duty by code at 4.5 GHz and 50 % ring duty (%) [lmap d $duties {format %.3f $d}]"
puts "note: code 0111 at 4.5 GHz, ring duty 35 and 65 % (%) [lmap d $centre {format %.3f $d}]"

#-----------------------------------------------------------------------
# Ring duty at 3.5 GHz
#-----------------------------------------------------------------------
set slow [expr {1 / 3.5e9}]
set cases [list [list 7 0.35 [expr {$change + 2 * $window * $slow}]] [list 7 0.65 [expr {$change + 6e-9 + 2 * $window * $slow}]]]
set results [corrector_run corrector_slow $netlist $slow $cases $vc_low $reference]
set slow_centre [lmap result $results {lindex $result 0}]
puts "note: code 0111 at 3.5 GHz, ring duty 35 and 65 % (%) [lmap d $slow_centre {format %.3f $d}]"
lappend centre {*}$slow_centre

#-----------------------------------------------------------------------
# Mismatch samples at the typical corner
#-----------------------------------------------------------------------
# Each seed gets its own copy of the netlist with a delvtrand on every
# device. The pump currents give monotonicity and INL by code. Two short
# transients, started from the nominal vc of each ring duty, give the
# duty at code 0111 for ring duty 35 and 65 %.
if {$corner eq "tt"} {
    set worst_step {}
    set worst_inl {}
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        set path [spice::write cells_seed$seed.spice [corrector::scatter $cells $seed $sigma]]
        set sample [pump_currents pump_seed$seed $path]
        set sample_duties [corrector::ratio_duties [dict get $sample up] [dict get $sample down]]
        set step [corrector::min_step $sample_duties]
        set inl [corrector::inl $sample_duties]
        if {$worst_step eq {} || $step < $worst_step} { set worst_step $step }
        if {$worst_inl eq {} || $inl > $worst_inl} { set worst_inl $inl }

        set pair {}
        foreach duty {0.35 0.65} start [list $vc_low $vc_high] {
            set cases [list [list 7 $duty [expr {$seed_settle + $measure}]]]
            set name corrector_seed${seed}_[expr {round($duty * 100)}]
            lappend pair [lindex [corrector_run $name $path $fast $cases $start [dict get $sample reference]] 0 0]
        }
        lappend centre {*}$pair
        puts "note: seed $seed, pump ratio min step [format %.3f $step], INL [format %.3f $inl], code 0111 at ring duty 35 and 65 % [lmap d $pair {format %.3f $d}]"
    }
    spice::figure seed_min_step_pct $worst_step
    spice::figure seed_inl_pct $worst_inl
}

#-----------------------------------------------------------------------
# Figures
#-----------------------------------------------------------------------
spice::figure duty_0111_pct [corrector::worst $centre 50.0]
spice::figure min_step_pct [corrector::min_step $duties]
spice::figure inl_pct [corrector::inl $duties]
