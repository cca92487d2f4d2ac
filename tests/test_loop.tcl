# Loop bench timing

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches loop.tcl]

proc ns {values} {
    lmap value $values {format %.3f [expr {$value * 1e9}]}
}

test moves {the small step follows the judged window and the large one its response} -body {
    loop::moves 20 15
} -result {21 10e-12 36 100e-12}

test starts-steps {each edge moves by the steps it has reached, in ps from a 10 ns grid} -body {
    set starts [loop::starts 5e-9 5 {1 10e-12 3 100e-12}]
    lmap start $starts index {0 1 2 3 4} {format %.1f [expr {($start - 5e-9 - $index * 10e-9) * 1e12}]}
} -result {0.0 10.0 10.0 110.0 110.0}

test starts-none {without steps the edges keep the period} -body {
    ns [loop::starts 5e-9 3]
} -result {5.000 15.000 25.000}

test enable-1 {a reference from 7.3 ns gets its pump enable half a period after the third edge} -body {
    lassign [loop::enable 7.3e-9] at ahead
    list [ns $at] $ahead
} -result {32.300 3}

test enable-2 {a reference that starts after 30 ns gets its enable after its first edge} -body {
    lassign [loop::enable 40e-9] at ahead
    list [ns $at] $ahead
} -result {45.000 1}

test enable-3 {an enable never comes before 30 ns, on either side of the boundary} -body {
    set results {}
    foreach first {25.1e-9 24.9e-9} {
        lassign [loop::enable $first] at ahead
        lappend results [ns $at] $ahead
    }
    set results
} -result {30.100 1 39.900 2}

# Set the corner for one test, or clear it
proc corner {name} {
    if {$name eq ""} {
        unset -nocomplain ::env(SIGNOFF_CORNER)
    } else {
        set ::env(SIGNOFF_CORNER) $name
    }
}

test limit-tt {the typical corner gets its own whole-run limit} -body {
    corner tt
    loop::whole_limit
} -result 30 -cleanup {corner ""}

test limit-slow {slow keeps the general limit} -body {
    corner slow
    loop::whole_limit
} -result 30 -cleanup {corner ""}

test limit-other {a crossing or no corner gets the general limit} -body {
    corner slow_cold
    set crossing [loop::whole_limit]
    corner ""
    list $crossing [loop::whole_limit]
} -result {30 30}

test lead-corners {tt and fast take the short lead-in, slow and any other corner the long one} -body {
    set leads {}
    foreach name {tt fast slow slow_cold ""} {
        corner $name
        lappend leads [loop::lead]
    }
    set leads
} -result {250 250 450 450 450} -cleanup {corner ""}

test cost-short {a cost probe too short for its first fb edge fails} -body {
    loop::cost [makeDirectory cost] 20
} -returnCodes error -match glob -result {*at least 40 ns*}

test cost-garbled {a garbled cost probe length fails} -body {
    loop::cost [makeDirectory cost] 100ns
} -returnCodes error -match glob -result {*not a number*}

test step-1 {the deck's step is one VCO cycle over the steps a cycle, at two counts} -body {
    set saved $loop::steps_per_cycle
    set steps {}
    foreach count {50 32} {
        set loop::steps_per_cycle $count
        lappend steps [format %.4f [expr {[loop::step] * 1e12}]]
    }
    set steps
} -result {6.2500 9.7656} -cleanup {set loop::steps_per_cycle $saved}

test deck-1 {the transistor deck runs at the loop's step with trapezoidal integration, the default solver and reltol 1e-4} -setup {
    set dir [makeDirectory deck]
    set header [makeFile ".param vdd=1.8\n" header.spice $dir]
    set ::env(PLL_HEADER) $header
} -body {
    set path [loop::deck $dir probe $loop::cost_preset 0.9 {} 0 40e-9]
    set in [open $path]
    set text [read $in]
    close $in
    list [regexp -nocase {klu} $text] [regexp -line {^\.option method=trap reltol=1e-4$} $text] \
        [regexp -line "^tran [loop::step] 4.000000e-08 0 [loop::step]$" $text]
} -result {0 1 1} -cleanup {unset -nocomplain ::env(PLL_HEADER)}

test anchor-late-edge {an fb edge too early for the reference gives way to the next one} -body {
    format %.2f [expr {1e9 * [loop::anchor {1.77e-9 11.77e-9 21.77e-9} 0.9e-9 10e-9]}]
} -result 11.77

test anchor-first-edge {an fb edge with room ahead of it is kept} -body {
    format %.2f [expr {1e9 * [loop::anchor {9.8e-9 19.8e-9} 0.9e-9 10e-9]}]
} -result 9.80

test anchor-reach {the reach counts: 4.0 ns of reach passes over an edge at 4.5 ns} -body {
    format %.2f [expr {1e9 * [loop::anchor {4.5e-9 14.5e-9} 4.0e-9 10e-9]}]
} -result 14.50

