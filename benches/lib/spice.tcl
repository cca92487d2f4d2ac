# ngspice runs for the benches

namespace eval spice {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

# Return the corner header: signoff's, else PLL_HEADER
proc spice::header {} {
    foreach name {SIGNOFF_HEADER PLL_HEADER} {
        if {[info exists ::env($name)] && $::env($name) ne ""} {
            if {![file readable $::env($name)]} {
                error "header $::env($name) is not readable"
            }
            return $::env($name)
        }
    }
    error "no corner header: set SIGNOFF_HEADER or PLL_HEADER"
}

# Return the cell netlist: signoff's, else one made from ip/ in the run folder
proc spice::netlist {dir} {
    variable root
    if {[info exists ::env(SIGNOFF_NETLIST)] && $::env(SIGNOFF_NETLIST) ne ""} {
        return $::env(SIGNOFF_NETLIST)
    }
    set path [file join $dir cells.spice]
    set out [open $path w]
    puts $out "* leaf cells from ip/"
    foreach cell [lsort [glob -directory [file join $root ip] *.spice]] {
        if {[file tail $cell] in {pll.spice coil.spice}} {
            continue
        }
        set in [open $cell]
        puts $out [read $in]
        close $in
    }
    close $out
    return $path
}

# Return the run folder: signoff's, else PLL_RUN_DIR, created if missing
proc spice::rundir {} {
    foreach name {SIGNOFF_DIR PLL_RUN_DIR} {
        if {[info exists ::env($name)] && $::env($name) ne ""} {
            file mkdir $::env($name)
            return [file normalize $::env($name)]
        }
    }
    error "no run folder: set SIGNOFF_DIR or PLL_RUN_DIR"
}

# Return the kit's standard-cell SPICE
proc spice::standard_cells {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    if {![file readable $path]} {
        error "standard-cell SPICE $path is not readable"
    }
    return $path
}

# Return the supply that a corner header sets with .param vdd
proc spice::vdd {header} {
    set vdd ""
    set in [open $header]
    foreach line [split [read $in] \n] {
        regexp -nocase {^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)} $line -> vdd
    }
    close $in
    if {![string is double -strict $vdd]} {
        error "no vdd parameter in $header"
    }
    return $vdd
}

# Write a deck
proc spice::write {path text} {
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

# Run one deck in batch mode and fail on any simulator error
# A behaviour such as hsa, the kit's own ngspice mode, rewrites the folder's
# .spiceinit, and the log must then confirm the mode.
proc spice::run {deck log {behaviour ""}} {
    set dir [file dirname $deck]
    set init [file join $dir .spiceinit]
    if {$behaviour ne ""} {
        if {![regexp {^[a-z]+$} $behaviour]} {
            error "'$behaviour' is no ngspice compatibility mode"
        }
        spice::write $init "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=$behaviour\n"
    } elseif {![file exists $init]} {
        spice::write $init "set num_threads=1\nset ng_nomodcheck\n"
    }
    set status [catch {
        exec sh -c "cd [list $dir] && ngspice -b [list [file tail $deck]]" >& $log
    } message]
    set in [open $log]
    set text [read $in]
    close $in
    if {$status} {
        error "ngspice failed on $deck: $message (see $log)"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|timestep too small|simulation\(s\) aborted|meas.*failed|no such vector|warning from checkvalid} $line]} {
            error "ngspice reported '[string trim $line]' on $deck (see $log)"
        }

        # A transient operating point after failed stepping is a failed run,
        # not a slow one
        if {[regexp -nocase {source stepping failed|transient op started} $line]} {
            error "the operating point of $deck failed ('[string trim $line]') (see $log)"
        }
    }

    # check the compatibility mode
    if {$behaviour ne ""} {
        set letters [join [split $behaviour ""] {\s*}]
        if {![regexp -line -nocase "^\\s*Note: Compatibility modes selected:\\s*$letters\\s*$" $text]} {
            error "the log of $deck does not confirm ngspice compatibility mode $behaviour (see $log)"
        }
    }
    return $text
}

# Collect 'name = number' lines from a log
proc spice::values {text} {
    set values [dict create]
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    foreach line [split $text \n] {
        if {[regexp "^\\s*(\[A-Za-z_\]\[A-Za-z0-9_.\]*)\\s*=\\s*($number)\\s*\$" $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    return $values
}

# Fetch named values and fail if one is missing
proc spice::require {values args} {
    set result {}
    foreach name $args {
        set key [string tolower $name]
        if {![dict exists $values $key]} {
            error "value '$name' was not printed"
        }
        lappend result [dict get $values $key]
    }
    return $result
}

# Return the CPU seconds in a /proc stat line: user and system time of the
# process and of its finished children, at 100 ticks a second
proc spice::stat_cpu {text} {
    set close [string last ) $text]
    if {$close < 0} {
        error "no process name in the stat line '$text'"
    }
    set fields [string range $text [expr {$close + 1}] end]
    if {![string is list $fields] || [llength $fields] < 15} {
        error "too few fields in the stat line '$text'"
    }
    # fields from the state on: utime, stime, cutime and cstime are 11 to 14
    set ticks 0
    foreach index {11 12 13 14} {
        set value [lindex $fields $index]
        if {![string is integer -strict $value] || $value < 0} {
            error "field [expr {$index + 3}] of the stat line is '$value', not a tick count"
        }
        incr ticks $value
    }
    return [expr {$ticks / 100.0}]
}

# Return the CPU seconds used so far by this process and its finished children
proc spice::cpu_seconds {} {
    set in [open /proc/[pid]/stat]
    set text [read $in]
    close $in
    return [spice::stat_cpu $text]
}

# Return the subcircuit names that a netlist defines, in lower case
proc spice::defined {path} {
    if {![file readable $path]} {
        error "netlist $path is missing or unreadable"
    }
    set in [open $path]
    set text [read $in]
    close $in
    set names {}
    foreach {-> name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {
        lappend names [string tolower $name]
    }
    return $names
}

# Return the netlist and, for each cell that it lacks, that cell's schematic
# A configuration that lists only its drawn cells leaves the others out of
# its netlist, so the bench takes them from ip/.
proc spice::completed {netlist cells} {
    variable root
    set defined [spice::defined $netlist]
    set paths [list $netlist]
    foreach cell $cells {
        if {[string tolower $cell] in $defined} {
            continue
        }
        set path [file join $root ip $cell.spice]
        if {![file readable $path]} {
            error "cell $cell is neither in $netlist nor in ip/"
        }
        lappend paths $path
    }
    return $paths
}
