#!/usr/bin/env tclsh
# Test runner

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}

# Record the counts that tcltest reports from a test file
proc Report {total pass skip fail args} {
    set ::report [list $total $pass $skip $fail]
}

# Turn exit in a test file into an error the runner can read
proc Exit {{code 0}} {
    return -code error -errorcode [list TESTFILE EXIT $code] "test file called exit $code"
}

set files [lsort [glob -nocomplain -directory $here test_*.tcl]]
if {[llength $files] == 0} {
    puts "no test files in $here"
    incr failed
}

foreach file $files {
    set name [file tail $file]
    puts "== $name"
    flush stdout

    # Run each file in its own interpreter so that files cannot disturb each other
    set child [interp create]
    $child eval [list set argv $argv]
    $child eval [list set argc [llength $argv]]
    $child eval {
        package require tcltest 2
        tcltest::configure -verbose {body pass skip error}
    }
    $child eval [list tcltest::configure {*}$argv]
    interp alias $child ::tcltest::ReportToParent {} Report
    $child hide exit
    interp alias $child exit {} Exit

    set ::report {}
    set status [catch {$child eval [list source $file]} message options]
    if {$status && [lrange [dict get $options -errorcode] 0 1] eq {TESTFILE EXIT}
            && [lindex [dict get $options -errorcode] 2] == 0} {
        set status 0
    }

    # Read the counts directly when the file never called cleanupTests
    if {$::report eq ""} {
        set counts [$child eval {array get ::tcltest::numTests}]
        set ::report [list [dict get $counts Total] [dict get $counts Passed] \
            [dict get $counts Skipped] [dict get $counts Failed]]
    }
    interp delete $child

    # Count a file that stopped early or ran nothing as one failure
    lassign $::report total pass skip fail
    if {$status} {
        puts "$name stopped: $message"
        lappend broken $name
        incr fail
    } elseif {$total == 0} {
        puts "$name ran no tests"
        lappend broken $name
        incr fail
    }
    incr passed $pass
    incr failed $fail
    puts "$name: total $total, passed $pass, skipped $skip, failed $fail"
    flush stdout
}

if {[llength $broken]} {
    puts "files that did not complete: [join $broken {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
