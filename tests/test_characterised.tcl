# Deck store shared by the benches that characterise the blocks

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib vcochar.tcl]
set cases [file join $here cases]

# Stand-in for ngspice: a child that counts its runs in a file, writes a log
# and a wave, and fails once where a flag file stands
set simulator [makeFile {
    lassign $argv deck counter flag
    set count 1
    if {[file exists $counter]} {
        set in [open $counter]
        set count [expr {[read $in] + 1}]
        close $in
    }
    set out [open $counter w]
    puts -nonewline $out $count
    close $out
    if {[file exists $flag]} {
        file delete $flag
        puts "a deck failed"
        exit 1
    }
    set dir [file dirname $deck]
    set in [open $deck]
    set text [read $in]
    close $in
    foreach {-> name} [regexp -all -inline -line {^wrdata\s+(\S+)} $text] {
        set out [open [file join $dir $name] w]
        puts -nonewline $out "time v(out)\n0 $count\n"
        close $out
    }
    set out [open [file rootname $deck].log w]
    puts -nonewline $out "run = $count\n"
    close $out
} simulator.tcl]
proc store::command {deck} {
    return [list [info nameofexecutable] $::simulator $deck $::counter $::flag]
}

# Return the number of decks that the stand-in has simulated
proc simulated {} {
    if {![file exists $::counter]} {
        return 0
    }
    return [viewFile $::counter]
}

# Write a deck in its own run folder, with the cells copied there
#   cells: netlist to copy; top: instance lines; returns the deck's path
proc deck {name {cells ""} {top ""}} {
    if {$cells eq ""} {
        set cells [file join $::cases store_cells.spice]
    }
    if {$top eq ""} {
        set top "Xstage in out vdd 0 stage\nXf out 0 filter"
    }
    set dir [makeDirectory $name]
    file copy -force $cells [file join $dir cells.spice]
    set text "* store test deck\n.include [spice::header]\n.include [file join $dir cells.spice]\n"
    append text "Vdd vdd 0 1.8\nVin in 0 pulse(0 1.8 1n 0.1n 0.1n 2n 5n)\n$top\n"
    append text ".control\ntran 10p 10n\necho \"run folder $dir\"\nwrdata wave.data v(out)\n.endc\n.end\n"
    return [spice::write [file join $dir deck.spice] $text]
}

# Return the cells netlist with one line replaced, written to a scratch file
proc edited {name from to} {
    set text [viewFile [file join $::cases store_cells.spice]]
    set index [string first $from $text]
    if {$index < 0} {
        error "line '$from' is not in the cells netlist"
    }
    set text [string replace $text $index [expr {$index + [string length $from] - 1}] $to]
    return [makeFile $text $name]
}

# Run a body with the test header and a fresh store
proc with_store {body} {
    set saved [array get ::env]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        unset -nocomplain ::env($name)
    }
    set ::env(PLL_HEADER) [file join $::cases store_header.spice]
    set store::folder [file join [makeDirectory store] [incr ::stores]]
    set store::poll 0.1
    set ::counter [file join $store::folder count]
    set ::flag [file join $store::folder fail]
    file mkdir $store::folder
    set status [catch {uplevel 1 $body} result]
    array unset ::env
    array set ::env $saved
    return -code $status $result
}

test key-1 {a deck's key does not depend on its run folder} -body {
    with_store {
        expr {[store::key [deck a]] eq [store::key [deck b]]}
    }
} -result 1

test key-2 {changing a subcircuit that the deck reaches changes the key} -body {
    with_store {
        set base [store::key [deck a]]
        set nested [store::key [deck b [edited pair.spice "w=2 l=0.15\nXM2" "w=4 l=0.15\nXM2"]]]
        set local [store::key [deck c [edited cap.spice "w=10 l=10" "w=10 l=5"]]]
        set filter [store::key [deck d [edited filter.spice "w=50 l=50" "w=50 l=25"]]]
        list [expr {$nested ne $base}] [expr {$local ne $base}] [expr {$filter ne $base}]
    }
} -result {1 1 1}

test key-3 {changing a subcircuit that the deck does not reach, or a comment, keeps the key} -body {
    with_store {
        set base [store::key [deck a]]
        set spare [store::key [deck b [edited spare.spice "w=1 l=1" "w=8 l=1"]]]
        set comment [store::key [deck c [edited comment.spice "\$ C1" "\$ the zero's capacitor"]]]
        set unreached [store::key [deck d "" "Xstage in out vdd 0 stage"]]
        set filtered [store::key [deck e [edited filter_only.spice "w=50 l=50" "w=50 l=25"] "Xstage in out vdd 0 stage"]]
        list [expr {$spare eq $base}] [expr {$comment eq $base}] [expr {$filtered eq $unreached}] [expr {$unreached ne $base}]
    }
} -result {1 1 1 1}

test key-4 {another corner header changes the key} -body {
    with_store {
        set base [store::key [deck a]]
        set ::env(PLL_HEADER) [file join $::cases model_header.spice]
        expr {[store::key [deck b]] ne $base}
    }
} -result 1

