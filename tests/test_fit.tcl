# Loop-model fit tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. model fit.tcl]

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

test response-pairs {errors after the step are timed from it and less the settled value} -body {
    set refs {}
    set times {}
    set values {}
    for {set k 0} {$k < 10} {incr k} {
        lappend refs [expr {$k * 10e-9}]
        lappend times [expr {$k * 10e-9 + 1e-10}]
        lappend values [expr {$k < 6 ? 20e-12 : 20e-12 - 100e-12 / ($k - 5)}]
    }
    set pairs [model::response_pairs $refs $times $values 57.5e-9 60e-9]
    list [llength $pairs] [lmap pair $pairs {format %.1f [expr {[lindex $pair 0] * 1e9}]}] \
        [lmap pair $pairs {format %.1f [expr {[lindex $pair 1] * 1e12}]}]
} -result {4 {0.0 10.0 20.0 30.0} {-100.0 -50.0 -33.3 -25.0}}

test response-pairs-short {a response with too few settled errors must fail} -body {
    model::response_pairs {0 1e-8 2e-8} {1e-10 1.01e-8 2.01e-8} {0 0 0} 1.5e-8 1.5e-8
} -returnCodes error -match glob -result {*before the step*}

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
        d_trim0 {{0 0}} d_trim1 {{0 0}} d_trim2 {{0 1}}]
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

test logic-result-unlocked {a run that never locks must fail} -body {
    set run [run_events high 6 7]
    dict set run events d_lock {{0 0}}
    model::logic_result $run
} -returnCodes error -match glob -result {*did not lock*}

test logic-result-no-flag {a loss that raises no LOR must fail} -body {
    set run [run_events high 6 7]
    dict set run events d_lor {{0 1} {1e-6 0}}
    model::logic_result $run
} -returnCodes error -match glob -result {*did not rise*}

cleanupTests