test anchor-lone-edge {an early edge 12.4 ns ahead of the steady sequence gives way, though it has room} -body {
    format %.2f [expr {1e9 * [loop::anchor {1.78e-9 14.19e-9 24.19e-9 34.19e-9} 0.4e-9 10e-9]}]
} -result 14.19

test anchor-last-in-step {an edge one period after the one before it is in step} -body {
    format %.2f [expr {1e9 * [loop::anchor {0.5e-9 10.5e-9} 0.9e-9 10e-9]}]
} -result 10.50

test anchor-period-doubled {edges 10 ns apart do not keep step with a 20 ns period} -body {
    loop::anchor {9.8e-9 19.8e-9 29.8e-9} 0.9e-9 20e-9
} -returnCodes error -match glob -result {*keeps step*}

test anchor-single {a probe with one fb edge has no neighbour to keep step with} -body {
    loop::anchor {9.8e-9} 0.9e-9 10e-9
} -returnCodes error -match glob -result {*no fb edge of 1*}

test anchor-none {no edge with room fails} -body {
    loop::anchor {0.5e-9 1.2e-9} 0.9e-9 10e-9
} -returnCodes error -match glob -result {*no fb edge of 2*}

test anchor-empty {a probe with no fb edge fails} -body {
    loop::anchor {} 0.9e-9 10e-9
} -returnCodes error -match glob -result {*no fb edge of 0*}

test anchor-garbled {a garbled edge fails} -body {
    loop::anchor {1.77e-9 nan-ish} 0.9e-9 10e-9
} -returnCodes error -match glob -result {*not a time*}

test anchor-garbled-period {a garbled period fails} -body {
    loop::anchor {9.8e-9 19.8e-9} 0.9e-9 ten
} -returnCodes error -match glob -result {*period*}

# Write supply currents as the closed run's wrdata writes them: a header of
# names, then time and one column a source
proc supply_file {name columns rows} {
    set text "time [join [lmap column $columns {format i(v.xpll.%s) $column}] { }]\n"
    foreach row $rows {
        append text "[join $row { }]\n"
    }
    return [makeFile $text $name]
}

# Return rows of a 10 ns period sampled every 0.5 ns over three periods: one
# current high (more negative) for the first quarter of each period, the
# others constant
proc supply_rows {pulsed constants} {
    lassign $pulsed low high
    set rows {}
    for {set k 0} {$k <= 60} {incr k} {
        set time [expr {$k * 0.5e-9}]
        set phase [expr {$k % 20}]
        set value [expr {$phase > 0 && $phase < 5 ? $high : ($phase == 0 || $phase == 5 ? 0.5 * ($low + $high) : $low)}]
        lappend rows [list $time $value {*}$constants]
    }
    return $rows
}

set supply_sources {{vsupply_vco vco vco} {vsupply_clk0 clk0 clkbuf} {vsupply_clk90 clk90 clkbuf}}

proc mw {figures names} {
    lmap name $names {format %.4f [dict get $figures $name]}
}

test power-known {a pulsed and two constant currents give each block, instance and the total} -body {
    set path [supply_file supply_known.data {vsupply_vco vsupply_clk0 vsupply_clk90} [supply_rows {-1e-3 -5e-3} {-1e-3 -0.5e-3}]]
    set figures [loop::power $path $supply_sources 1.8 {0 10e-9 20e-9}]
    mw $figures {vco_mw clkbuf_mw clkbuf_clk0_mw clkbuf_clk90_mw total_mw power_periods}
} -result {3.6000 2.7000 1.8000 0.9000 6.3000 2.0000} -output {*total_mw = 6.3*} -match glob

test power-order {the instances keep their own unequal powers with the sources in either order} -body {
    set path [supply_file supply_order.data {vsupply_vco vsupply_clk0 vsupply_clk90} [supply_rows {-1e-3 -5e-3} {-1e-3 -0.5e-3}]]
    set result {}
    foreach sources [list $supply_sources [lreverse $supply_sources]] {
        lappend result {*}[mw [loop::power $path $sources 1.8 {0 30e-9}] {clkbuf_clk0_mw clkbuf_clk90_mw total_mw}]
    }
    set result
} -result {1.8000 0.9000 6.3000 1.8000 0.9000 6.3000} -output * -match glob

test power-supply-level {power scales with the supply, so a factor of 2 shows} -body {
    set path [supply_file supply_level.data {vsupply_vco vsupply_clk0 vsupply_clk90} [supply_rows {-1e-3 -5e-3} {-1e-3 -0.5e-3}]]
    mw [loop::power $path $supply_sources 0.9 {0 10e-9}] {total_mw}
} -result {3.1500} -output * -match glob

test power-sign {a block whose source sinks current fails} -body {
    set path [supply_file supply_sign.data {vsupply_vco vsupply_clk0 vsupply_clk90} [supply_rows {-1e-3 -5e-3} {1e-3 -0.5e-3}]]
    loop::power $path $supply_sources 1.8 {0 10e-9}
} -returnCodes error -match glob -result {*clk0 (clkbuf) draws -1.8 mW*wrong sign*}

