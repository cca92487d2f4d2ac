# Quadrature bench measurements

package require tcltest
namespace import tcltest::*
set argv0 test
source [file join [file dirname [file normalize [info script]]] .. benches quad.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]

# Return a 0 to 1 wave of a period, high time and delay, sampled every step,
# with straight edges a fortieth of the period long, so crossings interpolate exactly
proc wave_at {period high delay count step} {
    set edge [expr {$period / 40.0}]
    set values {}
    set points [expr {round($period * $count / $step)}]
    for {set index 0} {$index < $points} {incr index} {
        set phase [expr {fmod($index * $step - $delay + 10 * $period, $period)}]
        set rise [expr {min(1.0, max(0.0, ($phase + $edge / 2) / $edge))}]
        set wrap [expr {min(1.0, max(0.0, ($phase - $period + $edge / 2) / $edge))}]
        set fall [expr {min(1.0, max(0.0, ($phase - $high + $edge / 2) / $edge))}]
        lappend values [expr {$phase < $period / 2 + $high / 2 ? $rise - $fall : $wrap}]
    }
    return $values
}

# Return four outputs at the given delays, as measure takes them
proc outputs {period high delays} {
    set step [expr {$period / 400.0}]
    set times {}
    for {set index 0} {$index < 400 * 12} {incr index} {
        lappend times [expr {$index * $step}]
    }
    set data [dict create time $times]
    foreach name {out0 out90 out180 out270} delay $delays {
        dict set data $name [wave_at $period $high $delay 12 $step]
    }
    return $data
}

proc rounded {values} {
    lmap value $values {format %.2f $value}
}

test spacings-1 {even outputs are 90 degrees apart} -body {
    rounded [divider::spacings {{0 1 2 3} {0.25 1.25 2.25 3.25} {0.5 1.5 2.5 3.5} {0.75 1.75 2.75 3.75}} 1.0]
} -result {90.00 90.00 90.00 90.00}

test spacings-2 {a late second output widens the first spacing and narrows the next} -body {
    rounded [divider::spacings {{0 1 2 3} {0.27 1.27 2.27 3.27} {0.5 1.5 2.5 3.5} {0.75 1.75 2.75 3.75}} 1.0]
} -result {97.20 82.80 90.00 90.00}

test spacings-3 {the period scales the spacings} -body {
    rounded [divider::spacings {{0 1 2 3} {0.25 1.25 2.25 3.25} {0.5 1.5 2.5 3.5} {0.75 1.75 2.75 3.75}} 2.0]
} -result {45.00 45.00 45.00 45.00}

test spacings-4 {too few edges fail} -body {
    divider::spacings {{0} {0.25} {0.5} {0.75}} 1.0
} -returnCodes error -match glob -result {*too few edges*}

test spacings-5 {a bad period fails} -body {
    divider::spacings {{0 1 2} {0.25 1.25 2.25}} abc
} -returnCodes error -match glob -result {*not a positive number*}

test error-1 {worst spacing first or last} -body {
    list [divider::spacing_error {82.0 94.0 92.0 92.0}] [divider::spacing_error {92.0 92.0 94.0 82.0}] \
        [divider::spacing_error {95.5 88.0 87.0 89.5}] [divider::spacing_error {89.5 87.0 88.0 95.5}]
} -result {8.0 8.0 5.5 5.5}

test error-2 {a garbled spacing fails} -body {
    divider::spacing_error {90.0 x 90.0 90.0}
} -returnCodes error -match glob -result {*not a number*}

test measure-1 {even outputs with 50 percent duty} -body {
    set result [quad::measure [outputs 1e-9 0.5e-9 {0 0.25e-9 0.5e-9 0.75e-9}] $divider::outputs 1.0 1e-9]
    list [format %.4g [dict get $result period]] [rounded [dict get $result spacings]] [rounded [dict get $result duties]]
} -result {1e-09 {90.00 90.00 90.00 90.00} {50.00 50.00 50.00 50.00}}

test measure-2 {a late 90-degree output and a short duty} -body {
    set result [quad::measure [outputs 1e-9 0.3e-9 {0 0.27e-9 0.5e-9 0.75e-9}] $divider::outputs 1.0 1e-9]
    list [rounded [dict get $result spacings]] [rounded [dict get $result duties]] \
        [format %.2f [divider::spacing_error [dict get $result spacings]]]
} -result {{97.20 82.80 90.00 90.00} {30.00 30.00 30.00 30.00} 7.20}

test measure-3 {inverted outputs measure from the other edge} -body {
    set data [outputs 1e-9 0.3e-9 {0 0.25e-9 0.5e-9 0.75e-9}]
    dict set data out90 [lmap value [dict get $data out90] {expr {1.0 - $value}}]
    rounded [dict get [quad::measure $data $divider::outputs 1.0 1e-9] spacings]
} -result {198.00 342.00 90.00 90.00}

test measure-4 {a missing output fails} -body {
    set data [outputs 1e-9 0.5e-9 {0 0.25e-9 0.5e-9 0.75e-9}]
    dict unset data out180
    quad::measure $data $divider::outputs 1.0 1e-9
} -returnCodes error -match glob -result {*}

test measure-5 {a flat output fails} -body {
    set data [outputs 1e-9 0.5e-9 {0 0.25e-9 0.5e-9 0.75e-9}]
    dict set data out270 [lrepeat [llength [dict get $data time]] 0.0]
    quad::measure $data $divider::outputs 1.0 1e-9
} -returnCodes error -match glob -result {*too few edges*}

test table-garbled {a garbled waveform fails} -body {
    wave::table [file join $cases quad_garbled.txt] $divider::outputs
} -returnCodes error -match glob -result {*non-numeric*}

test table-short {a waveform with a missing column fails} -body {
    wave::table [file join $cases quad_short.txt] $divider::outputs
} -returnCodes error -match glob -result {*columns*}

test completed-1 {cells missing from the netlist come from ip/} -body {
    lmap path [spice::completed [file join $cases quad_cells.spice] {cmldiv clkbuf bias treeload}] {file tail $path}
} -result {quad_cells.spice bias.spice treeload.spice}

test completed-2 {a cell found nowhere fails} -body {
    spice::completed [file join $cases quad_cells.spice] {cmldiv nosuchcell}
} -returnCodes error -match glob -result {*nosuchcell*}

test completed-3 {a missing netlist fails} -body {
    spice::completed /nonexistent/cells.spice {cmldiv}
} -returnCodes error -match glob -result {*missing*}

cleanupTests
