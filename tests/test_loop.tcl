# Loop bench timing

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches loop.tcl]

proc ns {values} {
    lmap value $values {format %.3f [expr {$value * 1e9}]}
}

test enable-1 {a reference from 7.3 ns gets its pump enable half a period after the third edge} -body {
    lassign [loop::enable 7.3e-9] at ahead
    list [ns $at] $ahead
} -result {32.300 3}

test enable-2 {a reference that starts after 30 ns gets its enable after its first edge} -body {
    lassign [loop::enable 40e-9] at ahead
    list [ns $at] $ahead
} -result {45.000 1}

test enable-3 {an enable never comes before 30 ns, on either side of the boundary} -body {
    set results {}
    foreach first {25.1e-9 24.9e-9} {
        lassign [loop::enable $first] at ahead
        lappend results [ns $at] $ahead
    }
    set results
} -result {30.100 1 39.900 2}

# Set the corner for one test, or clear it
proc corner {name} {
    if {$name eq ""} {
        unset -nocomplain ::env(SIGNOFF_CORNER)
    } else {
        set ::env(SIGNOFF_CORNER) $name
    }
}

test limit-tt {the typical corner gets its own whole-run limit} -body {
    corner tt
    loop::whole_limit
} -result 40 -cleanup {corner ""}

test limit-slow {slow keeps the general limit} -body {
    corner slow
    loop::whole_limit
} -result 30 -cleanup {corner ""}

test limit-other {a crossing or no corner gets the general limit} -body {
    corner slow_cold
    set crossing [loop::whole_limit]
    corner ""
    list $crossing [loop::whole_limit]
} -result {30 30}

test cost-short {a cost probe too short for its first fb edge fails} -body {
    loop::cost [makeDirectory cost] 20
} -returnCodes error -match glob -result {*at least 40 ns*}

test cost-garbled {a garbled cost probe length fails} -body {
    loop::cost [makeDirectory cost] 100ns
} -returnCodes error -match glob -result {*not a number*}

test step-1 {the deck's step is one VCO cycle over the steps a cycle, at two counts} -body {
    set saved $loop::steps_per_cycle
    set steps {}
    foreach count {50 32} {
        set loop::steps_per_cycle $count
        lappend steps [format %.4f [expr {[loop::step] * 1e12}]]
    }
    set steps
} -result {6.2500 9.7656} -cleanup {set loop::steps_per_cycle $saved}

test deck-1 {the transistor deck runs at the loop's step with trapezoidal integration and the default solver} -setup {
    set dir [makeDirectory deck]
    set header [makeFile ".param vdd=1.8\n" header.spice $dir]
    set ::env(PLL_HEADER) $header
} -body {
    set path [loop::deck $dir probe $loop::cost_preset 0.9 {} 0 40e-9]
    set in [open $path]
    set text [read $in]
    close $in
    list [regexp -nocase {klu} $text] [regexp -line {^\.option method=trap$} $text] \
        [regexp -line "^tran [loop::step] 4.000000e-08 0 [loop::step]$" $text]
} -result {0 1 1} -cleanup {unset -nocomplain ::env(PLL_HEADER)}

test anchor-late-edge {an fb edge too early for the reference gives way to the next one} -body {
    format %.2f [expr {1e9 * [loop::anchor {1.77e-9 11.77e-9 21.77e-9} 0.9e-9 10e-9]}]
} -result 11.77

test anchor-first-edge {an fb edge with room ahead of it is kept} -body {
    format %.2f [expr {1e9 * [loop::anchor {9.8e-9 19.8e-9} 0.9e-9 10e-9]}]
} -result 9.80

test anchor-reach {the reach counts: 4.0 ns of reach passes over an edge at 4.5 ns} -body {
    format %.2f [expr {1e9 * [loop::anchor {4.5e-9 14.5e-9} 4.0e-9 10e-9]}]
} -result 14.50

test anchor-lone-edge {an early edge 12.4 ns ahead of the steady sequence gives way, though it has room} -body {
    format %.2f [expr {1e9 * [loop::anchor {1.78e-9 14.19e-9 24.19e-9 34.19e-9} 0.4e-9 10e-9]}]
} -result 14.19

test anchor-last-in-step {an edge one period after the one before it is in step} -body {
    format %.2f [expr {1e9 * [loop::anchor {0.5e-9 10.5e-9} 0.9e-9 10e-9]}]
} -result 10.50

test anchor-period-doubled {edges 10 ns apart do not keep step with a 20 ns period} -body {
    loop::anchor {9.8e-9 19.8e-9 29.8e-9} 0.9e-9 20e-9
} -returnCodes error -match glob -result {*keeps step*}

test anchor-single {a probe with one fb edge has no neighbour to keep step with} -body {
    loop::anchor {9.8e-9} 0.9e-9 10e-9
} -returnCodes error -match glob -result {*no fb edge of 1*}

test anchor-none {no edge with room fails} -body {
    loop::anchor {0.5e-9 1.2e-9} 0.9e-9 10e-9
} -returnCodes error -match glob -result {*no fb edge of 2*}

test anchor-empty {a probe with no fb edge fails} -body {
    loop::anchor {} 0.9e-9 10e-9
} -returnCodes error -match glob -result {*no fb edge of 0*}

test anchor-garbled {a garbled edge fails} -body {
    loop::anchor {1.77e-9 nan-ish} 0.9e-9 10e-9
} -returnCodes error -match glob -result {*not a time*}

test anchor-garbled-period {a garbled period fails} -body {
    loop::anchor {9.8e-9 19.8e-9} 0.9e-9 ten
} -returnCodes error -match glob -result {*period*}

cleanupTests
