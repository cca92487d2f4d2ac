# Phase detector and pump measurements

source [file join [file dirname [info script]] wave.tcl]

namespace eval pump {}

# Fail unless every item of a list is a finite number
proc pump::Numbers {values what} {
    foreach value $values {
        if {![wave::Number $value]} {
            error "$what: '$value' is not a number"
        }
    }
}

# Run a flag probe and check that it answers one 0 or 1 for each side
proc pump::Flags {probe values} {
    set flags [{*}$probe $values]
    if {[llength $flags] != [llength $values]} {
        error "bisect: probe gave [llength $flags] flags for [llength $values] values ($flags)"
    }
    foreach flag $flags {
        if {$flag ni {0 1}} {
            error "bisect: probe gave '$flag', not 0 or 1"
        }
    }
    return $flags
}

# Bisect each side's least value that sets its flag
# The probe takes one value for each side and returns one flag for each.
# The result is the flagged end of each final interval.
proc pump::bisect {probe low high steps} {
    if {[llength $low] == 0 || [llength $low] != [llength $high]} {
        error "bisect: low ($low) and high ($high) need one value for each side"
    }
    Numbers [concat $low $high] bisect
    foreach lower $low upper $high {
        if {$lower >= $upper} {
            error "bisect: low $lower is not below high $upper"
        }
    }
    if {![string is integer -strict $steps] || $steps < 1} {
        error "bisect: steps must be a positive integer, not '$steps'"
    }

    # Check the bracket
    foreach flag [Flags $probe $low] value $low {
        if {$flag} {
            error "bisect: flag already set at $value"
        }
    }
    foreach flag [Flags $probe $high] value $high {
        if {!$flag} {
            error "bisect: flag still clear at $value"
        }
    }

    # Halve every side's interval together
    for {set step 0} {$step < $steps} {incr step} {
        set middle {}
        foreach lower $low upper $high {
            lappend middle [expr {($lower + $upper) / 2.0}]
        }
        set side 0
        foreach flag [Flags $probe $middle] value $middle {
            if {$flag} {
                lset high $side $value
            } else {
                lset low $side $value
            }
            incr side
        }
    }
    return $high
}

# First sample time from which the value stays within tolerance of target
proc pump::settle_time {times values target tolerance} {
    if {[llength $times] != [llength $values]} {
        error "settle_time: [llength $times] times but [llength $values] values"
    }
    if {[llength $times] == 0} {
        error "settle_time: no samples"
    }
    Numbers $times settle_time
    Numbers $values settle_time
    Numbers [list $target $tolerance] settle_time
    if {$tolerance <= 0} {
        error "settle_time: tolerance must be positive, not $tolerance"
    }
    foreach earlier [lrange $times 0 end-1] later [lrange $times 1 end] {
        if {$later < $earlier} {
            error "settle_time: time goes back from $earlier to $later"
        }
    }

    # Find the last sample outside the band
    set outside -1
    set index 0
    foreach value $values {
        if {abs($value - $target) > $tolerance} {
            set outside $index
        }
        incr index
    }
    if {$outside == [llength $values] - 1} {
        error "settle_time: never within $tolerance of $target (last [lindex $values end])"
    }
    return [lindex $times [expr {$outside + 1}]]
}

# Longest time from a clock edge to a change of a signal through level
proc pump::latest_change {times values level edges} {
    if {[llength $edges] == 0} {
        error "latest_change: no clock edges"
    }
    Numbers $edges latest_change
    Numbers $times latest_change
    Numbers $values latest_change
    set changes [lsort -real [concat \
        [wave::crossings $times $values $level rise] \
        [wave::crossings $times $values $level fall]]]
    if {[llength $changes] == 0} {
        error "latest_change: the signal never crosses $level"
    }
    set edges [lsort -real $edges]
    set result {}
    foreach change $changes {
        set since {}
        foreach edge $edges {
            if {$edge <= $change} {
                set since [expr {$change - $edge}]
            }
        }
        if {$since eq ""} {
            error "latest_change: change at $change comes before the first edge"
        }
        if {$result eq "" || $since > $result} {
            set result $since
        }
    }
    return $result
}
