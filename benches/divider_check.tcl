#!/usr/bin/env tclsh
# Divider chain check

source [file join [file dirname [file normalize [info script]]] lib spice.tcl]
source [file join [file dirname [file normalize [info script]]] lib divider.tcl]

namespace eval divider {
    variable stages {{ck ip} {feed t1} {t1 t2} {t2 t3} {t3 fb}}
    variable tspcs {t1 t2 t3 fb}
}

# Build the chain deck for one input frequency
proc divider::deck {header netlist freq stop} {
    variable buffers
    variable tspcs
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set cells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set step [expr {1.0 / $freq / 50}]
    set text "* divider chain\n"
    append text ".include $header\n.include $netlist\n.include $cells\n\n"

    append text "* TSPC supplies\n"
    foreach name $tspcs {
        append text "Vdd_$name vdd_$name 0 {vdd}\n"
    }
    append text "\n[clock_path $freq]\n"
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

    set vectors {v(ckp)-v(ckn) v(ip)-v(in) out0 out90 out180 out270 feed t1 t2 t3 fb}
    foreach name [concat div $buffers $tspcs] {
        lappend vectors "i(vdd_$name)"
    }
    append text ".options method=trap\n"
    append text ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    append text "tran [format %.4g [expr {$step / 2}]] $stop 0 [format %.4g $step]\n"
    append text "wrdata chain.txt [join $vectors { }]\n.endc\n.end\n"
    return $text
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
    set vdd [supply $header]

    # simulate 20 input cycles of the last stage after 5 ns of start-up
    set settle 5e-9
    set stop [expr {$settle + 22 * 16 / $freq}]
    set deck [spice::write [file join $dir divider_chain.spice] [deck $header $netlist $freq $stop]]
    puts "simulating the divider chain at [expr {$freq / 1e9}] GHz for [format %.0f [expr {$stop * 1e9}]] ns"
    set begin [clock milliseconds]
    spice::run $deck [file join $dir divider_chain.log]
    set seconds [expr {([clock milliseconds] - $begin) / 1000.0}]
    puts "simulation took $seconds s, [format %.2f [expr {$seconds / ($stop * 1e9)}]] s per ns"

    # read the waveforms
    set names [concat ck ip $outputs feed $tspcs]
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

    # measure duty, phases and quadrature over the last 20 output cycles
    set start [expr {$stop - 20 * 2 / $freq}]
    set duties {}
    set shortest {}
    set rise_lists {}
    foreach output $outputs {
        set values [dict get $data $output]
        set rises [after [wave::crossings $times $values $middle rise] $start]
        set falls [after [wave::crossings $times $values $middle fall] $start]
        lassign [phases $rises $falls] period duty phase
        lappend duties $duty
        lappend shortest $phase
        lappend rise_lists $rises
    }
    puts "duty_pct_worst = [format %.3f [worst_duty $duties]]"
    puts "min_phase_ps = [format %.2f [expr {[tcl::mathfunc::min {*}$shortest] * 1e12}]]"
    puts "quad_error_deg = [format %.4f [quadrature $rise_lists $period]]"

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
