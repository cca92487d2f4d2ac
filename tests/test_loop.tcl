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

cleanupTests
