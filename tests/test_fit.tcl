# Loop-model fit tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. model model.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

test threshold-lag {the flag threshold lies between the largest clear and smallest set error} -body {
    format %.1f [expr {1e12 * [model::threshold {10e-12 20e-12 30e-12 40e-12 50e-12} {0 0 1 1 1}]}]
} -result 25.0

test threshold-order {errors in reverse order give the same threshold} -body {
    format %.1f [expr {1e12 * [model::threshold {50e-12 40e-12 30e-12 20e-12 10e-12} {1 1 1 0 0}]}]
} -result 25.0

test threshold-lead {leading errors are taken by size} -body {
    format %.1f [expr {1e12 * [model::threshold {-10e-12 -20e-12 -70e-12 -90e-12} {0 0 1 1}]}]
} -result 45.0

test threshold-broken {a flag that clears again must fail} -body {
    model::threshold {10 20 30 40} {0 1 0 1}
} -returnCodes error -match glob -result {*clear at 30*}

test threshold-never {a flag that is never set must fail} -body {
    model::threshold {10 20 30} {0 0 0}
} -returnCodes error -match glob -result {*never set*}

test threshold-garbled {a flag other than 0 or 1 must fail} -body {
    model::threshold {10 20 30} {0 2 1}
} -returnCodes error -match glob -result {*is not 0 or 1*}

# Admittance of a shunt C with a series R and C branch and a leak
proc admittance {frequencies shunt resistance series leak} {
    set pi [expr {acos(-1)}]
    set g {}
    set b {}
    foreach f $frequencies {
        set w [expr {2 * $pi * $f}]
        set x [expr {-1.0 / ($w * $series)}]
        set magnitude [expr {$resistance * $resistance + $x * $x}]
        lappend g [expr {$leak + $resistance / $magnitude}]
        lappend b [expr {$w * $shunt - $x / $magnitude}]
    }
    return [list $g $b]
}

test admittance-fit {a shunt 0.9 pF with 2 kohm and 0.5 pF in series is recovered} -body {
    set frequencies {1e5 1e6 3e6 1e7 3e7 1e8 3e8}
    lassign [admittance $frequencies 0.9e-12 2e3 0.5e-12 1e-9] g b
    set fit [model::admittance_fit $frequencies $g $b]
    list [near [dict get $fit shunt] 0.9e-12 0.02e-12] [near [dict get $fit series_r] 2e3 40] \
        [near [dict get $fit series_c] 0.5e-12 0.01e-12] [near [dict get $fit leak] 1e-9 1e-10]
} -result {1 1 1 1}

test admittance-swapped {a larger series than shunt capacitance is told apart} -body {
    set frequencies {1e5 1e6 3e6 1e7 3e7 1e8 3e8}
    lassign [admittance $frequencies 0.4e-12 1e3 1.0e-12 0] g b
    set fit [model::admittance_fit $frequencies $g $b]
    list [near [dict get $fit shunt] 0.4e-12 0.02e-12] [near [dict get $fit series_c] 1.0e-12 0.02e-12] \
        [near [dict get $fit series_r] 1e3 20]
} -result {1 1 1}

test admittance-garbled {unequal lists must fail} -body {
    model::admittance_fit {1e5 1e6 1e7} {0 0} {1e-7 1e-6 1e-5}
} -returnCodes error -match glob -result {*equal lists*}

test admittance-inductive {an admittance that is not capacitive must fail} -body {
    model::admittance_fit {1e5 1e6 1e7} {0 0 0} {-1e-7 -1e-6 -1e-5}
} -returnCodes error -match glob -result {*not capacitive*}

test curve-fit {a quadratic tuning curve gives its frequency, gain and curvature} -body {
    set curve {}
    for {set i 0} {$i <= 26} {incr i} {
        set v [expr {0.3 + 0.05 * $i}]
        set x [expr {$v - 0.9}]
        lappend curve [list $v [expr {3.2e9 - 130e6 * $x + 20e6 * $x * $x}]]
    }
    set fit [model::curve_fit $curve 0.9]
    list [near [dict get $fit f0] 3.2e9 1e3] [near [dict get $fit kvco] -130e6 1e3] \
        [near [dict get $fit kvco2] 20e6 1e3]
} -result {1 1 1}

test curve-fit-short {a curve with too few points in the window must fail} -body {
    model::curve_fit {{0.1 3.3e9} {0.2 3.28e9} {1.5 3.1e9}} 0.9
} -returnCodes error -match glob -result {*points in*}

# Three points about 0.95 V of f = 3.2 GHz - 160 MHz/V u + 60 MHz/V2 u^2, u = v - 0.95
proc lock_curve {v} {
    set u [expr {$v - 0.95}]
    return [expr {3.2e9 - 160e6 * $u + 60e6 * $u * $u}]
}
set lock_points [lmap v {0.9 0.95 1.0} {list $v [lock_curve $v]}]

test lock-point {the target's vtune, gain and curvature come from three points} -body {
    set lock [model::lock_point $lock_points [lock_curve 0.97]]
    list [near [dict get $lock vtune] 0.97 1e-6] [near [dict get $lock frequency] [lock_curve 0.97] 1] \
        [near [dict get $lock kvco] [expr {-160e6 + 2 * 60e6 * 0.02}] 1e3] [near [dict get $lock kvco2] 60e6 1e3]
} -result {1 1 1 1}

test lock-point-order {points in any order give the same lock point} -body {
    set lock [model::lock_point [lreverse $lock_points] [lock_curve 0.93]]
    list [near [dict get $lock vtune] 0.93 1e-6] [near [dict get $lock kvco] [expr {-160e6 - 2 * 60e6 * 0.02}] 1e3]
} -result {1 1}

