# Phase detector and pump measurement tests

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib pump.tcl]

# Flag each side at or above its own threshold
proc Above {thresholds values} {
    set flags {}
    foreach threshold $thresholds value $values {
        lappend flags [expr {$value >= $threshold ? 1 : 0}]
    }
    return $flags
}

# Flag each side at or below its own threshold, the wrong sense
proc Below {thresholds values} {
    set flags {}
    foreach threshold $thresholds value $values {
        lappend flags [expr {$value <= $threshold ? 1 : 0}]
    }
    return $flags
}

# Return a fixed answer whatever the values
proc Fixed {answer values} {
    return $answer
}

# Sample target + start * exp(-t / tau) every step
proc Approach {target start tau step count} {
    set times {}
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        set t [expr {$i * $step}]
        lappend times $t
        lappend values [expr {$target + $start * exp(-$t / $tau)}]
    }
    return [list $times $values]
}

# Sample a 0 to 1.8 V signal that changes at the given times, 20 ps edges
proc Steps {changes stop step} {
    set times {}
    set values {}
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + $step}]} {
        set level 0
        foreach change $changes {
            if {$t >= $change + 20e-12} {
                set level [expr {1 - $level}]
            } elseif {$t > $change} {
                set level [expr {$level ? 1 - ($t - $change) / 20e-12 : ($t - $change) / 20e-12}]
                break
            }
        }
        lappend times $t
        lappend values [expr {1.8 * $level}]
    }
    return [list $times $values]
}

# Threshold bisection
test bisect-1 {each side finds its own threshold within one step} -body {
    set result [pump::bisect {Above {150 90}} {0 0} {640 640} 7]
    lassign $result lead lag
    expr {$lead >= 150 && $lead < 155 && $lag >= 90 && $lag < 95}
} -result 1

test bisect-2 {unequal thresholds in the other order stay with their sides} -body {
    set result [pump::bisect {Above {90 150}} {0 0} {640 640} 7]
    lassign $result lead lag
    expr {$lead >= 90 && $lead < 95 && $lag >= 150 && $lag < 155}
} -result 1

test bisect-3 {a threshold near the top of the bracket is not halved} -body {
    lindex [pump::bisect {Above {600 20}} {0 0} {640 640} 7] 0
} -result 600.0

test bisect-4 {a flag of the wrong sense is refused} -body {
    pump::bisect {Below {150 150}} {0 0} {640 640} 7
} -returnCodes error -match glob -result {*flag already set at*}

test bisect-5 {a flag that never sets is refused} -body {
    pump::bisect {Above {700 150}} {0 0} {640 640} 7
} -returnCodes error -match glob -result {*flag still clear at 640*}

test bisect-6 {a garbled flag is refused} -body {
    pump::bisect {Fixed {0 yes}} {0 0} {640 640} 7
} -returnCodes error -match glob -result {*not 0 or 1*}

test bisect-7 {a missing flag is refused} -body {
    pump::bisect {Fixed {0}} {0 0} {640 640} 7
} -returnCodes error -match glob -result {*1 flags for 2 values*}

test bisect-8 {a missing or garbled bracket is refused} -body {
    set messages {}
    foreach {low high} {{} {} {0 0} {640} {0 x} {640 640} {640 0} {0 640}} {
        lappend messages [catch {pump::bisect {Above {150 150}} $low $high 7}]
    }
    set messages
} -result {1 1 1 1}

# Settling time
test settle-1 {an exponential from below settles at tau ln(start/tolerance)} -body {
    lassign [Approach 0.9 -0.55 480e-9 1e-9 4000] times values
    set time [pump::settle_time $times $values 0.9 0.005]
    expr {abs($time - 480e-9 * log(0.55 / 0.005)) < 2e-9}
} -result 1

test settle-2 {an exponential from above settles at the same time} -body {
    lassign [Approach 0.9 0.55 480e-9 1e-9 4000] times values
    set time [pump::settle_time $times $values 0.9 0.005]
    expr {abs($time - 480e-9 * log(0.55 / 0.005)) < 2e-9}
} -result 1

test settle-3 {a late excursion outside the band moves the answer} -body {
    set times {0 1 2 3 4 5 6}
    set values {0.5 0.9 0.9 0.95 0.9 0.9 0.9}
    pump::settle_time $times $values 0.9 0.01
} -result 4

test settle-4 {a signal already within the band settles at once} -body {
    pump::settle_time {0 1 2} {0.901 0.899 0.9} 0.9 0.005
} -result 0

test settle-5 {a signal that never settles is refused} -body {
    lassign [Approach 0.9 0.55 480e-9 1e-9 500] times values
    pump::settle_time $times $values 0.9 0.005
} -returnCodes error -match glob -result {*never within*}

test settle-6 {missing or garbled samples are refused} -body {
    list [catch {pump::settle_time {} {} 0.9 0.005}] \
        [catch {pump::settle_time {0 1 2} {0.9 0.9} 0.9 0.005}] \
        [catch {pump::settle_time {0 1 2} {0.9 nan 0.9} 0.9 0.005}] \
        [catch {pump::settle_time {0 2 1} {0.9 0.9 0.9} 0.9 0.005}] \
        [catch {pump::settle_time {0 1 2} {0.9 0.9 0.9} 0.9 0}]
} -result {1 1 1 1 1}

# Latest change after a clock edge
test latest-1 {the longest delay from an edge is found when it comes last} -body {
    lassign [Steps {3e-10 10.7e-9} 20e-9 5e-12] times values
    set since [pump::latest_change $times $values 0.9 {0 10e-9 20e-9}]
    expr {abs($since - 0.71e-9) < 5e-12}
} -result 1

test latest-2 {the longest delay from an edge is found when it comes first} -body {
    lassign [Steps {7e-10 10.3e-9} 20e-9 5e-12] times values
    set since [pump::latest_change $times $values 0.9 {0 10e-9 20e-9}]
    expr {abs($since - 0.71e-9) < 5e-12}
} -result 1

test latest-3 {a signal that never changes is refused} -body {
    pump::latest_change {0 1 2} {0 0 0} 0.9 {0}
} -returnCodes error -match glob -result {*never crosses*}

test latest-4 {missing edges or a change before the first edge are refused} -body {
    lassign [Steps {3e-10} 2e-9 5e-12] times values
    list [catch {pump::latest_change $times $values 0.9 {}}] \
        [catch {pump::latest_change $times $values 0.9 {1e-9}}] \
        [catch {pump::latest_change $times $values 0.9 {zero}}]
} -result {1 1 1}

cleanupTests
