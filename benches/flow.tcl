#!/usr/bin/env tclsh
# Logic flow on sky130hd

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # stock flow targets, run in this order
    variable stages {synth floorplan place cts route finish drc}

    # Liberty corner and extraction rules of each timing run
    variable corners {
        slow ss_100C_1v60 max
        fast ff_n40C_1v95 min
    }

    variable number {-?[0-9]+(?:\.[0-9]+)?}
}

# Read a report, failing plainly when the flow did not leave it
proc flow::read_report {path} {
    if {![file isfile $path]} {
        error "missing report $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# Read the worst setup and hold slack that report_worst_slack printed
proc flow::slack {text} {
    variable number
    set found [dict create]
    foreach line [split $text \n] {
        if {![string match "worst slack*" $line]} continue
        if {![regexp [string map [list NUMBER $number] {^worst slack (max|min) (NUMBER)$}] $line -> kind value]} {
            error "unreadable slack line '$line'"
        }
        if {[dict exists $found $kind]} {
            error "two worst slack $kind lines"
        }
        dict set found $kind $value
    }
    foreach kind {max min} {
        if {![dict exists $found $kind]} {
            error "no worst slack $kind line"
        }
    }
    set setup [dict get $found max]
    set hold [dict get $found min]
    return [dict create setup $setup hold $hold worst [expr {min($setup, $hold)}]]
}

# Count the violations in the detailed router's DRC report, and check the
# count against the last summary in its log
proc flow::route_drc {report log} {
    set count 0
    foreach line [split $report \n] {
        if {[string trim $line] eq ""} continue
        if {[regexp {^violation type: \S} $line]} {
            incr count
        } elseif {![regexp {^\s+(srcs:|bbox = )} $line]} {
            error "unreadable DRC report line '$line'"
        }
    }
    set summary [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = ([0-9]+)\.$} $log]
    if {$summary eq ""} {
        error "no violation count in the detailed route log"
    }
    set logged [lindex $summary end]
    if {$logged != $count} {
        error "the DRC report holds $count violations, the log $logged"
    }
    return $count
}

# Read the antenna nets and pins that the last check after routing found
proc flow::antennas {log} {
    set nets [regexp -all -inline -line {^\[INFO ANT-0002\] Found ([0-9]+) net violations\.$} $log]
    set pins [regexp -all -inline -line {^\[INFO ANT-0001\] Found ([0-9]+) pin violations\.$} $log]
    if {$nets eq "" || $pins eq ""} {
        error "no antenna check in the detailed route log"
    }
    return [dict create nets [lindex $nets end] pins [lindex $pins end]]
}

# Count the items of a KLayout report database
proc flow::klayout_drc {text} {
    if {![regexp {<report-database>.*</report-database>\s*$} $text]} {
        error "the DRC report database is cut or not one"
    }
    if {![regexp {<items>.*</items>|<items/>} $text]} {
        error "the DRC report database has no item list"
    }
    return [regexp -all {<item>} $text]
}

# Read the placed cells and their area, fillers left out, from the cell
# usage table of the final report
proc flow::cells {text} {
    variable number
    set start [string first "Cell type report:" $text]
    if {$start < 0} {
        error "no cell type report"
    }
    set pattern [string map [list NUMBER $number] {^  ([A-Za-z][A-Za-z -]*[a-z])\s+([0-9]+)\s+(NUMBER)$}]
    set rows [dict create]
    foreach line [lrange [split [string range $text $start end] \n] 1 end] {
        if {![regexp $pattern $line -> kind count area]} {
            error "unreadable cell type line '$line'"
        }
        dict set rows $kind [list $count $area]
        if {$kind eq "Total"} break
    }
    foreach kind {Total {Fill cell}} {
        if {![dict exists $rows $kind]} {
            error "no '$kind' row in the cell type report"
        }
    }
    lassign [dict get $rows Total] count area
    lassign [dict get $rows {Fill cell}] fill_count fill_area
    return [dict create cells [expr {$count - $fill_count}] \
        area_um2 [format %.1f [expr {$area - $fill_area}]]]
}

# CPU seconds of every child process waited for so far
proc flow::child_cpu {} {
    set in [open /proc/self/stat]
    set fields [split [lindex [split [read $in] )] 1]]
    close $in
    set ticks [exec getconf CLK_TCK]
    return [expr {([lindex $fields 14] + [lindex $fields 15]) / double($ticks)}]
}

