# Logic bench readers

package require tcltest
namespace import tcltest::*
set argv0 test
source [file join [file dirname [file normalize [info script]]] .. benches logic.tcl]

proc case_text {name} {
    set in [open [file join [file dirname [file normalize [info script]]] cases $name]]
    set text [read $in]
    close $in
    return $text
}

test verdict-1 {a passing case reads pass} -body {
    logic::verdict [case_text logic_pass.txt] stop_low
} -result pass

test verdict-2 {a failing case reads fail} -body {
    logic::verdict [case_text logic_fail.txt] ref_110
} -result fail

test verdict-3 {a verdict under another name fails} -body {
    logic::verdict [case_text logic_pass.txt] stop_high
} -returnCodes error -result {verdict for 'stop_low' in the run of 'stop_high'}

test verdict-4 {a garbled verdict fails} -body {
    logic::verdict [case_text logic_garbled.txt] fb_sweep
} -returnCodes error -match glob -result {unreadable verdict line*}

test verdict-5 {a run cut before its verdict fails} -body {
    logic::verdict [case_text logic_cut.txt] fb_late
} -returnCodes error -result {no verdict for 'fb_late'}

test verdict-6 {two verdicts fail} -body {
    set text "[case_text logic_fail.txt]verdict ref_110 pass (0 of 5 checks failed)\n"
    logic::verdict $text ref_110
} -returnCodes error -result {two verdicts for 'ref_110'}

test unknown-1 {unknown bits are read as printed} -body {
    logic::unknown_bits [case_text reset_two.txt]
} -result 2

test unknown-2 {a garbled count fails} -body {
    logic::unknown_bits [case_text reset_garbled.txt]
} -returnCodes error -match glob -result {unreadable count line*}

test unknown-3 {a missing count fails} -body {
    logic::unknown_bits [case_text logic_pass.txt]
} -returnCodes error -result {no unknown_bits line}

test run-1 {a command that exits non-zero fails} -body {
    logic::run tclsh << {exit 3}
} -returnCodes error -match glob -result {tclsh failed*}

test figures-1 {step figures are read as printed, in the order asked} -body {
    logic::figures [case_text logic_step.txt] {peak_ps wide_periods lol gated_us}
} -result {peak_ps 823.1 wide_periods 92 lol 0 gated_us 0.000}

test figures-2 {the order of the names sets the order of the figures} -body {
    logic::figures [case_text logic_band_end.txt] {gated_ns lol_us}
} -result {gated_ns 3.0 lol_us 2.590}

test figures-3 {a figure with a unit after its value fails} -body {
    logic::figures [case_text logic_step_garbled.txt] {peak_ps wide_periods lol gated_us}
} -returnCodes error -result {unreadable figure line 'figure peak_ps 167.6 ps'}

test figures-4 {a missing figure fails} -body {
    logic::figures [case_text logic_band_end.txt] {lol_us gated_ns peak_ps}
} -returnCodes error -result {no figure 'peak_ps'}

test figures-5 {a figure that the case does not promise fails} -body {
    logic::figures [case_text logic_step.txt] {peak_ps lol gated_us}
} -returnCodes error -result {unexpected figure 'wide_periods'}

test figures-6 {a figure printed twice fails} -body {
    logic::figures "[case_text logic_band_end.txt]figure lol_us 2.600\n" {lol_us gated_ns}
} -returnCodes error -result {two figures 'lol_us'}

test figures-7 {a run cut before its figures fails} -body {
    logic::figures [case_text logic_cut.txt] {lol_us gated_ns}
} -returnCodes error -result {no figure 'lol_us'}

test simulate-1 {a simulation that runs past its limit fails} -body {
    logic::simulate 1 tclsh << {after 5000}
} -returnCodes error -result {tclsh ran past its limit of 1 s}

test simulate-2 {a simulation that exits non-zero fails} -body {
    logic::simulate 10 tclsh << {exit 3}
} -returnCodes error -match glob -result {tclsh failed*}

test simulate-3 {a simulation's output is returned} -body {
    logic::simulate 10 tclsh << {puts "verdict x pass"}
} -result {verdict x pass}

cleanupTests
