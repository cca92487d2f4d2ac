# Divider bench measurements

package require tcltest
namespace import tcltest::*
set argv0 test
source [file join [file dirname [file normalize [info script]]] .. benches divider_check.tcl]

# square wave helper: period, high time, start, count, step
proc square {period high count step} {
    set times {}; set values {}
    set points [expr {round($period * $count / $step)}]
    set per [expr {round($period / $step)}]
    set up [expr {round($high / $step)}]
    for {set index 0} {$index < $points} {incr index} {
        lappend times [expr {$index * $step}]
        lappend values [expr {$index % $per < $up ? 1.0 : 0.0}]
    }
    return [list $times $values]
}

test duty-1 {duty of a 30 percent wave} -body {
    lassign [square 1.0 0.3 10 0.01] t v
    lassign [divider::phases [wave::crossings $t $v 0.5 rise] [wave::crossings $t $v 0.5 fall]] p d s
    list [format %.2f $p] [format %.1f $d] [format %.2f $s]
} -result {1.00 30.0 0.30}

test duty-2 {swapped edges give the complement} -body {
    lassign [square 1.0 0.3 10 0.01] t v
    set inv {}; foreach x $v { lappend inv [expr {1 - $x}] }
    format %.1f [lindex [divider::phases [wave::crossings $t $inv 0.5 rise] [wave::crossings $t $inv 0.5 fall]] 1]
} -result 70.0

test worst-1 {worst duty in both orders} -body {
    list [divider::worst_duty {48.0 51.0 53.5}] [divider::worst_duty {53.5 51.0 48.0}] [divider::worst_duty {46.0 53.5}]
} -result {53.5 53.5 46.0}

test divides-1 {clean divide by two} -body {
    lassign [square 1.0 0.5 24 0.01] t v
    lassign [square 2.0 1.0 12 0.01] t2 v2
    divider::divides [wave::crossings $t $v 0.5 rise] [wave::crossings $t2 $v2 0.5 rise] 10
} -result 1

test divides-2 {divide by three fails} -body {
    lassign [square 1.0 0.5 36 0.01] t v
    lassign [square 3.0 1.5 12 0.01] t2 v2
    divider::divides [wave::crossings $t $v 0.5 rise] [wave::crossings $t2 $v2 0.5 rise] 10
} -result 0

test divides-3 {too few output periods fail} -body {
    lassign [square 1.0 0.5 10 0.01] t v
    lassign [square 2.0 1.0 5 0.01] t2 v2
    divider::divides [wave::crossings $t $v 0.5 rise] [wave::crossings $t2 $v2 0.5 rise] 10
} -result 0

test quad-1 {spacing error of shifted edges} -body {
    set a {0 1 2 3 4}; set b {0.27 1.27 2.27 3.27 4.27}; set c {0.5 1.5 2.5 3.5 4.5}; set d {0.75 1.75 2.75 3.75 4.75}
    set e {0.8 1.8 2.8 3.8 4.8}
    list [format %.2f [divider::quadrature [list $a $b $c $d] 1.0]] [format %.2f [divider::quadrature [list $a $b $c $e] 1.0]] [format %.2f [divider::quadrature [list $a $b $c $d] 2.0]]
} -result {7.20 18.00 48.60}

test average-1 {trapezoidal mean} -body {
    format %.3f [divider::average {0 1 2 3} {0 2 2 4} 1]
} -result 2.500

test table-1 {garbled line fails} -setup {
    set f [makeFile "time a\n0 1\n1 x y\n" garbled.txt]
} -body {
    divider::table $f {a}
} -cleanup {
    removeFile garbled.txt
} -returnCodes error -match glob -result {*line 3*}

test table-2 {missing file fails} -body {
    divider::table /nonexistent/chain.txt {a}
} -returnCodes error -match glob -result {*}

test phases-1 {no edges fails} -body {
    divider::phases {} {}
} -returnCodes error -match glob -result {*too few edges*}


test delay-1 {delay from crossings to later edges} -body {
    format %.2f [divider::delay {0 1 2 3} {0.3 1.3 2.3 3.3} 1.0]
} -result 0.30

test delay-2 {an edge just before its crossing takes the crossing a period earlier} -body {
    format %.2f [divider::delay {0.5 1.5 2.5 3.5} {0.3 1.3 2.3 3.3} 1.0]
} -result 0.80

test delay-3 {too few edges fail} -body {
    divider::delay {0 1} {} 1.0
} -returnCodes error -match glob -result {*too few edges*}

test order-1 {span of edges in phase order} -body {
    format %.2f [divider::in_order {1.0 1.25 1.5 1.75}]
} -result 0.75

test order-2 {a swapped pair fails, in either place} -body {
    list [catch {divider::in_order {1.0 1.5 1.25 1.75}}] [catch {divider::in_order {1.75 1.5 1.25 1.0}}]
} -result {1 1}

test edges-1 {first edge after and last edge before a time} -body {
    list [divider::first_after {1 2 3 4} 2.5] [divider::last_before {1 2 3 4} 2.5]
} -result {3 2}

test edges-2 {no edge after the last one fails} -body {
    divider::first_after {1 2 3} 3.5
} -returnCodes error -match glob -result {*no edge after*}

test edges-3 {no edge before the first one fails} -body {
    divider::last_before {1 2 3} 0.5
} -returnCodes error -match glob -result {*no edge before*}

test window-1 {times inside a window} -body {
    divider::window {1 2 3 4 5} 2 4
} -result {2 3 4}

cleanupTests
