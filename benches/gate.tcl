#!/usr/bin/env tclsh
# Output gate bench

source [file join [file dirname [file normalize [info script]]] lib spice.tcl]
source [file join [file dirname [file normalize [info script]]] lib wave.tcl]
source [file join [file dirname [file normalize [info script]]] lib gating.tcl]
source [file join [file dirname [file normalize [info script]]] lib vcochar.tcl]

namespace eval gate {
    variable outputs {clk0 clk90 clk180 clk270}
    variable rails {rail0 rail90 rail180 rail270}

    # 101.5 MHz times 32, the shortest period that the specification allows
    variable freq 3.248e9
    # one band down, with the phase slipped by a third of an input cycle
    variable band_step -36e6
    variable band_jump 2.1
    variable amplitude 0.7
    variable common 0.7
    variable edge 100e-12

    # Largest time step, in steps a VCO cycle
    # Both decks take every step at this bound, so it sets their cost. At 20
    # steps the settled deck's shortest phase at tt moved by under 0.15 ps
    # from 25 steps (297.50 against 297.64 ps) for 0.83 times the CPU.
    variable steps 20

    # Storage nodes that hold an enable of 1, and their levels in that state
    # (1 high, 0 low). The cold start forces them so while bias_en is low, to
    # show that the clear, not the power-up state, closes the gates.
    variable latches {
        clkbuf {s 1}
        ensync {m1 1 s1 1 m2 1 s2 1 m3 1 s3 0 half 0 c1m 1 c1s 1 c2m 1 c2s 1 c3m 1 c3s 1}
    }

    # The bias block's XMP3 feeds only the divider's ibias node and its wire,
    # so its mean drain current over the cases is the divider's bias current.
    variable divider_feed {@m.xbias.xmp3.msky130_fd_pr__pfet_01v8[id]}

    # rail90 cycles that the cold deck must run after clear_n rises
    variable cold_tail 4

    # waveform columns of both decks
    variable columns {clk0 clk90 clk180 clk270 gated out_en bias_en feed fb
        rail0 rail90 rail180 rail270 gated0 gated90 gated180 ena enb clear_n}
}

# Build the cold start: the clock ramps up, then bias_en rises with out_en low
# The deck need only run a few rail cycles past clear_n's rise, which the
# bench checks. The divider's current follows the pump reference's V/R loop,
# which comes up 30 to 100 ns after bias_en over the corners and
# temperatures, so the deck runs to 100 ns.
proc gate::cold_schedule {} {
    variable freq
    set cycle [expr {2.0 / $freq}]
    return [dict create cycle $cycle clock_on 2e-9 clock_ramp 3e-9 bias_rise 3e-9 stop 100e-9 \
        rises {} falls {}]
}

# Build the settled run's times: clock, out_en and bias_en edges and the cases
# bias_en is high from the operating point on, so the bias block starts
# settled, as it is on a chip some 16 us after bias_en when the outputs are
# first ungated. The clock starts after the bias, as the VCO does.
proc gate::schedule {} {
    variable freq
    variable band_step
    set cycle [expr {2.0 / $freq}]
    set plan [dict create cycle $cycle clock_on 1e-9 clock_ramp 3e-9 quiet_start 10e-9]
    set first 20e-9

    # eight phases over one output cycle, both edges at each
    # Each burst lasts a whole number of output cycles, so a fall keeps its
    # rise's phase.
    set rises {}
    set falls {}
    set cases {}
    set spacing [expr {16 * $cycle}]
    for {set index 0} {$index < 8} {incr index} {
        set rise [expr {$first + $index * $spacing + $index * $cycle / 8.0}]
        lappend rises $rise
        lappend falls [expr {$rise + 6 * $cycle}]
        lappend cases phase$index
    }

    # band change: gated, then the step, then ungated at the new frequency
    set rise [expr {[lindex $rises end] + $spacing}]
    set fall [expr {$rise + 6 * $cycle}]
    lappend rises $rise
    lappend falls $fall
    lappend cases band_off
    set step [expr {$fall + 8e-9}]
    set cycle_after [expr {2.0 / ($freq + $band_step)}]
    set rise [expr {$step + 3e-9}]
    lappend rises $rise
    lappend falls [expr {$rise + 6 * $cycle_after}]
    lappend cases band_on
    dict set plan band_time $step

    # reset: out_en drops, then bias_en once gated, then the tank rings down
    set rise [expr {[lindex $falls end] + 8e-9}]
    set fall [expr {$rise + 6 * $cycle_after}]
    lappend rises $rise
    lappend falls $fall
    lappend cases reset
    dict set plan bias_fall [expr {$fall + 8e-9}]
    dict set plan clock_down [expr {[dict get $plan bias_fall] + 0.3e-9}]
    dict set plan clock_decay 1e-9
    dict set plan stop [expr {[dict get $plan bias_fall] + 4e-9}]

    dict set plan rises $rises
    dict set plan falls $falls
    dict set plan cases $cases
    return $plan
}

