# Tests of the VCO tuning arithmetic

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches lib tuning.tcl]
source [file join [file dirname [info script]] .. benches lib vcochar.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]

# count results ourselves, so the last line has a fixed form
set passed 0
set failed 0
proc tcltest::cleanupTestsHook {} {}
customMatch near [list apply {{expected actual} {
    expr {abs($expected - $actual) <= 1e-6 * max(1.0, abs($expected))}
}}]
proc check {name body args} {
    puts "running $name"
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list test $name $name -body $body {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        incr ::failed
    } else {
        incr ::passed
    }
}

# a band that falls 120 MHz/V from 3.3 GHz at 0.3 V
set line {}
foreach v {0.3 0.5 0.7 0.9 1.1 1.3 1.5} {
    lappend line [list $v [expr {3.3e9 - 120e6 * ($v - 0.3)}]]
}

# frequency from crossings
check frequency-known {tuning::frequency 1.0e-9 4.125e-9 10} -match near -result 3.2e9
check frequency-backwards {tuning::frequency 4e-9 1e-9 10} -returnCodes error -match glob -result *frequency*
check frequency-garbled {tuning::frequency 1e-9 abc 10} -returnCodes error -match glob -result *number*

# interpolation and gain, sign kept
check at-known {tuning::at $line 0.8} -match near -result 3.24e9
check gain-sign {tuning::gain $line 0.45} -match near -result -120e6
check gain-outside {tuning::gain $line 1.45} -returnCodes error -match glob -result *outside*
check curve-not-rising {tuning::at {{0.5 3e9} {0.4 3.1e9}} 0.45} -returnCodes error -match glob -result *rising*
check curve-garbled {tuning::at {{0.5 3e9} {0.6}} 0.55} -returnCodes error -match glob -result *pair*
check curve-empty {tuning::at {} 0.5} -returnCodes error -match glob -result *points*

# range over a window
check range-known {lmap x [tuning::range $line 0.35 1.45] {format %.4g $x}} -result {3.162e+09 3.294e+09}
check solve-known {tuning::solve $line 3.2e9} -match near -result [expr {0.3 + 100e6 / 120e6}]
check solve-missing {tuning::solve $line 3.5e9} -returnCodes error -match glob -result *outside*

# overlap as a share of the wider band, both orders
check overlap-known {tuning::overlap {3.0e9 3.1e9} {3.05e9 3.15e9}} -match near -result 50.0
check overlap-wider {tuning::overlap {3.0e9 3.1e9} {3.06e9 3.26e9}} -match near -result 20.0
check overlap-least-first {tuning::least_overlap {{3.0e9 3.1e9} {3.08e9 3.18e9} {3.12e9 3.22e9}}} -match near -result 20.0
check overlap-least-last {tuning::least_overlap {{3.0e9 3.1e9} {3.04e9 3.14e9} {3.12e9 3.22e9}}} -match near -result 20.0
check overlap-none {tuning::overlap {3.0e9 3.1e9} {3.2e9 3.3e9}} -match near -result -100.0
check overlap-garbled {tuning::overlap {3.0e9 x} {3.2e9 3.3e9}} -returnCodes error -match glob -result *number*

# band step
check band-step {tuning::band_step {3.0e9 3.03e9 3.0603e9}} -match near -result 1.0
check band-step-short {tuning::band_step {3.0e9}} -returnCodes error -match glob -result *least*

# regime border: slope 0.2 V a code, then 0.05
set sweep {0.2 0.4 0.6 0.8 1.0 1.05 1.1 1.15}
check border-known {tuning::border $sweep} -result 4
check border-late {tuning::border {0.1 0.3 0.5 0.7 0.9 1.1 1.15 1.2}} -result 5
check border-none {tuning::border {0.1 0.2 0.3 0.4 0.5 0.6}} -returnCodes error -match glob -result *border*
check border-slow-start {tuning::border {0.04 0.11 0.42 0.57 0.71 0.83 0.93 1.01 1.07 1.12}} -result 7
check border-flat {tuning::border {0.5 0.5 0.5 0.5 0.5 0.5}} -returnCodes error -match glob -result *rise*
check border-garbled {tuning::border {0.1 0.2 nan? 0.4 0.5 0.6}} -returnCodes error -match glob -result *number*
check border-short {tuning::border {0.1 0.2}} -returnCodes error -match glob -result *least*

# comparator trip
check trip-known {tuning::trip {0.0 0.01 0.02 1.79 1.8} 0.9} -result 3
check trip-never {tuning::trip {0.0 0.01 0.02} 0.9} -returnCodes error -match glob -result *never*
check trip-garbled {tuning::trip {0.0 - 1.8} 0.9} -returnCodes error -match glob -result *number*