test lock-point-rising {a rising curve keeps its sign} -body {
    set points [lmap point $lock_points {list [lindex $point 0] [expr {6.4e9 - [lindex $point 1]}]}]
    set lock [model::lock_point $points 3.2e9]
    list [near [dict get $lock vtune] 0.95 1e-6] [near [dict get $lock kvco] 160e6 1e3] [near [dict get $lock kvco2] -60e6 1e3]
} -result {1 1 1}

test lock-point-middle {without a target the middle point is taken} -body {
    set lock [model::lock_point $lock_points]
    list [dict get $lock vtune] [near [dict get $lock kvco] -160e6 1e3]
} -result {0.95 1}

test lock-point-far {a target far beyond the points must fail} -body {
    model::lock_point $lock_points 3.3e9
} -returnCodes error -match glob -result {*beyond*}

test lock-point-unreached {a target that the quadratic never reaches must fail} -body {
    model::lock_point $lock_points 3.0e9
} -returnCodes error -match glob -result {*never reach*}

test lock-point-short {two points must fail} -body {
    model::lock_point [lrange $lock_points 0 1] 3.2e9
} -returnCodes error -match glob -result {*three points*}

test lock-point-garbled {a point that is not a number must fail} -body {
    model::lock_point [lreplace $lock_points 1 1 {0.95 fast}] 3.2e9
} -returnCodes error -match glob -result {*not a number*}

test lock-point-repeated {a repeated vtune must fail} -body {
    model::lock_point [lreplace $lock_points 2 2 [lindex $lock_points 1]] 3.2e9
} -returnCodes error -match glob -result {*not rising*}

# Quadratic about 1.1 V; its frequency at 0.9 V fixes the curvature
proc band_quadratic {v} {
    set u [expr {$v - 1.1}]
    return [expr {3.18e9 - 150e6 * $u + 50e6 * $u * $u}]
}

test band-curve {the curvature comes from the lock point and the frequency at vcentre} -body {
    set lock [dict create vtune 1.1 frequency 3.18e9 kvco -150e6 kvco2 -20e6]
    set curve [model::band_curve [list 0.9 [band_quadratic 0.9]] $lock 0.05]
    list [dict get $curve vlock] [near [dict get $curve kvco] -150e6 1] [near [dict get $curve kvco2] 50e6 1e3]
} -result {1.1 1 1}

test band-curve-above {a vcentre above the lock point gives the same curvature} -body {
    set lock [dict create vtune 0.8 frequency [band_quadratic 0.8] kvco [expr {-150e6 - 2 * 50e6 * 0.3}] kvco2 0]
    set curve [model::band_curve [list 1.1 3.18e9] $lock 0.05]
    near [dict get $curve kvco2] 50e6 1e3
} -result 1

test band-curve-near {a vcentre within the span keeps the lock point's curvature} -body {
    set lock [dict create vtune 0.92 frequency 3.2e9 kvco -150e6 kvco2 40e6]
    dict get [model::band_curve {0.9 3.203e9} $lock 0.05] kvco2
} -result 40e6

test band-curve-missing {a lock point without its gain must fail} -body {
    model::band_curve {0.9 3.2e9} [dict create vtune 1.1 frequency 3.18e9 kvco2 0]
} -returnCodes error -match glob -result {*no 'kvco'*}

test band-curve-garbled {a centre that is not a pair of numbers must fail} -body {
    model::band_curve {0.9 x} [dict create vtune 1.1 frequency 3.18e9 kvco -150e6 kvco2 0]
} -returnCodes error -match glob -result {*not a number*}

# A fit of one band from the quadratic above
proc band_fit {} {
    return [dict create vdd 1.8 vlock_3 1.1 flock_3 3.18e9 kvco_3 -150e6 kvco2_3 50e6]
}

test band-at {the model's frequency and gain follow the quadratic about the lock point} -body {
    lassign [model::band_at [band_fit] 3 0.8] frequency gain
    list [near $frequency [band_quadratic 0.8] 1] [near $gain [expr {-150e6 - 2 * 50e6 * 0.3}] 1]
} -result {1 1}

test band-at-missing {a fit without the band's lock voltage must fail} -body {
    model::band_at [dict remove [band_fit] vlock_3] 3 0.9
} -returnCodes error -match glob -result {*vlock_3*}

test solve-vtune {the preset lands where the curve reaches the target} -body {
    lassign [model::solve_vtune [band_fit] 3 [band_quadratic 0.85]] vtune gain
    list [near $vtune 0.85 1e-6] [near $gain [expr {-150e6 - 2 * 50e6 * 0.25}] 1]
} -result {1 1}

test solve-vtune-out {a target out of the band's reach must fail} -body {
    model::solve_vtune [band_fit] 3 3.5e9
} -returnCodes error -match glob -result {*does not reach*}

test monotonic {a curve whose gain keeps its sign passes} -body {
    model::monotonic [band_fit] 3 0.45 1.35
} -result {}

test monotonic-turn {a curve that turns inside the window must fail} -body {
    model::monotonic [dict replace [band_fit] kvco2_3 -200e6] 3 0.45 1.35
} -returnCodes error -match glob -result {*turns at vtune 0.450 V}

test monotonic-span {the same curve passes above its turn at 0.725 V} -body {
    model::monotonic [dict replace [band_fit] kvco2_3 -200e6] 3 0.75 1.35
} -result {}

test step-error {the largest difference is taken as a share of the step} -body {
    set first {{1e-8 -1e-10} {2e-8 -5e-11} {3e-8 -2e-11} {4e-8 -1e-11}}
    set second {{1e-8 -1e-10} {2e-8 -6e-11} {3e-8 0} {4e-8 -1.5e-11}}
    list [format %.3f [model::step_error $first $second 1e-10]] \
        [format %.3f [model::step_error $second $first 1e-10]]
} -result {20.000 20.000}

