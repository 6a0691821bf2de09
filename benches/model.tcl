#-----------------------------------------------------------------------
# model.tcl    Fitted loop model: bandwidth, phase margin, jitter
#-----------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
foreach library {spice wave pll mismatch controller model} {
    source [file join $here lib $library.tcl]
}

set mode        [lindex $argv 0]
set cases       {14 18}
set upper       [lindex $cases end]
set seeds       {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16}
set kicks       24
set spacing     3
set charge      4e-15
set kick_start  1.6e-9
set step_error  58e-12
set step_cycles 34
set edge        60e-12

spice::prepare
set started [clock milliseconds]
set corner [spice::env CORNER]

#-----------------------------------------------------------------------
# Band search and tuning curves
#-----------------------------------------------------------------------
set fit [dict create]
foreach n $cases {
    dict set fit $n [model::tune $n]
}
set filter [model::filter_values filter]
puts "note: loop filter R [format %.0f [dict get $filter r]] ohm, C1 [format %.2f [expr {[dict get $filter c1] * 1e12}]] pF, C2 [format %.3f [expr {[dict get $filter c2] * 1e12}]] pF"

#-----------------------------------------------------------------------
# Calibration through the controller
#-----------------------------------------------------------------------
# The reset pulse of the calibration decks is taken at the controller's
# reset trim, since the trim is what the run finds. It acts only once
# the loop has closed.
set library [controller::library [spice::dir] readout]
set reset_pulse [model::reset_pulse pfd_reset 32 [lindex [model::levels [pll::vdd]] 2]]
puts "note: the controller (RTL through d_cosim) calibrates the behavioural loop from reset at each N:"
puts "note: band search at the window centre, gain counts at the ladder's low and high taps, trim,"
puts "note: loop closed. The oscillator takes each band's centre frequency from the transistor ring"
puts "note: runs of the bands the search visits, and the tuning curve of the chosen band."
puts "note: BAND, STATUS and GAIN are read through the register port after the loop has closed."
foreach n $cases {
    set result [model::calibrate calibration$n $library [dict get $fit $n] $filter $reset_pulse]
    set faults [model::calibration_faults $result [dict get $fit $n]]
    dict with result {}
    puts "note: N = $n, controller band $band, trim $trim, registers BAND $band_read, STATUS [format 0x%02x $status], GAIN $gain"
    puts "note: N = $n, oscillator [format %.4f [expr {$f_chosen / 1e9}]] GHz on band $band at the window centre, count difference [format %.1f $oscillator_gain] over the 256-cycle windows"
    puts "note: N = $n, loop closed at [format %.3f [expr {$close_at * 1e6}]] us, ring at the end [format %.4f [expr {$f_end / 1e9}]] GHz, last compares (ps) [lmap e $errors {format %.1f [expr {$e * 1e12}]}]"
    if {[llength $faults] > 0} {
        puts stderr "N = $n: [join $faults "; "]"
        exit 1
    }
    dict set fit $n trim $trim
}

#-----------------------------------------------------------------------
# Bandwidth over mismatch seeds
#-----------------------------------------------------------------------
if {$mode eq "seeds"} {
    puts "note: pump currents from operating points of bias and pump with a $mismatch::default_sigma V sigma"
    puts "note: delvtrand on every device, seeds $seeds as in the offset bench, at the nominal band and lock point and the controller's trim"
    set cases_pump [lmap n $cases { list n$n [dict get $fit $n trim] [dict get $fit $n vctrl] }]
    set seen [dict create]
    foreach seed $seeds {
        set pump [model::pump_currents pump_seed$seed $cases_pump $seed]
        if {[dict exists $seen $pump]} { error "seeds [dict get $seen $pump] and $seed give the same currents" }
        dict set seen $pump $seed
        foreach n $cases {
            lassign [dict get $pump n$n] up down
            set loop [model::loop $filter [dict get $fit $n] $up $down]
            lassign [model::crossover $loop] crossover margin
            puts "note: seed $seed, N = $n, up [format %.1f [expr {$up * 1e6}]] uA, down [format %.1f [expr {$down * 1e6}]] uA, bandwidth [format %.3f [expr {$crossover / 1e6}]] MHz, phase margin [format %.2f $margin] deg"
            spice::figure bandwidth_mhz [expr {$crossover / 1e6}]
            spice::figure phase_margin_deg $margin
        }
    }
    puts "note: model seeds bench took [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]] s wall"
    exit 0
}