# Return PWL points for a logic source with the given rising and falling times
proc gate::pwl {vdd rises falls {start 0}} {
    variable edge
    set level [expr {$start ? $vdd : 0}]
    set points [list 0 $level]
    set times {}
    foreach time $rises {
        lappend times [list $time $vdd]
    }
    foreach time $falls {
        lappend times [list $time 0]
    }
    foreach pair [lsort -real -index 0 $times] {
        lassign $pair time value
        lappend points [format %.6e $time] $level [format %.6e [expr {$time + $edge}]] $value
        set level $value
    }
    return "PWL([join $points { }])"
}

# Return the tank-like clock, one side, as a B-source expression
# A plan without a band step or a ring-down leaves that term out.
proc gate::tank {plan sign} {
    variable freq
    variable band_step
    variable band_jump
    variable amplitude
    variable common
    set on [dict get $plan clock_on]
    set ramp [dict get $plan clock_ramp]
    set envelope "min(1, max(0, (time - $on) / $ramp))"
    if {[dict exists $plan clock_down]} {
        set down [dict get $plan clock_down]
        set decay [dict get $plan clock_decay]
        append envelope " * min(1, max(0, 1 - (time - $down) / $decay))"
    }
    set phase "2 * pi * $freq * time"
    if {[dict exists $plan band_time]} {
        set step [dict get $plan band_time]
        # The jump is spread over 100 ps, as a switched bank slews the tank.
        append phase " + u(time - $step) * (2 * pi * ($band_step) * (time - $step)\
            + $band_jump * min(1, (time - $step) / 100e-12))"
    }
    return "V = $common $sign $amplitude * $envelope * sin($phase)"
}

