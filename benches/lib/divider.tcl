# CML divider and output buffer decks and measurements

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval divider {
    variable outputs {out0 out90 out180 out270}
    variable buffers {b0 b90 b180 b270 bfeed bdummy}

    # cells of the clock path, and blocks with a supply of their own
    variable cells {bias cmldiv clkbuf ensync treeload}
    variable supplies {div ref load sync b0 b90 b180 b270 bfeed bdummy}
}

# Return the clock path's deck lines: the bias block, a tank-like clock
# through 100 ohm a side, the CML divider, the enable synchroniser on the
# enable net, the six buffers with their gate chain, and a clock-tree input on
# each output
# The feed output is left for the bench to load with its next stage, and the
# dummy's gate is held shut.
proc divider::clock_path {freq {enable en}} {
    variable supplies
    set text "* supplies, one per block for its power\n"
    foreach name $supplies {
        append text "Vdd_$name vdd_$name 0 {vdd}\n"
    }
    append text "Ven en 0 {vdd}\n"
    append text "Xbias vdd_ref 0 0 0 0 vbp ibias iref vmid vvar vth vdd_ref 0 bias\n\n"

    append text "* tank-like clock through 100 ohm a side\n"
    append text "Vckp srcp 0 SIN(0.7 0.7 $freq 0 0 0)\n"
    append text "Vckn srcn 0 SIN(0.7 0.7 $freq 0 0 180)\n"
    append text "Rckp srcp ckp 100\nRckn srcn ckn 100\n\n"

    append text "* divider, synchroniser and buffers as in the top level\n"
    append text "Xdiv ckp ckn ibias ip in qp qn vdd_div 0 cmldiv\n"
    append text "Xsync rail_b90 $enable en ena enb clear_n vdd_sync 0 ensync\n"
    foreach {name inp inn gate_en out} {
        b0 ip in ena out0
        b90 qp qn ena out90
        b180 in ip enb out180
        b270 qn qp enb out270
    } {
        append text "X$name $inp $inn $gate_en en clear_n $out rail_$name gated_$name vdd_$name 0 clkbuf\n"
    }
    append text "Xbfeed ip in vdd_bfeed en vdd_bfeed feed rail_bfeed gated_bfeed vdd_bfeed 0 clkbuf\n"
    append text "Xbdummy qp qn 0 en 0 dummy rail_bdummy gated_bdummy vdd_bdummy 0 clkbuf\n"
    foreach net {ena enb clear_n rail_b90} {
        append text "Cw$net $net 0 10f\n"
    }
    foreach out {out0 out90 out180 out270 dummy} {
        append text "Xload_$out $out vdd_load 0 treeload\n"
    }
    append text "Cwfeed feed 0 10f\n"
    return $text
}

# Return mean period, duty in percent, and shortest high and low phase
proc divider::phases {rises falls} {
    if {[llength $rises] < 3 || [llength $falls] < 2} {
        error "too few edges for a duty measurement"
    }
    set periods {}
    set highs {}
    set lows {}
    foreach first [lrange $rises 0 end-1] second [lrange $rises 1 end] {
        set fall ""
        foreach edge $falls {
            if {$edge > $first && $edge < $second} {
                set fall $edge
                break
            }
        }
        if {$fall eq ""} {
            error "no falling edge between rising edges at $first and $second"
        }
        lappend periods [expr {$second - $first}]
        lappend highs [expr {$fall - $first}]
        lappend lows [expr {$second - $fall}]
    }
    set period [expr {([lindex $rises end] - [lindex $rises 0]) / ([llength $rises] - 1)}]
    set high [expr {[tcl::mathop::+ {*}$highs] / [llength $highs]}]
    set shortest [tcl::mathfunc::min {*}$highs {*}$lows]
    return [list $period [expr {100.0 * $high / $period}] $shortest]
}

# Return the spacing in degrees from each output's rising edges to the next
# output's, in phase order and back to the first, averaged over the window
proc divider::spacings {edge_lists period} {
    if {![wave::Number $period] || $period <= 0} {
        error "spacings: the period '$period' is not a positive number"
    }
    set phases [llength $edge_lists]
    if {$phases < 2} {
        error "spacings: need two or more outputs, got $phases"
    }
    set count [expr {[llength [lindex $edge_lists 0]] - 1}]
    set result {}
    for {set index 0} {$index < $phases} {incr index} {
        set from [lindex $edge_lists $index]
        set to [lindex $edge_lists [expr {($index + 1) % $phases}]]
        set total 0.0
        set used 0
        foreach edge [lrange $from 0 $count-1] {
            set next ""
            foreach candidate $to {
                if {$candidate > $edge} {
                    set next $candidate
                    break
                }
            }
            if {$next eq ""} {
                continue
            }
            set total [expr {$total + $next - $edge}]
            incr used
        }
        if {$used < 2} {
            error "too few edges for the quadrature spacing after output $index"
        }
        lappend result [expr {360.0 * $total / $used / $period}]
    }
    return $result
}

# Return the largest deviation of the spacings from an even share of the cycle
proc divider::spacing_error {spacings} {
    if {[llength $spacings] < 2} {
        error "spacing_error: need two or more spacings"
    }
    set ideal [expr {360.0 / [llength $spacings]}]
    set worst 0.0
    foreach spacing $spacings {
        if {![wave::Number $spacing]} {
            error "spacing_error: '$spacing' is not a number"
        }
        set worst [expr {max($worst, abs($spacing - $ideal))}]
    }
    return $worst
}

# Return the worst deviation from 90 degrees of the spacings between the rising
# edges of the outputs, in phase order, averaged over the window
proc divider::quadrature {edge_lists period} {
    return [spacing_error [spacings $edge_lists $period]]
}

# Return the mean of values over times from start to the end, trapezoidal
proc divider::average {times values start} {
    set area 0.0
    set span 0.0
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne "" && $previous_time >= $start} {
            set width [expr {$time - $previous_time}]
            set area [expr {$area + 0.5 * $width * ($value + $previous)}]
            set span [expr {$span + $width}]
        }
        set previous_time $time
        set previous $value
    }
    if {$span <= 0} {
        error "empty averaging window"
    }
    return [expr {$area / $span}]
}

# Return the duty value farthest from 50 percent
proc divider::worst_duty {duties} {
    set worst [lindex $duties 0]
    foreach duty $duties {
        if {abs($duty - 50.0) > abs($worst - 50.0)} {
            set worst $duty
        }
    }
    return $worst
}
