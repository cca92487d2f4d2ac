#!/usr/bin/env tclsh
# Divider chain check

source [file join [file dirname [file normalize [info script]]] lib spice.tcl]
source [file join [file dirname [file normalize [info script]]] lib wave.tcl]

namespace eval divider {
    variable outputs {out0 out90 out180 out270}
    variable stages {{ck ip} {feed t1} {t1 t2} {t2 t3} {t3 fb}}
    variable buffers {b0 b90 b180 b270 bfeed bdummy}
    variable tspcs {t1 t2 t3 fb}
}

# Build the chain deck for one input frequency
proc divider::deck {header netlist freq stop on off} {
    variable buffers
    variable tspcs
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set cells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set step [expr {1.0 / $freq / 50}]
    set text "* divider chain\n"
    append text ".include $header\n.include $netlist\n.include $cells\n\n"

    append text "* supplies, one per block for its power\n"
    foreach name [concat div ref load sync $buffers $tspcs] {
        append text "Vdd_$name vdd_$name 0 {vdd}\n"
    }
    append text "Ven en 0 {vdd}\n"
    append text "Xbias vdd_ref vbp ibias iref vmid vvar vth vdd_ref 0 bias\n\n"

    append text "* tank-like clock through 100 ohm a side\n"
    append text "Vckp srcp 0 SIN(0.7 0.7 $freq 0 0 0)\n"
    append text "Vckn srcn 0 SIN(0.7 0.7 $freq 0 0 180)\n"
    append text "Rckp srcp ckp 100\nRckn srcn ckn 100\n\n"

    append text "* enable from a logic cell, high from on to off\n"
    append text "Ven_src en_src 0 PWL(0 {vdd} [format %.4gn [expr {$on * 1e9}]] {vdd} [format %.4gn [expr {$on * 1e9 + 0.1}]] 0 [format %.4gn [expr {$off * 1e9}]] 0 [format %.4gn [expr {$off * 1e9 + 0.1}]] {vdd})\n"
    append text "Xenable en_src 0 0 vdd_ref vdd_ref out_en sky130_fd_sc_hd__inv_2\n"
    append text "Cwout_en out_en 0 10f\n\n"

    append text "* divider, synchroniser and buffers as in the top level\n"
    append text "Xdiv ckp ckn ibias ip in qp qn vdd_div 0 cmldiv\n"
    append text "Xsync feed out_en en en0 vdd_sync 0 ensync\n"
    foreach {name inp inn enable out next} {
        b0 ip in en0 out0 en90  b90 qp qn en90 out90 en180  b180 in ip en180 out180 en270
        b270 qn qp en270 out270 en_last  bfeed ip in vdd_bfeed feed feed_en  bdummy qp qn vdd_bdummy dummy dummy_en
    } {
        append text "X$name $inp $inn $enable en $out $next gated_$name vdd_$name 0 clkbuf\n"
    }
    foreach net {en0 en90 en180 en270} {
        append text "Cw$net $net 0 10f\n"
    }
    foreach out {out0 out90 out180 out270 dummy} {
        append text "Xload_$out $out vdd_load 0 treeload\n"
    }
    append text "Cwfeed feed 0 10f\n\n"

    append text "* TSPC chain, fb loaded by a few gates and 10 fF of wire\n"
    set clock feed
    foreach name $tspcs {
        append text "X$name $clock $name ${name}b vdd_$name 0 tspc\n"
        set clock $name
    }
    foreach index {1 2 3} {
        append text "Xgate$index fb 0 0 vdd_load vdd_load gate${index} sky130_fd_sc_hd__inv_2\n"
    }
    append text "Cwfb fb 0 10f\n\n"

    set vectors {v(ckp)-v(ckn) v(ip)-v(in) out0 out90 out180 out270 feed t1 t2 t3 fb v(qp)-v(qn) out_en gated_b270}
    foreach name [concat div $buffers $tspcs] {
        lappend vectors "i(vdd_$name)"
    }
    append text ".options method=trap\n"
    append text ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    append text "tran [format %.4g [expr {$step / 2}]] $stop 0 [format %.4g $step]\n"
    append text "wrdata chain.txt [join $vectors { }]\n.endc\n.end\n"
    return $text
}

