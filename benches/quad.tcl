# Quadrature of the divider outputs

source [file join [file dirname [file normalize [info script]]] lib spice.tcl]
source [file join [file dirname [file normalize [info script]]] lib divider.tcl]

namespace eval quad {
    variable freq 3.2e9

    # Start the window at 20 ns, after the buffers' AC-coupled inputs have
    # settled from the operating point. The slicers' inputs reach their mean
    # within 10 ns, and the differential slicers before them took longer.
    variable settle 20e-9
    variable cycles 24

    # Largest step, in steps a cycle. At 50 the two samples at tt gave the
    # same spacings within 0.013 deg as at 100, for 0.55 times the CPU.
    variable steps_per_cycle 50
    variable names {clk0 clk90 clk180 clk270}
}

# Write the deck: the clock path, with the feed loaded by its TSPC stage
proc quad::deck {dir header paths stop} {
    variable freq
    variable steps_per_cycle
    set step [expr {1.0 / $freq / $steps_per_cycle}]
    set text "* quadrature of the divider outputs\n.include $header\n"
    foreach path $paths {
        append text ".include $path\n"
    }
    append text "\n[divider::clock_path $freq]\n"
    append text "* first TSPC stage on the feed\n"
    append text "Vdd_t1 vdd_t1 0 {vdd}\nXt1 feed t1 t1b vdd_t1 0 tspc\nCwt1 t1 0 10f\n\n"
    set vectors {v(out0) v(out90) v(out180) v(out270)}
    append text ".options method=trap\n.save [join $vectors { }]\n"
    append text ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    append text "tran [format %.4g $step] [format %.4g $stop] 0 [format %.4g $step]\n"
    append text "rusage time\n"
    append text "wrdata quad.txt [join $vectors { }]\n.endc\n.end\n"
    return [spice::write [file join $dir quad.spice] $text]
}

# Return spacings, duties and period from the outputs' edges over a window
#   data: time and one column per output, in phase order
proc quad::measure {data outputs vdd start} {
    set times [dict get $data time]
    set middle [expr {$vdd / 2}]
    set rise_lists {}
    set duties {}
    set periods {}
    foreach output $outputs {
        set values [dict get $data $output]
        set rises [wave::since [wave::crossings $times $values $middle rise] $start]
        set falls [wave::since [wave::crossings $times $values $middle fall] $start]
        lassign [divider::phases $rises $falls] period duty
        lappend rise_lists $rises
        lappend duties $duty
        lappend periods $period
    }
    set period [wave::mean $periods]
    set spacings [divider::spacings $rise_lists $period]
    return [dict create period $period duties $duties spacings $spacings]
}

proc quad::report {name value} {
    puts [wave::format $name $value]
}

proc quad::main {} {
    variable freq
    variable settle
    variable cycles
    variable names
    set dir [spice::rundir]

    # queue last: each sample is one deck, and the drawn block's configuration
    # ends apart from the IP's, whose fault reruns leave slots free at the end
    set ::env(SWEEP_PRIORITY) 6
    set header [spice::header]
    set vdd [spice::vdd $header]
    set paths [spice::completed [spice::netlist $dir] [concat $divider::cells tspc]]

    # simulate the settling time and the window
    set output_period [expr {2.0 / $freq}]
    set stop [expr {$settle + ($cycles + 1) * $output_period}]
    set deck [deck $dir $header $paths $stop]
    puts "quad: divider and buffers from a $freq Hz clock for [format %.2f [expr {$stop * 1e9}]] ns"
    set text [spice::run $deck [file join $dir quad.log]]

    # measure over the settled window
    set data [wave::table [file join $dir quad.txt] $divider::outputs]
    set result [measure $data $divider::outputs $vdd $settle]
    set period [dict get $result period]
    if {abs($period / $output_period - 1) > 0.01} {
        error "the outputs run at a period of [format %.2f [expr {$period * 1e12}]] ps, not [format %.2f [expr {$output_period * 1e12}]] ps"
    }
    set spacings [dict get $result spacings]
    foreach from $names to [concat [lrange $names 1 end] [lindex $names 0]] spacing $spacings {
        report spacing_${from}_${to}_deg $spacing
    }
    foreach name $names duty [dict get $result duties] {
        report duty_${name}_pct $duty
    }
    report error_deg [divider::spacing_error $spacings]
    report cpu_s [spice::cpu_seconds]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch quad::main message]} {
        puts stderr "quad bench failed: $message"
        exit 1
    }
}
