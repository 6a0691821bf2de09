#-----------------------------------------------------------------------
# spectrum.tcl    Tone amplitude and reference-spur estimate
#-----------------------------------------------------------------------

namespace eval spectrum {}

# Tone amplitude
# Peak amplitude of the component at freq over a whole number of its
# cycles starting at from, by trapezoidal correlation with cos and sin.
proc spectrum::tone {times values freq from cycles} {
    if {[llength $times] != [llength $values]} {
        error "time and value lists differ in length"
    }
    if {$freq <= 0 || $cycles < 1} { error "frequency and cycle count must be positive" }
    set to [expr {$from + $cycles / double($freq)}]
    if {$from < [lindex $times 0] || $to > [lindex $times end] * (1 + 1e-12)} {
        error "tone window lies outside the waveform"
    }
    set omega [expr {2.0 * acos(-1) * $freq}]
    set real 0.0
    set imaginary 0.0
    set t0 {}
    foreach t $times v $values {
        if {$t < $from || $t > $to} { continue }
        set c [expr {$v * cos($omega * $t)}]
        set s [expr {$v * sin($omega * $t)}]
        if {$t0 ne {}} {
            set dt [expr {$t - $t0}]
            set real [expr {$real + 0.5 * ($c + $c0) * $dt}]
            set imaginary [expr {$imaginary + 0.5 * ($s + $s0) * $dt}]
        }
        set t0 $t
        set c0 $c
        set s0 $s
    }
    if {$t0 eq {}} { error "no samples in the tone window" }
    set span [expr {$to - $from}]
    return [expr {2.0 / $span * hypot($real, $imaginary)}]
}

# Reference spur from control ripple
# A ripple of peak amplitude a at fref on the control line frequency-
# modulates the oscillator by kvco * a, which gives sidebands at
# fref of beta / 2 with beta = kvco * a / fref (narrow-band FM).
proc spectrum::spur_dbc {amplitude kvco fref} {
    if {$amplitude <= 0} { error "ripple amplitude must be positive" }
    if {$kvco <= 0 || $fref <= 0} { error "kvco and fref must be positive" }
    set beta [expr {$kvco * $amplitude / $fref}]
    return [expr {20.0 * log10($beta / 2.0)}]
}
