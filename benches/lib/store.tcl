# Stored deck results

package require sha256

namespace eval store {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable folder [file join $root build characterise]

    # The kit's devices and standard cells come from the header's library, so
    # the header's text stands for them in a key.
    variable kit {^sky130_}

    # seconds between looks at a deck that another run is simulating
    variable poll 5
}

# Return a file's text
proc store::read_text {path} {
    if {![file readable $path]} {
        error "file $path is missing or unreadable"
    }
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# Return the lines of a netlist with continuations joined and comments dropped
proc store::lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trimright [regsub {\s\$.*$} $line {}]]
        if {[regexp {^\s*(\*|$)} $line]} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    return $lines
}

# Return the subcircuit that an X line instantiates: its last word before
# the first parameter
proc store::instance_of {line} {
    set words {}
    foreach word [regexp -all -inline {\S+} $line] {
        if {[string first = $word] >= 0 || [string tolower $word] eq "params:"} {
            break
        }
        lappend words $word
    }
    if {[llength $words] < 2} {
        error "instance line '$line' names no subcircuit"
    }
    return [string tolower [lindex $words end]]
}

# Return a dict of the subcircuits that a netlist text defines: name to
# {text instances}, where text holds the definition without comments. A
# definition nested in another is part of its text, and the instances that
# it satisfies there are dropped.
proc store::definitions {text} {
    set found [dict create]
    set depth 0
    foreach line [store::lines $text] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> word]} {
            if {$depth == 0} {
                set name [string tolower $word]
                set body {}
                set instances {}
                set local {}
            } else {
                lappend local [string tolower $word]
            }
            incr depth
        }
        if {$depth == 0} {
            continue
        }
        lappend body $line
        if {[regexp -nocase {^\s*x} $line]} {
            lappend instances [store::instance_of $line]
        }
        if {[regexp -nocase {^\s*\.ends\M} $line] && [incr depth -1] == 0} {
            if {[dict exists $found $name]} {
                error "subcircuit $name is defined twice"
            }
            set instances [lmap instance [lsort -unique $instances] {
                expr {$instance in $local ? [continue] : $instance}
            }]
            dict set found $name [list [join $body \n] $instances]
        }
    }
    if {$depth} {
        error "subcircuit $name has no .ends"
    }
    return $found
}

# Return the deck's top-level instances, outside subcircuits and control blocks
proc store::top_instances {text} {
    set instances {}
    set inside ""
    foreach line [store::lines $text] {
        if {[regexp -nocase {^\s*\.(subckt|control)\M} $line -> word]} {
            set inside [string tolower $word]
        } elseif {[regexp -nocase {^\s*\.(ends|endc)\M} $line]} {
            set inside ""
        } elseif {$inside eq "" && [regexp -nocase {^\s*x} $line]} {
            lappend instances [store::instance_of $line]
        }
    }
    return [lsort -unique $instances]
}

# Return the files that a deck's control block writes, by wrdata or write
proc store::outputs {text} {
    set files {}
    foreach line [store::lines $text] {
        if {[regexp -nocase {^\s*(wrdata|write)\s+(\S+)} $line -> command path]} {
            if {[file pathtype $path] ne "relative" || [string match *..* $path]} {
                error "the deck writes $path outside its own folder"
            }
            lappend files $path
        }
    }
    return [lsort -unique $files]
}

# Return the key of a deck: a hash of the corner's header, the deck's text
# with its run folder and included paths made neutral, and the text of every
# subcircuit that its instances reach through the included netlists
proc store::key {deck} {
    variable root
    variable kit
    set dir [file dirname [file normalize $deck]]
    set text [store::read_text $deck]
    set header [spice::header]

    # name each include by its role, and gather the definitions it brings
    set neutral {}
    set defined [dict create]
    set index 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> path]} {
            set path [file normalize [file join $dir $path]]
            if {$path eq [file normalize $header]} {
                set line ".include @header"
            } else {
                set line ".include @include[incr index]"
                foreach {name definition} [store::definitions [store::read_text $path]] {
                    if {[dict exists $defined $name]} {
                        error "subcircuit $name is defined in two files that $deck includes"
                    }
                    dict set defined $name $definition
                }
            }
        }
        lappend neutral $line
    }
    set neutral [string map [list $dir @run $root @root] [join $neutral \n]]

    # close the instances over the definitions, in the deck and in its includes
    set own [store::definitions $text]
    set waiting [store::top_instances $text]
    foreach {name definition} $own {
        lappend waiting {*}[lindex $definition 1]
    }
    set reached {}
    while {[llength $waiting]} {
        set name [lindex $waiting 0]
        set waiting [lrange $waiting 1 end]
        if {$name in $reached || [dict exists $own $name] || [regexp $kit $name]} {
            continue
        }
        if {![dict exists $defined $name]} {
            error "subcircuit $name, which $deck instantiates, is defined in no file that it includes"
        }
        lappend reached $name
        lappend waiting {*}[lindex [dict get $defined $name] 1]
    }

    set body "== header\n[store::read_text $header]\n== deck\n$neutral\n"
    foreach name [lsort $reached] {
        append body "== $name\n[lindex [dict get $defined $name] 0]\n"
    }
    return [sha2::sha256 -hex $body]
}

# Return the entry folder of a key
proc store::entry {key} {
    variable folder
    return [file join $folder decks $key]
}

