#-----------------------------------------------------------------------
# corrector.tcl    Duty-cycle corrector on transistors
#-----------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
foreach library {spice wave pll corrector mismatch} {
    source [file join $here lib $library.tcl]
}

set mode [lindex $argv 0]
if {$mode ni {"" start centre power_up}} { error "unknown mode \"$mode\", expected none, start, centre or power_up" }

# Run lengths
# At tt the duty loop settles within 3 ns of a code step, 6 ns of a seed
# start and 8.5 ns of a ring duty change. At ss the first case needs
# 10 ns and a ring duty change 12 ns, and at ff a settled loop still
# swings by 0.1 point between runs of four periods, which a window of
# eight periods averages out. The early window ends shift periods before
# the late one, and the two must agree within tolerance, so a case that
# has not settled stops the bench at any corner. A start from a clamp
# end at ss stays stuck for 5 ns before the loop takes hold.
set first       10e-9
set change      12e-9
set settle      4e-9
set seed_settle 6e-9
set start       15e-9
set window      8
set shift       4
set tolerance   0.15
set edge        15e-12

# A largest step near 5 ps reads a settled seed at tt within 0.01 point
# of a 2 ps run and the codes at ff within 0.2 point, with 40 % of the
# time points. Steps of 8 ps read 0.6 point low, and a step that divides
# the period reads 0.16 point low. So the step slips a quarter step a
# period and every window of a multiple of four periods averages four
# phases of the time grid. A stop is retried at 4 and 2 ps. At ff the
# 5 ps step can leave a numerical swing of 0.3 point from period to
# period that a 2.5 ps step does not show, so a run in which a case
# reads as still moving is run once more at 2.5 ps, and that run's
# figures count.
set largest     5e-12
set retries     {4p 2p}
set finer       2.5e-12

# Mismatch
set seeds       16

# Power-up
# The supply ramps over 10 ns with a breakpoint every 0.1 ns; a smooth
# or coarser ramp stops with a timestep too small while the bias starts.
# The controller's calibration takes about 16 us from reset, so the held
# state is read 16 us after the ramp. Leakage moves the held integrator
# by up to about 4 mV a microsecond at 125 C, which is part of that
# state, so the check is on the bias: ib and the pump's reference must
# move by less than 1 mV over the last 4 us. A largest step of 10 ns
# stops with a timestep too small as the bias starts at ss and -40 C, so
# the step is held to 2 ns, and a run that still stops there is run
# again with 10 Gohm from every node to ground, whose current moves the
# summing node by under 1 mV over the 16 us. The close releases the
# duty pump one reference period after the gate opens and the ring
# starts. With the
# duty pump held, the operating point does not converge at -40 C with
# 1 Tohm from every node to ground, and does with 1 Gohm, whose current
# moves vc by under 0.1 mV over a close.
set ramp        10e-9
set ramp_steps  100
set held        16e-6
set held_check  12e-6
set held_drift  1e-3
set release     4e-9
set power_settle 22e-9
set power_shunt 1e9

spice::prepare
set vdd [pll::vdd]
set corner [spice::env CORNER]
set netlist [spice::env NETLIST]
set in [open $netlist]
set cells [read $in]
close $in
set analysis 0.0

# Bias, pump and their load come first, so that a seed draws the same
# offsets for them in the pump deck and in the transient. Outside
# standby the hold block passes no current into vc or the summing node,
# so a capacitor of about its comparator's input gate stands for it on vc. Its 79
# devices in every transient nearly doubled the bench's CPU time.
set pump_circuit "Xbias vdd 0 ib_cp ib_dcc bias\nNcp ib_cp ib_cp 0 0 nmos_lvt l=40n nfin=6\n"
append pump_circuit "Xduty vdd 0 ck ckb ck_o ck_ob duty0 duty1 duty2 duty3 duty_enable ck_ready ib_dcc vc summing duty_pump\n"
append pump_circuit "Chold vc 0 0.5f\n"
set corrector_circuit $pump_circuit
append corrector_circuit "Xslope vdd 0 ck_in vc ck_hd ck_ld slope_modifier\n"
append corrector_circuit "Xcombine vdd 0 ck_hd ck_ld ck_o ck_ob pulse_combiner\n"
append corrector_circuit "Xout vdd 0 ck_o ck_ob gate ck ckb ck_ready output_buffer\n"

proc nominal {circuit} {
    return ".include [spice::env NETLIST]\n$circuit"
}

proc sample {circuit seed} {
    return [mismatch::apply $::cells $circuit $seed]
}

proc count_analysis {name log} {
    if {[catch {corrector::analysis_time $log} seconds]} { error "$name: $seconds" }
    set ::analysis [expr {$::analysis + $seconds}]
    return $seconds
}

