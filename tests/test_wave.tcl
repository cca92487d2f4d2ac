# Waveform measurement tests

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib wave.tcl]
set cases [file join $here cases]

# Keep scratch files out of the repository
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] wave-test-[pid]]
file mkdir $scratch

set pi [expr {acos(-1.0)}]

# Compare two lists of numbers within a tolerance
proc Near {actual expected tolerance} {
    if {[llength $actual] != [llength $expected]} {
        return "got [llength $actual] values ($actual), expected [llength $expected]"
    }
    foreach a $actual e $expected {
        if {abs($a - $e) > $tolerance} {
            return "got $actual, expected $expected"
        }
    }
    return ok
}

# Write a scratch file
proc Scratch {name text} {
    set path [file join $::scratch $name]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

# Sample offset + amplitude * sin(2 pi f t + phase)
proc Sine {frequency phase offset amplitude step count} {
    set times {}
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        set t [expr {$i * $step}]
        lappend times $t
        lappend values [expr {$offset + $amplitude * sin(2 * $::pi * $frequency * $t + $phase)}]
    }
    return [list $times $values]
}

# Sample a 0 to 1.8 V square wave with 100 ps edges, its rising midpoint at delay
proc Square {period duty delay step count} {
    set edge 100e-12
    set high [expr {$duty * $period}]
    set times {}
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        set t [expr {$i * $step}]
        set u [expr {fmod($t - $delay + $edge / 2 + 100 * $period, $period)}]
        if {$u < $edge} {
            set v [expr {1.8 * $u / $edge}]
        } elseif {$u < $high} {
            set v 1.8
        } elseif {$u < $high + $edge} {
            set v [expr {1.8 * (1 - ($u - $high) / $edge)}]
        } else {
            set v 0.0
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

# Build ref, fb and VCO edges from per-edge phase errors and per-period counts
proc Loop {errors counts} {
    set ref {}
    set fb {}
    set vco {}
    set k 0
    foreach error $errors {
        set t [expr {1e-9 + $k * 10e-9}]
        lappend ref $t
        lappend fb [expr {$t + $error}]
        incr k
    }
    set k 0
    foreach count $counts {
        set start [lindex $ref $k]
        for {set i 0} {$i < $count} {incr i} {
            lappend vco [expr {$start + ($i + 0.5) * 10e-9 / $count}]
        }
        incr k
    }
    return [list $ref $fb $vco]
}

# Repeat a value
proc Same {value count} {
    return [lrepeat $count $value]
}

# Reading files

test wave-1.1 {reads columns by name} -body {
    set path [Scratch good.txt " time  v(ref)  v(fb)\n 0.0e+00 1.8 0\n 1.0e-10 -2.5e-1 .5\n 2.0e-10 0 1E-3\n"]
    set data [wave::read $path]
    list [dict keys $data] [wave::column $data v(fb)] [wave::column $data time]
} -result {{time v(ref) v(fb)} {0 .5 1E-3} {0.0e+00 1.0e-10 2.0e-10}}

test wave-1.2 {fails on a missing file} -body {
    wave::read [file join $scratch absent.txt]
} -returnCodes error -match glob -result {*missing*}

test wave-1.3 {fails on an empty file} -body {
    wave::read [Scratch empty.txt "\n \n"]
} -returnCodes error -match glob -result {*empty*}

test wave-1.4 {fails on a header without data} -body {
    wave::read [Scratch header.txt " time v(ref)\n\n"]
} -returnCodes error -match glob -result {*no data*}

test wave-1.5 {fails without a header} -body {
    wave::read [Scratch bare.txt " 0.0 1.8\n 1e-10 1.8\n"]
} -returnCodes error -match glob -result {*no header*}

test wave-1.6 {fails on a nan field} -body {
    wave::read [file join $cases wave_nan.txt]
} -returnCodes error -match glob -result {*line 4 has a non-numeric field 'nan'*}

test wave-1.7 {fails on a truncated row} -body {
    wave::read [file join $cases wave_truncated.txt]
} -returnCodes error -match glob -result {*line 4 has 2 fields, not 3*}

test wave-1.8 {fails when time goes back} -body {
    wave::read [Scratch back.txt " time v(a)\n 0 1\n 2e-10 1\n 1e-10 2\n"]
} -returnCodes error -match glob -result {*line 4: time 1e-10 goes back*}

test wave-1.8b {a repeated breakpoint time is kept and a crossing there is found} -body {
    set data [wave::read [Scratch repeat.txt " time v(a)\n 0 0\n 1e-10 0\n 1e-10 1\n 2e-10 1\n"]]
    wave::crossings [wave::column $data time] [wave::column $data v(a)] 0.5 rise
} -result 1e-10

test wave-1.9 {refuses an octal-looking field} -body {
    wave::read [Scratch octal.txt " time v(a)\n 0 1\n 1e-10 017\n"]
} -returnCodes error -match glob -result {*non-numeric field '017'*}

test wave-1.10 {fails on an unknown column} -body {
    wave::column [dict create time {0 1} v(a) {1 2}] v(b)
} -returnCodes error -match glob -result {*no column 'v(b)'*}

test wave-1.11 {finds a written sine's period} -body {
    lassign [Sine 100e6 0.0 0.9 0.5 100e-12 450] times values
    set text " time v(out)\n"
    foreach t $times v $values {
        append text [format " %.15e %.15e\n" $t $v]
    }
    set data [wave::read [Scratch sine.txt $text]]
    set edges [wave::crossings [wave::column $data time] [wave::column $data v(out)] 0.9 rise]
    Near [wave::periods $edges] {10e-9 10e-9 10e-9} 1e-14
} -result ok

# Crossings and periods

test wave-2.1 {finds a sine's rising crossings} -body {
    lassign [Sine 100e6 0.3 0.9 0.5 100e-12 400] times values
    set shift [expr {0.3 / (2 * $pi) * 10e-9}]
    set expected {}
    foreach k {1 2 3 4} {
        lappend expected [expr {$k * 10e-9 - $shift}]
    }
    Near [wave::crossings $times $values 0.9 rise] $expected 1e-13
} -result ok

test wave-2.2 {finds a sine's falling crossings half a period later} -body {
    lassign [Sine 100e6 0.3 0.9 0.5 100e-12 400] times values
    set shift [expr {0.3 / (2 * $pi) * 10e-9}]
    set expected {}
    foreach k {0 1 2 3} {
        lappend expected [expr {($k + 0.5) * 10e-9 - $shift}]
    }
    Near [wave::crossings $times $values 0.9 fall] $expected 1e-13
} -result ok

test wave-2.3 {measures a 30 percent duty} -body {
    lassign [Square 10e-9 0.3 2e-9 10e-12 3000] times values
    set rises [wave::crossings $times $values 0.9 rise]
    set falls [wave::crossings $times $values 0.9 fall]
    set duty {}
    foreach rise $rises fall $falls {
        lappend duty [expr {($fall - $rise) / 10e-9}]
    }
    list [Near $rises {2e-9 12e-9 22e-9} 1e-15] [Near $duty {0.3 0.3 0.3} 1e-9]
} -result {ok ok}

test wave-2.4 {places a quarter level a quarter edge early} -body {
    lassign [Square 10e-9 0.5 2e-9 10e-12 1000] times values
    Near [wave::crossings $times $values 0.45 rise] [list [expr {2e-9 - 25e-12}]] 1e-15
} -result ok

test wave-2.5 {fails on unequal lists} -body {
    wave::crossings {0 1 2} {0 1} 0.5 rise
} -returnCodes error -match glob -result {*3 times but 2 values*}

test wave-2.6 {fails on an unknown edge} -body {
    wave::crossings {0 1} {0 1} 0.5 both
} -returnCodes error -match glob -result {*rise or fall*}

test wave-2.7 {takes periods of uneven edges} -body {
    wave::periods {1 3 6 10}
} -result {2 3 4}

# Counts

test wave-3.1 {counts 32 rising VCO edges per reference period} -body {
    lassign [Sine 3.2e9 0.2 0.9 0.4 15.625e-12 2000] times values
    set vco [wave::crossings $times $values 0.9 rise]
    wave::counts {1e-9 11e-9 21e-9 31e-9} $vco
} -result {32 32 32}

test wave-3.2 {counts an edge on a reference edge in the later period} -body {
    wave::counts {0 10 20 30} {0 5 10 10.5 19.9 20 29 30}
} -result {2 3 2}

test wave-3.3 {sees one extra VCO cycle} -body {
    lassign [Loop [Same 0 4] {32 33 32}] ref fb vco
    wave::counts $ref $vco
} -result {32 33 32}

# Phase errors and settling

test wave-4.1 {gives a lagging fb a positive error} -body {
    lassign [Square 10e-9 0.5 1e-9 10e-12 4000] times values
    set ref [wave::crossings $times $values 0.9 rise]
    lassign [Square 10e-9 0.5 [expr {1e-9 + 5e-12}] 10e-12 4000] times values
    set fb [wave::crossings $times $values 0.9 rise]
    Near [dict get [wave::phase_errors $ref $fb] values] [Same 5e-12 4] 1e-16
} -result ok

test wave-4.2 {gives a leading fb a negative error} -body {
    lassign [Loop [Same -7e-12 4] {}] ref fb
    Near [dict get [wave::phase_errors $ref $fb] values] [Same -7e-12 4] 1e-16
} -result ok

test wave-4.3 {pairs only within half a reference period} -body {
    wave::phase_errors {10 20 30} {4 19 24 26 31 36}
} -result {times {19 24 26 31} values {-1 4 -4 1}}

test wave-4.4 {settles after the last excursion of either sign} -body {
    list [wave::settling {1 2 3 4 5} {30 -20 4 -3 2} 5] \
        [wave::settling {1 2 3 4 5} {30 -20 4 -6 2} 5] \
        [wave::settling {1 2 3} {1 -2 1} 5]
} -result {3 5 1}

test wave-4.5 {fails when the error never settles} -body {
    wave::settling {1 2 3} {1 2 -9} 5
} -returnCodes error -match glob -result {*never settles*}

test wave-4.6 {fails on unequal settling lists} -body {
    wave::settling {1 2 3} {1 2} 5
} -returnCodes error -match glob -result {*3 times but 2 values*}

# Worst values

test wave-5.1 {picks the largest magnitude in either order} -body {
    list [wave::worst {2 -5}] [wave::worst {-5 2}] [wave::worst {-2 5} abs] [wave::worst {5 -2} abs]
} -result {-5 -5 5 5}

test wave-5.2 {picks the largest and smallest in either order} -body {
    list [wave::worst {1 -4} max] [wave::worst {-4 1} max] [wave::worst {1 -4} min] [wave::worst {-4 1} min]
} -result {1 1 -4 -4}

test wave-5.3 {fails on an unknown mode} -body {
    wave::worst {1 2} peak
} -returnCodes error -match glob -result {*abs, max or min*}

test wave-5.4 {fails on no values or a non-number} -body {
    list [catch {wave::worst {}}] [catch {wave::worst {1 nan}}]
} -result {1 1}

# Lock verdict

test wave-6.1 {locks at 24 ps with 1.8 ps steps after a large transient} -body {
    set errors {500e-12 300e-12 150e-12 90e-12 60e-12 40e-12 30e-12 27e-12 26e-12 25e-12}
    foreach k {0 1 2 3 4 5 6 7 8 9} {
        lappend errors [expr {$k % 2 ? -22.2e-12 : -22.5e-12}]
    }
    lappend errors -24e-12
    set counts [concat {30 31 33 31 32 32 32 32 32 32} [Same 32 10]]
    lassign [Loop $errors $counts] ref fb vco
    set verdict [wave::locked $ref $fb $vco]
    list [dict get $verdict locked] [dict get $verdict counts] [dict exists $verdict reason] \
        [Near [dict get $verdict worst_error] -24e-12 1e-16] \
        [Near [dict get $verdict worst_step] -1.8e-12 1e-16]
} -result [list 1 [Same 32 10] 0 ok ok]

test wave-6.2 {rejects one period with 33 VCO cycles} -body {
    lassign [Loop [Same 3e-12 21] [concat [Same 32 15] 33 [Same 32 4]]] ref fb vco
    set verdict [wave::locked $ref $fb $vco]
    list [dict get $verdict locked] [lindex [dict get $verdict counts] 5] [dict get $verdict reason]
} -result {0 33 {period 5 of the window holds 33 VCO cycles, not 32}}

test wave-6.3 {rejects a phase drifting 3 ps a period} -body {
    set errors {}
    foreach k {0 1 2 3 4 5 6 7 8 9 10} {
        lappend errors [expr {(-14 + 3 * $k) * 1e-12}]
    }
    lassign [Loop $errors [Same 32 10]] ref fb vco
    set rising [wave::locked $ref $fb $vco]
    lassign [Loop [lreverse $errors] [Same 32 10]] ref fb vco
    set falling [wave::locked $ref $fb $vco]
    list [dict get $rising locked] [dict get $falling locked] \
        [Near [dict get $rising worst_error] 16e-12 1e-16] \
        [Near [dict get $rising worst_step] 3e-12 1e-16] \
        [Near [dict get $falling worst_step] -3e-12 1e-16] \
        [string match "phase error moves*" [dict get $rising reason]]
} -result {0 0 ok ok ok 1}

test wave-6.4 {rejects 26 ps of error of either sign} -body {
    set result {}
    foreach error {26e-12 -26e-12} {
        lassign [Loop [Same $error 11] [Same 32 10]] ref fb vco
        set verdict [wave::locked $ref $fb $vco]
        lappend result [dict get $verdict locked] [Near [dict get $verdict worst_error] $error 1e-16] \
            [string match "phase error reaches*" [dict get $verdict reason]]
    }
    set result
} -result {0 ok 1 0 ok 1}

test wave-6.5 {locks on sampled clocks with fb 5 ps late} -body {
    lassign [Square 10e-9 0.5 1e-9 10e-12 11200] times values
    set ref [wave::crossings $times $values 0.9 rise]
    lassign [Square 10e-9 0.5 [expr {1e-9 + 5e-12}] 10e-12 11200] times values
    set fb [wave::crossings $times $values 0.9 rise]
    lassign [Sine 3.2e9 0.0 0.9 0.4 15.625e-12 7168] times values
    set vco [wave::crossings $times $values 0.9 fall]
    set verdict [wave::locked $ref $fb $vco]
    list [dict get $verdict locked] [Near [dict get $verdict worst_error] 5e-12 1e-16]
} -result {1 ok}

test wave-6.6 {takes the window, count and limits as options} -body {
    lassign [Loop [Same 30e-12 5] [Same 16 4]] ref fb vco
    set loose [wave::locked $ref $fb $vco -periods 4 -n 16 -max_error 31e-12 -max_step 1e-12]
    set tight [wave::locked $ref $fb $vco -periods 4 -n 16]
    list [dict get $loose locked] [dict get $tight locked]
} -result {1 0}

test wave-6.7 {fails with too few reference edges} -body {
    lassign [Loop [Same 0 10] [Same 32 9]] ref fb vco
    wave::locked $ref $fb $vco
} -returnCodes error -match glob -result {*10 reference edges, need 11*}

test wave-6.8 {fails when fb stops inside the window} -body {
    lassign [Loop [Same 0 21] [Same 32 20]] ref fb vco
    wave::locked $ref [lrange $fb 0 end-3] $vco
} -returnCodes error -match glob -result {*8 fb edges in the window, need 11*}

test wave-6.9 {fails on an unknown option} -body {
    lassign [Loop [Same 0 11] [Same 32 10]] ref fb vco
    wave::locked $ref $fb $vco -window 10
} -returnCodes error -match glob -result {*unknown option '-window'*}

# Value lines

test wave-7.1 {formats a value line that spice::values reads} -body {
    list [wave::format worst_error 2.5e-11] [wave::format locked 1]
} -result {{worst_error = 2.5e-11} {locked = 1}}

test wave-7.2 {fails on a bad name or a missing value} -body {
    list [catch {wave::format {bad name} 1}] [catch {wave::format x {}}] [catch {wave::format x Inf}]
} -result {1 1 1}

test wave-1.20 {an AC table reads with frequency as its scale} -body {
    set data [wave::read [Scratch ac.txt "frequency gain_db\n1e4 0.1\n1e5 -0.2\n1e6 -3.5\n"] frequency]
    list [wave::column $data frequency] [wave::column $data gain_db]
} -result {{1e4 1e5 1e6} {0.1 -0.2 -3.5}}

test wave-1.21 {a table whose scale is not the one asked for must fail} -body {
    wave::read [Scratch ac2.txt "frequency gain_db\n1e4 0.1\n"] time
} -returnCodes error -match glob -result {*not time*}

test wave-8.1 {a line through known points crosses zero where expected} -body {
    lassign [wave::line_zero {-40 0 40} {300 -100 -500}] zero slope
    list [format %.3f $zero] [format %.3f $slope]
} -result {-10.000 -10.000}

test wave-8.2 {a rising line gives a positive slope} -body {
    lassign [wave::line_zero {1 2 3} {-1 0 1}] zero slope
    list [format %.3f $zero] [format %.3f $slope]
} -result {2.000 1.000}

test wave-8.3 {points in either order give the same zero} -body {
    set a [lindex [wave::line_zero {-40 0 40} {300 -100 -500}] 0]
    set b [lindex [wave::line_zero {40 0 -40} {-500 -100 300}] 0]
    expr {abs($a - $b) < 1e-9}
} -result 1

test wave-8.4 {one point, unequal lists and equal x values must fail} -body {
    list [catch {wave::line_zero {1} {2}}] [catch {wave::line_zero {1 2} {2}}] [catch {wave::line_zero {1 1} {2 3}}]
} -result {1 1 1}

# Mean, trend and operating point

test wave-9.1 {takes the mean of values of either sign} -body {
    list [wave::mean {1 -3 8}] [wave::mean {-2e-12}]
} -result {2.0 -2e-12}

test wave-9.2 {mean fails on no values or a non-number} -body {
    list [catch {wave::mean {}}] [catch {wave::mean {1 x}}] [catch {wave::mean {1 nan}}]
} -result {1 1 1}

test wave-9.3 {gives a falling error a negative trend and a rising one a positive trend} -body {
    set falling {}
    foreach k {0 1 2 3 4 5 6 7 8 9 10} {
        lappend falling [expr {(-20 - 1.5 * $k + ($k % 2 ? 0.2 : -0.2)) * 1e-12}]
    }
    list [format %.4f [expr {[wave::trend $falling] * 1e12}]] \
        [format %.4f [expr {[wave::trend [lreverse $falling]] * 1e12}]] \
        [format %.4f [expr {[wave::trend {3 3 3 3}]}]]
} -result {-1.5000 1.5000 0.0000}

test wave-9.4 {trend is per value, not per unit of time} -body {
    format %.3f [wave::trend {10 12 14}]
} -result 2.000

test wave-9.5 {trend fails on one value or a garbled one} -body {
    list [catch {wave::trend {1}}] [catch {wave::trend {1 2 {}}}] [catch {wave::trend {1 2e}}]
} -result {1 1 1}

test wave-9.6 {finds each failed operating point in a log} -body {
    set logs [list \
        "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nWarning: True gmin stepping failed\n" \
        "Note: Starting source stepping\nWarning: source stepping failed\n" \
        "Note: Transient op started\n"]
    lmap log $logs {wave::operating_point_failure $log}
} -result {{Warning: True gmin stepping failed} {Warning: source stepping failed} {Note: Transient op started}}

test wave-9.8 {passes an operating point that true gmin stepping found after dynamic stepping failed} -body {
    wave::operating_point_failure "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nNote: True gmin stepping completed\nInitial Transient Solution\n"
} -result {}

test wave-9.7 {passes an operating point found by gmin stepping} -body {
    wave::operating_point_failure "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nInitial Transient Solution\n"
} -result {}

file delete -force $scratch
cleanupTests