test step-error-sign {a response of the wrong sign differs by twice its size} -body {
    set first {{1e-8 -1e-10} {2e-8 -5e-11} {3e-8 -2e-11}}
    set second {{1e-8 1e-10} {2e-8 5e-11} {3e-8 2e-11}}
    format %.1f [model::step_error $first $second -1e-10]
} -result 200.0

test step-error-short {responses of fewer than three samples must fail} -body {
    model::step_error {{0 1} {1 2}} {{0 1} {1 2}} 1
} -returnCodes error -match glob -result {*three samples*}

test step-error-garbled {a sample that is not a pair of numbers must fail} -body {
    model::step_error {{0 1} {1 x} {2 0}} {{0 1} {1 2} {2 0}} 1
} -returnCodes error -match glob -result {*not a number*}

test step-error-zero {a zero step must fail} -body {
    model::step_error {{0 1} {1 2} {2 0}} {{0 1} {1 2} {2 0}} 0
} -returnCodes error -match glob -result {*nonzero step*}

# A response on a baseline that drifts by a given slope a period, with a
# step of -100 ps at index 12 decaying as 1/k; returns the pairs
proc drifting {slope} {
    set refs {}
    set times {}
    set values {}
    for {set k 0} {$k < 16} {incr k} {
        lappend refs [expr {$k * 10e-9}]
        lappend times [expr {$k * 10e-9 + 1e-10}]
        set value [expr {20e-12 + $slope * $k}]
        if {$k >= 12} {
            set value [expr {$value - 100e-12 / ($k - 11)}]
        }
        lappend values $value
    }
    model::response_pairs $refs $times $values 117.5e-9 120e-9
}

proc pair_errors {pairs} {
    lmap pair $pairs {format %.1f [expr {[lindex $pair 1] * 1e12}]}
}

test response-pairs {errors after the step are timed from it and less the settled value} -body {
    set pairs [drifting 0]
    list [llength $pairs] [lmap pair $pairs {format %.1f [expr {[lindex $pair 0] * 1e9}]}] [pair_errors $pairs]
} -result {4 {0.0 10.0 20.0 30.0} {-100.0 -50.0 -33.3 -25.0}}

test response-pairs-drift {a baseline drifting before the step is carried on past it} -body {
    pair_errors [drifting 0.5e-12]
} -result {-100.0 -50.0 -33.3 -25.0}

test response-pairs-drift-sign {a baseline drifting the other way is taken off the same way} -body {
    pair_errors [drifting -0.5e-12]
} -result {-100.0 -50.0 -33.3 -25.0}

test response-pairs-short {a response with too few settled errors must fail} -body {
    model::response_pairs {0 1e-8 2e-8} {1e-10 1.01e-8 2.01e-8} {0 0 0} 1.5e-8 1.5e-8
} -returnCodes error -match glob -result {*before the step*}

test response-figures {the change over the span, the half-way time and the zero crossing of a known ramp} -body {
    set pairs {}
    for {set k 0} {$k < 15} {incr k} {
        lappend pairs [list [expr {$k * 10e-9}] [expr {-100e-12 + $k * 8e-12}]]
    }
    set figures [model::response_figures $pairs 50e-9]
    list [format %.1f [expr {[dict get $figures change_s] * 1e12}]] \
        [format %.2f [expr {[dict get $figures half_s] * 1e9}]] \
        [format %.2f [expr {[dict get $figures crossing_s] * 1e9}]]
} -result {40.0 62.50 125.00}

test response-figures-sign {a response from above crosses downwards, and its change is negative} -body {
    set pairs {{0 1e-10} {1e-8 6e-11} {2e-8 2e-11} {3e-8 -2e-11} {4e-8 -1e-11} {5e-8 0} {6e-8 0}}
    set figures [model::response_figures $pairs 50e-9]
    list [format %.1f [expr {[dict get $figures change_s] * 1e12}]] \
        [format %.2f [expr {[dict get $figures half_s] * 1e9}]] \
        [format %.2f [expr {[dict get $figures crossing_s] * 1e9}]]
} -result {-100.0 12.50 25.00}

test response-figures-no-crossing {a response that does not cross zero gives its half-way time and no crossing} -body {
    set figures [model::response_figures {{0 -1e-10} {1e-8 -6e-11} {2e-8 -2e-11} {6e-8 -1e-11}} 50e-9]
    list [format %.2f [expr {[dict get $figures half_s] * 1e9}]] [dict get $figures crossing_s]
} -result {12.50 {}}

test response-figures-none {a response that never comes back by half must fail} -body {
    model::response_figures {{0 -1e-10} {1e-8 -9e-11} {2e-8 -8e-11} {6e-8 -7e-11}} 50e-9
} -returnCodes error -match glob -result {*never comes back*}

test response-figures-short {a response shorter than the span must fail} -body {
    model::response_figures {{0 -1e-10} {1e-8 5e-11}} 50e-9
} -returnCodes error -match glob -result {*short of the span*}

test response-figures-garbled {a sample that is not a pair of numbers must fail} -body {
    model::response_figures {{0 -1e-10} {1e-8 x} {6e-8 1e-11}} 50e-9
} -returnCodes error -match glob -result {*not a number*}

test least-margin {the value nearest either limit is picked} -body {
    list [model::least_margin {2.5 4.4 3.0} 2.0 4.5] [model::least_margin {3.0 4.4 2.5} 2.0 4.5] \
        [model::least_margin {2.2 4.1} 2.0 4.5] [model::least_margin {4.1 2.2} 2.0 4.5]
} -result {4.4 4.4 2.2 2.2}