# Read a wrdata table and name its columns in order
proc divider::table {path names} {
    set raw [wave::read $path]
    set columns [dict keys $raw]
    if {[llength $columns] != [llength $names] + 1} {
        error "$path has [llength $columns] columns, expected [expr {[llength $names] + 1}]"
    }
    set data [dict create time [dict get $raw [lindex $columns 0]]]
    foreach name $names column [lrange $columns 1 end] {
        dict set data $name [dict get $raw $column]
    }
    return $data
}

# Keep the times from start on
proc divider::after {times start} {
    set result {}
    foreach time $times {
        if {$time >= $start} {
            lappend result $time
        }
    }
    return $result
}

# Keep the times from start up to end
proc divider::window {times start end} {
    set result {}
    foreach time $times {
        if {$time >= $start && $time <= $end} {
            lappend result $time
        }
    }
    return $result
}

# Return 1 when every output period holds exactly two input periods, over at
# least count output periods
proc divider::divides {input_edges output_edges count} {
    if {[llength $output_edges] < $count + 1} {
        return 0
    }
    foreach first [lrange $output_edges 0 end-1] second [lrange $output_edges 1 end] {
        set inside 0
        foreach edge $input_edges {
            if {$edge > $first && $edge <= $second} {
                incr inside
            }
        }
        if {$inside != 2} {
            return 0
        }
    }
    return 1
}

# Return mean period, duty in percent, and shortest high and low phase
proc divider::phases {rises falls} {
    if {[llength $rises] < 3 || [llength $falls] < 2} {
        error "too few edges for a duty measurement"
    }
    set periods {}
    set highs {}
    set lows {}
    foreach first [lrange $rises 0 end-1] second [lrange $rises 1 end] {
        set fall ""
        foreach edge $falls {
            if {$edge > $first && $edge < $second} {
                set fall $edge
                break
            }
        }
        if {$fall eq ""} {
            error "no falling edge between rising edges at $first and $second"
        }
        lappend periods [expr {$second - $first}]
        lappend highs [expr {$fall - $first}]
        lappend lows [expr {$second - $fall}]
    }
    set period [expr {([lindex $rises end] - [lindex $rises 0]) / ([llength $rises] - 1)}]
    set high [expr {[tcl::mathop::+ {*}$highs] / [llength $highs]}]
    set shortest [tcl::mathfunc::min {*}$highs {*}$lows]
    return [list $period [expr {100.0 * $high / $period}] $shortest]
}

# Return the worst deviation from 90 degrees of the spacings between the rising
# edges of the outputs, in phase order, averaged over the window
proc divider::quadrature {edge_lists period} {
    set first [lindex $edge_lists 0]
    set count [expr {[llength $first] - 1}]
    set worst 0.0
    set phases [llength $edge_lists]
    for {set index 0} {$index < $phases} {incr index} {
        set from [lindex $edge_lists $index]
        set to [lindex $edge_lists [expr {($index + 1) % $phases}]]
        set total 0.0
        set used 0
        foreach edge [lrange $from 0 $count-1] {
            set next ""
            foreach candidate $to {
                if {$candidate > $edge} {
                    set next $candidate
                    break
                }
            }
            if {$next eq ""} {
                continue
            }
            set total [expr {$total + $next - $edge}]
            incr used
        }
        if {$used < 2} {
            error "too few edges for the quadrature spacing after output $index"
        }
        set spacing [expr {360.0 * $total / $used / $period}]
        set error [expr {$spacing - 90.0}]
        if {abs($error) > abs($worst)} {
            set worst $error
        }
    }
    return [expr {abs($worst)}]
}

# Return the mean of values over times from start to the end, trapezoidal
proc divider::average {times values start} {
    set area 0.0
    set span 0.0
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne "" && $previous_time >= $start} {
            set width [expr {$time - $previous_time}]
            set area [expr {$area + 0.5 * $width * ($value + $previous)}]
            set span [expr {$span + $width}]
        }
        set previous_time $time
        set previous $value
    }
    if {$span <= 0} {
        error "empty averaging window"
    }
    return [expr {$area / $span}]
}

# Return the duty value farthest from 50 percent
proc divider::worst_duty {duties} {
    set worst [lindex $duties 0]
    foreach duty $duties {
        if {abs($duty - 50.0) > abs($worst - 50.0)} {
            set worst $duty
        }
    }
    return $worst
}

