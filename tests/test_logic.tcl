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

cleanupTests
