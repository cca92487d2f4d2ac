# Logic flow report readers

package require tcltest
namespace import tcltest::*
set argv0 test
source [file join [file dirname [file normalize [info script]]] .. benches flow.tcl]

proc case_path {name} {
    return [file join [file dirname [file normalize [info script]]] cases $name]
}

proc case_text {name} {
    return [flow::read_report [case_path $name]]
}

test slack-1 {setup below hold gives the setup slack, kept negative} -body {
    flow::slack [case_text flow_slack_setup.rpt]
} -result {setup -0.1596 hold 0.2811 worst -0.1596}

test slack-2 {hold below setup gives the hold slack} -body {
    flow::slack [case_text flow_slack_hold.rpt]
} -result {setup 4.5004 hold 0.1064 worst 0.1064}

test slack-3 {the order of the two lines does not matter} -body {
    set lines [split [string trim [case_text flow_slack_hold.rpt]] \n]
    set text [join [concat [lrange $lines 0 end-2] [lreverse [lrange $lines end-1 end]]] \n]
    dict get [flow::slack $text] worst
} -result 0.1064

test slack-4 {a slack with a unit after it fails} -body {
    flow::slack [case_text flow_slack_garbled.rpt]
} -returnCodes error -result {unreadable slack line 'worst slack max -0.1596 ns'}

test slack-5 {a report without the hold line fails} -body {
    flow::slack [string map {{worst slack min 0.1064} {}} [case_text flow_slack_hold.rpt]]
} -returnCodes error -result {no worst slack min line}

test slack-6 {two setup lines fail} -body {
    flow::slack "[case_text flow_slack_setup.rpt]worst slack max 1.0\n"
} -returnCodes error -result {two worst slack max lines}

test report-1 {a missing report fails} -body {
    flow::read_report [case_path flow_missing.rpt]
} -returnCodes error -match glob -result {missing report *flow_missing.rpt}

test route-1 {DRC violations are counted and agree with the log} -body {
    flow::route_drc [case_text flow_route_drc.rpt] [case_text flow_route.log]
} -result 2

test route-2 {an empty report with a last count of zero reads zero} -body {
    flow::route_drc "" "\[INFO DRT-0199\]   Number of violations = 4.\n\[INFO DRT-0199\]   Number of violations = 0.\n"
} -result 0

test route-3 {a report that disagrees with the log fails} -body {
    flow::route_drc "" [case_text flow_route.log]
} -returnCodes error -result {the DRC report holds 0 violations, the log 2}

test route-4 {a garbled DRC report fails} -body {
    flow::route_drc [case_text flow_route_garbled.rpt] [case_text flow_route.log]
} -returnCodes error -result {unreadable DRC report line 'violation Metal Spacing'}

test route-5 {a log cut before its count fails} -body {
    flow::route_drc "" [case_text flow_route_cut.log]
} -returnCodes error -result {no violation count in the detailed route log}

test antenna-1 {the last antenna check counts} -body {
    flow::antennas [case_text flow_route.log]
} -result {nets 0 pins 2}

test antenna-2 {a log without an antenna check fails} -body {
    flow::antennas [case_text flow_route_cut.log]
} -returnCodes error -result {no antenna check in the detailed route log}

test drc-1 {KLayout items are counted} -body {
    flow::klayout_drc [case_text flow_drc.lyrdb]
} -result 2

test drc-2 {a clean database reads zero} -body {
    flow::klayout_drc "<?xml version=\"1.0\"?>\n<report-database>\n <items>\n </items>\n</report-database>\n"
} -result 0

test drc-3 {a cut database fails} -body {
    flow::klayout_drc [case_text flow_drc_cut.lyrdb]
} -returnCodes error -result {the DRC report database is cut or not one}

test cells-1 {cells and area leave the fillers out} -body {
    flow::cells [case_text flow_report.log]
} -result {cells 1912 area_um2 15442.3}

test cells-2 {a row without its area fails} -body {
    flow::cells [case_text flow_report_garbled.log]
} -returnCodes error -result {unreadable cell type line '  Sequential cell                         207'}

test cells-3 {a report without the table fails} -body {
    flow::cells [case_text flow_slack_setup.rpt]
} -returnCodes error -result {no cell type report}

test run-1 {a step that exits non-zero fails with its name} -body {
    flow::run synth [file join [temporaryDirectory] flow_run.log] tclsh << {exit 3}
} -cleanup {
    file delete [file join [temporaryDirectory] flow_run.log]
} -returnCodes error -match glob -result {synth failed (exit 3), see *flow_run.log}

cleanupTests
