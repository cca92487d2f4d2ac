# Closed-loop response tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. model response.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

test bandwidth-first-order {a single pole gives its corner and no peaking} -body {
    set frequencies {}
    set gains {}
    for {set i 0} {$i <= 400} {incr i} {
        set f [expr {1e4*10**($i/100.0)}]
        lappend frequencies $f
        lappend gains [expr {-10*log10(1 + ($f/2e6)**2)}]
    }
    lassign [response::bandwidth $frequencies $gains] corner peaking
    list [near $corner 2e6 2e4] [near $peaking 0 1e-9]
} -result {1 1}

test bandwidth-second-order {damping 0.3 peaks 4.85 dB with its corner at 1.454 fn} -body {
    set frequencies {}
    set gains {}
    for {set i 0} {$i <= 400} {incr i} {
        set f [expr {1e4*10**($i/100.0)}]
        set x [expr {$f/1e6}]
        lappend frequencies $f
        lappend gains [expr {-10*log10((1 - $x*$x)**2 + (0.6*$x)**2)}]
    }
    lassign [response::bandwidth $frequencies $gains] corner peaking
    list [near $corner 1.4537e6 3e3] [near $peaking 4.847 0.02]
} -result {1 1}

test bandwidth-garbled {unequal lists must fail} -body {
    response::bandwidth {1 2 3} {0 -1}
} -returnCodes error -match glob -result {bandwidth needs*}

test bandwidth-never {a gain that never falls through -3 dB must fail} -body {
    response::bandwidth {1e6 2e6 3e6} {0 -1 -2}
} -returnCodes error -match glob -result {gain never falls*}

cleanupTests