#-----------------------------------------------------------------------
# Pump currents by DC sweep
#-----------------------------------------------------------------------
# The summing node and the dump are held at the pump's reference by the
# bench and vc by a source, so each code and clock phase is one static
# point. A DC sweep walks the 32 points with one input moving at a time
# over 36 sweep steps, each solved from the last in three or four
# iterations. Separate operating points each needed gmin stepping, three
# times the work, and coarser sweep steps fall back to it as well. The
# currents agree with the operating points to the printed six digits at
# tt. Gmin stepping now and then meets a singular matrix at a device's
# internal node, or at -40 C the sweep stops with a timestep too small at
# the bias's start node, and the log check stops the run, so the deck is
# run again with another shunt or gmin. The two fallbacks read the
# currents of code 0111 at ff and -40 C within 3 nA of each other, of
# about 100 uA. The reference also gives the start value of the summing node
# for the transients. ready is held high and the combiner low, so the
# pump runs and its start-up rescue is off.
proc pump_currents {name body} {
    set points [corrector::sweep_points]
    set step 0.025
    set width 0.9
    foreach options {"rshunt=1e12" "rshunt=1e12 gmin=1e-10" "rshunt=1e10"} {
        set deck "* duty pump currents by code\n.include [spice::env HEADER]\n$body"
        append deck "Vdd vdd 0 {vdd}\nVsweep sweep 0 0\n"
        append deck "Bck ck 0 V={vdd}*([corrector::sweep_level sweep [lmap point $points {lindex $point 1}] $width])\n"
        append deck "Bckb ckb 0 V={vdd}-v(ck)\nVduty_enable duty_enable 0 {vdd}\nVready ck_ready 0 {vdd}\nVvc vc 0 {vdd/2}\n"
        append deck "Vcombined ck_o 0 0\nVcombinedb ck_ob 0 {vdd}\n"
        for {set bit 0} {$bit < 4} {incr bit} {
            set levels [lmap point $points {expr {([lindex $point 0] >> $bit) & 1}}]
            append deck "Bduty$bit duty$bit 0 V={vdd}*([corrector::sweep_level sweep $levels $width])\n"
        }
        append deck "Ehold held 0 xduty.reference 0 1\nVsum held summing 0\nVdump held xduty.dump 0\n"
        append deck ".options $options\n.dc Vsweep 0 [expr {[llength $points] - 0.5}] $step\n.control\nrun\n"
        set index 0
        foreach point $points {
            lassign $point code ck
            set row [expr {round(($index + 0.5) / $step)}]
            append deck "let current = i(vsum)\[$row\]\n"
            append deck "echo [expr {$ck ? "down" : "up"}]_$code = \$&current\n"
            if {$code == 7 && !$ck} {
                append deck "let level = v(xduty.reference)\[$row\]\necho reference_7 = \$&level\n"
            }
            incr index
        }
        append deck "rusage all\n.endc\n.end\n"
        if {[catch {spice::run [spice::write $name.sp $deck]} log]} {
            if {![string match -nocase "*singular matrix*" $log] && ![string match -nocase "*timestep too small*" $log]} { error $log }
            puts "note: $name stopped with .options $options and is run again"
            continue
        }
        count_analysis $name $log
        set up {}
        set down {}
        for {set code 0} {$code < 16} {incr code} {
            lappend up [spice::measure $log up_$code]
            lappend down [expr {-[spice::measure $log down_$code]}]
        }
        return [dict create up $up down $down reference [spice::measure $log reference_7]]
    }
    error "$name stopped with every set of options"
}

