# Supply split by block

namespace eval supply {}

# Join SPICE continuation lines onto the line they continue
proc supply::Logical {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\+(.*)$} $line -> rest]} {
            if {[llength $lines] == 0} {
                error "a continuation line opens the netlist"
            }
            lset lines end "[lindex $lines end] [string trim $rest]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Return a top level whose blocks each have their own supply, and the list of
# those supplies as {source instance cell}
#   text: the netlist that holds the subcircuit
#   top: name of that subcircuit; supply: its supply port
# Every instance that touches the supply port gets a node and a source of its
# own, so a port tied to the supply as a logic level moves with the block.
# Other elements on the supply share one source, named other.
proc supply::separate {text top {supply vdd}} {
    set output {}
    set sources {}
    set inside 0
    set found 0
    set ground ""
    set others 0
    foreach line [Logical $text] {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]

        # find the subcircuit and its ground port
        if {$first eq ".subckt"} {
            if {[string tolower [lindex $fields 1]] eq [string tolower $top]} {
                set inside 1
                set found 1
                set ports [lmap port [lrange $fields 2 end] {string tolower $port}]
                if {$supply ni $ports} {
                    error "subcircuit $top has no port $supply"
                }
                set ground [lindex $ports end]
            }
            lappend output $line
            continue
        }
        if {!$inside || $first eq "" || [string index $first 0] eq "*"} {
            lappend output $line
            continue
        }

        # close the subcircuit with its sources
        if {$first eq ".ends"} {
            lappend output "* a supply for each block"
            if {$others} {
                lappend sources [list vsupply_other other other]
                lappend output "Vsupply_other ${supply}_other $ground {$supply}"
            }
            foreach source $sources {
                lassign $source name instance cell
                if {$instance ne "other"} {
                    lappend output "Vsupply_$instance ${supply}_$instance $ground {$supply}"
                }
            }
            lappend output $line
            set inside 0
            continue
        }
        if {[string index $first 0] eq "."} {
            lappend output $line
            continue
        }

        # move each instance onto its own supply node
        set nodes [lmap field [lrange $fields 1 end] {string tolower $field}]
        if {$supply ni $nodes} {
            lappend output $line
            continue
        }
        if {[string index $first 0] eq "x"} {
            set instance [string range $first 1 end]
            if {$instance eq "" || $instance eq "other"} {
                error "instance '[lindex $fields 0]' cannot be given a supply of its own"
            }
            set cells [lmap field [lrange $fields 1 end] {expr {[string match *=* $field] ? [continue] : $field}}]
            set cell [string tolower [lindex $cells end]]
            set node ${supply}_$instance
            lappend sources [list vsupply_$instance $instance $cell]
        } else {
            set node ${supply}_other
            set others 1
        }
        set renamed [list [lindex $fields 0]]
        foreach field [lrange $fields 1 end] {
            lappend renamed [expr {[string tolower $field] eq $supply ? $node : $field}]
        }
        lappend output [join $renamed " "]
    }
    if {!$found} {
        error "no subcircuit $top in the netlist"
    }
    if {$inside} {
        error "subcircuit $top has no .ends"
    }
    if {[llength $sources] == 0} {
        error "no block of $top is on $supply"
    }
    return [list [join $output \n] $sources]
}

# Return the mean of a waveform from start to stop, trapezoidal, with the
# ends interpolated
proc supply::mean {times values start stop} {
    if {[llength $times] != [llength $values]} {
        error "mean: [llength $times] times but [llength $values] values"
    }
    if {$stop <= $start} {
        error "mean: the window from $start to $stop is empty"
    }
    if {[llength $times] < 2 || [lindex $times 0] > $start || [lindex $times end] < $stop} {
        error "mean: the waveform does not cover $start to $stop"
    }
    set area 0.0
    set previous_time ""
    foreach time $times value $values {
        if {![wave::Number $value]} {
            error "mean: '$value' is not a number"
        }
        if {$previous_time ne "" && $time > $start && $previous_time < $stop && $time > $previous_time} {
            set slope [expr {($value - $previous) / ($time - $previous_time)}]
            set low [expr {max($previous_time, $start)}]
            set high [expr {min($time, $stop)}]
            set at_low [expr {$previous + $slope * ($low - $previous_time)}]
            set at_high [expr {$previous + $slope * ($high - $previous_time)}]
            set area [expr {$area + 0.5 * ($high - $low) * ($at_low + $at_high)}]
        }
        set previous_time $time
        set previous $value
    }
    return [expr {$area / ($stop - $start)}]
}

# Return the power of each instance in mW, from the supply currents over
# whole periods between the first and last edge
#   data: waveform columns; sources: from separate; column: source to column name
proc supply::by_instance {data sources column vdd edges} {
    if {[llength $edges] < 2} {
        error "by_instance: [llength $edges] edges, need two for a whole period"
    }
    set times [wave::column $data time]
    set start [lindex $edges 0]
    set stop [lindex $edges end]
    set powers [dict create]
    foreach source $sources {
        lassign $source name instance cell
        set current [mean $times [wave::column $data [string map [list %s $name] $column]] $start $stop]

        # A source delivering power carries a negative current.
        dict set powers $instance [expr {-$vdd * $current * 1e3}]
    }
    return $powers
}

# Return the power of each cell, summed over its instances, in mW
proc supply::by_cell {data sources column vdd edges} {
    set each [by_instance $data $sources $column $vdd $edges]
    set powers [dict create]
    foreach source $sources {
        lassign $source name instance cell
        set sum [expr {[dict exists $powers $cell] ? [dict get $powers $cell] : 0.0}]
        dict set powers $cell [expr {$sum + [dict get $each $instance]}]
    }
    return $powers
}
