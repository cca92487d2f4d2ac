# VCO tuning arithmetic

namespace eval tuning {}

# Check that a list holds only numbers
proc tuning::numbers {what values {least 1}} {
    if {[llength $values] < $least} {
        error "$what: need at least $least values, got [llength $values]"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$what: '$value' is not a number"
        }
    }
    return $values
}

# Frequency from two rising crossings that are cycles apart
proc tuning::frequency {first last cycles} {
    tuning::numbers "crossing times" [list $first $last $cycles] 3
    if {$cycles <= 0 || $last <= $first} {
        error "crossings $first and $last over $cycles cycles give no frequency"
    }
    return [expr {$cycles / ($last - $first)}]
}

# Check a tuning curve: pairs of vtune and frequency, vtune rising
proc tuning::curve {points} {
    if {[llength $points] < 2} {
        error "tuning curve needs at least 2 points, got [llength $points]"
    }
    set previous {}
    foreach point $points {
        if {[llength $point] != 2} {
            error "tuning point '$point' is not a vtune and frequency pair"
        }
        tuning::numbers "tuning point" $point 2
        set v [lindex $point 0]
        if {$previous ne "" && $v <= $previous} {
            error "tuning curve vtune not rising at $v"
        }
        set previous $v
    }
    return $points
}

# Interpolate frequency at vtune
proc tuning::at {points v} {
    tuning::curve $points
    tuning::numbers "vtune" [list $v]
    set first [lindex $points 0 0]
    set last [lindex $points end 0]
    if {$v < $first - 1e-9 || $v > $last + 1e-9} {
        error "vtune $v lies outside the measured $first to $last V"
    }
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points [expr {$i - 1}]] v0 f0
        lassign [lindex $points $i] v1 f1
        if {$v <= $v1 + 1e-9} {
            return [expr {$f0 + ($f1 - $f0) * ($v - $v0) / ($v1 - $v0)}]
        }
    }
    return [lindex $points end 1]
}

# Gain df/dvtune at v from points h either side
proc tuning::gain {points v {h 0.1}} {
    set low [tuning::at $points [expr {$v - $h}]]
    set high [tuning::at $points [expr {$v + $h}]]
    return [expr {($high - $low) / (2.0 * $h)}]
}

# Frequency range over a vtune window
proc tuning::range {points vlow vhigh} {
    tuning::curve $points
    set values [list [tuning::at $points $vlow] [tuning::at $points $vhigh]]
    foreach point $points {
        lassign $point v f
        if {$v > $vlow && $v < $vhigh} {
            lappend values $f
        }
    }
    return [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

# Vtune that gives the target, by interpolation on a monotonic curve
proc tuning::solve {points target} {
    tuning::curve $points
    tuning::numbers "target" [list $target]
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points [expr {$i - 1}]] v0 f0
        lassign [lindex $points $i] v1 f1
        if {($target - $f0) * ($target - $f1) <= 0 && $f1 != $f0} {
            return [expr {$v0 + ($v1 - $v0) * ($target - $f0) / ($f1 - $f0)}]
        }
    }
    error "target $target is outside the curve's [lindex $points 0 1] to [lindex $points end 1]"
}

# Overlap of two frequency ranges as a percentage of the wider range
proc tuning::overlap {first second} {
    tuning::numbers "range" [concat $first $second] 4
    lassign $first low1 high1
    lassign $second low2 high2
    if {$high1 <= $low1 || $high2 <= $low2} {
        error "range $first or $second is empty"
    }
    set shared [expr {min($high1, $high2) - max($low1, $low2)}]
    set wider [expr {max($high1 - $low1, $high2 - $low2)}]
    return [expr {100.0 * $shared / $wider}]
}

# Least overlap over ranges in band order
proc tuning::least_overlap {ranges} {
    if {[llength $ranges] < 2} {
        error "overlap needs at least 2 bands"
    }
    set least {}
    for {set i 1} {$i < [llength $ranges]} {incr i} {
        set share [tuning::overlap [lindex $ranges [expr {$i - 1}]] [lindex $ranges $i]]
        if {$least eq "" || $share < $least} {
            set least $share
        }
    }
    return $least
}

