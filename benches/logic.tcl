#!/usr/bin/env tclsh
# Logic testbench in Icarus

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # case name and band plan (0 nominal, 1 ceiling, 2 floor)
    variable cases {
        cold_98p5       2
        cold_100        0
        cold_101p5      1
        ref_110         1
        tail_range      0
        stop_high       0
        stop_low        0
        loss_in_trim    0
        fb_early        0
        fb_late         0
        fb_sweep        0
        absent_at_reset 0
        reset_steps     0
        band_write      0
        registers       0
        retrim_above    0
        retrim_below    0
        wide_lead       0
        wide_lag        0
    }
}

# Read the verdict of one case from its simulation output
proc logic::verdict {text name} {
    set found {}
    foreach line [split $text \n] {
        if {![string match "verdict *" $line]} continue
        if {![regexp {^verdict (\S+) (pass|fail)( \(.*\))?$} $line -> seen result]} {
            error "unreadable verdict line '$line'"
        }
        if {$seen ne $name} {
            error "verdict for '$seen' in the run of '$name'"
        }
        if {$found ne ""} {
            error "two verdicts for '$name'"
        }
        set found $result
    }
    if {$found eq ""} {
        error "no verdict for '$name'"
    }
    return $found
}

# Read the unknown output bits that one reset run reports
proc logic::unknown_bits {text} {
    set found {}
    foreach line [split $text \n] {
        if {![string match "unknown_bits*" $line]} continue
        if {![regexp {^unknown_bits = ([0-9]+)$} $line -> count]} {
            error "unreadable count line '$line'"
        }
        if {$found ne ""} {
            error "two unknown_bits lines"
        }
        set found $count
    }
    if {$found eq ""} {
        error "no unknown_bits line"
    }
    return $found
}

# Run a command and return its output, failing on a non-zero exit
proc logic::run {args} {
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code ne "NONE"} {
            error "[file tail [lindex $args 0]] failed: $output"
        }
    }
    return $output
}

proc logic::main {} {
    variable root
    variable cases
    set dir [file normalize [expr {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""
        ? $::env(SIGNOFF_DIR) : [file join $root build logic]}]]
    file mkdir $dir
    set sources [lsort [glob -directory [file join $root rtl] *.sv]]
    set tb [file join $root rtl tb]

    # LOGIC_NETLIST swaps the RTL for a synthesised netlist on the kit's cell models
    if {[info exists ::env(LOGIC_NETLIST)] && $::env(LOGIC_NETLIST) ne ""} {
        set netlist [file normalize $::env(LOGIC_NETLIST)]
        set models [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
        foreach path [list $netlist [file join $models primitives.v] [file join $models sky130_fd_sc_hd.v]] {
            if {![file readable $path]} {
                error "$path is not readable"
            }
        }
        set sources [list -DFUNCTIONAL -DUNIT_DELAY=#0.05 [file join $models primitives.v] \
            [file join $models sky130_fd_sc_hd.v] $netlist]
        puts "logic: netlist $netlist"
    }

    # compile both testbenches
    puts "logic: compiling in $dir"
    run iverilog -g2012 -Wall -o [file join $dir logic_tb.vvp] {*}$sources \
        [file join $tb pll_analog.sv] [file join $tb pll_logic_tb.sv]
    run iverilog -g2012 -Wall -o [file join $dir reset_tb.vvp] {*}$sources \
        [file join $tb pll_reset_tb.sv]

    # cases, each with its own verdict
    set failures 0
    set count 0
    set started [clock milliseconds]
    foreach {name plan} $cases {
        puts "logic: case $name"
        flush stdout
        set output [run vvp -n [file join $dir logic_tb.vvp] +case=$name +plan=$plan]
        set log [open [file join $dir $name.log] w]
        puts $log $output
        close $log
        foreach line [split $output \n] {
            if {[string match "  *" $line]} { puts $line }
        }
        set result [verdict $output $name]
        puts "logic: case $name $result"
        incr count
        if {$result ne "pass"} { incr failures }
    }

    # reset test with and without a reference
    set unknown 0
    foreach reference {1 0} {
        set output [run vvp -n [file join $dir reset_tb.vvp] +reference=$reference]
        puts [lindex [split $output \n] 0]
        incr unknown [unknown_bits $output]
    }
    puts "logic: [expr {([clock milliseconds] - $started) / 1000.0}] s of simulation"

    puts "failures = $failures"
    puts "cases = $count"
    puts "unknown_outputs = $unknown"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {logic::main} message]} {
        puts stderr "logic: $message"
        exit 1
    }
}