#-----------------------------------------------------------------------
# Corrector transient
#-----------------------------------------------------------------------
# Each case of cases is {code duty seconds}. The duty loop settles and
# the last cycles of each case are measured, in two overlapping windows
# of window whole periods that end on rising edges. A ring duty change is
# centred 3 ns into its case, clear of the window before it. The run
# starts from an operating point with vc and the summing node held at
# start values. controls drive duty_enable and gate, both high from time
# zero unless a case asks otherwise, and shunt is the resistance from
# every node to ground. A window in which ck stopped reads 0 or 100 % by
# its level.
proc corrector_run {name body period cases vc reference {controls {}} {shunt 1e12}} {
    global edge window shift largest retries finer tolerance
    set deck "* duty-cycle corrector\n.include [spice::env HEADER]\n$body"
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
    if {$controls eq {}} { set controls "Vduty_enable duty_enable 0 {vdd}\nVgate gate 0 {vdd}\n" }
    append deck $controls
    append deck "Cck ck 0 100f\nCckb ckb 0 100f\n"
    append deck ".ic v(vc)=$vc v(summing)=$reference\n.options rshunt=$shunt\n"
    append deck ".tran @STEP@ $at\n"
    append deck ".control\nrun\nset wr_singlescale\nset wr_vecnames\n"
    append deck "wrdata $name.txt v(ck) v(vc)\nrusage all\n.endc\n.end\n"
    foreach limit [list $largest $finer] {
        set steps [list [format %.5gp [expr {1e12 * [corrector::grid_step $period $limit]}]]]
        foreach retry $retries {
            if {[string trimright $retry p] < 1e12 * $limit} { lappend steps $retry }
        }
        set log [spice::run_steps $name $deck $steps]
        puts "note: $name analysis [count_analysis $name $log] s"

        set data [wave::read [file join [spice::dir] $name.txt]]
        set time [wave::column $data time]
        set level [spice::env VDD]
        set rises [wave::crossings $time [wave::column $data v(ck)] [expr {$level / 2}] rise]
        set falls [wave::crossings $time [wave::column $data v(ck)] [expr {$level / 2}] fall]
        set vcs [wave::column $data v(vc)]
        set result {}
        set moving {}
        foreach case $cases end $ends {
            set last [corrector::window_end $rises $end $period]
            set late [corrector::settled_duty $time [wave::column $data v(ck)] $rises $falls [expr {$last - ($window + 0.5) * $period}] $last [expr {$level / 2}]]
            set early [corrector::settled_duty $time [wave::column $data v(ck)] $rises $falls [expr {$last - ($window + $shift + 0.5) * $period}] [expr {$last - ($shift - 0.25) * $period}] [expr {$level / 2}]]
            if {abs($late - $early) > $tolerance} {
                set moving "$name: duty still moving at code [lindex $case 0], ring duty [lindex $case 1]: [format %.3f $early] then [format %.3f $late] %"
                break
            }
            set index [lsearch -sorted -real -bisect $time $end]
            lappend result [list $late [lindex $vcs $index]]
        }
        if {$moving eq {}} { return $result }
        if {$limit != $finer} { puts "note: $moving at a largest step of [format %.3g [expr {1e12 * $limit}]] ps, run again at [format %.3g [expr {1e12 * $finer}]] ps" }
    }
    error $moving
}

# Code 0111 at 4.5 and 3.5 GHz and ring duty 35 and 65 %, in that order,
# each case a run of its own from the same vc and summing node, settling
# for settle before its two measuring windows. Runs are named prefix_45_35
# and so on.
proc centre_cases {prefix settle vc reference {controls {}} {shunt 1e12}} {
    global window shift fast slow corrector_circuit
    set result {}
    foreach period [list $fast $fast $slow $slow] duty {0.35 0.65 0.35 0.65} {
        set measure [expr {($window + $shift + 1.5) * $period}]
        set name ${prefix}_[expr {round(1e-9 / $period * 10)}]_[expr {round($duty * 100)}]
        set cases [list [list 7 $duty [expr {$settle + $measure}]]]
        lappend result [lindex [corrector_run $name [nominal $corrector_circuit] $period $cases $vc $reference $controls $shunt] 0 0]
    }
    return $result
}

#-----------------------------------------------------------------------
# Nominal pump
#-----------------------------------------------------------------------
set nominal [pump_currents pump_nominal [nominal $pump_circuit]]
set reference [dict get $nominal reference]
set ratio [corrector::ratio_duties [dict get $nominal up] [dict get $nominal down]]
puts "note: pump ratio duty by code (%) [lmap d $ratio {format %.3f $d}]"

set fast [expr {1 / 4.5e9}]
set slow [expr {1 / 3.5e9}]

#-----------------------------------------------------------------------
# Starts from the clamp ends
#-----------------------------------------------------------------------
# Code 0111 at 4.5 GHz, with vc started at ground for 35 % ring duty and
# at the supply for 65 %, where the ramp that must cross in the short
# half is slowest.
if {$mode eq "start"} {
    set measure [expr {($window + $shift + 1.5) * $fast}]
    set centre {}
    foreach duty {0.35 0.65} vc [list 0.0 $vdd] {
        set name corrector_start_[expr {round($duty * 100)}]
        set cases [list [list 7 $duty [expr {$start + $measure}]]]
        lappend centre [lindex [corrector_run $name [nominal $corrector_circuit] $fast $cases $vc $reference] 0 0]
    }
    puts "note: code 0111 at 4.5 GHz from vc at ground and supply, ring duty 35 and 65 % (%) [lmap d $centre {format %.3f $d}]"
    puts "note: analysis time of all decks [format %.1f $analysis] s"
    spice::figure start_0111_pct [corrector::worst $centre 50.0]
    pll::cpu_note corrector_start
    exit 0
}