# Mean step between adjacent bands in percent
proc tuning::band_step {frequencies} {
    tuning::numbers "band frequencies" $frequencies 2
    set total 0.0
    for {set i 1} {$i < [llength $frequencies]} {incr i} {
        set f0 [lindex $frequencies [expr {$i - 1}]]
        set f1 [lindex $frequencies $i]
        set total [expr {$total + 100.0 * ($f1 - $f0) / $f0}]
    }
    return [expr {$total / ([llength $frequencies] - 1)}]
}

# Border of the current- and voltage-limited regimes in an amplitude sweep
# The low-code slope is the median of the first four steps, so a tank still
# starting at code 0 does not set it. The border is the first code after the
# steepest of those steps whose step to the next code gains less than half of it.
proc tuning::border {amplitudes} {
    tuning::numbers "amplitudes" $amplitudes 6
    set steps {}
    for {set i 0} {$i < [llength $amplitudes] - 1} {incr i} {
        lappend steps [expr {[lindex $amplitudes [expr {$i + 1}]] - [lindex $amplitudes $i]}]
    }
    set first [lsort -real [lrange $steps 0 3]]
    set slope [expr {0.5 * ([lindex $first 1] + [lindex $first 2])}]
    if {$slope <= 0} {
        error "amplitude does not rise over the lowest codes"
    }
    set steepest 0
    for {set i 1} {$i < 4} {incr i} {
        if {[lindex $steps $i] > [lindex $steps $steepest]} {
            set steepest $i
        }
    }
    for {set i [expr {$steepest + 1}]} {$i < [llength $steps]} {incr i} {
        if {[lindex $steps $i] < 0.5 * $slope} {
            return $i
        }
    }
    error "no regime border within the sweep"
}

# First code at which the comparator output is high
proc tuning::trip {levels threshold} {
    tuning::numbers "comparator levels" $levels
    set code 0
    foreach level $levels {
        if {$level > $threshold} {
            return $code
        }
        incr code
    }
    error "comparator never trips"
}

# Largest distance between trip and border codes
proc tuning::trim_offset {trips borders} {
    tuning::numbers "trip codes" $trips
    tuning::numbers "border codes" $borders
    if {[llength $trips] != [llength $borders]} {
        error "[llength $trips] trip codes against [llength $borders] border codes"
    }
    set worst 0
    foreach trip $trips border $borders {
        set worst [expr {max($worst, abs($trip - $border))}]
    }
    return $worst
}

# Value of largest magnitude
proc tuning::largest {values} {
    tuning::numbers "values" $values
    set best [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($best)} {
            set best $value
        }
    }
    return $best
}

# Value of smallest magnitude
proc tuning::smallest {values} {
    tuning::numbers "values" $values
    set best [lindex $values 0]
    foreach value $values {
        if {abs($value) < abs($best)} {
            set best $value
        }
    }
    return $best
}

# Index of the value nearest a target
proc tuning::nearest {values target} {
    tuning::numbers "values" $values
    set index 0
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {abs([lindex $values $i] - $target) < abs([lindex $values $index] - $target)} {
            set index $i
        }
    }
    return $index
}

# Pump trim code that holds the loop gain, effective Icp times |Kvco|, at target
# Icp is unit x (4 + trim), 25 uA x (4 + trim) at tt, and within 10 ps of
# the balance, where the loop works in lock, the PFD and pump deliver ratio
# times their DC current per unit phase error (1.13 at tt in the model
# bench). The target, 39,000 uA MHz/V, gives about 3.1 to 3.5 MHz of
# bandwidth at tt. The code is rounded and held to 0 to 7.
proc tuning::pump_trim {gain {ratio 1.13} {unit 25e-6} {target 3.9e4}} {
    tuning::numbers "pump trim" [list $gain $ratio $unit $target] 4
    if {$gain == 0 || $ratio <= 0 || $target <= 0 || $unit <= 0} {
        error "gain $gain, ratio $ratio, unit $unit or target $target gives no pump trim"
    }
    set code [expr {round($target / ($ratio * $unit * abs($gain))) - 4}]
    return [expr {max(0, min(7, $code))}]
}
