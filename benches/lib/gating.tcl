# Output gate measurements

namespace eval gating {}

# Fail unless value is a finite number
proc gating::Number {value what} {
    if {![string is double -strict $value] || !(abs($value) < Inf)} {
        error "$what '$value' is not a number"
    }
}

# Return the crossings of level, both ways, as time-ordered {time rise|fall} pairs
proc gating::edges {times values level} {
    set result {}
    foreach edge {rise fall} {
        foreach time [wave::crossings $times $values $level $edge] {
            lappend result [list $time $edge]
        }
    }
    return [lsort -real -index 0 $result]
}

# Return every phase between successive crossings as {length start high|low}
# The stretch before the first crossing and after the last one is no phase,
# so a level that never crosses gives none, and a pulse cut short by the
# gate counts with its real length.
proc gating::phases {edges} {
    set result {}
    set previous {}
    foreach edge $edges {
        if {[llength $edge] != 2} {
            error "edge '$edge' is not a time and a direction"
        }
        lassign $edge time direction
        Number $time "edge time"
        if {$direction ni {rise fall}} {
            error "edge direction '$direction' is neither rise nor fall"
        }
        if {$previous ne ""} {
            lassign $previous before last
            if {$direction eq $last} {
                error "two edges of one direction ($last at $before and $time)"
            }
            if {$time < $before} {
                error "edges out of order ($before then $time)"
            }
            set kind [expr {$last eq "rise" ? "high" : "low"}]
            lappend result [list [expr {$time - $before}] $before $kind]
        }
        set previous $edge
    }
    return $result
}

# Return the shortest phase over outputs as {output length start high|low}
proc gating::shortest {phases_by_output} {
    if {[llength $phases_by_output] % 2} {
        error "shortest needs output and phase list pairs"
    }
    set worst {}
    foreach {output phases} $phases_by_output {
        foreach phase $phases {
            lassign $phase length start kind
            Number $length "phase length"
            if {$worst eq "" || $length < [lindex $worst 1]} {
                set worst [list $output $length $start $kind]
            }
        }
    }
    if {$worst eq ""} {
        error "no output has a whole phase"
    }
    return $worst
}

# Return the number of pulses above level from start to stop
# A window that opens with the output high counts that pulse too.
proc gating::pulses {times values level start stop} {
    if {[llength $times] != [llength $values]} {
        error "pulses: [llength $times] times but [llength $values] values"
    }
    set count 0
    set high 0
    set samples 0
    foreach time $times value $values {
        if {$time < $start} {
            continue
        }
        if {$time > $stop} {
            break
        }
        Number $value "sample"
        incr samples
        set now [expr {$value > $level}]
        if {$now && !$high} {
            incr count
        }
        set high $now
    }
    if {$samples == 0} {
        error "pulses: no samples from $start to $stop"
    }
    return $count
}

# Return the value at time, interpolated
proc gating::at {times values time} {
    if {[llength $times] != [llength $values] || [llength $times] == 0} {
        error "at: [llength $times] times but [llength $values] values"
    }
    Number $time "time"
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "at: $time lies outside the run"
    }
    set last_time {}
    foreach sample $times value $values {
        if {$sample >= $time} {
            if {$last_time eq "" || $sample == $last_time} {
                return $value
            }
            return [expr {$last_value + ($value - $last_value) * ($time - $last_time) / ($sample - $last_time)}]
        }
        set last_time $sample
        set last_value $value
    }
}

# Return the first edge of a direction from start to stop, or ""
proc gating::first {edges direction start stop} {
    foreach edge $edges {
        lassign $edge time kind
        if {$kind eq $direction && $time >= $start && $time < $stop} {
            return $time
        }
    }
    return ""
}

# Return the last edge of a direction from start to stop, or ""
proc gating::last {edges direction start stop} {
    set result ""
    foreach edge $edges {
        lassign $edge time kind
        if {$kind eq $direction && $time >= $start && $time < $stop} {
            set result $time
        }
    }
    return $result
}

# Return 1 when the four outputs' edges come in the order 0, 90, 180, 270
# within one output period
# An output with no edge at all ("") fails the order.
proc gating::in_order {times period} {
    if {[llength $times] != 4} {
        error "order needs four edge times, got [llength $times]"
    }
    Number $period "period"
    if {$period <= 0} {
        error "period $period is not positive"
    }
    foreach time $times {
        if {$time eq ""} {
            return 0
        }
        Number $time "edge time"
    }
    foreach earlier [lrange $times 0 end-1] later [lrange $times 1 end] {
        if {$later <= $earlier} {
            return 0
        }
    }
    return [expr {[lindex $times end] - [lindex $times 0] < $period}]
}

# Return the time from trigger to the first response up to stop, or ""
proc gating::delay {trigger responses stop} {
    Number $trigger "trigger time"
    foreach response $responses {
        Number $response "response time"
    }
    foreach response $responses {
        if {$response > $trigger && $response <= $stop} {
            return [expr {$response - $trigger}]
        }
    }
    return ""
}
