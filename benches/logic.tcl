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
        ref_up_0p3      0
        ref_down_0p3    0
        ref_up_1p5      0
        ref_down_1p5    0
        band_end_low    0
        band_end_high   0
        ref_jump_20     0
        filter_waits    0
    }

    # figures that a case prints, each on a line "figure NAME VALUE"
    variable figures {
        ref_up_0p3    {peak_ps wide_periods lol gated_us}
        ref_down_0p3  {peak_ps wide_periods lol gated_us}
        ref_up_1p5    {peak_ps wide_periods lol gated_us}
        ref_down_1p5  {peak_ps wide_periods lol gated_us}
        band_end_low  {lol_us gated_ns}
        band_end_high {lol_us gated_ns}
        ref_jump_20   {lol_us gated_ns}
        filter_waits  {enable_ns dwell_ns open_lead_ns}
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

# Read the figures that one case prints, in the order of names; every name
# must appear once and no other may
proc logic::figures {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![string match "figure*" $line]} continue
        if {![regexp {^figure ([a-z_0-9]+) (-?[0-9]+(\.[0-9]+)?)$} $line -> name value]} {
            error "unreadable figure line '$line'"
        }
        if {$name ni $names} {
            error "unexpected figure '$name'"
        }
        if {[dict exists $found $name]} {
            error "two figures '$name'"
        }
        dict set found $name $value
    }
    set result [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            error "no figure '$name'"
        }
        dict set result $name [dict get $found $name]
    }
    return $result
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

# Run a simulation under a time limit, so that a hang fails the bench
proc logic::simulate {seconds args} {
    if {[catch {exec timeout $seconds {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 124} {
            error "[file tail [lindex $args 0]] ran past its limit of $seconds s"
        }
        if {[lindex $code 0] ne "NONE"} {
            error "[file tail [lindex $args 0]] failed: $output"
        }
    }
    return $output
}

proc logic::main {} {
    variable root
    variable cases
    variable figures
    set dir [file normalize [expr {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""
        ? $::env(SIGNOFF_DIR) : [file join $root build logic]}]]
    file mkdir $dir
    set flags {}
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
        set flags [list -DFUNCTIONAL -DUNIT_DELAY=#0.05]
        set sources [list [file join $models primitives.v] [file join $models sky130_fd_sc_hd.v] $netlist]
        puts "logic: netlist $netlist"
    }

    # Compile both testbenches with the files in order and reversed, so that
    # a race at time 0 that hangs on file order fails a case.
    puts "logic: compiling in $dir"
    set logic_files [concat $sources [list [file join $tb pll_analog.sv] [file join $tb pll_logic_tb.sv]]]
    set reset_files [concat $sources [list [file join $tb pll_reset_tb.sv]]]
    set orders {forward reversed}
    foreach order $orders {
        if {$order eq "reversed"} {
            set logic_files [lreverse $logic_files]
            set reset_files [lreverse $reset_files]
        }
        run iverilog -g2012 -Wall {*}$flags -o [file join $dir logic_tb_$order.vvp] {*}$logic_files
        run iverilog -g2012 -Wall {*}$flags -o [file join $dir reset_tb_$order.vvp] {*}$reset_files
    }

    # cases, each with its own verdict in every order
    set failures 0
    set count 0
    set printed {}
    set started [clock milliseconds]
    foreach {name plan} $cases {
        foreach order $orders {
            puts "logic: case $name, files $order"
            flush stdout
            set output [simulate 300 vvp -n [file join $dir logic_tb_$order.vvp] +case=$name +plan=$plan]
            set log [open [file join $dir ${name}_$order.log] w]
            puts $log $output
            close $log
            foreach line [split $output \n] {
                if {[string match "  *" $line]} { puts $line }
            }
            set result [verdict $output $name]
            # a case whose figures are missing or unreadable fails
            if {[dict exists $figures $name]} {
                if {[catch {logic::figures $output [dict get $figures $name]} values]} {
                    puts "logic: case $name, files $order: $values"
                    set result fail
                } elseif {$order eq "forward"} {
                    dict for {figure value} $values {
                        lappend printed ${name}_$figure $value
                    }
                }
            }
            puts "logic: case $name, files $order: $result"
            if {$result ne "pass"} { incr failures }
        }
        incr count
    }

    # reset test with and without a reference, in both orders
    set unknown 0
    foreach order $orders {
        foreach reference {1 0} {
            set output [simulate 300 vvp -n [file join $dir reset_tb_$order.vvp] +reference=$reference]
            puts "[lindex [split $output \n] 0] (files $order)"
            incr unknown [unknown_bits $output]
        }
    }
    puts "logic: [expr {([clock milliseconds] - $started) / 1000.0}] s of simulation"

    foreach {figure value} $printed {
        puts "$figure = $value"
    }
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
