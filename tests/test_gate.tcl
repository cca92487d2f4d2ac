# Output gate measurement tests

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib wave.tcl]
source [file join $here .. benches lib gating.tcl]
set argv0 test
source [file join $here .. benches gate.tcl]
set cases [file join $here cases]

# Keep scratch files out of the repository
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] gate-test-[pid]]
file mkdir $scratch

# Sample a level that steps between 0 and 1 at the given times, 1 ps a sample
proc Steps {stop first transitions} {
    set times {}
    set values {}
    set level $first
    set next 0
    for {set index 0} {$index <= round($stop / 1e-12)} {incr index} {
        set time [expr {$index * 1e-12}]
        while {$next < [llength $transitions] && [lindex $transitions $next] <= $time} {
            set level [expr {1 - $level}]
            incr next
        }
        lappend times $time
        lappend values $level
    }
    return [list $times $values]
}

# Round a phase list to whole picoseconds for comparison
proc Picoseconds {phases} {
    lmap phase $phases {
        list [expr {round([lindex $phase 0] * 1e12)}] [lindex $phase 2]
    }
}

test phases-burst {a gated burst with a first pulse cut to 120 ps and a last one to 200 ps} -body {
    # gated low, cut first high, full low, full high, full low, cut last high, gated low
    lassign [Steps 3e-9 0 {500e-12 620e-12 930e-12 1240e-12 1550e-12 1750e-12}] times values
    Picoseconds [gating::phases [gating::edges $times $values 0.5]]
} -result {{120 high} {310 low} {310 high} {310 low} {200 high}}

test phases-inverted {the same burst inverted swaps high and low} -body {
    lassign [Steps 3e-9 1 {500e-12 620e-12 930e-12}] times values
    Picoseconds [gating::phases [gating::edges $times $values 0.5]]
} -result {{120 low} {310 high}}

test phases-flat {a level that never crosses gives no phase} -body {
    lassign [Steps 1e-9 0 {}] times values
    gating::phases [gating::edges $times $values 0.5]
} -result {}

test phases-below {a bump that stays under the threshold is no pulse} -body {
    set times {0 1e-10 2e-10 3e-10 4e-10}
    set values {0 0.2 0.45 0.2 0}
    gating::phases [gating::edges $times $values 0.5]
} -result {}

test phases-runt {a bump that crosses and returns at once is a runt} -body {
    set times {0 1e-10 2e-10 3e-10 4e-10}
    set values {0 0.2 0.7 0.2 0}
    set phase [lindex [gating::phases [gating::edges $times $values 0.5]] 0]
    list [format %.1f [expr {[lindex $phase 0] * 1e12}]] [lindex $phase 2]
} -result {80.0 high}

test phases-repeated {two rises in a row fail} -body {
    gating::phases {{1e-9 rise} {2e-9 rise}}
} -returnCodes error -match glob -result {*two edges of one direction*}

test phases-garbled {a garbled edge fails} -body {
    gating::phases {{1e-9 rise} {x fall}}
} -returnCodes error -match glob -result {*not a number*}

test phases-direction {an unknown direction fails} -body {
    gating::phases {{1e-9 up}}
} -returnCodes error -match glob -result {*neither rise nor fall*}

test shortest-order {the shortest phase is found in either order of outputs} -body {
    set a {{310e-12 1e-9 high} {150e-12 2e-9 low}}
    set b {{290e-12 3e-9 high}}
    set forward [gating::shortest [list clk0 $a clk90 $b]]
    set backward [gating::shortest [list clk90 $b clk0 $a]]
    list [lindex $forward 0] [expr {round([lindex $forward 1] * 1e12)}] \
        [lindex $backward 0] [expr {round([lindex $backward 1] * 1e12)}]
} -result {clk0 150 clk0 150}

test shortest-within {the shortest phase is found in either order within an output} -body {
    set forward {{310e-12 1e-9 high} {280e-12 2e-9 low}}
    set backward [lreverse $forward]
    list [lindex [gating::shortest [list clk0 $forward]] 3] [lindex [gating::shortest [list clk0 $backward]] 3]
} -result {low low}

test shortest-empty {no phase at all fails} -body {
    gating::shortest {clk0 {} clk90 {}}
} -returnCodes error -match glob -result {*no output has a whole phase*}