# Build a deck of either run, cold or settled
proc gate::deck {header netlist vdd plan kind} {
    variable freq
    variable steps
    variable columns
    variable divider_feed
    if {$kind ni {cold settled}} {
        error "deck kind '$kind' is neither cold nor settled"
    }
    set cells [spice::standard_cells]
    set step [expr {1.0 / $freq / $steps}]

    set text "* output gate bench, $kind run\n"
    append text ".include $header\n.include $netlist\n.include $cells\n\n"

    append text "* supply, bias and logic-level controls\n"
    append text "Vdd vdd 0 {vdd}\n"
    append text "Vout_en out_en_src 0 [pwl $vdd [dict get $plan rises] [dict get $plan falls]]\n"
    if {$kind eq "cold"} {
        set bias [pwl $vdd [list [dict get $plan bias_rise]] {}]
    } else {
        set bias [pwl $vdd {} [list [dict get $plan bias_fall]] 1]
    }
    append text "Vbias_en bias_en_src 0 $bias\n"
    append text "Xout_en_drive out_en_src 0 0 vdd vdd out_en sky130_fd_sc_hd__buf_2\n"
    append text "Xbias_en_drive bias_en_src 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2\n"
    append text "Xbias bias_en 0 0 0 0 vbp ibias iref vmid vvar vth vdd 0 bias\n\n"

    append text "* tank-like clock through 100 ohm a side\n"
    append text "Bckp srcp 0 [tank $plan +]\n"
    append text "Bckn srcn 0 [tank $plan -]\n"
    append text "Rckp srcp ckp 100\nRckn srcn ckn 100\n\n"

    append text "* divider, synchroniser and gates as the top level wires them\n"
    append text "Xcmldiv ckp ckn ibias ip in qp qn vdd 0 cmldiv\n"
    append text "Xsync rail90 out_en bias_en ena enb clear_n vdd 0 ensync\n"
    append text "Xclk0 ip in ena bias_en clear_n clk0 rail0 gated0 vdd 0 clkbuf\n"
    append text "Xclk90 qp qn ena bias_en clear_n clk90 rail90 gated90 vdd 0 clkbuf\n"
    append text "Xclk180 in ip enb bias_en clear_n clk180 rail180 gated180 vdd 0 clkbuf\n"
    append text "Xclk270 qn qp enb bias_en clear_n clk270 rail270 gated vdd 0 clkbuf\n"
    append text "Xfeed ip in vdd bias_en vdd feed feed_rail feed_gated vdd 0 clkbuf\n"
    append text "Xdummy qp qn 0 bias_en 0 dummy dummy_rail dummy_gated vdd 0 clkbuf\n"
    foreach output {clk0 clk90 clk180 clk270 dummy} {
        append text "Xload_$output $output vdd 0 treeload\n"
    }
    append text "\n* TSPC chain, fb loaded by a few gates\n"
    append text "Xtspc1 feed div2 div2b vdd 0 tspc\n"
    append text "Xtspc2 div2 div4 div4b vdd 0 tspc\n"
    append text "Xtspc3 div4 div8 div8b vdd 0 tspc\n"
    append text "Xtspc4 div8 fb fbb vdd 0 tspc\n"
    foreach index {1 2 3} {
        append text "Xfb_load$index fb 0 0 vdd vdd fb_load$index sky130_fd_sc_hd__inv_2\n"
    }

    append text "\n* estimated wires between blocks, 10 fF each\n"
    foreach net {ibias vbp iref vmid vvar vth ip in qp qn feed div2 div4 div8 fb
            out_en bias_en ena enb clear_n rail90 gated} {
        append text "Cw_$net $net 0 10f\n"
    }

    set forced {}
    if {$kind eq "cold"} {
        append text "\n* every gate and synchroniser latch open at power-up\n"
        set forced [forced $vdd]
        foreach {node value} $forced {
            append text ".ic v($node)=$value\n"
        }
    }

    # Start the operating point with gmin stepping in both decks. With bias_en
    # low the direct Newton pass can overflow the voltage term of the bias
    # block's xhigh_po resistors, which stops the run although the stepped
    # solution is sound.
    append text "\n.options method=trap noopiter\n"
    append text ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    if {$kind eq "settled"} {
        append text "save all $divider_feed\n"
    }
    append text "tran [format %.4g [expr {$step / 2}]] [format %.6e [dict get $plan stop]] 0 [format %.4g $step]\n"
    append text "wrdata $kind.txt [join [lmap name $columns {format v(%s) $name}] { }]\n"
    foreach {node value} $forced {
        append text "print v($node)\[0\]\n"
    }
    if {$kind eq "settled"} {
        set from [lindex [dict get $plan rises] 0]
        set to [dict get $plan bias_fall]
        append text "meas tran divider_feed_a avg $divider_feed from=[format %.6e $from] to=[format %.6e $to]\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# Return the forced storage nodes of every gate and the synchroniser with their voltages
proc gate::forced {vdd} {
    variable latches
    set result {}
    foreach {cell names} {clkbuf {xclk0 xclk90 xclk180 xclk270} ensync {xsync}} {
        foreach name $names {
            foreach {node level} [dict get $latches $cell] {
                lappend result $name.$node [expr {$level ? $vdd : 0}]
            }
        }
    }
    return $result
}

# Fail unless the run started with every forced node at its level
# ngspice ignores an .ic on a node that does not exist, so the first sample
# of each node is read back.
proc gate::check_forced {log forced vdd} {
    foreach {node value} $forced {
        set pattern "^\\s*v\\([string map {. \\. # \\#} [string tolower $node]]\\)\\\[0\\\]\\s*=\\s*(\\S+)"
        if {![regexp -line -nocase $pattern $log -> start]} {
            error "the log gives no start value of $node"
        }
        if {![string is double -strict $start] || abs($start - $value) > 0.1 * $vdd} {
            error "$node starts at $start V, not at the forced $value V"
        }
    }
}

# Fail unless every forced node is a net somewhere in the deck's cells
proc gate::check_latches {files} {
    variable latches
    set text ""
    foreach file $files {
        set in [open $file]
        append text [string tolower [read $in]] \n
        close $in
    }
    set nets [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*[*.+]} $line] || [string trim $line] eq ""} {
            continue
        }
        foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
            dict set nets $word 1
        }
    }
    foreach cell [dict keys $latches] {
        if {![regexp -line "^\\s*\\.subckt\\s+$cell\\s" $text]} {
            error "the netlist has no subcircuit $cell"
        }
    }
    foreach {cell nodes} $latches {
        foreach {node level} $nodes {
            if {![dict exists $nets [lindex [split $node .] end]]} {
                error "storage node $node of $cell is no net in the netlist"
            }
        }
    }
}