# Copy a stored entry into a deck's folder, after checking every file
# against the entry's list
proc store::restore {key deck} {
    set entry [store::entry $key]
    set list [file join $entry files]
    if {[catch {store::read_text $list} text] || [catch {llength $text} count] || $count % 3 || $count == 0} {
        error "the stored entry $entry has no readable list of its files"
    }
    set dir [file dirname $deck]
    foreach {name size hash} $text {
        set path [file join $entry $name]
        if {![file isfile $path] || [file size $path] != $size
                || [sha2::sha256 -hex -filename $path] ne $hash} {
            error "the stored entry $entry is garbled: $name does not match its list"
        }
    }
    foreach {name size hash} $text {
        set target [expr {$name eq "log" ? "[file rootname $deck].log" : [file join $dir $name]}]
        file copy -force [file join $entry $name] $target
    }
}

# Store a deck's log and the files it wrote under its key
proc store::save {key deck} {
    set entry [store::entry $key]
    set draft $entry.[pid]
    file delete -force $draft
    file mkdir $draft
    set dir [file dirname $deck]
    set listed {}
    foreach {name source} [concat [list log [file rootname $deck].log] \
            [concat {*}[lmap name [store::outputs [store::read_text $deck]] {list $name [file join $dir $name]}]]] {
        if {![file isfile $source]} {
            error "deck [file tail $deck] did not write $name"
        }
        file mkdir [file dirname [file join $draft $name]]
        file copy $source [file join $draft $name]
        lappend listed $name [file size $source] [sha2::sha256 -hex -filename $source]
    }
    set out [open [file join $draft files] w]
    puts $out $listed
    close $out
    if {[file exists $entry]} {
        file delete -force $draft
        return
    }
    file rename $draft $entry
}

# Take a key's lock, or return the live run that holds it
proc store::lock {key} {
    set path [store::entry $key].lock
    file mkdir [file dirname $path]
    while 1 {
        if {![catch {open $path {WRONLY CREAT EXCL}} out]} {
            puts $out [pid]
            close $out
            return ""
        }
        set holder ""
        catch {set holder [string trim [store::read_text $path]]}
        if {[string is integer -strict $holder] && $holder != [pid] && [file exists /proc/$holder]} {
            return $holder
        }
        # the run that held it has ended without a result
        file delete $path
    }
}

proc store::unlock {key} {
    file delete [store::entry $key].lock
}

# Return the command that simulates one deck, as vcochar::run_all starts it
proc store::command {deck} {
    return [list [info nameofexecutable] $vcochar::script run $deck [file rootname $deck].log]
}

# Run decks as vcochar::run_all does, at most vcochar::jobs at once, and
# return their logs' text in order. A deck whose key is stored is taken from
# the store, and each deck that runs is stored as soon as it ends. A deck is
# locked only while it runs here, so two runs that need the same decks share
# them, and a deck that another run is simulating is waited for.
proc store::run {decks} {
    variable poll
    variable running
    variable failures
    set running 0
    set failures {}
    set keys [lmap deck $decks {store::key $deck}]
    set left [lsearch -all $decks *]
    set reused 0
    set simulated 0
    set told 0
    while 1 {
        set held 0
        foreach index $left {
            set deck [lindex $decks $index]
            set key [lindex $keys $index]
            if {[file isdirectory [store::entry $key]]} {
                store::restore $key $deck
                incr reused
                set left [lsearch -all -inline -not -exact $left $index]
                continue
            }
            if {$running >= $vcochar::jobs} {
                continue
            }
            if {[store::lock $key] ne ""} {
                incr held
                continue
            }
            if {[file isdirectory [store::entry $key]]} {
                store::unlock $key
                continue
            }
            set chan [open "|[store::command $deck] 2>@1" r]
            fconfigure $chan -blocking 0
            fileevent $chan readable [list store::finished $chan $deck $key]
            incr running
            incr simulated
            set left [lsearch -all -inline -not -exact $left $index]
            puts stderr "store: started [file tail $deck] ($simulated simulated, $reused taken from the store, of [llength $decks])"
        }
        if {![llength $left] && !$running} {
            break
        }
        if {$held && !$told} {
            puts "store: waiting for $held deck(s) that another run is simulating"
            set told 1
        }
        set timer [after [expr {int(1000 * $poll)}] {set ::store::wake timer}]
        vwait ::store::wake
        after cancel $timer
    }
    if {[llength $failures]} {
        error "[llength $failures] run(s) failed:\n[join $failures \n]"
    }
    puts "store: [llength $decks] deck(s), $reused taken from the store, $simulated simulated"
    return [lmap deck $decks {store::read_text [file rootname $deck].log}]
}

# Store a deck that has ended, or record its failure
proc store::finished {chan deck key} {
    variable running
    variable failures
    append ::store::output($chan) [read $chan]
    if {![eof $chan]} {
        return
    }
    fconfigure $chan -blocking 1
    if {[catch {close $chan} message]} {
        lappend failures "[file tail $deck]: [string trim $::store::output($chan)] $message"
    } elseif {[catch {store::save $key $deck} message]} {
        lappend failures "[file tail $deck]: $message"
    }
    store::unlock $key
    unset ::store::output($chan)
    incr running -1
    set ::store::wake done
}