test power-static {a static block reads its leakage, and a few nW of the wrong sign still pass} -body {
    set result {}
    foreach current {-7e-12 0.75e-9} {
        set path [supply_file supply_static.data {vsupply_vco vsupply_clk0 vsupply_clk90} [supply_rows {-1e-3 -5e-3} [list -1e-3 $current]]]
        lappend result [format %.3g [dict get [loop::power $path $supply_sources 1.8 {0 10e-9}] clkbuf_clk90_mw]]
    }
    set result
} -result {1.26e-08 -1.35e-06} -output * -match glob

test power-small-sign {a small block of 0.02 mW with its sign swapped fails} -body {
    set path [supply_file supply_small.data {vsupply_vco vsupply_clk0 vsupply_clk90} [supply_rows {-1e-3 -5e-3} {-1e-3 11.1e-6}]]
    loop::power $path $supply_sources 1.8 {0 10e-9}
} -returnCodes error -match glob -result {*clk90 (clkbuf) draws -0.01998 mW*wrong sign*}

test power-all-signs {every current with its sign swapped fails} -body {
    set path [supply_file supply_signs.data {vsupply_vco vsupply_clk0 vsupply_clk90} [supply_rows {1e-3 5e-3} {1e-3 0.5e-3}]]
    loop::power $path $supply_sources 1.8 {0 10e-9}
} -returnCodes error -match glob -result {*wrong sign*}

test power-missing-block {a block with no current in the file fails} -body {
    set path [supply_file supply_missing.data {vsupply_vco vsupply_clk0} [supply_rows {-1e-3 -5e-3} {-1e-3}]]
    loop::power $path $supply_sources 1.8 {0 10e-9}
} -returnCodes error -match glob -result {*no column*}

test power-missing-file {a closed run that wrote no supply file fails} -body {
    loop::power [file join [temporaryDirectory] absent_supply.data] $supply_sources 1.8 {0 10e-9}
} -returnCodes error -match glob -result {*missing or unreadable*}

test power-garbled {a garbled current fails} -body {
    set rows [supply_rows {-1e-3 -5e-3} {-1e-3 -0.5e-3}]
    lset rows 7 2 -1.0e-3x
    set path [supply_file supply_garbled.data {vsupply_vco vsupply_clk0 vsupply_clk90} $rows]
    loop::power $path $supply_sources 1.8 {0 10e-9}
} -returnCodes error -match glob -result {*non-numeric*}

test power-window {a window past the run fails} -body {
    set path [supply_file supply_window.data {vsupply_vco vsupply_clk0 vsupply_clk90} [supply_rows {-1e-3 -5e-3} {-1e-3 -0.5e-3}]]
    loop::power $path $supply_sources 1.8 {10e-9 40e-9}
} -returnCodes error -match glob -result {*does not cover*}

test power-no-sources {no supplies to read fails} -body {
    loop::power [file join [temporaryDirectory] absent_supply.data] {} 1.8 {0 10e-9}
} -returnCodes error -match glob -result {*no block supplies*}

test supplies-blocks {every block of the top level gets its own supply, and the deck saves each current} -setup {
    set saved [list $loop::top $loop::vectors $loop::sources]
} -body {
    set sources [loop::supplies [makeDirectory supplies]]
    set cells [lsort -unique [lmap source $sources {lindex $source 2}]]
    set in [open [file join $::root ip pll.spice]]
    set placed [regexp -all -line -nocase {^X\S*\s.*\mvdd\M} [read $in]]
    close $in
    list [llength $sources] $placed $cells [lindex $loop::vectors 0] [file tail $loop::top]
} -result {19 19 {amp bias clkbuf cmldiv cp ensync pfd refbuf treeload tspc vco} i(v.xpll.vsupply_refbuf) pll_supplies.spice} -cleanup {
    lassign $saved loop::top loop::vectors loop::sources
}

test deck-supplies {the deck writes the supply currents to their own file beside the loop's vectors} -setup {
    set dir [makeDirectory deck_supplies]
    set header [makeFile ".param vdd=1.8\n" header.spice $dir]
    set ::env(PLL_HEADER) $header
    set saved [list $loop::top $loop::vectors $loop::sources]
} -body {
    loop::supplies $dir
    set path [loop::deck $dir closed $loop::cost_preset 0.9 {} 0 40e-9]
    set in [open $path]
    set text [read $in]
    close $in
    list [regexp -line {^wrdata closed\.data v\(ref\) v\(fb\) v\(lp\) v\(ln\) v\(vtune\) v\(xpll\.xlf\.zero\)$} $text] \
        [regexp -line {^wrdata closed_supply\.data i\(v\.xpll\.vsupply_refbuf\) .* i\(v\.xpll\.vsupply_tspc4\)$} $text] \
        [regexp -line {^\.save .*i\(v\.xpll\.vsupply_cp\)} $text] \
        [regexp -line "^\\.include .*pll_supplies\\.spice$" $text]
} -result {1 1 1 1} -cleanup {
    unset -nocomplain ::env(PLL_HEADER)
    lassign $saved loop::top loop::vectors loop::sources
}

cleanupTests
