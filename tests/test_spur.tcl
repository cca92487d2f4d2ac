# Ripple and reference spur tests

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib spur.tcl]
set cases [file join $here cases]

# Sample a waveform on uneven steps of 0.05 to 12 ps, as ngspice steps
# through edges and quiet stretches, from a fixed pseudo-random sequence
proc Uneven {function stop} {
    set times {}
    set values {}
    set seed 12345
    set time 0.0
    while {$time < $stop} {
        lappend times $time
        lappend values [{*}$function $time]
        set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
        set fraction [expr {$seed / 2147483648.0}]
        set step [expr {$fraction < 0.2 ? 0.05e-12 + $fraction * 5e-12 : 12e-12 * $fraction}]
        set time [expr {$time + $step}]
    }
    lappend times $stop
    lappend values [{*}$function $stop]
    return [list $times $values]
}

# Return vtune at 0.9 V with a sine, a ramp and a phase
proc Sine {amplitude frequency phase drift time} {
    set pi [expr {acos(-1)}]
    return [expr {0.9 + $drift * $time + $amplitude * sin(2 * $pi * $frequency * $time + $phase)}]
}

# Return true when a value is within a share of the expected one
proc Near {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# Amplitude on uneven steps
test ripple-1 {a 1 mV sine at fref reads 1 mV, not half or twice that} -body {
    lassign [Uneven {Sine 1e-3 100e6 0.3 0} 62e-9] times values
    set result [spur::ripple $times $values 100e6 1.3e-9 5]
    Near [lindex [dict get $result amplitudes] 0] 1e-3 0.002
} -result 1

test ripple-2 {the amplitude does not depend on the sine's phase or sign} -body {
    lassign [Uneven {Sine -1e-3 100e6 2.1 0} 62e-9] times values
    set result [spur::ripple $times $values 100e6 0.0 6]
    Near [lindex [dict get $result amplitudes] 0] 1e-3 0.002
} -result 1

test ripple-3 {a ripple at 2 fref does not read as fref} -body {
    lassign [Uneven {Sine 1e-3 200e6 0.7 0} 62e-9] times values
    lassign [dict get [spur::ripple $times $values 100e6 1.0e-9 6] amplitudes] first second third
    list [expr {$first < 1e-6}] [Near $second 1e-3 0.002] [expr {$third < 1e-6}]
} -result {1 1 1}

test ripple-4 {C1's drift is taken off before the harmonics} -body {
    lassign [Uneven {Sine 1e-4 100e6 0.0 2e4} 62e-9] times values
    set result [spur::ripple $times $values 100e6 0.5e-9 6]
    list [Near [lindex [dict get $result amplitudes] 0] 1e-4 0.002] [Near [dict get $result drift] 2e4 0.001]
} -result {1 1}

test ripple-5 {a triangle as ngspice writes it gives 8/pi^2 and 8/(9 pi^2) of its peak} -body {
    set data [wave::read [file join $cases spur_triangle.txt]]
    set result [spur::ripple [wave::column $data time] [wave::column $data v(vt0)] 100e6 0.0 2]
    set pi [expr {acos(-1)}]
    lassign [dict get $result amplitudes] first second third
    list [Near $first [expr {8e-3 / $pi ** 2}] 1e-6] [expr {$second < 1e-9}] \
        [Near $third [expr {8e-3 / (9 * $pi ** 2)}] 1e-6]
} -result {1 1 1}

test ripple-6 {a window past the samples fails} -body {
    set data [wave::read [file join $cases spur_short.txt]]
    spur::ripple [wave::column $data time] [wave::column $data v(vt0)] 100e6 0.0 2
} -returnCodes error -match glob -result {*is not inside the samples*}

test ripple-7 {a garbled waveform fails} -body {
    wave::read [file join $cases spur_garbled.txt]
} -returnCodes error -match glob -result {*non-numeric field '9.00x000e-01'*}

test ripple-8 {a non-numeric sample fails} -body {
    spur::ripple {0 5e-9 1e-8 1.5e-8 2e-8} {0.9 0.901 nan 0.899 0.9} 100e6 0.0 2
} -returnCodes error -match glob -result {*is not a pair of numbers*}

test ripple-9 {a part period fails} -body {
    lassign [Uneven {Sine 1e-3 100e6 0.0 0} 40e-9] times values
    spur::ripple $times $values 100e6 0.0 2.5
} -returnCodes error -match glob -result {*whole number*}

test ripple-10 {a time that goes back fails} -body {
    spur::ripple {0 6e-9 5e-9 1.5e-8 2e-8} {0.9 0.901 0.9 0.899 0.9} 100e6 0.0 2
} -returnCodes error -match glob -result {*goes back*}

# Sideband from the ripple and the VCO gain
test sideband-1 {1 mV at 100 MHz with 150 MHz/V gives -62.50 dBc} -body {
    format %.2f [spur::sideband_dbc 150e6 1e-3 100e6]
} -result -62.50

test sideband-2 {the VCO gain's sign does not change the spur} -body {
    expr {[spur::sideband_dbc -150e6 1e-3 100e6] == [spur::sideband_dbc 150e6 1e-3 100e6]}
} -result 1

test sideband-3 {twice the ripple is 6.02 dB more} -body {
    format %.2f [expr {[spur::sideband_dbc -150e6 2e-3 100e6] - [spur::sideband_dbc -150e6 1e-3 100e6]}]
} -result 6.02

test sideband-4 {a zero gain fails} -body {
    spur::sideband_dbc 0 1e-3 100e6
} -returnCodes error -match glob -result {*non-zero*}

test sideband-5 {a missing ripple fails} -body {
    spur::sideband_dbc -150e6 0.0 100e6
} -returnCodes error -match glob -result {*positive*}

test sideband-6 {a garbled gain fails} -body {
    spur::sideband_dbc -150e6x 1e-3 100e6
} -returnCodes error -match glob -result {*non-zero number*}

# Balance of the PFD and pump from runs of {clock phase charge}
test balance-1 {the neighbours that straddle zero charge are interpolated, in either order} -body {
    set runs {{0.90e-9 -20e-12 7.5e-15} {1.00e-9 80e-12 -24e-15} {0.95e-9 30e-12 -9e-15}}
    set forward [spur::balance $runs]
    set backward [spur::balance [lreverse $runs]]
    list [expr {$forward eq $backward}] [format %.2f [expr {[lindex $forward 1] * 1e12}]] \
        [format %.4f [expr {[lindex $forward 0] * 1e9}]] [lindex $forward 2] \
        [format %.1f [expr {[lindex $forward 3] * 1e6}]]
} -result {1 2.73 0.9227 1 330.0}

test balance-2 {without a straddle the two runs of least charge are extrapolated, in either order} -body {
    set runs {{0.80e-9 -120e-12 5e-15} {0.85e-9 -70e-12 2e-15} {0.70e-9 -220e-12 40e-15}}
    set forward [spur::balance $runs]
    set backward [spur::balance [lreverse $runs]]
    list [expr {$forward eq $backward}] [format %.2f [expr {[lindex $forward 1] * 1e12}]] [lindex $forward 2]
} -result {1 -36.67 0}

test balance-3 {a charge that rises as fb lags fails} -body {
    spur::balance {{0.9e-9 -20e-12 -6e-15} {1.0e-9 80e-12 24e-15}}
} -returnCodes error -match glob -result {*does not fall*}

test balance-4 {a garbled run fails} -body {
    spur::balance {{0.9e-9 -20e-12 6e-15} {1.0e-9 80e-12}}
} -returnCodes error -match glob -result {*not a setting, phase and charge*}

test balance-5 {a single run fails} -body {
    spur::balance {{0.9e-9 -20e-12 6e-15}}
} -returnCodes error -match glob -result {*need at least 2*}

test at_zero-1 {a value is interpolated to zero charge, in either order} -body {
    list [spur::at_zero {1.2e-15 -0.4e-15} {0.45e-3 0.21e-3}] [spur::at_zero {-0.4e-15 1.2e-15} {0.21e-3 0.45e-3}]
} -result {0.00027 0.00027}

test at_zero-2 {equal charges fail} -body {
    spur::at_zero {1e-15 1e-15} {0.4e-3 0.2e-3}
} -returnCodes error -match glob -result {*both runs*}

cleanupTests