test least-margin-outside {a value outside the limits wins} -body {
    model::least_margin {2.1 1.9 4.4} 2.0 4.5
} -result 1.9

test least-margin-garbled {a value that is not a number must fail} -body {
    model::least_margin {2.1 nan} 2.0 4.5
} -returnCodes error -match glob -result {*not a number*}

test value-at {a waveform is interpolated between its points} -body {
    model::value_at {0 1 2 3} {0 10 20 40} 2.5
} -result 30.0

test value-at-outside {a time outside the waveform must fail} -body {
    model::value_at {0 1 2} {0 1 2} 3
} -returnCodes error -match glob -result {*outside*}

set cases [file join $here cases]

test vcd-read {event times come out in seconds with their levels} -body {
    set events [model::vcd_read [file join $cases model_events.vcd]]
    list [model::event_edges $events d_ref rise] [model::event_edges $events d_ref fall] \
        [model::event_edges $events d_lock rise]
} -result {{5e-9 1.5e-8} {1e-8 2e-8} 1.75e-8}

test vcd-code {a code is read from its bits at a time, bit 0 first} -body {
    set events [model::vcd_read [file join $cases model_events.vcd]]
    list [model::event_code $events d_band 3 10e-9] [model::event_code $events d_band 3 16e-9]
} -result {4 5}

test vcd-after {edges are taken after a time only} -body {
    set events [model::vcd_read [file join $cases model_events.vcd]]
    model::event_edges $events d_ref rise 6e-9
} -result 1.5e-8

test vcd-garbled {a dump with a bad time must fail} -body {
    model::vcd_read [file join $cases model_events_garbled.vcd]
} -returnCodes error -match glob -result {*bad time*}

test vcd-missing {a missing dump must fail} -body {
    model::vcd_read [file join $cases no_such.vcd]
} -returnCodes error -match glob -result {*missing*}

test vcd-node {an unknown node must fail} -body {
    model::event_edges [model::vcd_read [file join $cases model_events.vcd]] d_fb rise
} -returnCodes error -match glob -result {*no event node*}

test trim-table {the table is read from band 7 down to band 0} -body {
    model::trim_table [file join $cases model_regs.sv]
} -result {6 5 4 4 4 4 3 3}

test trim-table-short {a table of other than eight entries must fail} -body {
    model::trim_table [file join $cases model_regs_short.sv]
} -returnCodes error -match glob -result {*7 entries*}

# Events of a run with lock at 10 us and a reference stopped after an edge at 20 us
proc run_events {level lor gated} {
    set period 10e-9
    set refs {}
    for {set k 0} {$k <= 2000} {incr k} {
        set rise [expr {5e-9 + $k * $period}]
        lappend refs [list $rise 1]
        if {$level eq "low" || $k < 2000} {
            lappend refs [list [expr {$rise + 5e-9}] 0]
        }
    }
    set fbs {}
    for {set k 0} {$k <= 2000} {incr k} {
        lappend fbs [list [expr {5e-9 + $k * $period - 80e-12}] 1] [list [expr {10e-9 + $k * $period}] 0]
    }
    set last [expr {5e-9 + 2000 * $period + ($level eq "high" ? 0 : 5e-9)}]
    set loss [expr {$last + 5e-9}]
    set events [dict create d_ref $refs d_fb $fbs \
        d_lock [list {0 0} [list 10.003e-6 1]] \
        d_stopped [list {0 0} [list [expr {$last + 1e-12}] 1]] \
        d_lor [list {0 1} {1e-6 0} [list [expr {$loss + $lor * $period}] 1]] \
        d_gated [list {0 1} {10.1e-6 0} [list [expr {$loss + $gated * $period}] 1]] \
        d_band0 {{0 0}} d_band1 {{0 0}} d_band2 {{0 1}} \
        d_tail0 {{0 1}} d_tail1 {{0 1}} d_tail2 {{0 1}} d_tail3 {{0 0}} \
        d_trim0 {{0 0}} d_trim1 {{0 0}} d_trim2 {{0 1}} \
        d_rdata0 {{0 0}} d_rdata1 {{0 1}} d_rdata2 {{0 1}} d_rdata3 {{0 1}} d_rdata4 {{0 1}}]
    return [dict create events $events release 50e-9 period $period level $level]
}

test logic-result {cold start, codes, phase error and loss come from the events} -body {
    set result [model::logic_result [run_events high 6.5 7.0]]
    list [format %.3f [expr {[dict get $result cold_start_s] * 1e6}]] [dict get $result band] \
        [dict get $result tail] [dict get $result trim] \
        [format %.1f [expr {[dict get $result lock_error_s] * 1e12}]] \
        [format %.2f [dict get $result loss_periods]]
} -result {9.953 4 7 4 -80.0 7.00}

test logic-result-order {the later of LOR and gated sets the loss, in both orders} -body {
    list [format %.2f [dict get [model::logic_result [run_events low 7.5 6.0]] loss_periods]] \
        [format %.2f [dict get [model::logic_result [run_events low 6.0 7.5]] loss_periods]]
} -result {7.50 7.50}

test logic-result-stopped-low {a reference stopped low is lost half a period after its last fall} -body {
    set result [model::logic_result [run_events low 3.0 4.0]]
    format %.2f [expr {[dict get $result lor_s] / 10e-9}]
} -result 3.00

test logic-result-unlocked {a run that never locks must fail with the logic's state and error} -body {
    set run [run_events high 6 7]
    dict set run events d_lock {{0 0}}
    model::logic_result $run
} -returnCodes error -match glob -result {*did not lock*HOLD with error BAND_RANGE*}