proc gate::report {name value {format %.4f}} {
    puts [wave::format $name [format $format $value]]
}

# Write both decks and run them side by side, and return their logs
# Both decks run in the kit's hsa mode, as its ngspice set-up asks, because
# outside it the multi-finger mirrors of the bias set other currents.
proc gate::simulate {dir header netlist vdd cold plan} {
    set decks {}
    foreach kind {cold settled} schedule [list $cold $plan] {
        lappend decks [spice::write [file join $dir $kind.spice] [deck $header $netlist $vdd $schedule $kind]]
        puts "simulating the $kind deck over [format %.0f [expr {[dict get $schedule stop] * 1e9}]] ns"
    }
    flush stdout
    set begin [clock milliseconds]
    set vcochar::behaviour hsa
    vcochar::parallel 2
    set logs [vcochar::run_all $decks]
    puts "the two decks took [expr {([clock milliseconds] - $begin) / 1000.0}] s"
    return $logs
}

proc gate::main {} {
    # set up the run
    set dir [spice::rundir]

    # queue behind the benches that run decks in rounds; both decks ask at once
    set ::env(SWEEP_PRIORITY) 4
    set header [spice::header]
    set netlist [spice::netlist $dir]
    set vdd [spice::vdd $header]
    check_latches [list $netlist [spice::standard_cells]]
    set cold [cold_schedule]
    set plan [schedule]

    # the cold start from every latch forced open, and the gate cases with
    # the bias settled
    lassign [simulate $dir $header $netlist $vdd $cold $plan] cold_log settled_log
    check_forced $cold_log [forced $vdd] $vdd
    puts "figures from the cold deck (cold.spice)"
    measure_cold [file join $dir cold.txt] $cold $vdd

    puts "figures from the settled deck (settled.spice, [llength [dict get $plan cases]] gate cases)"
    report divider_bias_ua [divider_current $settled_log] %.2f
    set quiet [measure [file join $dir settled.txt] $plan $vdd]

    report bench_cpu_s [spice::cpu_seconds] %.1f
    if {!$quiet} {
        error "the outputs were not gated over the stretch before the first case, so the settled deck's start is not covered"
    }
}

# Return the divider's bias current in uA from the settled deck's log
# meas prints its window after the value, so the line is read here rather
# than as a plain figure.
proc gate::divider_current {log} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    if {![regexp -line -nocase "^\\s*divider_feed_a\\s*=\\s*($number)(?:\\s|\$)" $log -> current]} {
        error "the settled deck's log gives no divider_feed_a"
    }
    set current [expr {$current * 1e6}]
    if {$current <= 0} {
        error "the divider's feed gives [format %.3g $current] uA, not a current into the divider"
    }
    return $current
}