test shortest-garbled {a garbled phase length fails} -body {
    gating::shortest {clk0 {{abc 1e-9 high}}}
} -returnCodes error -match glob -result {*not a number*}

test pulses-count {three pulses in the window, and one that opens it high} -body {
    lassign [Steps 3e-9 0 {500e-12 620e-12 930e-12 1240e-12 1550e-12 1750e-12}] times values
    list [gating::pulses $times $values 0.5 0 3e-9] [gating::pulses $times $values 0.5 600e-12 3e-9] \
        [gating::pulses $times $values 0.5 0 900e-12] [gating::pulses $times $values 0.5 2e-9 3e-9]
} -result {3 3 1 0}

test pulses-missing {a window with no samples fails} -body {
    gating::pulses {0 1e-9} {0 0} 0.5 2e-9 3e-9
} -returnCodes error -match glob -result {*no samples*}

test pulses-garbled {a garbled sample fails} -body {
    gating::pulses {0 1e-9 2e-9} {0 x 0} 0.5 0 3e-9
} -returnCodes error -match glob -result {*not a number*}

test at-interpolate {the value between samples is interpolated} -body {
    list [format %.3f [gating::at {0 1e-9 2e-9} {0 1.8 0} 0.5e-9]] \
        [format %.3f [gating::at {0 1e-9 2e-9} {0 1.8 0} 1.25e-9]]
} -result {0.900 1.350}

test at-outside {a time outside the run fails} -body {
    gating::at {0 1e-9} {0 1} 2e-9
} -returnCodes error -match glob -result {*outside the run*}

test order-good {outputs a quarter period apart are in order} -body {
    gating::in_order {1.0e-9 1.154e-9 1.308e-9 1.462e-9} 616e-12
} -result 1

test order-swapped {90 and 180 swapped fail} -body {
    gating::in_order {1.0e-9 1.308e-9 1.154e-9 1.462e-9} 616e-12
} -result 0

test order-late {the 270-degree output a cycle late fails} -body {
    gating::in_order {1.0e-9 1.154e-9 1.308e-9 2.078e-9} 616e-12
} -result 0

test order-half {the same spacing fails against half the period} -body {
    gating::in_order {1.0e-9 1.154e-9 1.308e-9 1.462e-9} 308e-12
} -result 0

test order-absent {an output that never starts fails the order} -body {
    gating::in_order {1.0e-9 1.154e-9 {} 1.462e-9} 616e-12
} -result 0

test order-count {three outputs fail} -body {
    gating::in_order {1.0e-9 1.154e-9 1.308e-9} 616e-12
} -returnCodes error -match glob -result {*four edge times*}

test order-garbled {a garbled time fails} -body {
    gating::in_order {1.0e-9 abc 1.308e-9 1.462e-9} 616e-12
} -returnCodes error -match glob -result {*not a number*}

test first-last {first rise and last fall of a window} -body {
    set edges {{1e-9 rise} {1.3e-9 fall} {1.6e-9 rise} {1.9e-9 fall} {5e-9 rise}}
    list [gating::first $edges rise 0.5e-9 4e-9] [gating::last $edges fall 0.5e-9 4e-9] \
        [gating::first $edges rise 2e-9 4e-9]
} -result {1e-9 1.9e-9 {}}

test delay-known {delay from trigger to the next response} -body {
    list [format %.2e [gating::delay 1e-9 {0.5e-9 3.5e-9 6e-9} 5e-9]] [gating::delay 1e-9 {0.5e-9 6e-9} 5e-9]
} -result {2.50e-09 {}}

test delay-garbled {a garbled response fails} -body {
    gating::delay 1e-9 {2e-9 x} 5e-9
} -returnCodes error -match glob -result {*not a number*}

test before-after {the edges on each side of a time} -body {
    set times {1e-9 2e-9 3e-9}
    list [gating::before $times 2.5e-9] [gating::before $times 2e-9] [gating::before $times 0.5e-9] \
        [gating::after $times 2e-9] [gating::after $times 3e-9]
} -result {2e-9 2e-9 {} 3e-9 {}}