test logic-result-no-flag {a loss that raises no LOR must fail} -body {
    set run [run_events high 6 7]
    dict set run events d_lor {{0 1} {1e-6 0}}
    model::logic_result $run
} -returnCodes error -match glob -result {*did not rise*}

# Square waves as ramps of 20 ps between levels at the given times
proc square {changes} {
    set points {{0 0}}
    set level 0
    foreach change [lsort -real -index 0 $changes] {
        lassign $change time value
        lappend points [list $time $level] [list [expr {$time + 20e-12}] $value]
        set level $value
    }
    return $points
}

# Sample PWL signals on the union of their corners as a wrdata table
proc table {signals} {
    set times {}
    dict for {name points} $signals {
        foreach point $points {
            lappend times [lindex $point 0]
        }
    }
    set times [lsort -real -unique $times]
    set data [dict create time $times]
    dict for {name points} $signals {
        set values {}
        set index 0
        foreach time $times {
            while {$index < [llength $points] - 1 && [lindex $points $index+1 0] <= $time} {
                incr index
            }
            lassign [lindex $points $index] t0 v0
            if {$index + 1 < [llength $points] && $time > $t0} {
                lassign [lindex $points $index+1] t1 v1
                lappend values [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
            } else {
                lappend values $v0
            }
        }
        dict set data $name $values
    }
    return $data
}

# PFD sequence with a 250 ps buffer, 500 and 600 ps paths, an 80 ps reset and
# flags past 270 ps of lag and 150 ps of lead from the balance point at -100 ps
proc pfd_sequence {errors} {
    set changes [dict create ref_in {} ref {} fb {} up {} dnb {} pe {} clock {}]
    set k 0
    set period 5e-9
    set flags {}
    foreach error $errors {
        set ref [expr {10e-9 + $k * $period}]
        set fb [expr {$ref + $error}]
        set up [expr {$ref + 500e-12}]
        set dn [expr {$fb + 600e-12}]
        set end [expr {max($up, $dn) + 80e-12}]
        dict lappend changes ref_in [list [expr {$ref - 250e-12}] 1.8] [list [expr {$ref - 250e-12 + $period / 2}] 0]
        dict lappend changes ref [list $ref 1.8] [list [expr {$ref + $period / 2}] 0]
        dict lappend changes fb [list [expr {$fb - 102.5e-12}] 1.8] [list [expr {$fb + $period / 2}] 0]
        dict lappend changes up [list $up 1.8] [list $end 0]
        dict lappend changes dnb [list $dn 0] [list $end 1.8]
        set internal [expr {$error + 100e-12}]
        set flag [expr {$internal > 270e-12 || $internal < -150e-12 ? 1.8 : 0}]
        dict lappend changes pe [list [expr {$ref + $period + 300e-12}] $flag]

        # the fb stage's clock rises 170 ps before fb at mid-supply, and
        # again half a period later
        set clock [expr {$fb - 170e-12}]
        dict lappend changes clock [list $clock 1.8] [list [expr {$clock + $period / 4}] 0] \
            [list [expr {$clock + $period / 2}] 1.8] [list [expr {$clock + 3 * $period / 4}] 0]
        incr k
    }
    set signals [dict create]
    foreach {name column} {ref_in v(ref_in) ref v(ref) up v(up) pe v(pe_wide) clock v(clock_source)} {
        dict set signals $column [square [dict get $changes $name]]
    }
    dict set signals v(dnb) [linsert [square [dict get $changes dnb]] 1 {1e-12 1.8}]

    # fb rises over 180 ps, 10 to 90 %, crossing mid-supply 10 ps after its
    # time as the 20 ps ramps of the other signals do
    set points {{0 0}}
    foreach change [dict get $changes fb] {
        lassign $change time value
        if {$value > 0} {
            lappend points [list $time 0] [list [expr {$time + 225e-12}] 1.8]
        } else {
            lappend points [list $time 1.8] [list [expr {$time + 20e-12}] 0]
        }
    }
    dict set signals v(fb) $points
    return [table $signals]
}

test pfd-result {delays, reset width, thresholds and fb edge come back from a known sequence} -body {
    set errors {}
    for {set error -600} {$error <= 500} {incr error 20} {
        lappend errors [expr {$error * 1e-12}]
    }
    set result [model::pfd_result [pfd_sequence $errors] 1.8 5e-9]
    lmap key {buffer_delay ref_delay fb_delay reset_width pe_lag pe_lead fb_rise fb_stage_delay} {
        format %.0f [expr {[dict get $result $key] * 1e12}]
    }
} -result {250 500 600 80 270 150 180 170}

test pfd-result-order {a sequence run from lag to lead gives the same fit} -body {
    set errors {}
    for {set error 500} {$error >= -600} {incr error -20} {
        lappend errors [expr {$error * 1e-12}]
    }
    set result [model::pfd_result [pfd_sequence $errors] 1.8 5e-9]
    lmap key {ref_delay fb_delay pe_lag pe_lead} {
        format %.0f [expr {[dict get $result $key] * 1e12}]
    }
} -result {500 600 270 150}

test pfd-result-short {a sequence without wide errors of one sign must fail} -body {
    set errors {}
    for {set error -100} {$error <= 100} {incr error 20} {
        lappend errors [expr {$error * 1e-12}]
    }
    model::pfd_result [pfd_sequence $errors] 1.8 5e-9
} -returnCodes error -match glob -result {*}

test pfd-result-missing {a table without the flag column must fail} -body {
    set data [pfd_sequence {-5e-10 0 5e-10 -5e-10 0 5e-10 -5e-10 0 5e-10 0 0 0}]
    model::pfd_result [dict remove $data v(pe_wide)] 1.8 5e-9
} -returnCodes error -match glob -result {no column*}

# Charge a period into vtune about a balance at -12 ps: up sinks 300 uA and dn
# sources 280 uA for each second of phase error
proc balance_charge {phase {up 300e-6} {dn 280e-6}} {
    set error [expr {$phase + 12e-12}]
    expr {$error >= 0 ? -$up * $error : -$dn * $error}
}

proc balance_phases {} {
    lmap ps {-92 -72 -52 -32 -12 8 28 48 68} {expr {$ps * 1e-12}}
}

test charge-gain {the crossing and each side's slope come back from a known charge} -body {
    set phases [balance_phases]
    set result [model::charge_gain $phases [lmap phase $phases {balance_charge $phase}]]
    list [format %.2f [expr {[dict get $result offset] * 1e12}]] \
        [format %.1f [expr {[dict get $result up] * 1e6}]] [format %.1f [expr {[dict get $result dn] * 1e6}]]
} -result {-12.00 300.0 280.0}

test charge-gain-order {phases given from lag to lead give the same fit} -body {
    set phases [lreverse [balance_phases]]
    set result [model::charge_gain $phases [lmap phase $phases {balance_charge $phase}]]
    list [format %.2f [expr {[dict get $result offset] * 1e12}]] \
        [format %.1f [expr {[dict get $result up] * 1e6}]] [format %.1f [expr {[dict get $result dn] * 1e6}]]
} -result {-12.00 300.0 280.0}

test charge-gain-swapped {a stronger dn side is told from a stronger up side} -body {
    set phases [balance_phases]
    set result [model::charge_gain $phases [lmap phase $phases {balance_charge $phase 280e-6 300e-6}]]
    list [format %.1f [expr {[dict get $result up] * 1e6}]] [format %.1f [expr {[dict get $result dn] * 1e6}]]
} -result {280.0 300.0}

test charge-gain-far {charges beyond the gain errors are left out of the slope} -body {
    set phases [concat [balance_phases] {-300e-12 300e-12}]
    set charges [lmap phase $phases {balance_charge $phase}]
    lset charges end-1 1e-12
    lset charges end -1e-12
    set result [model::charge_gain $phases $charges]
    list [format %.1f [expr {[dict get $result up] * 1e6}]] [format %.1f [expr {[dict get $result dn] * 1e6}]]
} -result {300.0 280.0}

test charge-gain-sign {a charge that rises as fb lags must fail} -body {
    set phases [balance_phases]
    model::charge_gain $phases [lmap phase $phases {expr {-[balance_charge $phase]}}]
} -returnCodes error -match glob -result {*rises*}

test charge-gain-no-zero {a charge that never crosses zero must fail} -body {
    set phases [balance_phases]
    model::charge_gain $phases [lmap phase $phases {expr {[balance_charge $phase] - 1e-12}}]
} -returnCodes error -match glob -result {*crosses zero 0 times*}

test charge-gain-one-side {a side not measured out to the largest gain error must fail} -body {
    set phases [lmap ps {-12 8 28 48 68} {expr {$ps * 1e-12}}]
    model::charge_gain $phases [lmap phase $phases {balance_charge $phase}]
} -returnCodes error -match glob -result {*lead side needs a charge at -14.5 ps*}

# Charge twice as steep within 15 ps of the balance as beyond it, as a PFD
# whose later pulse narrows as the error grows would give
proc steep_charge {phase} {
    set error [expr {$phase + 12e-12}]
    set near [expr {max(-15e-12, min(15e-12, $error))}]
    expr {-200e-6 * ($error + $near)}
}

test charge-gain-near {the gain is the slope within 10 ps of the balance, not beyond} -body {
    set phases [lmap ps {-92 -72 -52 -32 -22 -17 -12 -7 -2 8 28 48 68} {expr {$ps * 1e-12}}]
    set result [model::charge_gain $phases [lmap phase $phases {steep_charge $phase}]]
    list [format %.2f [expr {[dict get $result offset] * 1e12}]] \
        [format %.1f [expr {[dict get $result up] * 1e6}]] [format %.1f [expr {[dict get $result dn] * 1e6}]]
} -result {-12.00 400.0 400.0}

test fine-shifts {fine decks land at the fine errors from the crossing} -body {
    # each deck's phase is its shift plus 30 ps; the crossing at -12 ps
    set shifts {-70 -45 -20 5 30}
    set phases [lmap shift $shifts {expr {($shift + 30) * 1e-12}}]
    model::fine_shifts [dict create offset -12e-12 phases $phases] $shifts
} -result {-57.00 -52.00 -47.00 -42.00 -37.00 -32.00 -27.00}

test fine-shifts-sign {a later phase for the same shift moves the fine decks earlier} -body {
    set shifts {-70 -45 -20 5 30}
    set phases [lmap shift $shifts {expr {($shift + 40) * 1e-12}}]
    lindex [model::fine_shifts [dict create offset -12e-12 phases $phases] $shifts] 3
} -result {-52.00}

test fine-shifts-unequal {unequal phases and shifts must fail} -body {
    model::fine_shifts [dict create offset 0 phases {1e-12 2e-12}] {0 5 10}
} -returnCodes error -match glob -result {*2 phases for 3 shifts*}

test fine-shifts-garbled {a shift that is not a number must fail} -body {
    model::fine_shifts [dict create offset 0 phases {1e-12 2e-12}] {0 five}
} -returnCodes error -match glob -result {*}

test charge-gain-garbled {a charge that is not a number must fail} -body {
    model::charge_gain {-1e-11 0 1e-11} {1e-15 nan -1e-15}
} -returnCodes error -match glob -result {*}

test charge-gain-unequal {unequal lists must fail} -body {
    model::charge_gain {-1e-11 0 1e-11} {1e-15 -1e-15}
} -returnCodes error -match glob -result {*equal lists*}

# Balance deck log: C1 and vtune drift by a charge split 36 to 1 over C1 of
# 36 pF and 1 pF on vtune, so each carries the same share
proc balance_log {phases} {
    set text ""
    set k 0
    foreach phase $phases {
        set charge [balance_charge [expr {$phase * 1e-12}]]
        append text "phase_$k = [expr {$phase * 1e-12}]\n"
        append text "drift_$k = [expr {$charge / 37e-12}]\n"
        append text "tune_$k = [expr {$charge / 37e-12}]\n"
        incr k
    }
    return $text
}

set filter [dict create c1 36e-12 vtune 1e-12]

test balance-result {the charge from C1's and vtune's drift gives the offset and gains} -body {
    set result [model::balance_result [balance_log {-92 -72 -52 -32 -12 8 28 48 68}] $filter]
    list [format %.2f [expr {[dict get $result offset] * 1e12}]] \
        [format %.1f [expr {[dict get $result up] * 1e6}]] [format %.1f [expr {[dict get $result dn] * 1e6}]]
} -result {-12.00 300.0 280.0}

test balance-result-filter {a filter of half the capacitance halves the gains} -body {
    set result [model::balance_result [balance_log {-92 -72 -52 -32 -12 8 28 48 68}] \
        [dict create c1 18e-12 vtune 0.5e-12]]
    list [format %.1f [expr {[dict get $result up] * 1e6}]] [format %.1f [expr {[dict get $result dn] * 1e6}]]
} -result {150.0 140.0}

test balance-result-sign {a drift that rises as fb lags must fail} -body {
    model::balance_result "phase_0 = -4e-11\ndrift_0 = -1e-3\ntune_0 = -1e-3\nphase_1 = 0\ndrift_1 = 0\ntune_1 = 0\nphase_2 = 4e-11\ndrift_2 = 1e-3\ntune_2 = 1e-3\n" $filter
} -returnCodes error -match glob -result {*rises*}

test balance-result-missing {a log without one copy's vtune drift must fail} -body {
    set text [balance_log {-92 -72 -52 -32 -12 8 28 48 68}]
    regsub {tune_3 = [^\n]*\n} $text {} text
    model::balance_result $text $filter
} -returnCodes error -match glob -result {*tune_3*}

test balance-result-garbled {a log whose phase line is garbled must fail} -body {
    set text [balance_log {-92 -72 -52 -32 -12 8 28 48 68}]
    regsub {phase_4 = [^\n]*\n} $text "phase_4 = 1.2e-1x1\n" text
    model::balance_result $text $filter
} -returnCodes error -match glob -result {*phase_4*}

test balance-result-last {a log whose last copy's phase is garbled must fail} -body {
    set text [balance_log {-92 -72 -52 -32 -12 8 28 48 68}]
    regsub {phase_8 = [^\n]*\n} $text "phase_8 = none\n" text
    model::balance_result $text $filter
} -returnCodes error -match glob -result {*phase_8*}

test refer-current {a gain at trim 6 and 0.2 V above vcentre is referred to trim 4 and vcentre} -body {
    list [format %.2f [expr {1e6 * [model::refer_current 450e-6 6 1.1 0.125 0.02 0.9]}]] \
        [format %.2f [expr {1e6 * [model::refer_current 450e-6 2 0.7 0.125 0.02 0.9]}]]
} -result {358.57 602.41}

test refer-current-garbled {a trim that is not a number must fail} -body {
    model::refer_current 450e-6 x 0.9 0.125 0 0.9
} -returnCodes error -match glob -result {*}

# Filter deck log: C1 of 37 pF behind 12 kohm, 0.27 pF across it, and 0.6 pF
# on vtune besides the filter
proc filter_log {{rest 1}} {
    lassign [admittance $model::filter_points 0.27e-12 12e3 37e-12 0] g b
    set text ""
    set index 0
    foreach conductance $g susceptance $b {
        append text "g_$index = $conductance\nb_$index = $susceptance\n"
        incr index
    }
    if {$rest} {
        append text "c_rest = 0.6e-12\n"
    }
    return $text
}

test filter-result {C1 and the rest of vtune's capacitance come back from the filter's admittance} -body {
    set result [model::filter_result [filter_log]]
    list [format %.2f [expr {[dict get $result c1] * 1e12}]] [format %.2f [expr {[dict get $result vtune] * 1e12}]]
} -result {37.00 0.87}

test filter-result-missing {a log without the rest of vtune's capacitance must fail} -body {
    model::filter_result [filter_log 0]
} -returnCodes error -match glob -result {*c_rest*}

# Divider chain: tank at 3.2 GHz, each stage rising a set delay after its clock
proc divider_chain {} {
    set period [expr {1 / 3.2e9}]
    set delays {60e-12 150e-12 120e-12 110e-12 100e-12 130e-12}
    set stage_periods {2 2 4 8 16 32}
    set stop 40e-9
    set signals [dict create]
    set tank {}
    for {set time 0} {$time < $stop} {set time [expr {$time + $period}]} {
        lappend tank [list $time -0.5] [list [expr {$time + $period / 2}] 0.5]
    }
    dict set signals tank $tank
    set names {quad v(feed) v(div2) v(div4) v(div8) v(fb)}
    set offset 0.0
    foreach name $names delay $delays count $stage_periods {
        set offset [expr {$offset + $delay}]
        set points {{0 0}}
        set high [expr {$name eq "quad" ? 0.3 : 1.8}]
        set low [expr {$name eq "quad" ? -0.3 : 0}]
        for {set time [expr {$period / 4 + $offset}]} {$time < $stop} {set time [expr {$time + $count * $period}]} {
            lappend points [list $time $low] [list [expr {$time + 10e-12}] $high] \
                [list [expr {$time + $count * $period / 2}] $high] [list [expr {$time + $count * $period / 2 + 10e-12}] $low]
        }
        dict set signals $name $points
    }
    return [table $signals]
}

test divider-result {the chain's delays add up from the tank's crossing to fb} -body {
    set result [model::divider_result [divider_chain] 1.8]
    list [format %.0f [expr {[dict get $result delay] * 1e12}]] [dict get $result cycles]
} -result {675 32}

test divider-result-missing {a chain without fb edges must fail} -body {
    set data [divider_chain]
    dict set data v(fb) [lrepeat [llength [dict get $data time]] 0]
    model::divider_result $data 1.8
} -returnCodes error -match glob -result {*fb edges*}

# Run a body with a given corner header in place of any other
proc with_header {path body} {
    set saved [array get ::env *HEADER]
    foreach name [array names ::env *HEADER] {
        unset ::env($name)
    }
    set ::env(PLL_HEADER) $path
    set status [catch {uplevel 1 $body} result]
    unset ::env(PLL_HEADER)
    array set ::env $saved
    return -code $status $result
}

test supply {the supply is the header's vdd parameter} -body {
    with_header [file join $cases model_header.spice] {model::supply}
} -result 1.71

test supply-missing {a header without vdd must fail} -body {
    with_header [file join $cases model_header_bare.spice] {model::supply}
} -returnCodes error -match glob -result {*sets no vdd*}

# Events of a run locked at 10 us whose reference steps at 20 and 25 us, with
# fb at the given errors (s) after each reference edge time (s) and pe_wide
# high on the given reference edges
proc step_events {errors flags {lol {}}} {
    set refs {}
    set fbs {}
    set offset -10e-12
    set pe {{0 0}}
    for {set k 0} {$k < 3000} {incr k} {
        set rise [expr {5e-9 + $k * 10e-9}]
        lappend refs [list $rise 1] [list [expr {$rise + 5e-9}] 0]
        foreach {time value} $errors {
            if {abs($rise - $time) < 1e-12} { set offset $value }
        }
        lappend fbs [list [expr {$rise + $offset}] 1] [list [expr {$rise + 5e-9}] 0]
        foreach flag $flags {
            if {abs($rise - $flag) < 1e-12} {
                lappend pe [list [expr {$rise - 1e-9}] 1] [list [expr {$rise + 1e-9}] 0]
            }
        }
    }
    set events [dict create d_ref $refs d_fb $fbs d_pe $pe \
        d_lock [list {0 0} {10.003e-6 1}] d_gated [list {0 1} {10.1e-6 0}] d_lol {{0 0}}]
    if {$lol ne ""} {
        dict set events d_lol [list {0 0} [list $lol 1]]
        dict set events d_gated [list {0 1} {10.1e-6 0} [list [expr {$lol + 1.5e-9}] 1]]
        dict set events d_lock [list {0 0} {10.003e-6 1} [list $lol 0]]
    }
    return $events
}

set step_times {20e-6 0.003 25e-6 0.0}

test step-figures {errors and flags after each step come from the events} -body {
    set result [model::step_figures [step_events {20.005e-6 50e-12 20.205e-6 150e-12 20.305e-6 40e-12
        25.005e-6 -120e-12 25.305e-6 -10e-12} {20.105e-6 20.205e-6 20.305e-6 25.105e-6 25.205e-6}] $step_times]
    list [dict get $result lol] [dict get $result gated] \
        [format %.1f [expr {[dict get $result offset_s] * 1e12}]] \
        [lmap value [dict get $result step_error_s] {format %.1f [expr {$value * 1e12}]}] \
        [dict get $result step_flagged] [format %.1f [expr {[dict get $result peak_s] * 1e12}]]
} -result {0 0 -10.0 {150.0 -120.0} {3 2} 150.0}

test step-figures-order {the peak is the larger error of either step, in both orders} -body {
    set first [model::step_figures [step_events {20.005e-6 90e-12 20.305e-6 0 25.005e-6 -200e-12 25.305e-6 0} {}] $step_times]
    set second [model::step_figures [step_events {20.005e-6 -200e-12 20.305e-6 0 25.005e-6 90e-12 25.305e-6 0} {}] $step_times]
    list [format %.1f [expr {[dict get $first peak_s] * 1e12}]] [format %.1f [expr {[dict get $second peak_s] * 1e12}]]
} -result {200.0 200.0}

test step-figures-lol {LOL and gating after the step are seen, and errors after LOL are left out} -body {
    set result [model::step_figures [step_events {20.005e-6 180e-12 22.005e-6 900e-12} {} 22e-6] $step_times]
    list [dict get $result lol] [dict get $result gated] [format %.1f [expr {[dict get $result peak_s] * 1e12}]]
} -result {1 1 180.0}

test step-figures-unlocked {a run that has not locked by the step must fail} -body {
    set events [step_events {} {}]
    dict set events d_lock {{0 0} {21e-6 1}}
    model::step_figures $events $step_times
} -returnCodes error -match glob -result {lock had not risen by the step at 20.0 us}

test step-figures-early-lol {LOL ahead of the step must fail} -body {
    model::step_figures [step_events {} {} 15e-6] $step_times
} -returnCodes error -match glob -result {LOL rose before the step}

test step-result-missing {a run with no log must fail} -body {
    model::step_result [file join $cases no_such_run] $step_times
} -returnCodes error -match glob -result {*no_such_run*}

cleanupTests