#-----------------------------------------------------------------------
# Code 0111 from mid supply
#-----------------------------------------------------------------------
# Code 0111 at 4.5 and 3.5 GHz and ring duty 35 and 65 %, each from vc
# at half the supply, for the crossings where the corrector bench's
# chained cases are not run.
if {$mode eq "centre"} {
    set centre [centre_cases corrector_centre $start [expr {$vdd / 2}] $reference]
    puts "note: code 0111 from vc at half supply at 4.5 GHz and 3.5 GHz, ring duty 35 and 65 % (%) [lmap d $centre {format %.3f $d}]"
    puts "note: analysis time of all decks [format %.1f $analysis] s"
    spice::figure centre_0111_pct [corrector::worst $centre 50.0]
    pll::cpu_note corrector_centre
    exit 0
}

#-----------------------------------------------------------------------
# First close after power-up
#-----------------------------------------------------------------------
# The controller holds the duty pump from reset through calibration,
# with the gate low and the ring stopped, so the first close starts from
# the state that the supply ramp leaves. That state is read from a ramp
# from zero, and each close starts from it at code 0111: the gate opens
# and the ring starts at time zero, and the duty pump is released one
# reference period later. N = 18 runs the ring at 4.5 GHz and N = 14 at
# 3.5 GHz, each at ring duty 35 and 65 %.
proc held_state {name body} {
    global ramp ramp_steps held held_check held_drift
    set supply [corrector::ramp $ramp $ramp_steps]
    set deck "* duty loop held through a supply ramp\n.include [spice::env HEADER]\n$body"
    append deck "Vdd vdd 0 $supply\n"
    append deck "Vring ring_source 0 0\nRring ring_source ck_in 500\n"
    for {set bit 0} {$bit < 4} {incr bit} {
        append deck "Vduty$bit duty$bit 0 [expr {(7 >> $bit) & 1 ? $supply : 0}]\n"
    }
    append deck "Vduty_enable duty_enable 0 0\nVgate gate 0 0\nCck ck 0 100f\nCckb ckb 0 100f\n"
    append deck ".options @OPTIONS@\n.tran 2n $held uic\n"
    foreach {label node} {vc vc summing summing ib ib_dcc reference xduty.reference} {
        append deck ".meas tran ${label}_check find v($node) at=$held_check\n"
        append deck ".meas tran ${label}_end find v($node) at=$held\n"
    }
    append deck ".control\nrun\nrusage all\n.endc\n.end\n"
    set log {}
    foreach options {"rshunt=1e12" "rshunt=1e10"} {
        if {![catch {spice::run [spice::write $name.sp [string map [list @OPTIONS@ $options] $deck]]} log]} break
        if {![string match -nocase "*timestep too small*" $log]} { error $log }
        puts "note: $name stopped with .options $options"
        set log {}
    }
    if {$log eq {}} { error "$name stopped with every set of options" }
    puts "note: $name analysis [count_analysis $name $log] s"
    foreach label {ib reference} {
        set drift [expr {[spice::measure $log ${label}_end] - [spice::measure $log ${label}_check]}]
        if {abs($drift) > $held_drift} {
            error "$name: $label still moving by [format %.2f [expr {1e3 * $drift}]] mV over the last [format %.0f [expr {1e6 * ($held - $held_check)}]] us"
        }
    }
    set state {}
    foreach label {vc summing} {
        dict set state $label [spice::measure $log ${label}_end]
        puts "note: $name $label moved [format %.2f [expr {1e3 * ([spice::measure $log ${label}_end] - [spice::measure $log ${label}_check])}]] mV over the last [format %.0f [expr {1e6 * ($held - $held_check)}]] us"
    }
    return $state
}

if {$mode eq "power_up"} {
    set state [held_state corrector_held [nominal $corrector_circuit]]
    puts "note: held after the ramp, vc [format %.4f [dict get $state vc]] V, summing node [format %.4f [dict get $state summing]] V, reference [format %.4f $reference] V"
    set controls "Vgate gate 0 PWL(0 0 20p {vdd})\n"
    append controls "Vduty_enable duty_enable 0 PWL(0 0 $release 0 [expr {$release + 20e-12}] {vdd})\n"
    set centre [centre_cases corrector_power_up [expr {$release + $power_settle}] [dict get $state vc] [dict get $state summing] $controls $power_shunt]
    puts "note: code 0111 after power-up at 4.5 GHz and 3.5 GHz, ring duty 35 and 65 % (%) [lmap d $centre {format %.3f $d}]"
    puts "note: analysis time of all decks [format %.1f $analysis] s"
    spice::figure power_up_0111_pct [corrector::worst $centre 50.0]
    pll::cpu_note corrector_power_up
    exit 0
}