# Return the mean delay from each output edge back to the input crossing
# before it, taking only crossings less than a period before the edge
proc divider::delay {crossings edges period} {
    set total 0.0
    set used 0
    foreach edge $edges {
        set last ""
        foreach crossing $crossings {
            if {$crossing >= $edge} {
                break
            }
            set last $crossing
        }
        if {$last eq "" || $edge - $last >= $period} {
            continue
        }
        set total [expr {$total + $edge - $last}]
        incr used
    }
    if {$used < 2} {
        error "too few edges for a delay measurement"
    }
    return [expr {$total / $used}]
}

# Return the first edge after a time, or fail
proc divider::first_after {edges time} {
    foreach edge $edges {
        if {$edge > $time} {
            return $edge
        }
    }
    error "no edge after [format %.4g $time]"
}

# Return the last edge before a time, or fail
proc divider::last_before {edges time} {
    set last ""
    foreach edge $edges {
        if {$edge >= $time} {
            break
        }
        set last $edge
    }
    if {$last eq ""} {
        error "no edge before [format %.4g $time]"
    }
    return $last
}

# Return the span from the first to the last of a list of times that must
# come in the order given, or fail on the first one out of order
proc divider::in_order {times} {
    foreach first [lrange $times 0 end-1] second [lrange $times 1 end] {
        if {$second <= $first} {
            error "edges out of order at [format %.4g $second]"
        }
    }
    return [expr {[lindex $times end] - [lindex $times 0]}]
}