test key-5 {a subcircuit that no included file defines fails} -body {
    with_store {
        store::key [deck a "" "Xstage in out vdd 0 stage\nXbuf out 0 buffer"]
    }
} -returnCodes error -match glob -result {subcircuit buffer, which * instantiates, is defined in no file that it includes}

test key-6 {an instance's subcircuit is its last word before the parameters} -body {
    list [store::instance_of "XM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15"] \
        [store::instance_of "Xlf vtune 0 LF"] [store::instance_of "Xa a b sub params: k=2"]
} -result {sky130_fd_pr__nfet_01v8 lf sub}

test key-7 {an instance line without a subcircuit fails} -body {
    store::instance_of "Xlonely w=1"
} -returnCodes error -match glob -result {*names no subcircuit}

test outputs-1 {the files that a deck writes, and one outside its folder fails} -body {
    set found [store::outputs ".control\nwrdata pfd.data v(a)\nwrite raw.bin\n* wrdata old.data\n.endc\n"]
    set outside [catch {store::outputs ".control\nwrdata /tmp/pfd.data v(a)\n.endc\n"}]
    list $found $outside
} -result {{pfd.data raw.bin} 1}

test run-1 {a second run in another folder takes the log and the wave from the store} -body {
    with_store {
        set first [store::run [list [deck a]]]
        set second [store::run [list [deck b]]]
        list [simulated] $first $second [viewFile [file join [temporaryDirectory] b wave.data]]
    }
} -result {1 {{run = 1
}} {{run = 1
}} {time v(out)
0 1}}

test run-2 {only the deck whose subcircuit changed runs again, and the logs keep their order} -body {
    with_store {
        store::run [list [deck a] [deck b "" "Xstage in out vdd 0 stage"]]
        set cells [edited filter.spice "w=50 l=50" "w=50 l=25"]
        set texts [store::run [list [deck c $cells] [deck d $cells "Xstage in out vdd 0 stage"]]]
        list [simulated] $texts
    }
} -result {3 {{run = 3
} {run = 2
}}}

test run-3 {a garbled stored entry fails} -body {
    with_store {
        set key [store::key [deck a]]
        store::run [list [deck a]]
        spice::write [file join [store::entry $key] wave.data] "time v(out)\n0 7\n"
        store::run [list [deck b]]
    }
} -returnCodes error -match glob -result {*is garbled: wave.data does not match its list}

test run-4 {a stored entry without its list of files fails} -body {
    with_store {
        set key [store::key [deck a]]
        store::run [list [deck a]]
        spice::write [file join [store::entry $key] files] "log 12"
        store::run [list [deck b]]
    }
} -returnCodes error -match glob -result {*has no readable list of its files}

test run-5 {a failed run stores nothing and leaves no lock, and the next run simulates it} -body {
    with_store {
        spice::write $::flag ""
        set failed [catch {store::run [list [deck a]]} message]
        set key [store::key [deck a]]
        set left [list [file exists [store::entry $key]] [file exists [store::entry $key].lock]]
        list $failed [string match "*deck.spice: a deck failed*" $message] $left [store::run [list [deck b]]]
    }
} -result {1 1 {0 0} {{run = 2
}}}

test run-6 {a lock left by a process that has ended is taken over} -body {
    with_store {
        set key [store::key [deck a]]
        file mkdir [file join $store::folder decks]
        spice::write [store::entry $key].lock "999999999\n"
        list [store::run [list [deck a]]] [file exists [store::entry $key].lock]
    }
} -result {{{run = 1
}} 0}

test run-7 {a deck that another live run holds is waited for and taken from the store} -body {
    with_store {
        set key [store::key [deck a]]
        file mkdir [file join $store::folder decks]
        set source [makeDirectory other]
        spice::write [file join $source deck.spice] [viewFile [deck a]]
        spice::write [file join $source deck.log] "run = 41\n"
        spice::write [file join $source wave.data] "time v(out)\n0 41\n"

        # another process holds the lock, then stores its result
        set script [makeFile [join [list \
            [list source [file join $::here .. benches lib vcochar.tcl]] \
            [list set store::folder $store::folder] \
            "after 1000" \
            [list store::save $key [file join $source deck.spice]] \
            [list store::unlock $key]] \n] other.tcl]
        set child [exec [info nameofexecutable] $script &]
        spice::write [store::entry $key].lock "$child\n"
        set texts [store::run [list [deck b]]]
        list [simulated] $texts [viewFile [file join [temporaryDirectory] b wave.data]]
    }
} -result {0 {{run = 41
}} {time v(out)
0 41}}

test run-8 {decks run two at once still return their logs in deck order} -body {
    with_store {
        set saved $vcochar::jobs
        set vcochar::jobs 2
        set decks [list [deck a] [deck b "" "Xstage in out vdd 0 stage"] [deck c "" "Xf out 0 filter"]]
        set texts [store::run $decks]
        set vcochar::jobs $saved
        set again [lreverse [store::run [lreverse $decks]]]
        list [simulated] [llength [lsort -unique $texts]] [expr {$again eq $texts}]
    }
} -result {3 3 1}

cleanupTests