# Run a command with its output in a log, failing with the step's name
proc flow::run {step log args} {
    set started [clock seconds]
    if {[catch {exec {*}$args >& $log} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? "exit [lindex $code 2]" : $message}]
        error "$step failed ($status), see $log"
    }
    puts "flow: $step done in [expr {[clock seconds] - $started}] s"
    flush stdout
}

proc flow::main {} {
    variable root
    variable stages
    variable corners
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {
            error "$name does not name a folder"
        }
    }
    foreach tool {make yosys openroad klayout} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not installed"
        }
    }
    set dir [file normalize [expr {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""
        ? $::env(SIGNOFF_DIR) : [file join $root build flow]}]]
    set cores [expr {[info exists ::env(NUM_CORES)] && $::env(NUM_CORES) ne "" ? $::env(NUM_CORES) : 2}]
    set config [file join $root flow config.mk]

    # Start from an empty work folder, so that make reuses no stage of an older run
    foreach folder {logs objects reports results timing} {
        file delete -force [file join $dir $folder]
    }
    file mkdir [file join $dir timing]
    set ::env(TMPDIR) /tmp
    set ::env(NUM_CORES) $cores

    # Drop the calling make's job server and flags: the stock flow's stages
    # race when they inherit -j (a missing 2_1_floorplan.sdc under make -j2)
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
        unset -nocomplain ::env($name)
    }
    set started [clock seconds]
    set cpu [child_cpu]

    # run the stock flow stage by stage
    puts "flow: $config in $dir, $cores cores"
    foreach stage $stages {
        run $stage [file join $dir $stage.log] make -C $dir -f [file join $::env(FLOW_HOME) Makefile] \
            DESIGN_CONFIG=$config WORK_HOME=$dir $stage
    }
    set results [file join $dir results sky130hd pll_logic base]
    set reports [file join $dir reports sky130hd pll_logic base]
    set logs [file join $dir logs sky130hd pll_logic base]

    # Time the routed design at each corner, one corner loaded
    set libraries [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
    set rules [file join $::env(PDK_ROOT) sky130A libs.tech openlane]
    set slacks [dict create]
    foreach {corner library extraction} $corners {
        set ::env(FLOW_LIB) [file join $libraries sky130_fd_sc_hd__$library.lib]
        set ::env(FLOW_RULES) [file join $rules rules.openrcx.sky130A.$extraction.calibre]
        set ::env(FLOW_ODB) [file join $results 6_final.odb]
        set ::env(FLOW_SDC) [file join $root flow constraint.sdc]
        set ::env(FLOW_SPEF) [file join $dir timing $corner.spef]
        set ::env(FLOW_REPORT) [file join $dir timing $corner.rpt]
        run "timing at $corner" [file join $dir timing $corner.log] \
            openroad -no_init -exit -threads $cores [file join $root flow timing.tcl]
        dict set slacks $corner [slack [read_report $::env(FLOW_REPORT)]]
    }

    # read the routed design's checks and size
    set route_log [read_report [file join $logs 5_2_route.log]]
    set route [route_drc [read_report [file join $reports 5_route_drc.rpt]] $route_log]
    set antenna [antennas $route_log]
    set drc [klayout_drc [read_report [file join $reports 6_drc.lyrdb]]]
    set size [cells [read_report [file join $logs 6_report.log]]]

    puts "flow: [expr {[clock seconds] - $started}] s wall, [format %.0f [expr {[child_cpu] - $cpu}]] s CPU"
    foreach corner {slow fast} {
        set slack [dict get $slacks $corner]
        puts "setup_${corner}_ns = [dict get $slack setup]"
        puts "hold_${corner}_ns = [dict get $slack hold]"
        puts "slack_${corner}_ns = [dict get $slack worst]"
    }
    puts "route_drc = $route"
    puts "antenna_nets = [dict get $antenna nets]"
    puts "antenna_pins = [dict get $antenna pins]"
    puts "klayout_drc = $drc"
    puts "violations = [expr {$route + [dict get $antenna nets] + $drc}]"
    puts "area_um2 = [dict get $size area_um2]"
    puts "cells = [dict get $size cells]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