# Measure the cold deck's waveforms and print its figures
proc gate::measure_cold {path plan vdd} {
    variable outputs
    variable columns
    variable cold_tail
    set stop [dict get $plan stop]

    # read the waveforms
    set data [wave::table $path $columns]
    set times [dict get $data time]
    set end [lindex $times end]
    if {$end < 0.999 * $stop} {
        error "the cold deck ends at $end s, not $stop s"
    }
    set middle [expr {$vdd / 2}]

    # no pulse from the clock's start on, and gated high at the end
    # The forced latches may hold an output high for the first moments, which
    # a supply ramp would not show, so that state is given apart.
    set total 0
    set high 0
    foreach output $outputs {
        set values [dict get $data $output]
        set count [gating::pulses $times $values $middle [dict get $plan clock_on] $end]
        report cold_pulses_$output $count %d
        incr total $count
        incr high [expr {[lindex $values 0] > $middle}]
    }
    report cold_pulses $total %d
    report cold_high_outputs $high %d
    report cold_gated_ok [expr {[gating::at $times [dict get $data gated] $end] > $middle}] %d

    # clear_n rises a count of rail cycles after bias_en
    lassign [clear $data $middle] cycles after
    report clear_cycles $cycles %d
    if {$after < $cold_tail} {
        error "the cold deck ends $after rail90 cycles after clear_n rose, not $cold_tail"
    }
}

# Return the rail90 rises from bias_en's rise to clear_n's, and from then to the end
# clear_n may start high from the forced latches and fall at once, so its
# first rise, not its first edge, releases the gates.
proc gate::clear {data middle} {
    set times [wave::column $data time]
    set rail_rises [wave::crossings $times [wave::column $data rail90] $middle rise]
    set bias_on [lindex [wave::crossings $times [wave::column $data bias_en] $middle rise] 0]
    set released [lindex [wave::crossings $times [wave::column $data clear_n] $middle rise] 0]
    if {$bias_on eq "" || $released eq ""} {
        error "bias_en or clear_n never rose in the cold deck"
    }
    return [list [gating::count $rail_rises $bias_on $released] [gating::count $rail_rises $released [lindex $times end]]]
}

# Return {ok feed_cycles}: ok is 1 when from start to stop every output stays
# low, every gate's gated output stays high and the feed rises each cycle
proc gate::quiet {data start stop middle cycle} {
    variable outputs
    gating::Number $cycle "cycle"
    if {$cycle <= 0} {
        error "cycle $cycle is not positive"
    }
    set times [wave::column $data time]
    set ok 1
    foreach output $outputs {
        if {[gating::held $times [wave::column $data $output] $middle $start $stop] ne "low"} {
            puts "$output is not held low from [format %.3f [expr {$start * 1e9}]] to [format %.3f [expr {$stop * 1e9}]] ns"
            set ok 0
        }
    }
    foreach gate_out {gated0 gated90 gated180 gated} {
        if {[gating::held $times [wave::column $data $gate_out] $middle $start $stop] ne "high"} {
            puts "$gate_out is not held high from [format %.3f [expr {$start * 1e9}]] to [format %.3f [expr {$stop * 1e9}]] ns"
            set ok 0
        }
    }
    set feed_cycles [gating::count [wave::crossings $times [wave::column $data feed] $middle rise] $start $stop]
    if {$feed_cycles < int(($stop - $start) / $cycle)} {
        puts "the feed rose only $feed_cycles times from [format %.3f [expr {$start * 1e9}]] to [format %.3f [expr {$stop * 1e9}]] ns"
        set ok 0
    }
    return [list $ok $feed_cycles]
}

