# One characterisation a corner, shared by the benches that fit the model

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. model model.tcl]
set cases [file join $here cases]

# Stand-in for the simulations: counts its calls and returns a small dict
set made 0
rename model::characterise model::characterise_simulated
proc model::characterise {dir {references ""} {start 1}} {
    incr ::made
    if {[info exists ::fail_next] && $::fail_next} {
        set ::fail_next 0
        error "a deck failed"
    }
    return [dict create admittance {} references $references start $start call $::made]
}

# Run a body with a fresh store, a corner header and a cells netlist
proc with_store {body} {
    set saved [array get ::env]
    foreach name [array names ::env *HEADER] {
        unset ::env($name)
    }
    set ::env(PLL_HEADER) [file join $::cases model_header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $::cases cells_load.spice]
    set model::store [file join [makeDirectory store] [incr ::stores]]
    set ::made 0
    set status [catch {uplevel 1 $body} result]
    array unset ::env
    array set ::env $saved
    return -code $status $result
}

test shared-1 {the second run at a corner reads the first one's result} -body {
    with_store {
        set first [model::characterised [makeDirectory a]]
        set second [model::characterised [makeDirectory b]]
        list $::made [dict get $first call] [dict get $second call] [dict get $second references]
    }
} -result {1 1 1 {98.5e6 100e6 101.5e6}}

test shared-2 {other references or another start band make their own} -body {
    with_store {
        model::characterised [makeDirectory a]
        model::characterised [makeDirectory a] {100e6} 0
        model::characterised [makeDirectory a] {} 0
        set ::made
    }
} -result 3

test shared-3 {another corner header makes its own} -body {
    with_store {
        model::characterised [makeDirectory a]
        set ::env(PLL_HEADER) [file join $::cases model_header_bare.spice]
        model::characterised [makeDirectory a]
        set ::made
    }
} -result 2

test shared-4 {a lock left by a process that has ended is taken over} -body {
    with_store {
        set key [model::characterisation_key [makeDirectory a] $model::references 1]
        file mkdir [file join $model::store $key]
        set out [open [file join $model::store $key lock] w]
        puts $out 999999999
        close $out
        set measured [model::characterised [makeDirectory a]]
        list $::made [file exists [file join $model::store $key lock]] [dict get $measured call]
    }
} -result {1 0 1}

test shared-5 {a failed characterisation fails, leaves no lock, and the next run makes it} -body {
    with_store {
        set ::fail_next 1
        set failed [catch {model::characterised [makeDirectory a]} message]
        set key [model::characterisation_key [makeDirectory a] $model::references 1]
        set locked [file exists [file join $model::store $key lock]]
        set measured [model::characterised [makeDirectory a]]
        list $failed $message $locked [dict get $measured call]
    }
} -result {1 {a deck failed} 0 2}

test shared-6 {a garbled stored result fails} -body {
    with_store {
        set key [model::characterisation_key [makeDirectory a] $model::references 1]
        file mkdir [file join $model::store $key]
        set out [open [file join $model::store $key measured.dict] w]
        puts $out "admittance \{ unclosed"
        close $out
        model::characterised [makeDirectory a]
    }
} -returnCodes error -match glob -result {*not a whole measured dict*}

test shared-7 {comments in the cells netlist do not change the key, a device line does} -body {
    with_store {
        set dir [makeDirectory a]
        set base [model::characterisation_key $dir {100e6} 1]
        set text [viewFile [file join $::cases cells_load.spice]]
        set commented [makeFile "* The cells of another bench\n$text" cells_commented.spice]
        set changed [makeFile "$text\nCextra x 0 1f" cells_changed.spice]
        set ::env(SIGNOFF_NETLIST) $commented
        set same [expr {[model::characterisation_key $dir {100e6} 1] eq $base}]
        set ::env(SIGNOFF_NETLIST) $changed
        set other [expr {[model::characterisation_key $dir {100e6} 1] ne $base}]
        list $same $other
    }
} -result {1 1}

cleanupTests