test arrival-known {an enable 250 ps after the latest reference rise} -body {
    format %.1f [expr {[gating::arrival 2.25e-9 {0.768e-9 1.384e-9 2.0e-9 2.616e-9} 616e-12] * 1e12}]
} -result 250.0

test arrival-stopped {a reference more than a period back fails} -body {
    gating::arrival 3.0e-9 {1.0e-9 1.616e-9} 616e-12
} -returnCodes error -match glob -result {*no reference edge*}

test arrival-none {no reference at all fails} -body {
    gating::arrival 1.0e-9 {} 616e-12
} -returnCodes error -match glob -result {*no reference edge*}

test arrival-garbled {a garbled reference fails} -body {
    gating::arrival 1.0e-9 {0.5e-9 x} 616e-12
} -returnCodes error -match glob -result {*not a number*}

test timing-open {a gate that moves 120 ps after its rail falls has 188 ps left} -body {
    # rail rises at 0, falls at 308 ps, rises at 616 ps, the enable moved at 200 ps
    lassign [gating::gate_timing 428e-12 {308e-12 924e-12} {0 616e-12 1232e-12} {200e-12}] delay slack
    list [format %.0f [expr {$delay * 1e12}]] [format %.0f [expr {$slack * 1e12}]]
} -result {120 188}

test timing-late {a late enable starts the delay, not the rail} -body {
    lassign [gating::gate_timing 480e-12 {308e-12 924e-12} {0 616e-12 1232e-12} {100e-12 400e-12}] delay slack
    list [format %.0f [expr {$delay * 1e12}]] [format %.0f [expr {$slack * 1e12}]]
} -result {80 136}

test timing-closed {a gate that moves after its rail rose has a negative slack} -body {
    lassign [gating::gate_timing 650e-12 {308e-12 924e-12} {0 616e-12 1232e-12} {200e-12}] delay slack
    list [format %.0f [expr {$delay * 1e12}]] [format %.0f [expr {$slack * 1e12}]]
} -result {342 -34}

test timing-lead {a gate that crosses just before its rail's fall takes that fall as its opening} -body {
    # the rail falls at 924 ps, 4 ps after gated crosses, and rises at 1232 ps
    lassign [gating::gate_timing 920e-12 {308e-12 924e-12} {0 616e-12 1232e-12} {200e-12} 154e-12] delay slack
    list [format %.0f [expr {$delay * 1e12}]] [format %.0f [expr {$slack * 1e12}]]
} -result {-4 312}

test timing-early-closed {the early allowance does not reach a fall a whole half period away} -body {
    lassign [gating::gate_timing 650e-12 {308e-12 924e-12} {0 616e-12 1232e-12} {200e-12} 154e-12] delay slack
    list [format %.0f [expr {$delay * 1e12}]] [format %.0f [expr {$slack * 1e12}]]
} -result {342 -34}

test timing-missing {a gate that moves before any rail fall fails} -body {
    gating::gate_timing 100e-12 {308e-12} {0 616e-12} {50e-12}
} -returnCodes error -match glob -result {*no rail fall*}

test timing-unclosed {a latch that never closes again fails} -body {
    gating::gate_timing 400e-12 {308e-12} {0} {200e-12}
} -returnCodes error -match glob -result {*no rail rise*}

test timing-enable {a gate that moves with no enable edge before it fails} -body {
    gating::gate_timing 400e-12 {308e-12} {0 616e-12} {500e-12}
} -returnCodes error -match glob -result {*no enable edge*}

test worst-order {the worst of unequal values is found in either order} -body {
    list [gating::worst {a 3 b 1 c 2} max] [gating::worst {c 2 b 1 a 3} max] \
        [gating::worst {a 3 b 1 c 2} min] [gating::worst {c 2 a 3 b 1} min]
} -result {{a 3} {a 3} {b 1} {b 1}}

test worst-negative {a negative slack is the least} -body {
    gating::worst {early 40e-12 late -5e-12} min
} -result {late -5e-12}

test worst-empty {no values fail} -body {
    gating::worst {} min
} -returnCodes error -match glob -result {*pairs*}

test worst-garbled {a garbled value fails} -body {
    gating::worst {a 1 b x} max
} -returnCodes error -match glob -result {*not a number*}

test worst-mode {an unknown mode fails} -body {
    gating::worst {a 1} most
} -returnCodes error -match glob -result {*max or min*}

