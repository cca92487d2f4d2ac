# ngspice run helpers

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib spice.tcl]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] spice-test-[pid]]
file mkdir $scratch

test values-known {name = number lines are collected, others are not} -body {
    set values [spice::values "gain = 2.5e3\nnoise here\nOffset_PS = -12\nx = abc\n"]
    list [dict get $values gain] [dict get $values offset_ps] [dict exists $values x]
} -result {2.5e3 -12 0}

test values-sign {a negative value keeps its sign} -body {
    dict get [spice::values "error_ps = -0.5\n"] error_ps
} -result -0.5

test require-missing {a value that was not printed must fail} -body {
    spice::require [dict create a 1] a b
} -returnCodes error -match glob -result {*'b' was not printed*}

test require-order {values come back in the order asked} -body {
    spice::require [dict create a 1 b 2] b a
} -result {2 1}

test run-divider {a resistor divider runs and prints its value} -body {
    set deck [spice::write [file join $scratch divider.sp] \
        "* divider\nV1 a 0 1.8\nR1 a b 1k\nR2 b 0 2k\n.control\nop\nlet out = v(b)\nprint out\n.endc\n.end\n"]
    set text [spice::run $deck [file join $scratch divider.log]]
    format %.4f [dict get [spice::values $text] out]
} -result 1.2000

test run-error {a deck with an unknown model must fail} -body {
    set deck [spice::write [file join $scratch broken.sp] \
        "* broken\nV1 a 0 1\nM1 a a 0 0 nomodel\n.control\nop\n.endc\n.end\n"]
    spice::run $deck [file join $scratch broken.log]
} -returnCodes error -match glob -result {*}

test run-missing-vector {printing a missing vector must fail} -body {
    set deck [spice::write [file join $scratch missing.sp] \
        "* missing\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n"]
    spice::run $deck [file join $scratch missing.log]
} -returnCodes error -match glob -result {*}

test run-operating-point {a node with no DC path fails its operating point} -body {
    set deck [spice::write [file join $scratch floating.sp] \
        "* floating\nI1 0 a 1m\nC1 a 0 1p\nV1 b 0 1\nR1 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"]
    spice::run $deck [file join $scratch floating.log]
} -returnCodes error -match glob -result {*operating point*failed*}

file delete -force $scratch
cleanupTests
