# Readers of the phase-noise decks

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. model model.tcl]
set cases [file join $here cases]

# Return rising crossings of a tank at a period with a phase step after a
# time (rad, positive for a lead) and a creeping period
proc crossings {period count {kick Inf} {step 0.0} {creep 0.0}} {
    set pi [expr {acos(-1)}]
    set times {}
    for {set n 0} {$n < $count} {incr n} {
        set time [expr {$n * $period + 0.5 * $creep * $n * $n}]
        if {$time > $kick} {
            set time [expr {$time - $step / (2 * $pi) * $period}]
        }
        lappend times $time
    }
    return $times
}

test kick-lead {a lead of 5 mrad a quarter cycle after a crossing reads as +5 mrad at phase pi/2} -body {
    set period 312.5e-12
    set kick [expr {40.25 * $period}]
    set steps [model::kick_steps [crossings $period 80 $kick 0.005] [list [list $kick 1e-14]] 3.2e9 3 5]
    lassign [lindex $steps 0] phase step
    list [format %.4f $phase] [format %.5f $step]
} -result {1.5708 0.00500}

test kick-lag {a lag reads as a negative step, with a creeping period} -body {
    set period 312.5e-12
    set kick [expr {40.75 * $period}]
    set steps [model::kick_steps [crossings $period 80 $kick -0.003 1e-15] [list [list $kick 1e-14]] 3.2e9 3 5]
    lassign [lindex $steps 0] phase step
    list [format %.1f $phase] [format %.5f $step]
} -result {4.7 -0.00300}

test kick-two {two kicks share the crossings between them} -body {
    set period 312.5e-12
    set first [expr {30.1 * $period}]
    set second [expr {38.6 * $period}]
    set times [crossings $period 60 $first 0.002]
    set late [lmap time $times {expr {$time > $second ? $time + 0.001 / (2 * acos(-1)) * $period : $time}}]
    set steps [model::kick_steps $late [list [list $first 1e-14] [list $second 1e-14]] 3.2e9 3 5]
    lmap step $steps {format %.4f [lindex $step 1]}
} -result {0.0020 -0.0010}

test kick-too-close {kicks closer than the settling leave no step to read} -body {
    set period 312.5e-12
    model::kick_steps [crossings $period 60] [list [list [expr {30.1 * $period}] 1e-14] [list [expr {33.1 * $period}] 1e-14]] 3.2e9 3 5
} -returnCodes error -match glob -result {*too few cycles*}

test kick-no-run {a run that stops at the kick has no crossings after it} -body {
    set period 312.5e-12
    model::kick_steps [crossings $period 42] [list [list [expr {40.3 * $period}] 1e-14]] 3.2e9 3 5
} -returnCodes error -match glob -result {*crossings*}

test kick-garbled {a crossing that is not a number fails} -body {
    model::kick_steps {1e-9 x 2e-9} {{1.5e-9 1e-14}} 3.2e9 3 5
} -returnCodes error -match glob -result {*}

test noise-table {a noise table gives squared densities by device and the total} -body {
    set densities [model::noise_table [file join $cases noise_table.data]]
    list [format %.3e [dict get $densities total]] [format %.3e [dict get $densities xvco.xmn1]] [dict exists $densities xvco.xmn1.id]
} -result {4.000e-22 1.000e-24 0}

test noise-table-missing {a missing noise table fails} -body {
    model::noise_table [file join $cases noise_absent.data]
} -returnCodes error -match glob -result {*missing*}

test noise-table-garbled {a noise table with a word for a number fails} -body {
    model::noise_table [file join $cases noise_table_garbled.data]
} -returnCodes error -match glob -result {*gives*}

test noise-table-component {a nan in a component that is not read leaves the totals} -body {
    set densities [model::noise_table [file join $cases noise_table_component_nan.data]]
    format %.3e [dict get $densities xvco.xsb2]
} -result {1.000e-24}

test line-fit {a line through exact points} -body {
    lmap value [model::line_fit {0 1 2 3} {1 3 5 7}] {format %.6f $value}
} -result {1.000000 2.000000}

test solve {a 3 by 3 system that needs a pivot} -body {
    lmap value [model::solve {{0 1 1} {1 0 1} {1 1 0}} {5 4 3}] {format %.6f $value}
} -result {1.000000 2.000000 3.000000}

test coil {the coil's pi model gives 1.5 nH and Q = 10 at 3.2 GHz} -body {
    lmap value [model::coil 3.2e9] {format %.4g $value}
} -result {1.5e-09 10}

