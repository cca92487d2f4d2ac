# Inner-net capacitance of an extracted cell
#
# usage: tclsh layout/netcap.tcl EXTRACTED.spice ?ASSUMED_FF?
# Prints each inner net's capacitance, the sum of the coupling capacitors on
# it, largest first, and the largest against the wire that the sizes assume.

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

proc netcap::main {argv} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        error "usage: netcap.tcl EXTRACTED.spice ?ASSUMED_FF?"
    }
    lassign $argv path assumed
    if {$assumed eq ""} {
        set assumed 15
    }
    set in [open $path]
    set text [::read $in]
    close $in
    set nets [inner $text]
    foreach pair $nets {
        puts [format "%-10s %6.2f fF" {*}$pair]
    }
    lassign [lindex $nets 0] net value
    puts [format "largest inner net: %s %.2f fF against %.1f fF assumed" $net $value $assumed]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {netcap::main $argv} message]} {
        puts stderr "netcap: $message"
        exit 1
    }
}