#-----------------------------------------------------------------------
# Pump and PFD
#-----------------------------------------------------------------------
set pump [model::pump_currents pump [lmap n $cases {
    list n$n [dict get $fit $n trim] [dict get $fit $n vctrl]
}]]
set pulse [model::reset_pulse pfd [dict get $fit $upper trim] [dict get $fit $upper vctrl]]
puts "note: PFD reset pulse [format %.1f [expr {$pulse * 1e12}]] ps at N = $upper"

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
    set loop [model::loop $filter [dict get $fit $n] $up $down]
    set icp [dict get $loop icp]
    dict set loops $n $loop
    lassign [model::crossover $loop] crossover margin
    set offset [expr {$pulse * ($down - $up) / $icp}]
    puts "note: N = $n, trim [dict get $fit $n trim], up [format %.1f [expr {$up * 1e6}]] uA, down [format %.1f [expr {$down * 1e6}]] uA, static phase offset [format %.2f [expr {$offset * 1e12}]] ps"
    spice::figure bandwidth_mhz [expr {$crossover / 1e6}]
    spice::figure phase_margin_deg $margin
}

#-----------------------------------------------------------------------
# Behavioural loop from a phase step
#-----------------------------------------------------------------------
puts "note: the fitted behavioural loop (Verilog-A oscillator, XSPICE divider and PFD with the"
puts "note: measured reset pulse, up and down pump currents, fitted filter) runs $step_cycles cycles"
puts "note: from the lock point with the reference [format %.0f [expr {$step_error * 1e12}]] ps ahead of the divider"
foreach n $cases {
    lassign [dict get $pump n$n] up down
    set parameters [model::parameters [dict get $fit $n] $filter $up $down $pulse]
    set vctrl [dict get $fit $n vctrl]
    set errors [model::run_model behavioural$n $parameters \
        [dict create vctrl $vctrl zero $vctrl error $step_error] $step_cycles]
    puts "note: N = $n, phase error per cycle (ps) [lmap e $errors {format %.1f [expr {$e * 1e12}]}]"
}

#-----------------------------------------------------------------------
# Jitter estimate
#-----------------------------------------------------------------------
puts "note: jitter is an estimate, not a simulated random jitter, because ngspice devices are"
puts "note: silent in transient. The ring's impulse sensitivity comes from $kicks charge kicks of"
puts "note: [format %.0f [expr {$charge * 1e15}]] fC into one node over one cycle of a ring transient at the lock band and"
puts "note: vctrl, and its device noise from .noise of one stage held at the bias points of that"
puts "note: cycle. Pump, filter and reference buffer noise come from .noise too, and every source"
puts "note: is shaped by the linear loop above. Divider, PFD, corrector and output buffer noise"
puts "note: are not included."
set filter_table [model::filter_noise filter_noise]
set reference_table [model::reference_noise reference_noise]
foreach n $cases {
    dict with fit $n {}
    set period [expr {1.0 / ($n * $model::fref)}]
    lassign [model::sensitivity isf$n $band $vctrl $period $kicks $spacing $charge $kick_start] isf points
    set sensitivity [lmap point $isf {lindex $point 1}]
    set bias_tables [model::stage_noise stage$n $vctrl $points]
    lassign [model::pump_noise pump_noise$n $trim $vctrl] pump_on pump_off

    set grid [model::budget_grid 1e4 125e6]
    set gain [lmap f $grid {model::sampled_gain [dict get $loops $n] $f}]
    set scalars [dict create n $n fref $model::fref f0 [expr {$n * $model::fref}] stages 3 \
        kvco $kvco icp [dict get $loops $n icp] pump_duty [expr {$pulse * $model::fref}] \
        reference_slew [expr {0.8 * [pll::vdd] / $edge}] reference_band [expr {0.35 / $edge}] \
        pump_on $pump_on pump_off $pump_off filter $filter_table reference $reference_table]
    set lists [dict create band {1e4 125e6} frequency $grid \
        gain_real [lmap g $gain {lindex $g 0}] gain_imag [lmap g $gain {lindex $g 1}] \
        phase [lmap point $isf {lindex $point 0}] sensitivity $sensitivity bias_tables $bias_tables]
    set inputs [spice::write budget$n.json [model::json $scalars $lists]]
    set table {}
    if {$n == $upper && [info exists env(FCPLL_NOISE_PLOT)] && $env(FCPLL_NOISE_PLOT) ne ""} {
        set table [file join [spice::dir] phase_noise$n.txt]
    }
    lassign [model::run_budget $inputs $table] jitter notes
    set low [expr {[tcl::mathfunc::min {*}$sensitivity] * 1e-3}]
    set high [expr {[tcl::mathfunc::max {*}$sensitivity] * 1e-3}]
    puts "note: N = $n, impulse sensitivity [format %.3f $low] to [format %.3f $high] ps per fC"
    foreach note $notes { puts [regsub {^note: } $note "note: N = $n, "] }
    spice::figure jitter_ps $jitter
    if {$table ne {}} { model::plot_noise $table $env(FCPLL_NOISE_PLOT) $corner $n }
}

puts "note: model bench at $corner took [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]] s wall"