proc divider::main {argv} {
    variable outputs
    variable stages
    variable buffers
    variable tspcs

    set freq 3.2e9
    if {[llength $argv] == 2 && [lindex $argv 0] eq "-freq"} {
        set freq [lindex $argv 1]
    } elseif {[llength $argv] != 0} {
        error "usage: divider_check.tcl ?-freq hertz?"
    }

    # set up the run
    set dir [spice::rundir]
    set header [spice::header]
    set netlist [spice::netlist $dir]
    set vdd ""
    set in [open $header]
    foreach line [split [read $in] \n] {
        regexp -nocase {^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)} $line -> vdd
    }
    close $in
    if {![string is double -strict $vdd]} {
        error "no vdd parameter in $header"
    }

    # simulate 20 input cycles of the last stage after 5 ns of start-up, with
    # the outputs enabled from 10 ns until 5 ns before the end
    set settle 5e-9
    set stop [expr {$settle + 22 * 16 / $freq}]
    set on 10e-9
    set off [expr {$stop - 5e-9}]
    set deck [spice::write [file join $dir divider_chain.spice] [deck $header $netlist $freq $stop $on $off]]
    puts "simulating the divider chain at [expr {$freq / 1e9}] GHz for [format %.0f [expr {$stop * 1e9}]] ns"
    set begin [clock milliseconds]
    spice::run $deck [file join $dir divider_chain.log]
    set seconds [expr {([clock milliseconds] - $begin) / 1000.0}]
    puts "simulation took $seconds s, [format %.2f [expr {$seconds / ($stop * 1e9)}]] s per ns"

    # read the waveforms
    set names [concat ck ip $outputs feed $tspcs iq out_en gated]
    foreach name [concat div $buffers $tspcs] {
        lappend names i_$name
    }
    set data [table [file join $dir chain.txt] $names]
    set times [dict get $data time]
    set middle [expr {$vdd / 2}]

    # check each stage divides by two
    set ok 1
    foreach pair $stages {
        lassign $pair input output
        set level [expr {$input in {ck ip} ? 0.0 : $middle}]
        set input_edges [after [wave::crossings $times [dict get $data $input] $level rise] $settle]
        set level [expr {$output eq "ip" ? 0.0 : $middle}]
        set output_edges [after [wave::crossings $times [dict get $data $output] $level rise] $settle]
        if {![divides $input_edges $output_edges 10]} {
            puts "stage $input to $output does not divide by two"
            set ok 0
        }
    }
    puts "div_ok = $ok"

    # measure duty and quadrature over 20 output cycles before the disable,
    # and the shortest phase over the whole run, gating included
    set end [expr {$off - 2e-9}]
    set start [expr {$end - 20 * 2 / $freq}]
    set duties {}
    set shortest {}
    set rise_lists {}
    set all_rises {}
    foreach output $outputs {
        set values [dict get $data $output]
        set rises [after [wave::crossings $times $values $middle rise] $settle]
        set falls [after [wave::crossings $times $values $middle fall] $settle]
        lassign [phases [window $rises $start $end] [window $falls $start $end]] period duty
        lappend duties $duty
        lappend shortest [lindex [phases $rises $falls] 2]
        lappend rise_lists [window $rises $start $end]
        lappend all_rises $rises
        dict set edges $output [list $rises $falls]
    }
    puts "duty_pct_worst = [format %.3f [worst_duty $duties]]"
    puts "min_phase_ps = [format %.2f [expr {[tcl::mathfunc::min {*}$shortest] * 1e12}]]"
    puts "quad_error_deg = [format %.4f [quadrature $rise_lists $period]]"

    # measure each buffer's delay from its differential input crossing
    set crossing_i [wave::crossings $times [dict get $data ip] 0.0 rise]
    set crossing_ib [wave::crossings $times [dict get $data ip] 0.0 fall]
    set crossing_q [wave::crossings $times [dict get $data iq] 0.0 rise]
    set crossing_qb [wave::crossings $times [dict get $data iq] 0.0 fall]
    foreach output $outputs rising {crossing_i crossing_q crossing_ib crossing_qb} falling {crossing_ib crossing_qb crossing_i crossing_q} {
        lassign [dict get $edges $output] rises falls
        set rise_delay [delay [set $rising] [window $rises $start $end] $period]
        set fall_delay [delay [set $falling] [window $falls $start $end] $period]
        puts "delay_rise_ps_$output = [format %.3f [expr {$rise_delay * 1e12}]]"
        puts "delay_fall_ps_$output = [format %.3f [expr {$fall_delay * 1e12}]]"
    }

    # check the outputs start and stop in phase order within one cycle
    set out_en [dict get $data out_en]
    set enabled [lindex [wave::crossings $times $out_en $middle rise] 0]
    set disabled [lindex [wave::crossings $times $out_en $middle fall] end]
    if {$enabled eq "" || $disabled eq ""} {
        error "out_en has no enable or disable edge"
    }
    set firsts {}
    set lasts {}
    foreach rises $all_rises {
        lappend firsts [first_after $rises $enabled]
        lappend lasts [last_before $rises [expr {$disabled + 10e-9}]]
    }
    set start_span [in_order $firsts]
    set stop_span [in_order $lasts]
    puts "start_span_ps = [format %.2f [expr {$start_span * 1e12}]]"
    puts "stop_span_ps = [format %.2f [expr {$stop_span * 1e12}]]"
    puts "start_cycles = [format %.3f [expr {([lindex $firsts 0] - $enabled) / $period}]]"
    set ordered [expr {$start_span < $period && $stop_span < $period}]
    puts "order_ok = $ordered"

    # measure out_en falling to the last gate's gated rising
    set gated [wave::crossings $times [dict get $data gated] $middle rise]
    puts "gated_delay_ns = [format %.4f [expr {([first_after $gated $disabled] - $disabled) * 1e9}]]"

    # measure the feedback clock over its last periods
    set fb_rises [after [wave::crossings $times [dict get $data fb] $middle rise] $settle]
    if {[llength $fb_rises] < 3} {
        error "fb has too few edges"
    }
    set fb_period [expr {([lindex $fb_rises end] - [lindex $fb_rises 0]) / ([llength $fb_rises] - 1)}]
    puts "fb_mhz = [format %.4f [expr {1e-6 / $fb_period}]]"

    # report the supply power of each block over the whole divided window
    # Supply currents are negative while a source delivers power.
    set current [expr {-[average $times [dict get $data i_div] $settle]}]
    puts "cmldiv_ma = [format %.4f [expr {$current * 1e3}]]"
    set powers {}
    foreach name $buffers {
        lappend powers [expr {-$vdd * [average $times [dict get $data i_$name] $settle] * 1e3}]
    }
    puts "clkbuf_mw = [format %.4f [tcl::mathfunc::max {*}$powers]]"
    puts "clkbuf_min_mw = [format %.4f [tcl::mathfunc::min {*}$powers]]"
    set total 0.0
    foreach name $tspcs {
        set total [expr {$total - $vdd * [average $times [dict get $data i_$name] $settle] * 1e3}]
    }
    puts "tspc_mw = [format %.4f $total]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {divider::main $::argv} message]} {
        puts stderr "divider_check: $message"
        exit 1
    }
}
