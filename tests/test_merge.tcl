# Merging the parallel units of an extraction

package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. layout merge.tcl]
set cases [file join $here cases]

proc case_text {name} {
    return [viewFile $name $::cases]
}

proc merged_lines {name} {
    lassign [merge::netlist [case_text $name]] text
    regexp -all -inline -line {^X.*$} $text
}

test merge-1 {units in parallel, one drawn the other way round, become one instance with their diffusion summed} -body {
    lindex [merged_lines merge_units.spice] 1
} -result {X0 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.666667 pd=2.66667 as=2.33333 ps=6.66667 w=2 l=0.15 m=3 mult=3}

test merge-2 {a shorted dummy is dropped, other gates and widths stay apart, a resistor passes} -body {
    lassign [merge::netlist [case_text merge_units.spice]] text units instances dummies
    list $units $instances $dummies [lsort [lmap line [merged_lines merge_units.spice] {lindex $line 0}]]
} -result {6 3 1 {X0 X4 X5 X6}}

test merge-3 {a single unit keeps its own sizes and gets no multiplier} -body {
    lindex [merged_lines merge_units.spice] 2
} -result {X4 y b vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.15}

test merge-4 {capacitors pass as written} -body {
    lassign [merge::netlist [case_text merge_units.spice]] text
    regexp -all -inline -line {^C.*$} $text
} -result {{Cw0 y vss 1.5e-15}}

test merge-5 {a garbled parameter fails} -body {
    merge::netlist [case_text merge_garbled.spice]
} -returnCodes error -match glob -result {*unparsed parameter 'pd8'*}

test merge-6 {a netlist cut before its end fails} -body {
    merge::netlist [case_text merge_open.spice]
} -returnCodes error -match glob -result {*no .ends*}

test merge-7 {a transistor already multiplied fails} -body {
    merge::netlist [string map {"w=1 l=0.15" "w=1 l=0.15 m=2"} [case_text merge_units.spice]]
} -returnCodes error -match glob -result {*already multiplied (m)*}

test merge-8 {a netlist with no transistor fails} -body {
    merge::netlist ".subckt cell a vss\nCw0 a vss 1f\n.ends cell\n"
} -returnCodes error -match glob -result {*no transistor*}

cleanupTests
