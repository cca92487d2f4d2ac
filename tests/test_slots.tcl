# ngspice slot limiter

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set limiter [file join $here .. sweeps bin ngspice]

# Stand-in simulator: marks itself running, notes the others beside it, and
# appends its name to the order file once it has a slot. It runs for longer
# than the limiter's half-second poll, because with 400 ms a waiting run
# sometimes found its slot only after the first run had ended, and the two
# never overlapped.
set simulator [makeFile {
    lassign $argv name folder status
    set mark [file join $folder running.[pid]]
    close [open $mark w]
    set out [open [file join $folder order] a]
    puts $out $name
    close $out
    set out [open [file join $folder seen.[pid]] w]
    puts -nonewline $out [llength [glob -nocomplain -directory $folder running.*]]
    close $out
    after 1500
    file delete $mark
    exit $status
} simulator.tcl]
set wrapper [makeFile "#!/bin/sh\nexec [info nameofexecutable] $simulator \"\$@\"\n" simulator.sh]
file attributes $wrapper -permissions 0755

# Start the limiter in the background with the given slots and priority
proc start {folder slots priority name {status 0}} {
    set env [list env SWEEP_SLOT_DIR=[file join $folder slots] SWEEP_NGSPICE=$::wrapper \
        SWEEP_SLOTS=$slots SWEEP_PRIORITY=$priority]
    return [open "|$env [list [info nameofexecutable] $::limiter $name $folder $status] 2>@1" r]
}

# Wait for the limiters and return their exit codes
proc finish {channels} {
    set codes {}
    foreach chan $channels {
        fconfigure $chan -blocking 1
        read $chan
        lappend codes [expr {[catch {close $chan} message options] ? [lindex [dict get $options -errorcode] 2] : 0}]
    }
    return $codes
}

proc most {folder} {
    tcl::mathfunc::max {*}[lmap path [glob -directory $folder seen.*] {viewFile $path}]
}

test slots-two {five runs on two slots never go three at once} -body {
    set folder [makeDirectory two]
    set channels {}
    foreach name {a b c d e} {
        lappend channels [start $folder 2 5 $name]
    }
    list [finish $channels] [most $folder]
} -result {{0 0 0 0 0} 2}

test slots-priority {a lower priority that asks later runs first} -body {
    set folder [makeDirectory priority]
    set first [start $folder 1 5 first]
    after 150
    set late [start $folder 1 5 late]
    after 150
    set urgent [start $folder 1 0 urgent]
    finish [list $first $late $urgent]
    split [string trim [viewFile [file join $folder order]]] \n
} -result {first urgent late}

test slots-status {the simulator's exit status is passed on} -body {
    set folder [makeDirectory status]
    finish [list [start $folder 2 5 a 3]]
} -result 3

test slots-garbled {a garbled priority fails before any run} -body {
    set folder [makeDirectory garbled]
    finish [list [start $folder 2 high a]]
} -result 1

test slots-unset {no slot folder fails} -body {
    set chan [open "|env -u SWEEP_SLOT_DIR SWEEP_NGSPICE=$::wrapper [list [info nameofexecutable] $::limiter a b 0] 2>@1" r]
    finish [list $chan]
} -result 1

cleanupTests
