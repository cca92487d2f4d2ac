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

# Return the latest time in a sorted list at or before time, or ""
proc gating::before {times time} {
    Number $time "time"
    set result ""
    foreach sample $times {
        Number $sample "edge time"
        if {$sample > $time} {
            break
        }
        set result $sample
    }
    return $result
}

# Return the earliest time in a sorted list after time, or ""
proc gating::after {times time} {
    Number $time "time"
    foreach sample $times {
        Number $sample "edge time"
        if {$sample > $time} {
            return $sample
        }
    }
    return ""
}

# Return the time from the latest reference edge to event
# A reference more than a period back means the clock had stopped, which
# leaves the arrival undefined.
proc gating::arrival {event references period} {
    Number $period "period"
    set reference [before $references $event]
    if {$reference eq "" || $event - $reference > $period} {
        error "no reference edge within [format %.1f [expr {$period * 1e12}]] ps before $event"
    }
    return [expr {$event - $reference}]
}

# Return {delay slack} of a gate whose gated output moved at edge
# The delay runs from the later of the rail's fall that opened the latch and
# the enable's last edge, and the slack from edge to the rail's next rise,
# which closes the latch and starts a pulse. A gate that moves while its
# latch is closed gets a negative slack.
# The latch opens on cp, an inverter ahead of the rail, so gated can cross
# mid-supply a few ps before its rail does. A rail fall up to lead after the
# edge therefore still counts as the one that opened the latch, and the
# delay then comes out slightly negative.
proc gating::gate_timing {edge falls rises enables {lead 0}} {
    Number $lead "lead"
    set open [before $falls [expr {$edge + $lead}]]
    if {$open eq ""} {
        error "no rail fall opened the latch before $edge"
    }
    set close [after $rises $open]
    if {$close eq ""} {
        error "no rail rise closed the latch after $open"
    }
    set enable [before $enables $edge]
    if {$enable eq ""} {
        error "no enable edge before $edge"
    }
    set start [expr {max($open, $enable)}]
    return [list [expr {$edge - $start}] [expr {$close - $edge}]]
}

# Return the {name value} pair with the largest (max) or smallest (min) value
proc gating::worst {pairs which} {
    if {$which ni {max min}} {
        error "worst takes max or min, not '$which'"
    }
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "worst needs name and value pairs"
    }
    set result {}
    foreach {name value} $pairs {
        Number $value "value of $name"
        if {$result eq "" || ($which eq "max" ? $value > [lindex $result 1] : $value < [lindex $result 1])} {
            set result [list $name $value]
        }
    }
    return $result
}

# Return the number of rising edges after start up to and including stop
proc gating::count {rises start stop} {
    Number $start "start"
    Number $stop "stop"
    set count 0
    foreach time $rises {
        Number $time "edge time"
        if {$time > $start && $time <= $stop} {
            incr count
        }
    }
    return $count
}

# Return the edges at or after start
proc gating::since {edges start} {
    Number $start "start"
    set result {}
    foreach edge $edges {
        if {[llength $edge] != 2} {
            error "edge '$edge' is not a time and a direction"
        }
        Number [lindex $edge 0] "edge time"
        if {[lindex $edge 0] >= $start} {
            lappend result $edge
        }
    }
    return $result
}

# Return low or high when every sample from start to stop lies on that side
# of level, or "" when the signal crosses it there
proc gating::held {times values level start stop} {
    if {[llength $times] != [llength $values]} {
        error "held: [llength $times] times but [llength $values] values"
    }
    Number $level "level"
    Number $start "start"
    Number $stop "stop"
    if {$stop <= $start} {
        error "held: the stretch from $start to $stop is empty"
    }
    if {[llength $times] == 0 || $start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "held: the stretch from $start to $stop lies outside the run"
    }
    set low 0
    set high 0
    foreach time $times value $values {
        if {$time < $start} {
            continue
        }
        if {$time > $stop} {
            break
        }
        Number $value "sample"
        if {$value > $level} {
            incr high
        } else {
            incr low
        }
    }
    if {$low + $high == 0} {
        error "held: no samples from $start to $stop"
    }
    if {$high == 0} {
        return low
    }
    if {$low == 0} {
        return high
    }
    return ""
}
