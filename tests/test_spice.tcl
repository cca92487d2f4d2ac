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

test run-behaviour {a deck run in the kit's hsa mode gets it in its .spiceinit and its log} -body {
    set folder [file join $scratch hsa]
    file mkdir $folder
    set deck [spice::write [file join $folder divider.sp] \
        "* divider\nV1 a 0 1.8\nR1 a b 1k\nR2 b 0 2k\n.control\nop\nlet out = v(b)\nprint out\n.endc\n.end\n"]
    set text [spice::run $deck [file join $folder divider.log] hsa]
    set in [open [file join $folder .spiceinit]]
    set init [read $in]
    close $in
    list [format %.4f [dict get [spice::values $text] out]] [regexp -line {^set ngbehavior=hsa$} $init] \
        [regexp {Compatibility modes selected: hs a} $text]
} -result {1.2000 1 1}

test run-behaviour-default {without a behaviour the folder's .spiceinit sets no mode} -body {
    set folder [file join $scratch plain]
    file mkdir $folder
    set deck [spice::write [file join $folder divider.sp] \
        "* divider\nV1 a 0 1.8\nR1 a b 1k\nR2 b 0 2k\n.control\nop\nprint v(b)\n.endc\n.end\n"]
    set text [spice::run $deck [file join $folder divider.log]]
    regexp {No compatibility mode selected} $text
} -result 1

test run-behaviour-garbled {a behaviour that is not a bare mode name fails before any run} -body {
    spice::run [file join $scratch divider.sp] [file join $scratch garbled.log] "hsa\nshell"
} -returnCodes error -match glob -result {*no ngspice compatibility mode*}

test run-behaviour-unconfirmed {a mode that the log does not confirm fails} -body {
    set folder [file join $scratch unknown]
    file mkdir $folder
    set deck [spice::write [file join $folder divider.sp] \
        "* divider\nV1 a 0 1.8\nR1 a b 1k\nR2 b 0 2k\n.control\nop\nprint v(b)\n.endc\n.end\n"]
    spice::run $deck [file join $folder divider.log] zz
} -returnCodes error -match glob -result {*does not confirm*}

# stat fields from the state on: flags ... cmajflt 7777, utime 150, stime 50,
# cutime 200, cstime 100, priority 9999
set stat_line "42 (tcl sh) x) R 1 42 42 0 -1 4194304 11 22 33 7777 150 50 200 100 9999 0 1 0 1000"

test stat-cpu-known {user and system ticks of the process and its children, at 100 a second} -body {
    spice::stat_cpu $stat_line
} -result 5.0

test stat-cpu-children {the children's ticks count, so a bench's ngspice runs are in its figure} -body {
    spice::stat_cpu "1 (b) S 1 1 1 0 -1 0 0 0 0 0 0 0 300 0 0 0 1 0 1"
} -result 3.0

test stat-cpu-short {a stat line cut short must fail} -body {
    spice::stat_cpu "42 (tclsh) R 1 42 42 0 -1 4194304 11 22"
} -returnCodes error -match glob -result {*too few fields*}

test stat-cpu-garbled {a field that is not a tick count must fail} -body {
    spice::stat_cpu "42 (tclsh) R 1 42 42 0 -1 4194304 11 22 33 7777 150 x 200 100 9999 0 1 0 1000"
} -returnCodes error -match glob -result {*field 15*not a tick count*}

test stat-cpu-missing {an empty stat must fail} -body {
    spice::stat_cpu ""
} -returnCodes error -match glob -result {*no process name*}

test stat-cpu-self {this process's own figure is a number that does not fall} -body {
    set first [spice::cpu_seconds]
    set second [spice::cpu_seconds]
    expr {$first >= 0 && $second >= $first}
} -result 1

file delete -force $scratch
cleanupTests