#-----------------------------------------------------------------------
# Codes and ring duty at 4.5 GHz
#-----------------------------------------------------------------------
# The ring duty steps from 35 % into the codes and out to 65 % at the
# end, so no step jumps from one extreme of vc to the other.
set measure [expr {($window + $shift + 1.5) * $fast}]
set cases [list [list 7 0.35 [expr {$first + $measure}]]]
for {set code 0} {$code < 16} {incr code} {
    lappend cases [list $code 0.5 [expr {($code == 0 ? $change : $settle) + $measure}]]
}
lappend cases [list 7 0.65 [expr {$change + $measure}]]
set results [corrector_run corrector_fast [nominal $corrector_circuit] $fast $cases [expr {$vdd / 2}] $reference]
set centre [list [lindex $results 0 0] [lindex $results end 0]]
set vc_low [lindex $results 0 1]
set vc_high [lindex $results end 1]
set duties [lmap result [lrange $results 1 end-1] {lindex $result 0}]
puts "note: duty by code at 4.5 GHz and 50 % ring duty (%) [lmap d $duties {format %.3f $d}]"
puts "note: code 0111 at 4.5 GHz, ring duty 35 and 65 % (%) [lmap d $centre {format %.3f $d}]"

#-----------------------------------------------------------------------
# Ring duty at 3.5 GHz
#-----------------------------------------------------------------------
# Each ring duty starts from the vc that it settled at in the 4.5 GHz
# run. A change from 35 to 65 % in one run took 14 ns to settle here.
set measure [expr {($window + $shift + 1.5) * $slow}]
set slow_centre {}
foreach duty {0.35 0.65} vc [list $vc_low $vc_high] {
    set name corrector_slow_[expr {round($duty * 100)}]
    set cases [list [list 7 $duty [expr {$first + $measure}]]]
    lappend slow_centre [lindex [corrector_run $name [nominal $corrector_circuit] $slow $cases $vc $reference] 0 0]
}
puts "note: code 0111 at 3.5 GHz, ring duty 35 and 65 % (%) [lmap d $slow_centre {format %.3f $d}]"
lappend centre {*}$slow_centre

#-----------------------------------------------------------------------
# Mismatch samples at the typical corner
#-----------------------------------------------------------------------
# Each seed draws a threshold offset for every device. The pump currents
# give monotonicity and INL by code. Two short transients, started from
# the nominal vc of each ring duty, give the duty at code 0111 for ring
# duty 35 and 65 %. Several seeds in one deck would save no time, as
# device evaluation sets the run time.
if {$corner eq "tt"} {
    set measure [expr {($window + $shift + 1.5) * $fast}]
    set worst_step {}
    set worst_inl {}
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        set sample [pump_currents pump_seed$seed [sample $pump_circuit $seed]]
        set sample_duties [corrector::ratio_duties [dict get $sample up] [dict get $sample down]]
        set step [corrector::min_step $sample_duties]
        set inl [corrector::inl $sample_duties]
        if {$worst_step eq {} || $step < $worst_step} { set worst_step $step }
        if {$worst_inl eq {} || $inl > $worst_inl} { set worst_inl $inl }

        set body [sample $corrector_circuit $seed]
        set pair {}
        foreach duty {0.35 0.65} vc [list $vc_low $vc_high] {
            set cases [list [list 7 $duty [expr {$seed_settle + $measure}]]]
            set name corrector_seed${seed}_[expr {round($duty * 100)}]
            lappend pair [lindex [corrector_run $name $body $fast $cases $vc [dict get $sample reference]] 0 0]
        }
        lappend centre {*}$pair
        puts "note: seed $seed, pump ratio at code 0111 [format %.3f [lindex $sample_duties 7]], min step [format %.3f $step], INL [format %.3f $inl], code 0111 at ring duty 35 and 65 % [lmap d $pair {format %.3f $d}]"
    }
    spice::figure seed_min_step_pct $worst_step
    spice::figure seed_inl_pct $worst_inl
}

#-----------------------------------------------------------------------
# Figures
#-----------------------------------------------------------------------
puts "note: analysis time of all decks [format %.1f $analysis] s"
spice::figure duty_0111_pct [corrector::worst $centre 50.0]
spice::figure min_step_pct [corrector::min_step $duties]
spice::figure inl_pct [corrector::inl $duties]

pll::cpu_note corrector
