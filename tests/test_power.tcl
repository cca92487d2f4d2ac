# Supply split and power measurements

package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib wave.tcl]
source [file join $here .. benches lib supply.tcl]
set cases [file join $here cases]

proc case_text {name} {
    set in [open [file join $::cases $name]]
    set text [read $in]
    close $in
    return $text
}

test separate-1 {each block gets its own supply node and source} -body {
    lassign [supply::separate [case_text supply_top.spice] top] text sources
    list [regexp -all -inline -line {^X.*$} $text] $sources
} -result {{{Xfirst in mid en vdd_first vss stage} {Xsecond mid out vdd_second vdd_second vss stage} {Xpassive out vss filter}} {{vsupply_first first stage} {vsupply_second second stage} {vsupply_other other other}}}

test separate-2 {sources sit on the ground port, other elements share one} -body {
    lassign [supply::separate [case_text supply_top.spice] top] text sources
    regexp -all -inline -line {^[VC].*$} $text
} -result {{Cdecap vdd_other vss 1p} {Cw mid vss 10f} {Vsupply_other vdd_other vss {vdd}} {Vsupply_first vdd_first vss {vdd}} {Vsupply_second vdd_second vss {vdd}}}

test separate-3 {a missing subcircuit fails} -body {
    supply::separate [case_text supply_top.spice] pll
} -returnCodes error -match glob -result {*no subcircuit pll*}

test separate-4 {a subcircuit with no end fails} -body {
    supply::separate [case_text supply_open.spice] top
} -returnCodes error -match glob -result {*no .ends*}

test separate-5 {a subcircuit without the supply port fails} -body {
    supply::separate [case_text supply_top.spice] top vcc
} -returnCodes error -match glob -result {*no port vcc*}

test mean-1 {mean of a ramp over a window between samples} -body {
    format %.4f [supply::mean {0 1 2 3 4} {0 1 2 3 4} 0.5 2.5]
} -result 1.5000

test mean-2 {a window past the waveform fails} -body {
    supply::mean {0 1 2} {1 1 1} 0.5 2.5
} -returnCodes error -match glob -result {*does not cover*}

test mean-3 {an empty window fails} -body {
    supply::mean {0 1 2} {1 1 1} 1.5 1.5
} -returnCodes error -match glob -result {*empty*}

# Return a current of two levels, high for a share of each period, with
# straight edges a hundredth of the period long
proc pulses {period share low high count} {
    set times {}
    set values {}
    set edge [expr {$period / 100.0}]
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        set start [expr {$cycle * $period}]
        foreach offset [list 0 $edge [expr {$share * $period}] [expr {$share * $period + $edge}]] \
                value [list $low $high $high $low] {
            lappend times [expr {$start + $offset}]
            lappend values $value
        }
    }
    lappend times [expr {$count * $period}]
    lappend values $low
    return [list $times $values]
}

test by-cell-1 {whole periods of a pulsed current, summed by cell} -body {
    lassign [pulses 10e-9 0.25 -1e-3 -5e-3 6] times first
    set data [dict create time $times i(first) $first i(second) [lrepeat [llength $times] -2e-3] \
        i(third) [lrepeat [llength $times] -0.5e-3]]
    set sources {{first first vco} {second second clkbuf} {third third clkbuf}}
    set powers [supply::by_cell $data $sources i(%s) 1.8 {10e-9 20e-9 30e-9 40e-9}]
    list [format %.4f [dict get $powers vco]] [format %.4f [dict get $powers clkbuf]]
} -result {3.6000 4.5000}

test by-cell-2 {a window of part of a period reads a different mean} -body {
    lassign [pulses 10e-9 0.25 -1e-3 -5e-3 6] times first
    set data [dict create time $times i(first) $first]
    format %.4f [dict get [supply::by_cell $data {{first first vco}} i(%s) 1.8 {10e-9 15e-9}] vco]
} -result 5.4000

test by-cell-3 {a sinking supply reads as negative power} -body {
    set data [dict create time {0 1 2} i(first) {1e-3 1e-3 1e-3}]
    format %.4f [dict get [supply::by_cell $data {{first first vco}} i(%s) 1.8 {0 2}] vco]
} -result -1.8000

test by-cell-4 {a missing supply column fails} -body {
    set data [dict create time {0 1 2} i(first) {1e-3 1e-3 1e-3}]
    supply::by_cell $data {{first first vco} {second second cp}} i(%s) 1.8 {0 2}
} -returnCodes error -match glob -result {*no column*}

test by-cell-5 {one edge is no whole period} -body {
    set data [dict create time {0 1 2} i(first) {1e-3 1e-3 1e-3}]
    supply::by_cell $data {{first first vco}} i(%s) 1.8 {1}
} -returnCodes error -match glob -result {*need two*}

test by-cell-6 {a garbled waveform fails} -body {
    wave::read [file join $cases supply_garbled.txt]
} -returnCodes error -match glob -result {*non-numeric*}

test by-instance-1 {instances of one cell keep their own unequal powers, in either order} -body {
    lassign [pulses 10e-9 0.25 -1e-3 -5e-3 6] times first
    set data [dict create time $times i(first) $first i(second) [lrepeat [llength $times] -0.5e-3]]
    set result {}
    foreach sources {{{first a clkbuf} {second b clkbuf}} {{second b clkbuf} {first a clkbuf}}} {
        set powers [supply::by_instance $data $sources i(%s) 1.8 {10e-9 20e-9 30e-9 40e-9}]
        lappend result [format %.4f [dict get $powers a]] [format %.4f [dict get $powers b]]
    }
    set result
} -result {3.6000 0.9000 3.6000 0.9000}

test by-instance-2 {the instances add up to their cell} -body {
    lassign [pulses 10e-9 0.25 -1e-3 -5e-3 6] times first
    set data [dict create time $times i(first) $first i(second) [lrepeat [llength $times] -0.5e-3]]
    set sources {{first a clkbuf} {second b clkbuf}}
    set each [supply::by_instance $data $sources i(%s) 1.8 {10e-9 40e-9}]
    set cells [supply::by_cell $data $sources i(%s) 1.8 {10e-9 40e-9}]
    lmap value [list [dict get $each a] [dict get $each b] [dict get $cells clkbuf]] {format %.4f $value}
} -result {3.6000 0.9000 4.5000}

test by-instance-3 {a missing supply column fails} -body {
    set data [dict create time {0 1 2} i(first) {1e-3 1e-3 1e-3}]
    supply::by_instance $data {{first first clkbuf} {second second clkbuf}} i(%s) 1.8 {0 2}
} -returnCodes error -match glob -result {*no column*}

test by-instance-4 {one edge is no whole period} -body {
    set data [dict create time {0 1 2} i(first) {1e-3 1e-3 1e-3}]
    supply::by_instance $data {{first first clkbuf}} i(%s) 1.8 {1}
} -returnCodes error -match glob -result {*need two*}

cleanupTests