test count-window {rises after start up to stop} -body {
    set rises {1e-9 1.6e-9 2.2e-9 2.8e-9}
    list [gating::count $rises 1e-9 2.2e-9] [gating::count $rises 0 3e-9] [gating::count $rises 3e-9 4e-9]
} -result {2 4 0}

test count-garbled {a garbled edge fails} -body {
    gating::count {1e-9 abc} 0 3e-9
} -returnCodes error -match glob -result {*not a number*}

test since-window {edges at or after a time are kept, the earlier ones dropped} -body {
    set edges {{1e-9 rise} {2e-9 fall} {3e-9 rise}}
    list [gating::since $edges 2e-9] [llength [gating::since $edges 0]] [gating::since $edges 4e-9]
} -result {{{2e-9 fall} {3e-9 rise}} 3 {}}

test since-garbled {a garbled edge fails} -body {
    gating::since {{1e-9 rise} {x fall}} 0
} -returnCodes error -match glob -result {*not a number*}

test since-shape {an edge without a direction fails} -body {
    gating::since {{1e-9 rise} {2e-9}} 0
} -returnCodes error -match glob -result {*not a time and a direction*}

test held-known {a level held low, one held high, and one that crosses} -body {
    set times {0 1e-9 2e-9 3e-9 4e-9}
    set values {0 0 1.8 1.8 0}
    list [gating::held $times $values 0.9 0 1e-9] [gating::held $times $values 0.9 2e-9 3e-9] \
        [gating::held $times $values 0.9 0 4e-9] [gating::held $times $values 0.9 0.5e-9 2.5e-9]
} -result {low high {} {}}

test held-level {the same samples are low against a level above them} -body {
    gating::held {0 1e-9 2e-9} {0 1.8 0} 2.0 0 2e-9
} -result low

test held-outside {a stretch past the run fails} -body {
    gating::held {0 1e-9} {0 0} 0.9 0 2e-9
} -returnCodes error -match glob -result {*outside the run*}

test held-empty {a stretch that ends before it starts fails} -body {
    gating::held {0 1e-9 2e-9} {0 0 0} 0.9 1.5e-9 0.5e-9
} -returnCodes error -match glob -result {*empty*}

test held-garbled {a garbled sample fails} -body {
    gating::held {0 1e-9 2e-9} {0 x 0} 0.9 0 2e-9
} -returnCodes error -match glob -result {*not a number*}

test held-length {times and values of unequal length fail} -body {
    gating::held {0 1e-9 2e-9} {0 0} 0.9 0 2e-9
} -returnCodes error -match glob -result {*times but*}

test table-case {the bench reads a waveform of its own columns} -body {
    set data [wave::table [file join $cases gate_short.txt] {clk0 clk90 clk180 clk270 gated out_en bias_en feed fb}]
    list [llength [dict get $data time]] [lindex [dict get $data clk90] 2]
} -result {4 1.8}

test table-garbled {a garbled waveform line fails} -body {
    wave::table [file join $cases gate_garbled.txt] {clk0 clk90 clk180 clk270 gated out_en bias_en feed fb}
} -returnCodes error -match glob -result {*line 3*}

test table-missing {a missing waveform fails} -body {
    wave::table [file join $cases no_such_gate.txt] {clk0}
} -returnCodes error -match glob -result {*missing*}

test forced-log {every forced node must read back its level} -body {
    set log "v(xclk0.s)\[0\] = 0.000000e+00\nv(xclk0.enl)\[0\] = 1.790000e+00\n"
    gate::check_forced $log {xclk0.s 0 xclk0.enl 1.8} 1.8
} -result {}

test forced-absent {a forced node missing from the log fails} -body {
    gate::check_forced "v(xclk0.s)\[0\] = 0.0\n" {xclk0.s 0 xclk0.enl 1.8} 1.8
} -returnCodes error -match glob -result {*no start value of xclk0.enl*}

test forced-wrong {a forced node that starts at the other level fails} -body {
    gate::check_forced "v(xclk0.s)\[0\] = 1.8\n" {xclk0.s 0} 1.8
} -returnCodes error -match glob -result {*not at the forced*}

