# Deck runner of the benches

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib vcochar.tcl]

# The real command, before the stand-in below replaces it
test runner-mode-none {a child run takes no compatibility mode unless the bench sets one} -body {
    lrange [vcochar::command runs/a.spice] end-2 end
} -result {runs/a.spice runs/a.log {}}

test runner-mode-hsa {a child run takes the mode that the bench sets} -body {
    set vcochar::behaviour hsa
    lrange [vcochar::command runs/a.spice] end-2 end
} -cleanup {
    set vcochar::behaviour ""
} -result {runs/a.spice runs/a.log hsa}

# Stand-in for ngspice: a child that marks itself running, notes how many
# others run beside it, writes the number from its deck into its log, and
# fails where the deck says so
set simulator [makeFile {
    lassign $argv deck folder
    set mark [file join $folder running.[pid]]
    close [open $mark w]
    set beside [llength [glob -nocomplain -directory $folder running.*]]
    set out [open [file join $folder seen.[pid]] w]
    puts -nonewline $out $beside
    close $out
    after 300
    set in [open $deck]
    set text [read $in]
    close $in
    file delete $mark
    if {[string match *fail* $text]} {
        puts "a deck failed"
        exit 1
    }
    if {[string match *silent* $text]} {
        exit 0
    }
    set out [open [file rootname $deck].log w]
    puts -nonewline $out "value = [string trim $text]\n"
    close $out
} simulator.tcl]

proc vcochar::command {deck} {
    return [list [info nameofexecutable] $::simulator $deck $::folder]
}

# Write decks holding the given texts, and return their paths
proc decks {name texts} {
    set dir [makeDirectory $name]
    set ::folder [makeDirectory $name.marks]
    set paths {}
    set index 0
    foreach text $texts {
        lappend paths [spice::write [file join $dir deck[incr index].spice] $text]
    }
    return $paths
}

# Return the most runs that any stand-in saw at once
proc most {} {
    set counts [lmap path [glob -directory $::folder seen.*] {viewFile $path}]
    return [tcl::mathfunc::max {*}$counts]
}

test runner-order {logs come back in deck order} -body {
    set vcochar::jobs 3
    lmap text [vcochar::run_all [decks order {7.5 -2 3}]] {string trim $text}
} -result {{value = 7.5} {value = -2} {value = 3}}

test runner-jobs-two {at most two decks run at once with two jobs} -body {
    set vcochar::jobs 2
    vcochar::run_all [decks two {1 2 3 4 5}]
    most
} -result 2

test runner-jobs-one {one deck at a time with one job} -body {
    set vcochar::jobs 1
    vcochar::run_all [decks one {1 2 3}]
    most
} -result 1

test runner-failure {a failed deck fails the run and is named} -body {
    set vcochar::jobs 2
    vcochar::run_all [decks failure {1 fail 3}]
} -returnCodes error -match glob -result {1 run(s) failed:*deck2.spice*}

test runner-no-log {a deck that leaves no log fails the run} -body {
    set vcochar::jobs 2
    vcochar::run_all [decks silent {1 silent}]
} -returnCodes error -match glob -result {*deck2.log*}

# Set PLL_JOBS for one test, or clear it
proc jobs_from {value} {
    if {$value eq ""} {
        unset -nocomplain ::env(PLL_JOBS)
    } else {
        set ::env(PLL_JOBS) $value
    }
}

test parallel-own {the bench's own count stands without PLL_JOBS} -body {
    jobs_from ""
    vcochar::parallel 3
} -result 3

test parallel-lower {PLL_JOBS lowers the count} -body {
    jobs_from 2
    list [vcochar::parallel 3] $vcochar::jobs
} -result {2 2} -cleanup {jobs_from ""}

test parallel-higher {PLL_JOBS never raises the count} -body {
    jobs_from 8
    vcochar::parallel 2
} -result 2 -cleanup {jobs_from ""}

test parallel-garbled {a garbled PLL_JOBS fails} -body {
    jobs_from two
    vcochar::parallel 3
} -returnCodes error -match glob -result {PLL_JOBS must be*} -cleanup {jobs_from ""}

test parallel-zero {PLL_JOBS of zero fails} -body {
    jobs_from 0
    vcochar::parallel 3
} -returnCodes error -match glob -result {PLL_JOBS must be*} -cleanup {jobs_from ""}

cleanupTests
