# Ripple harmonics and reference spur

source [file join [file dirname [info script]] wave.tcl]

namespace eval spur {}

# Fail unless a value is a finite positive number
proc spur::Positive {value what} {
    if {![wave::Number $value] || $value <= 0} {
        error "$what must be a positive number, not '$value'"
    }
}

# Return the value of a sampled waveform at a time, by linear interpolation
proc spur::At {times values time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    if {$t1 == $t0} {
        return [lindex $values $high]
    }
    set v0 [lindex $values $low]
    return [expr {$v0 + ([lindex $values $high] - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Return the samples within [start, stop], with interpolated end points,
# as times from start and values
proc spur::Window {times values start stop} {
    if {[llength $times] != [llength $values]} {
        error "ripple: [llength $times] times but [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "ripple: [llength $times] samples, need at least 2"
    }
    foreach time $times value $values {
        if {![wave::Number $time] || ![wave::Number $value]} {
            error "ripple: sample '$time' '$value' is not a pair of numbers"
        }
    }
    foreach earlier [lrange $times 0 end-1] later [lrange $times 1 end] {
        if {$later < $earlier} {
            error "ripple: time goes back from $earlier to $later"
        }
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "ripple: the window [format %.4g $start] to [format %.4g $stop] s is not inside the\
            samples' [format %.4g [lindex $times 0]] to [format %.4g [lindex $times end]] s"
    }
    set xs [list 0.0]
    set ys [list [spur::At $times $values $start]]
    foreach time $times value $values {
        if {$time > $start && $time < $stop} {
            lappend xs [expr {$time - $start}]
            lappend ys $value
        }
    }
    lappend xs [expr {$stop - $start}]
    lappend ys [spur::At $times $values $stop]
    return [list $xs $ys]
}

# Return the cosine and sine integrals of a piecewise-linear waveform at an
# angular frequency, each segment integrated exactly
proc spur::Integrals {xs ys omega} {
    set cosine 0.0
    set sine 0.0
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] va [lrange $ys 0 end-1] vb [lrange $ys 1 end] {
        set h [expr {$b - $a}]
        if {$h <= 0} {
            continue
        }
        set slope [expr {($vb - $va) / $h}]
        set ca [expr {cos($omega * $a)}]
        set cb [expr {cos($omega * $b)}]
        set sa [expr {sin($omega * $a)}]
        set sb [expr {sin($omega * $b)}]

        # value at a times the kernel, plus the ramp from a times the kernel
        set cosine [expr {$cosine + $va * ($sb - $sa) / $omega \
            + $slope * ($h * $sb / $omega + ($cb - $ca) / ($omega * $omega))}]
        set sine [expr {$sine - $va * ($cb - $ca) / $omega \
            + $slope * (-$h * $cb / $omega + ($sb - $sa) / ($omega * $omega))}]
    }
    return [list $cosine $sine]
}

# Return the peak amplitudes of a waveform's harmonics of frequency over a
# whole number of periods from start, their cosine and sine coefficients
# against the window's start, and the waveform's linear drift in V/s
# The drift is the trend of the period means, and is taken off first, since a
# ramp would otherwise read as 2 drift / omega at every harmonic.
proc spur::ripple {times values frequency start periods {harmonics {1 2 3}}} {
    spur::Positive $frequency "ripple: frequency"
    if {![wave::Number $start]} {
        error "ripple: start '$start' is not a number"
    }
    if {![string is integer -strict $periods] || $periods < 2} {
        error "ripple: periods must be a whole number of at least 2, not '$periods'"
    }
    foreach harmonic $harmonics {
        if {![string is integer -strict $harmonic] || $harmonic < 1} {
            error "ripple: harmonic '$harmonic' is not a positive whole number"
        }
    }
    set period [expr {1.0 / $frequency}]
    set span [expr {$periods * $period}]
    lassign [spur::Window $times $values $start [expr {$start + $span}]] xs ys

    # drift from the mean of each period
    set means {}
    for {set k 0} {$k < $periods} {incr k} {
        lassign [spur::Window $xs $ys [expr {$k * $period}] [expr {($k + 1) * $period}]] px py
        set area 0.0
        foreach a [lrange $px 0 end-1] b [lrange $px 1 end] va [lrange $py 0 end-1] vb [lrange $py 1 end] {
            set area [expr {$area + 0.5 * ($va + $vb) * ($b - $a)}]
        }
        lappend means [expr {$area / $period}]
    }
    set drift [expr {[wave::trend $means] / $period}]
    set middle [expr {0.5 * $span}]
    set flat [lmap x $xs y $ys {expr {$y - $drift * ($x - $middle)}}]

    set pi [expr {acos(-1)}]
    set amplitudes {}
    set coefficients {}
    foreach harmonic $harmonics {
        lassign [spur::Integrals $xs $flat [expr {2 * $pi * $harmonic * $frequency}]] cosine sine
        lappend coefficients [list [expr {2.0 / $span * $cosine}] [expr {2.0 / $span * $sine}]]
        lappend amplitudes [expr {2.0 / $span * hypot($cosine, $sine)}]
    }
    return [dict create amplitudes $amplitudes coefficients $coefficients drift $drift means $means]
}

# Return the narrow-band FM sideband in dBc of a ripple amplitude at the
# modulating frequency, for a VCO gain in Hz/V of either sign
proc spur::sideband_dbc {gain amplitude frequency} {
    if {![wave::Number $gain] || $gain == 0} {
        error "sideband: VCO gain must be a non-zero number, not '$gain'"
    }
    spur::Positive $amplitude "sideband: ripple amplitude"
    spur::Positive $frequency "sideband: frequency"
    return [expr {20.0 * log10(abs($gain) * $amplitude / (2.0 * $frequency))}]
}

# Return the setting and phase of zero charge from runs of {setting phase
# charge}, whether two runs that neighbour in phase straddle it, and the
# charge per unit phase between them. Without such a pair, the two runs of
# least charge are extrapolated.
proc spur::balance {runs} {
    if {[llength $runs] < 2} {
        error "balance: [llength $runs] runs, need at least 2"
    }
    foreach run $runs {
        if {[llength $run] != 3} {
            error "balance: run '$run' is not a setting, phase and charge"
        }
        foreach value $run {
            if {![wave::Number $value]} {
                error "balance: '$value' in run '$run' is not a number"
            }
        }
    }
    set sorted [lsort -real -index 1 $runs]
    set pair {}
    foreach first [lrange $sorted 0 end-1] second [lrange $sorted 1 end] {
        if {[lindex $first 2] * [lindex $second 2] <= 0} {
            set pair [list $first $second]
            break
        }
    }
    set straddled [expr {[llength $pair] > 0}]
    if {!$straddled} {
        set least [lrange [lsort -real -command spur::Smaller $runs] 0 1]
        set pair [lsort -real -index 1 $least]
    }
    lassign $pair first second
    lassign $first setting_a phase_a charge_a
    lassign $second setting_b phase_b charge_b
    if {$phase_a == $phase_b} {
        error "balance: two runs have the same phase [format %.4g $phase_a]"
    }
    set slope [expr {($charge_b - $charge_a) / ($phase_b - $phase_a)}]
    if {$slope >= 0} {
        error "balance: the charge does not fall as fb lags ([format %.4g $charge_a] at\
            [format %.4g $phase_a], [format %.4g $charge_b] at [format %.4g $phase_b])"
    }
    set phase [expr {$phase_a - $charge_a / $slope}]
    set setting [expr {$setting_a + $phase - $phase_a}]
    return [list $setting $phase $straddled [expr {-$slope}]]
}

# Order runs by the size of their charge
proc spur::Smaller {first second} {
    set a [expr {abs([lindex $first 2])}]
    set b [expr {abs([lindex $second 2])}]
    expr {$a < $b ? -1 : ($a > $b ? 1 : 0)}
}

# Return the value at zero charge of a quantity linear in the charge, from
# two runs' charges and values
proc spur::at_zero {charges values} {
    if {[llength $charges] != 2 || [llength $values] != 2} {
        error "at_zero: needs two charges and two values"
    }
    foreach value [concat $charges $values] {
        if {![wave::Number $value]} {
            error "at_zero: '$value' is not a number"
        }
    }
    lassign $charges qa qb
    lassign $values va vb
    if {$qa == $qb} {
        error "at_zero: both runs have the charge $qa"
    }
    return [expr {$va + ($vb - $va) * (0.0 - $qa) / ($qb - $qa)}]
}