test pwl-edges {logic source edges alternate with real ramps} -body {
    set gate::edge 100e-12
    gate::pwl 1.8 {1e-9 3e-9} {2e-9}
} -result {PWL(0 0 1.000000e-09 0 1.100000e-09 1.8 2.000000e-09 1.8 2.100000e-09 0 3.000000e-09 0 3.100000e-09 1.8)}

test schedule-phases {the eight enable edges step by an eighth of an output cycle} -body {
    set plan [gate::schedule]
    set cycle [dict get $plan cycle]
    set offsets {}
    foreach rise [lrange [dict get $plan rises] 0 7] fall [lrange [dict get $plan falls] 0 7] {
        set phase [expr {fmod($rise, $cycle) / $cycle}]
        lappend offsets [expr {round(8 * fmod($phase - fmod([lindex [dict get $plan rises] 0], $cycle) / $cycle + 1.0, 1.0)) % 8}]
        if {abs(fmod(($fall - $rise) / $cycle + 0.5, 1.0) - 0.5) > 1e-6} {
            error "fall at $fall does not keep its rise's phase"
        }
    }
    set offsets
} -result {0 1 2 3 4 5 6 7}

test schedule-order {the band step and the bias turn-off follow out_en falling} -body {
    set plan [gate::schedule]
    set falls [dict get $plan falls]
    list [expr {[dict get $plan band_time] > [lindex $falls 8] + 3e-9}] \
        [expr {[dict get $plan bias_fall] > [lindex $falls end] + 3e-9}] \
        [expr {[dict get $plan stop] > [dict get $plan bias_fall]}]
} -result {1 1 1}

test pwl-high {a source that starts high falls once} -body {
    set gate::edge 100e-12
    gate::pwl 1.8 {} {2e-9} 1
} -result {PWL(0 1.8 2.000000e-09 1.8 2.100000e-09 0)}

test pwl-high-again {a source that starts high can rise again after it falls} -body {
    set gate::edge 100e-12
    gate::pwl 1.8 {3e-9} {2e-9} 1
} -result {PWL(0 1.8 2.000000e-09 1.8 2.100000e-09 0 3.000000e-09 0 3.100000e-09 1.8)}

test schedule-quiet {the quiet stretch starts once the clock has ramped and lasts ten output cycles or more} -body {
    set plan [gate::schedule]
    set first [lindex [dict get $plan rises] 0]
    list [expr {[dict get $plan quiet_start] >= [dict get $plan clock_on] + [dict get $plan clock_ramp]}] \
        [expr {$first - [dict get $plan quiet_start] >= 10 * [dict get $plan cycle]}] \
        [dict exists $plan bias_rise]
} -result {1 1 0}

test schedule-cold {the cold start raises bias_en after the clock starts and never raises out_en} -body {
    set plan [gate::cold_schedule]
    list [expr {[dict get $plan bias_rise] >= [dict get $plan clock_on]}] \
        [expr {[dict get $plan stop] > [dict get $plan bias_rise]}] \
        [llength [dict get $plan rises]] [llength [dict get $plan falls]] \
        [dict exists $plan band_time] [dict exists $plan bias_fall]
} -result {1 1 0 0 0 0}

