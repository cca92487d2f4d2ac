# Inner-net capacitance of an extracted cell
#
# usage: tclsh layout/netcap.tcl EXTRACTED.spice ?ASSUMED_FF? ?NET=FF ...?
# Prints each inner net's capacitance, the sum of the coupling capacitors on
# it, largest first, and the largest against the wire that the sizes assume.
# NET=FF gives one net's own assumption in place of ASSUMED_FF, and such a
# net is marked where its extraction exceeds it.

namespace eval netcap {
    variable supplies {vdd vss}
}

# Return a dict of net to capacitance in fF, and the subcircuit's ports
proc netcap::read {text} {
    variable supplies
    set ports ""
    set nets [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set ports [lmap port [lrange $words 2 end] {string tolower $port}]
            continue
        }
        if {[string index $first 0] ne "c"} {
            continue
        }
        if {[llength $words] != 4 || ![string is double -strict [lindex $words 3]]} {
            error "unparsed capacitor: $line"
        }
        lassign $words name a b value
        foreach net [list [string tolower $a] [string tolower $b]] {
            if {$net in $supplies} {
                continue
            }
            set sum [expr {[dict exists $nets $net] ? [dict get $nets $net] : 0.0}]
            dict set nets $net [expr {$sum + $value * 1e15}]
        }
    }
    if {$ports eq ""} {
        error "no .subckt line"
    }
    if {[dict size $nets] == 0} {
        error "no capacitors"
    }
    return [list $nets $ports]
}

# Return the inner nets as {net fF} pairs, largest first
# Ports and the joints that Magic names after their place (net_...) are
# left out.
proc netcap::inner {text} {
    lassign [read $text] nets ports
    set result {}
    dict for {net value} $nets {
        if {$net ni $ports && ![string match net_* $net]} {
            lappend result [list $net $value]
        }
    }
    return [lsort -real -decreasing -index 1 $result]
}

# Return the default assumption and a dict of each named net's own
proc netcap::assumptions {words} {
    set default 15
    set named [dict create]
    foreach word $words {
        if {[string is double -strict $word]} {
            set default $word
        } elseif {[regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> net value] && [string is double -strict $value]} {
            dict set named [string tolower $net] $value
        } else {
            error "unparsed assumption: $word"
        }
    }
    return [list $default $named]
}

proc netcap::main {argv} {
    if {[llength $argv] < 1} {
        error "usage: netcap.tcl EXTRACTED.spice ?ASSUMED_FF? ?NET=FF ...?"
    }
    set path [lindex $argv 0]
    lassign [assumptions [lrange $argv 1 end]] default named
    set in [open $path]
    set text [::read $in]
    close $in
    set nets [inner $text]

    # Check that every named net is an inner net of this extraction
    set found [lmap pair $nets {lindex $pair 0}]
    foreach net [dict keys $named] {
        if {$net ni $found} {
            error "no inner net $net in $path"
        }
    }

    # Print each net, with its own assumption where one is given
    foreach pair $nets {
        lassign $pair net value
        set line [format "%-10s %6.2f fF" $net $value]
        if {[dict exists $named $net]} {
            set assumed [dict get $named $net]
            append line [format "  assumed %.1f fF" $assumed]
            if {$value > $assumed} {
                append line [format ", over by %.2f fF" [expr {$value - $assumed}]]
            }
        }
        puts $line
    }
    lassign [lindex $nets 0] net value
    set assumed [expr {[dict exists $named $net] ? [dict get $named $net] : $default}]
    puts [format "largest inner net: %s %.2f fF against %.1f fF assumed" $net $value $assumed]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {netcap::main $argv} message]} {
        puts stderr "netcap: $message"
        exit 1
    }
}