# trim offset, worst picked in both orders
check offset-first {tuning::trim_offset {7 5 6} {5 5 6}} -result 2
check offset-last {tuning::trim_offset {5 5 4} {5 5 7}} -result 3
check offset-mismatch {tuning::trim_offset {5 5} {5}} -returnCodes error -match glob -result *against*

# worst gain magnitude in both orders
check largest-first {tuning::largest {-150e6 -110e6 -120e6}} -match near -result -150e6
check largest-last {tuning::largest {-110e6 -120e6 -150e6}} -match near -result -150e6
check smallest-first {tuning::smallest {-100e6 -120e6 -150e6}} -match near -result -100e6
check smallest-last {tuning::smallest {-150e6 -120e6 -100e6}} -match near -result -100e6
check largest-empty {tuning::largest {}} -returnCodes error -match glob -result *least*

# band nearest a target
check nearest-known {tuning::nearest {3.10e9 3.15e9 3.19e9 3.22e9} 3.2e9} -result 2
check nearest-garbled {tuning::nearest {3.1e9 oops} 3.2e9} -returnCodes error -match glob -result *number*

# pump trim, sign ignored, held to the code range
check trim-lock-point {tuning::pump_trim -162.0e6} -result 5
check trim-known {tuning::pump_trim -140e6} -result 6
check trim-sign {tuning::pump_trim 140e6} -result 6
check trim-gain-doubled {tuning::pump_trim -280e6} -result 1
check trim-unit-doubled {tuning::pump_trim -140e6 1.13 50e-6} -result 1
check trim-ratio-halved {tuning::pump_trim -280e6 0.565} -result 6
check trim-target-doubled {tuning::pump_trim -280e6 1.13 25e-6 7.8e4} -result 6
check trim-ceiling {tuning::pump_trim -61e6} -result 7
check trim-floor {tuning::pump_trim -400e6} -result 0
check trim-zero {tuning::pump_trim 0} -returnCodes error -match glob -result *trim*
check trim-no-ratio {tuning::pump_trim -114e6 0} -returnCodes error -match glob -result *trim*
check trim-garbled {tuning::pump_trim fast} -returnCodes error -match glob -result *number*
check trim-garbled-unit {tuning::pump_trim -114e6 1.40 uA} -returnCodes error -match glob -result *number*

# ramp curve: frequency from crossings, vtune from the feed's mean in the window
set grid [vcochar::grid]
set ramp [dict create]
set j 0
foreach v $grid {
    dict set ramp ta_$j [expr {100e-9 + $j * 10e-9}]
    dict set ramp tb_$j [expr {100e-9 + $j * 10e-9 + 10 / (3.3e9 - 120e6 * $v)}]
    dict set ramp vfeed_$j [expr {$v - 0.02}]
    incr j
}
check curve-ramp-known {tuning::gain [vcochar::curve $ramp] 0.9} -match near -result -120e6
check curve-ramp-vtune {lindex [vcochar::curve $ramp] 0 0} -match near -result [expr {[lindex $grid 0] - 0.02}]
check curve-ramp-missing {vcochar::curve [dict remove $ramp vfeed_3]} -returnCodes error -match glob -result *vfeed_3*
check curve-ramp-falling {vcochar::curve [dict set ramp vfeed_4 0.1]} -returnCodes error -match glob -result *rising*

# tail code bits: ramp code until the ramp ends, then 0 to 15 a step apart
check tail-bit0 {lrange [regexp -all -inline {[0-9.]+n [^ )]+} [vcochar::tail_pwl 0 100 106]] 0 4} \
    -result {{100n {vdd}} {100.05n 0} {110n 0} {110.05n {vdd}} {114n {vdd}}}
check tail-bit3 {lrange [regexp -all -inline {[0-9.]+n [^ )]+} [vcochar::tail_pwl 3 100 106]] 0 2} \
    -result {{100n 0} {100.05n 0} {110n 0}}

# divider load as the IP has it, and a netlist that lacks a cell
check load-buffers {llength [regexp -all -inline -line {^X\S+ .* clkbuf$} [vcochar::load [file join $cases cells_load.spice]]]} -result 6
check load-trees {llength [regexp -all -inline -line {^X\S+ .* treeload$} [vcochar::load [file join $cases cells_load.spice]]]} -result 5
check load-missing {vcochar::load [file join $cases cells_no_tspc.spice]} -returnCodes error -match glob -result *tspc*

# VCO start: frequency over 32 cycles, and the feed held at vtune
proc case_text {name} {
    set in [open [file join $::cases $name]]
    set text [read $in]
    close $in
    return $text
}
check start-known {lindex [vcochar::start_result [case_text start_good.txt] 0.9] 1} -match near -result 3.2e9
check start-feed-mean {lindex [vcochar::start_result [case_text start_good.txt] 0.9] 0} -result 8.960000e-01
check start-missing {vcochar::start_result [case_text start_missing.txt] 0.9} -returnCodes error -match glob -result *sb*
check start-feed {vcochar::start_result [case_text start_feed.txt] 0.9} -returnCodes error -match glob -result *feed*