test tank-terms {the cold clock has no band step or ring-down, the settled one has both} -body {
    set cold [gate::tank [gate::cold_schedule] +]
    set settled [gate::tank [gate::schedule] -]
    list [string match {*u(time*} $cold] [string match {*1 - (time*} $cold] \
        [string match {*u(time*} $settled] [string match {*1 - (time*} $settled] \
        [string match {V = 0.7 - 0.7 *} $settled]
} -result {0 0 1 1 1}

# Give the deck builder a standard-cell file to name
set cells_root [file join $scratch pdk]
file mkdir [file join $cells_root sky130A libs.ref sky130_fd_sc_hd spice]
close [open [file join $cells_root sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice] w]
set saved_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}]
set env(PDK_ROOT) $cells_root

test deck-settled {the settled deck starts with bias_en high, forces nothing and measures the divider's feed} -body {
    set plan [gate::schedule]
    set text [gate::deck header.spice cells.spice 1.8 $plan settled]
    set bias_line [lindex [regexp -inline -line {^Vbias_en .*$} $text] 0]
    regexp {from=(\S+) to=(\S+)} $text -> from to
    list [string match {Vbias_en bias_en_src 0 PWL(0 1.8 *} $bias_line] [regexp -all -line {^\.ic } $text] \
        [regexp -line {^save all @m\.xbias\.xmp3\.} $text] \
        [expr {abs($from - [lindex [dict get $plan rises] 0]) < 1e-12}] \
        [expr {abs($to - [dict get $plan bias_fall]) < 1e-12}]
} -result {1 0 1 1 1}

test deck-cold {the cold deck raises bias_en and forces every storage node} -body {
    set plan [gate::cold_schedule]
    set text [gate::deck header.spice cells.spice 1.8 $plan cold]
    set bias_line [lindex [regexp -inline -line {^Vbias_en .*$} $text] 0]
    list [string match {Vbias_en bias_en_src 0 PWL(0 0 3.000000e-09 0 *} $bias_line] \
        [expr {[regexp -all -line {^\.ic } $text] == [llength [gate::forced 1.8]] / 2}] \
        [regexp {divider_feed} $text] [regexp -line {^wrdata cold\.txt } $text]
} -result {1 1 0 1}

test deck-kind {an unknown deck kind fails} -body {
    gate::deck header.spice cells.spice 1.8 [gate::schedule] warm
} -returnCodes error -match glob -result {*neither cold nor settled*}

if {$saved_root eq ""} {
    unset env(PDK_ROOT)
} else {
    set env(PDK_ROOT) $saved_root
}

test current-known {the divider's feed of 60.42 uA is read from the log} -body {
    format %.2f [gate::divider_current "divider_feed_a      =  6.042024e-05 from=  5.000000e-09 to=  3.000000e-08\n"]
} -result 60.42

test current-sign {a feed that flows out of the divider fails} -body {
    gate::divider_current "divider_feed_a = -6.042024e-05\n"
} -returnCodes error -match glob -result {*not a current into the divider*}

test current-missing {a log without the measure fails} -body {
    gate::divider_current "divider_feed_a = failed\n"
} -returnCodes error -match glob -result {*gives no divider_feed_a*}

# Sample the settled deck's columns from 0 to 6 ns, 1 ps a sample: outputs
# low, gated outputs high and the feed toggling every 0.3 ns, less the
# changes given as column and transition times
proc QuietData {{changes {}} {feed_half 0.3e-9}} {
    set feed {}
    for {set time $feed_half} {$time < 6e-9} {set time [expr {$time + $feed_half}]} {
        lappend feed $time
    }
    lassign [Steps 6e-9 0 $feed] times values
    set data [dict create time $times feed $values]
    foreach name {clk0 clk90 clk180 clk270 gated0 gated90 gated180 gated} {
        set first [expr {[string match gated* $name] ? 1 : 0}]
        set transitions [expr {[dict exists $changes $name] ? [dict get $changes $name] : {}}]
        dict set data $name [lindex [Steps 6e-9 $first $transitions] 1]
    }
    return $data
}

test quiet-known {gated outputs with the feed running give eight feed cycles} -body {
    gate::quiet [QuietData] 1e-9 6e-9 0.5 0.6e-9
} -result {1 8}

test quiet-pulse {one pulse on clk180 in the stretch fails} -body {
    gate::quiet [QuietData {clk180 {3.0e-9 3.3e-9}}] 1e-9 6e-9 0.5 0.6e-9
} -result {0 8}

test quiet-before {a pulse before the stretch is not judged} -body {
    gate::quiet [QuietData {clk0 {0.2e-9 0.5e-9}}] 1e-9 6e-9 0.5 0.6e-9
} -result {1 8}

test quiet-stuck {an output held high over the stretch is not gated} -body {
    gate::quiet [QuietData {clk270 {0.5e-9}}] 1e-9 6e-9 0.5 0.6e-9
} -result {0 8}

test quiet-open {a gate whose gated output falls in the stretch fails} -body {
    gate::quiet [QuietData {gated90 {2e-9}}] 1e-9 6e-9 0.5 0.6e-9
} -result {0 8}

test quiet-slow-feed {a feed at half the rate fails} -body {
    gate::quiet [QuietData {} 0.6e-9] 1e-9 6e-9 0.5 0.6e-9
} -result {0 4}

test quiet-feed-stops {a feed that stops before the end of the stretch fails} -body {
    set data [QuietData]
    lassign [Steps 6e-9 0 {0.3e-9 0.6e-9 0.9e-9 1.2e-9 1.5e-9 1.8e-9 2.1e-9 2.4e-9 2.7e-9 3.0e-9 3.3e-9 3.6e-9 3.9e-9}] -> feed
    dict set data feed $feed
    gate::quiet $data 1e-9 6e-9 0.5 0.6e-9
} -result {0 5}

test quiet-missing {data without the feed fails} -body {
    gate::quiet [dict remove [QuietData] feed] 1e-9 6e-9 0.5 0.6e-9
} -returnCodes error -match glob -result {*no column 'feed'*}

test quiet-garbled {a garbled sample fails} -body {
    set data [QuietData]
    dict set data clk90 [lreplace [dict get $data clk90] 2000 2000 x]
    gate::quiet $data 1e-9 6e-9 0.5 0.6e-9
} -returnCodes error -match glob -result {*not a number*}

test quiet-outside {a stretch past the run fails} -body {
    gate::quiet [QuietData] 1e-9 7e-9 0.5 0.6e-9
} -returnCodes error -match glob -result {*outside the run*}

# Sample the cold deck's clear: bias_en rises at 1 ns, rail90 rises every
# 0.6 ns from 0.3 ns, and clear_n falls at 0.2 ns and rises at the time given
proc ClearData {released {stop 6e-9}} {
    set rail {}
    for {set time 0.3e-9} {$time < $stop} {set time [expr {$time + 0.3e-9}]} {
        lappend rail $time
    }
    set clear [concat 0.2e-9 $released]
    lassign [Steps $stop 0 $rail] times rail_values
    return [dict create time $times rail90 $rail_values bias_en [lindex [Steps $stop 0 {1e-9}] 1] \
        clear_n [lindex [Steps $stop 1 $clear] 1]]
}

test clear-known {clear_n three rail cycles after bias_en, then five more} -body {
    gate::clear [ClearData 3.0e-9] 0.5
} -result {3 5}

test clear-late {a clear one cycle later counts one more before and one fewer after} -body {
    gate::clear [ClearData 3.6e-9] 0.5
} -result {4 4}

test clear-never {a clear_n that only falls fails} -body {
    gate::clear [ClearData {}] 0.5
} -returnCodes error -match glob -result {*never rose*}

test clear-missing {data without rail90 fails} -body {
    gate::clear [dict remove [ClearData 3.0e-9] rail90] 0.5
} -returnCodes error -match glob -result {*no column 'rail90'*}

# Write a netlist that holds every forced storage node, less the ones named
proc LatchNetlist {path {drop {}}} {
    set out [open $path w]
    foreach {cell nodes} $gate::latches {
        puts $out ".subckt $cell a b vdd vss"
        set index 0
        foreach {node level} $nodes {
            set net [lindex [split $node .] end]
            if {$net ni $drop} {
                puts $out "R$index a $net 1k"
            }
            incr index
        }
        puts $out ".ends $cell"
    }
    close $out
    return $path
}

test latches-present {a netlist with every storage node passes} -body {
    gate::check_latches [list [LatchNetlist [file join $::scratch latches_all.spice]]]
} -result {}

test latches-absent {a storage node missing from the netlist fails} -body {
    set node [lindex [split [lindex [dict get $gate::latches clkbuf] 0] .] end]
    gate::check_latches [list [LatchNetlist [file join $::scratch latches_less.spice] $node]]
} -returnCodes error -match glob -result {*storage node*is no net*}

test latches-cell {a netlist without the synchroniser fails} -body {
    set path [file join $::scratch latches_nosync.spice]
    set out [open $path w]
    puts $out ".subckt clkbuf a b vdd vss\n.ends clkbuf"
    close $out
    gate::check_latches [list $path]
} -returnCodes error -match glob -result {*no subcircuit*}

test latches-file {a missing netlist fails} -body {
    gate::check_latches [list [file join $::scratch no_such_cells.spice]]
} -returnCodes error -match glob -result {*no_such_cells*}

file delete -force $scratch
cleanupTests