# An ISF of 20 kicks and a check kick, each step b sin(phase) per unit charge
proc isf_kicks {slope} {
    set pi [expr {acos(-1)}]
    set steps {}
    set kicks {}
    for {set k 0} {$k <= 20} {incr k} {
        set phase [expr {2 * $pi * ($k % 20 + 0.5) / 20}]
        set charge [expr {$k == 20 ? 2e-14 : 1e-14}]
        lappend steps [list $phase [expr {[apply $slope $phase] * $charge}] 3.125e-10]
        lappend kicks [list [expr {$k * 3e-9}] $charge]
    }
    return [list $steps $kicks]
}
proc transfers {differential common} {
    set pi [expr {acos(-1)}]
    set result {}
    for {set k 0} {$k < 12} {incr k} {
        set phase [expr {2 * $pi * $k / 12}]
        lappend result [list $phase [apply $differential $phase] [apply $common $phase]]
    }
    return $result
}
set sine {{phase} {expr {1e12 * sin($phase)}}}
set flat {{phase} {expr {1e12}}}
set none {{phase} {expr {0.0}}}

test push-isf-odd {an odd ISF against an odd transfer gives b h / 2 pi, within the interpolation} -body {
    lassign [isf_kicks $sine] steps kicks
    set result [model::isf_pushing $steps $kicks [transfers {{phase} {expr {0.5 * sin($phase)}}} $none]]
    set expected [expr {1e12 * 0.5 / (2 * acos(-1))}]
    expr {abs([dict get $result differential] / $expected - 1) < 0.02}
} -result 1

test push-isf-sign {the transfer's sign carries into the pushing} -body {
    lassign [isf_kicks $sine] steps kicks
    set result [model::isf_pushing $steps $kicks [transfers {{phase} {expr {-0.5 * sin($phase)}}} $none]]
    expr {[dict get $result differential] < 0}
} -result 1

test push-isf-common {a flat ISF sees only the common-mode transfer} -body {
    lassign [isf_kicks $flat] steps kicks
    set result [model::isf_pushing $steps $kicks [transfers $flat {{phase} {expr {0.25}}}]]
    list [format %.3g [dict get $result differential]] [format %.4g [dict get $result total]]
} -result [list 0 [format %.4g [expr {2e12 * 0.25 / (2 * acos(-1))}]]]

test push-isf-few {three bias points are too few} -body {
    lassign [isf_kicks $sine] steps kicks
    model::isf_pushing $steps $kicks [lrange [transfers $sine $none] 0 2]
} -returnCodes error -match glob -result {*not 4 or more*}

test push-isf-garbled {a word for a transfer fails} -body {
    lassign [isf_kicks $sine] steps kicks
    set bad [transfers $sine $none]
    lset bad 3 1 abc
    model::isf_pushing $steps $kicks $bad
} -returnCodes error -match glob -result {*number*}

test push-transfers-missing {a bias point without its transfer fails} -body {
    model::push_transfers "push_diff_0 = 0.1\npush_common_0 = 0.2\n" {{0 0.9 0.5} {1 0.8 0.6}}
} -returnCodes error -match glob -result {*push_diff_1*}

test pair-model-ip {the VCO's pair model is read from the cells as drawn} -body {
    model::pair_model [file join $here .. ip vco.spice]
} -result sky130_fd_pr__pfet_01v8_lvt

test pair-model-standard {a standard-threshold pair reads as such} -setup {
    set path [makeFile ".subckt other a b\nXMP1 a b top top sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35\n.ends other\n.subckt vco lp ln top\nXMP1 lp ln top top sky130_fd_pr__pfet_01v8 w=1 l=0.15\n.ends vco\n" pair_standard.spice]
} -body {
    model::pair_model $path
} -cleanup {
    removeFile pair_standard.spice
} -result sky130_fd_pr__pfet_01v8

test pair-model-missing {a missing cell netlist fails} -body {
    model::pair_model [file join $cases no_such_cells.spice]
} -returnCodes error -match glob -result {*missing or unreadable*}

test pair-model-no-vco {cells without the VCO fail} -body {
    model::pair_model [file join $cases cells_load.spice]
} -returnCodes error -match glob -result {*no vco subcircuit*}

test pair-model-no-pair {a VCO without its pair device fails} -setup {
    set path [makeFile "\n.subckt vco lp ln top\nXMN1 lp ln 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\n.ends vco\n" pair_none.spice]
} -body {
    model::pair_model $path
} -cleanup {
    removeFile pair_none.spice
} -returnCodes error -match glob -result {*no kit device XMP1*}

cleanupTests