# VCO start deck: tail bits, filter preset and the probe's window
set saved [array get ::env *_NETLIST]
set ::env(SIGNOFF_NETLIST) [file join $cases cells_load.spice]
set saved_header [array get ::env *HEADER]
foreach name [array names ::env *HEADER] {
    unset ::env($name)
}
set ::env(PLL_HEADER) [file join $cases model_header.spice]
set start_dir [file join [tcltest::temporaryDirectory] start_deck]
file mkdir $start_dir
proc start_text {args} {
    set in [open [vcochar::start_deck $::start_dir start {*}$args]]
    set text [read $in]
    close $in
    return $text
}
check start-deck-tail {regexp -all -inline -line {^Vt[0-3] tail[0-3] 0 \S+$} [start_text 4 5 0.95]} \
    -result {{Vt0 tail0 0 {vdd}} {Vt1 tail1 0 0} {Vt2 tail2 0 {vdd}} {Vt3 tail3 0 0}}
check start-deck-filter {regexp -inline -line {^\.ic v\(vtune\).*$} [start_text 4 5 0.95]} \
    -result {{.ic v(vtune)=0.95 v(xlf.zero)=0.95}}
check start-deck-window {regexp -inline -line {^meas tran sb .*$} [start_text 2 6 0.9]} \
    -result {{meas tran sb when vd=0 rise=33 td=19.6n}}
check start-deck-garbled {start_text 4 five 0.9} -returnCodes error -match glob -result *number*
# tail headroom from the operating point
check headroom-known {vcochar::headroom_result "top_level = 1.52\nsupply_level = 1.71\n"} -match near -result 0.19
check headroom-swapped {vcochar::headroom_result "top_level = 1.71\nsupply_level = 1.52\n"} -returnCodes error -match glob -result *between*
check headroom-missing {vcochar::headroom_result "supply_level = 1.71\n"} -returnCodes error -match glob -result *top_level*
check headroom-garbled {vcochar::headroom_result "top_level = 1.5x\nsupply_level = 1.71\n"} -returnCodes error -match glob -result *top_level*
proc headroom_text {code} {
    set in [open [vcochar::headroom_deck $::start_dir $code]]
    set text [read $in]
    close $in
    return $text
}
check headroom-deck-tail {regexp -all -inline -line {^Vt[0-3] tail[0-3] 0 \S+$} [headroom_text 7]} \
    -result {{Vt0 tail0 0 {vdd}} {Vt1 tail1 0 {vdd}} {Vt2 tail2 0 {vdd}} {Vt3 tail3 0 0}}
check headroom-deck-op {regexp -all -line {^op$} [headroom_text 7]} -result 1
check headroom-deck-no-ic {regexp -line {^\.ic } [headroom_text 7]} -result 0
check headroom-deck-code {headroom_text 16} -returnCodes error -match glob -result *code*

file delete -force $start_dir
unset ::env(SIGNOFF_NETLIST) ::env(PLL_HEADER)
array set ::env $saved
array set ::env $saved_header

# pushing from two start runs: 600 kHz over 60 uA is 10 MHz/mA
proc start_log {frequency supply} {
    return "sa = 1e-09\nsb = [format %.15e [expr {1e-9 + 32 / $frequency}]]\nstart_vfeed = 0.9\nstart_ivco = $supply\n"
}
set low [start_log 3.2e9 3.3e-3]
set high [start_log 3.2006e9 3.3e-3]
check push-known {dict get [vcochar::push_result [list $low $high] {-30e-6 30e-6}] hz_per_a} -match near -result 1e10
check push-order {dict get [vcochar::push_result [list $high $low] {30e-6 -30e-6}] hz_per_a} -match near -result 1e10
check push-falling {dict get [vcochar::push_result [list $high $low] {-30e-6 30e-6}] hz_per_a} -match near -result -1e10
check push-supply {dict get [vcochar::push_result [list $low [start_log 3.2006e9 3.36e-3]] {-30e-6 30e-6}] hz_per_a} \
    -match near -result 5e9
check push-missing {vcochar::push_result [list $low "sa = 1e-9\nsb = 2e-8\n"] {-30e-6 30e-6}} \
    -returnCodes error -match glob -result {*start_ivco*}
check push-same {vcochar::push_result [list $low $low] {30e-6 30e-6}} -returnCodes error -match glob -result {*same current*}
check push-garbled {vcochar::push_result [list $low $high] {-30e-6 abc}} -returnCodes error -match glob -result {*number*}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