# Measure the settled deck's waveforms, print its figures and return
# whether the outputs were gated before the first case
proc gate::measure {path plan vdd} {
    variable outputs
    variable rails
    variable columns
    variable freq
    variable band_step
    set stop [dict get $plan stop]

    # read the waveforms
    set data [wave::table $path $columns]
    set times [dict get $data time]
    if {[lindex $times end] < 0.999 * $stop} {
        error "the settled deck ends at [lindex $times end] s, not $stop s"
    }
    set middle [expr {$vdd / 2}]
    set cycle [expr {2.0 / $freq}]
    set edges [dict create]
    foreach name $columns {
        dict set edges $name [gating::edges $times [dict get $data $name] $middle]
    }
    set enable_rises [lmap edge [dict get $edges out_en] {
        expr {[lindex $edge 1] eq "rise" ? [lindex $edge 0] : [continue]}
    }]
    set enable_falls [lmap edge [dict get $edges out_en] {
        expr {[lindex $edge 1] eq "fall" ? [lindex $edge 0] : [continue]}
    }]
    set cases [dict get $plan cases]
    if {[llength $enable_rises] != [llength $cases] || [llength $enable_falls] != [llength $cases]} {
        error "out_en gives [llength $enable_rises] rises and [llength $enable_falls] falls for [llength $cases] cases"
    }
    set gated_rises [lmap edge [dict get $edges gated] {
        expr {[lindex $edge 1] eq "rise" ? [lindex $edge 0] : [continue]}
    }]

    # outputs gated, and the feed running, over the stretch before the first case
    # The operating point leaves the latches in any state, and the clock
    # starts from it, so edges before the stretch are not judged.
    set quiet_start [dict get $plan quiet_start]
    set opened [lindex $enable_rises 0]
    lassign [quiet $data $quiet_start $opened $middle $cycle] quiet feed_cycles
    set early 0
    foreach output $outputs {
        incr early [expr {[llength [dict get $edges $output]] - [llength [gating::since [dict get $edges $output] $quiet_start]]}]
    }
    report start_edges $early %d
    report quiet_ns [expr {($opened - $quiet_start) * 1e9}] %.3f
    report quiet_feed_cycles $feed_cycles %d
    report quiet_ok $quiet %d

    # shortest phase of every output from the quiet stretch on
    set phases {}
    foreach output $outputs {
        set list [gating::phases [gating::since [dict get $edges $output] $quiet_start]]
        lappend phases $output $list
        if {[llength $list]} {
            set least [lindex [lsort -real -index 0 $list] 0]
            report min_phase_${output}_ps [expr {[lindex $least 0] * 1e12}] %.2f
        }
    }
    lassign [gating::shortest $phases] output length start kind
    puts "shortest phase: $output $kind for [format %.2f [expr {$length * 1e12}]] ps from [format %.4f [expr {$start * 1e9}]] ns"
    report min_phase_ps [expr {$length * 1e12}] %.2f

    # start and stop order in each case, and the delay to gated
    set order_ok 1
    set sequence_ok 1
    set worst_delay 0.0
    foreach case $cases rise $enable_rises fall $enable_falls next [concat [lrange $enable_rises 1 end] $stop] {
        set period [expr {$case in {band_on reset} ? 2.0 / ($freq + $band_step) : 2.0 / $freq}]
        set starts {}
        set stops {}
        foreach output $outputs {
            lappend starts [gating::first [dict get $edges $output] rise $rise $next]
            lappend stops [gating::last [dict get $edges $output] fall $rise $next]
        }
        set ok [expr {[gating::in_order $starts $period] && [gating::in_order $stops $period]}]
        if {!$ok} {
            puts "case $case: outputs start at {$starts} and stop at {$stops}, not in order within [format %.1f [expr {$period * 1e12}]] ps"
            set order_ok 0
        }
        set delay [gating::delay $fall $gated_rises $next]
        if {$delay eq ""} {
            puts "case $case: gated did not rise after out_en fell at [format %.3f [expr {$fall * 1e9}]] ns"
            set delay [expr {$next - $fall}]
            set sequence_ok 0
        }
        set worst_delay [expr {max($worst_delay, $delay)}]
    }
    # gate delays from the rail that opens each latch, and the enables' arrival
    set falls [dict create]
    set rises [dict create]
    foreach rail $rails {
        dict set falls $rail [lmap edge [dict get $edges $rail] {
            expr {[lindex $edge 1] eq "fall" ? [lindex $edge 0] : [continue]}
        }]
        dict set rises $rail [lmap edge [dict get $edges $rail] {
            expr {[lindex $edge 1] eq "rise" ? [lindex $edge 0] : [continue]}
        }]
    }
    set delays {}
    set slacks {}
    set arrivals {ena {} enb {}}
    foreach case $cases rise $enable_rises next [concat [lrange $enable_rises 1 end] $stop] {
        set period [expr {$case in {band_on reset} ? 2.0 / ($freq + $band_step) : 2.0 / $freq}]
        foreach output $outputs rail $rails gate_out {gated0 gated90 gated180 gated} enable {ena ena enb enb} {
            set moves [lmap edge [dict get $edges $gate_out] {
                expr {[lindex $edge 0] >= $rise && [lindex $edge 0] < $next ? [lindex $edge 0] : [continue]}
            }]
            if {[llength $moves] != 2} {
                puts "case $case: $gate_out moves [llength $moves] times, not once each way"
                set order_ok 0
            }
            foreach move $moves {
                lassign [gating::gate_timing $move [dict get $falls $rail] [dict get $rises $rail] \
                    [lmap edge [dict get $edges $enable] {lindex $edge 0}] [expr {$period / 4.0}]] delay slack
                dict lappend delays $output $delay
                lappend slacks "$output in $case" $slack
            }
        }
        foreach enable {ena enb} reference {rail0 rail180} {
            foreach edge [dict get $edges $enable] {
                lassign $edge time
                if {$time >= $rise && $time < $next} {
                    set arrival [gating::arrival $time [dict get $rises $reference] $period]
                    dict lappend arrivals $enable [list $arrival $period]
                }
            }
        }
    }
    report order_ok $order_ok %d

    set worst_delays {}
    foreach output $outputs {
        if {![dict exists $delays $output]} {
            error "the $output gate never moved gated"
        }
        set delay [tcl::mathfunc::max {*}[dict get $delays $output]]
        report gate_delay_${output}_ps [expr {$delay * 1e12}] %.1f
        lappend worst_delays $output $delay
    }
    lassign [gating::worst $slacks min] where slack
    puts "least gate slack: $where"
    report gate_slack_ps [expr {$slack * 1e12}] %.1f

    # The window opens as the second gate of a pair closes, a quarter cycle
    # after the first, and shuts a gate delay before the first closes again.
    foreach enable {ena enb} first {clk0 clk180} {
        set list [dict get $arrivals $enable]
        if {[llength $list] == 0} {
            error "$enable never moved while out_en was toggled"
        }
        set delay [dict get $worst_delays $first]
        set margins {}
        set spread {}
        foreach pair $list {
            lassign $pair arrival period
            lappend spread $arrival
            lappend margins early [expr {$arrival - $period / 4}] late [expr {$period - $delay - $arrival}]
        }
        report ${enable}_arrival_min_ps [expr {[tcl::mathfunc::min {*}$spread] * 1e12}] %.1f
        report ${enable}_arrival_max_ps [expr {[tcl::mathfunc::max {*}$spread] * 1e12}] %.1f
        report ${enable}_window_open_ps [expr {$cycle / 4 * 1e12}] %.1f
        report ${enable}_window_close_ps [expr {($cycle - $delay) * 1e12}] %.1f
        report ${enable}_margin_ps [expr {[lindex [gating::worst $margins min] 1] * 1e12}] %.1f
    }

    report gated_delay_ns [expr {$worst_delay * 1e9}] %.3f

    # the band step and the bias turn-off each wait for gated
    foreach event {band_time bias_fall} {
        set time [dict get $plan $event]
        if {[gating::at $times [dict get $data gated] $time] <= $middle} {
            puts "gated is low at the $event, [format %.3f [expr {$time * 1e9}]] ns"
            set sequence_ok 0
        }
    }
    report sequence_ok $sequence_ok %d

    # the TSPC chain keeps dividing
    set fb_edges [llength [gating::phases [dict get $edges fb]]]
    report fb_phases $fb_edges %d
    return $quiet
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch gate::main message]} {
        puts stderr "gate bench failed: $message"
        exit 1
    }
}
