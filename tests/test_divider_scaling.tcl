# Divider scaling rewrites and figures

package require tcltest
namespace import tcltest::*
set argv0 test
source [file join [file dirname [file normalize [info script]]] .. benches divider_scaling.tcl]

set divider {* small divider
.subckt cmldiv ckp ckn ibias ip in qp qn vdd vss
XMbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCcp ckp ckpi sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XRbp vcb ckpi vss sky130_fd_pr__res_xhigh_po_1p41 l=10
XMtaili tsi ibias vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=30 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ tail
XRip1 vdd ip vss sky130_fd_pr__res_high_po_1p41 l=2.3
Cw ip vss 5f
.ends cmldiv}

set bias {.subckt bias pg ibias vdd vss
XMO9 ibias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 ibias pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=10 ad=11.6 as=11.6 pd=85.8 ps=85.8
.ends bias}

proc line_of {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return ""
}

proc sample {spacings} {
    dict create spacings $spacings error [divider::spacing_error $spacings]
}

# mismatch off
test mismatch-1 {every kit device gets mult=1e6 ahead of its comment} -body {
    set text [scaling::mismatch_off $divider]
    list [line_of $text XMtaili] [line_of $text XRbp] [line_of $text Cw]
} -result {{XMtaili tsi ibias vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=30 ad=34.8 as=34.8 pd=240.6 ps=240.6 mult=1e6 $ tail} {XRbp vcb ckpi vss sky130_fd_pr__res_xhigh_po_1p41 l=10 mult=1e6} {Cw ip vss 5f}}

test mismatch-2 {an existing mult is replaced} -body {
    scaling::mismatch_off "XM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=4"
} -result {XM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1e6}

test mismatch-3 {m= on a device fails} -body {
    scaling::mismatch_off "XM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4 mult=4"
} -returnCodes error -match glob -result {*has m=*}

test mismatch-4 {a cell without kit devices fails} -body {
    scaling::mismatch_off ".subckt empty a b\nR1 a b 1k\n.ends"
} -returnCodes error -match glob -result {*no kit device*}

test mismatch-5 {a continued device line fails} -body {
    scaling::mismatch_off "XM1 d g s b sky130_fd_pr__nfet_01v8 w=1\n+ l=0.15"
} -returnCodes error -match glob -result {*continued*}

# divider scaling
test scale-1 {factor 2 doubles FETs, repeats loads and doubles capacitor area} -body {
    set text [scaling::scale_divider $divider 2]
    list [line_of $text XMtaili] [line_of $text XRip1] [line_of $text XRip1_2] [line_of $text XRbp] [line_of $text XCcp]
} -result {{XMtaili tsi ibias vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=60 ad=69.6 as=69.6 pd=481.2 ps=481.2 $ tail} {XRip1 vdd ip vss sky130_fd_pr__res_high_po_1p41 l=2.3} {XRip1_2 vdd ip vss sky130_fd_pr__res_high_po_1p41 l=2.3} {XRbp vcb ckpi vss sky130_fd_pr__res_xhigh_po_1p41 l=10} {XCcp ckp ckpi sky130_fd_pr__cap_mim_m3_1 w=16.9706 l=16.9706}}

test scale-2 {factor 1 leaves the divider as it is} -body {
    expr {[scaling::scale_divider $divider 1] eq $divider}
} -result 1

test scale-3 {a fractional factor fails} -body {
    scaling::scale_divider $divider 1.5
} -returnCodes error -match glob -result {*not a whole number*}

test scale-4 {a divider without output loads fails} -body {
    scaling::scale_divider [string map {ip ix} $divider] 2
} -returnCodes error -match glob -result {*no output load*}

test scale-5 {factor 3 gives three loads} -body {
    set text [scaling::scale_divider $divider 3]
    list [llength [regexp -all -inline -line {^XRip1\S*} $text]] [lindex [line_of $text XMbias] 8]
} -result {3 nf=6}

test bias-1 {only the leg from pg to ibias is scaled} -body {
    set text [scaling::scale_bias $bias 2]
    list [line_of $text XMP3] [line_of $text XMO9]
} -result {{XMP3 ibias pg vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=20 ad=23.2 as=23.2 pd=171.6 ps=171.6} {XMO9 ibias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15}}

test bias-2 {a bias block without the leg fails} -body {
    scaling::scale_bias [string map {"ibias pg" "ibias pb"} $bias] 2
} -returnCodes error -match glob -result {*found 0 FETs*}

# figures
test statistics-1 {a 1 degree rms deviation is 1.2276 ps an output at 1.6 GHz} -body {
    set stats [scaling::statistics [list [sample {91 89 91 89}] [sample {89 91 89 91}]]]
    list [format %.4f [dict get $stats rms_deg]] [format %.4f [dict get $stats sigma_ps]] [dict get $stats worst]
} -result {1.0000 1.2276 1.0}

test statistics-2 {the worst error is the largest, in either order} -body {
    set small [sample {90.5 89.5 90 90}]
    set large [sample {93 87 90 90}]
    list [dict get [scaling::statistics [list $small $large]] worst] [dict get [scaling::statistics [list $large $small]] worst]
} -result {3.0 3.0}

test statistics-3 {no samples fail} -body {
    scaling::statistics {}
} -returnCodes error -match glob -result {*no samples*}

test fit-1 {a square-root law gives an exponent of 0.5} -body {
    lassign [scaling::fit {1 2 4} {1.0 0.70710678 0.5}] exponent sigma
    list [format %.4f $exponent] [format %.4f $sigma]
} -result {0.5000 1.0000}

test fit-2 {a linear law in the other order gives 1} -body {
    lassign [scaling::fit {4 1} {0.25 1.0}] exponent sigma
    list [format %.4f $exponent] [format %.4f $sigma]
} -result {1.0000 0.2500}

test fit-4 {two points a factor 4 apart give the exponent's error for a unit log error} -body {
    format %.4f [lindex [scaling::fit {1 4} {1.0 0.5}] 2]
} -result 1.0201

test relative-1 {twenty samples give 9.1 percent on the rms} -body {
    format %.4f [scaling::relative_error 20]
} -result 0.0913

test power-1 {the IP adds the divider's and the bias's rise over factor 1} -body {
    format %.2f [scaling::Ip_power {1 2} {5.0 10.0} {1.0 1.5} 3]
} -result 42.60

test fit-3 {one current fails} -body {
    scaling::fit {2 2} {1.0 0.9}
} -returnCodes error -match glob -result {*two different currents*}

test budget-1 {0.6 degree a spacing less 0.6 ps a buffer leaves 0.427 ps} -body {
    format %.3f [scaling::divider_budget]
} -result 0.427

test required-1 {halving sigma at the square-root law takes four times the current} -body {
    format %.3f [scaling::required_factor 0.5 1.0 0.5]
} -result 4.000

test required-2 {a sigma that does not fall gives no current} -body {
    scaling::required_factor 0.0 1.0 0.5
} -result {}

test figures-1 {a log without a figure fails} -setup {
    set path [makeFile "error_deg = 1.5\n" missing.log]
} -body {
    scaling::figures $path {error_deg spacing_clk0_clk90_deg}
} -cleanup {
    removeFile missing.log
} -returnCodes error -match glob -result {*prints no spacing_clk0_clk90_deg*}

test figures-2 {a garbled figure fails} -setup {
    set path [makeFile "error_deg = 1.5.2\n" garbled.log]
} -body {
    scaling::figures $path {error_deg}
} -cleanup {
    removeFile garbled.log
} -returnCodes error -match glob -result {*error_deg*}

test figures-3 {a missing log fails} -body {
    scaling::figures /nonexistent/command.log {error_deg}
} -returnCodes error -match glob -result {*missing*}

test amplitude-1 {a sine of 0.3 V has an amplitude of 0.3 V after the start} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 400} {incr index} {
        lappend times [expr {$index * 1e-12}]
        lappend values [expr {$index < 100 ? 2.0 : 0.9 + 0.3 * sin(2 * acos(-1) * $index / 40.0)}]
    }
    format %.3f [scaling::amplitude $times $values 100e-12]
} -result 0.300

# Write a quad run folder with one log a sample
proc quad_run {name logs {first 1}} {
    set run [makeDirectory $name]
    set index [expr {$first - 1}]
    foreach text $logs {
        incr index
        set dir [file join $run spec quad tt_sample_$index]
        file mkdir $dir
        set out [open [file join $dir command.log] w]
        puts -nonewline $out $text
        close $out
    }
    return $run
}

proc quad_log {spacings} {
    set text ""
    foreach name {clk0_clk90 clk90_clk180 clk180_clk270 clk270_clk0} spacing $spacings {
        append text "spacing_${name}_deg = $spacing\n"
    }
    append text "error_deg = [divider::spacing_error $spacings]\n"
}

test samples-1 {every sample's spacings and error are read} -body {
    set run [quad_run run_good [list [quad_log {92 88 90 90}] [quad_log {90 90 91 89}]]]
    lmap sample [scaling::quad_samples [list $run] 2] {dict get $sample error}
} -cleanup {
    removeDirectory run_good
} -result {2.0 1.0}

test samples-2 {a sample that printed no error fails} -body {
    set run [quad_run run_short [list [quad_log {92 88 90 90}] "spacing_clk0_clk90_deg = 90\n"]]
    scaling::quad_samples [list $run] 2
} -cleanup {
    removeDirectory run_short
} -returnCodes error -match glob -result {*tt_sample_2*prints no*}

test samples-3 {a run with more samples than asked fails} -body {
    set run [quad_run run_long [list [quad_log {92 88 90 90}] [quad_log {90 90 91 89}]]]
    scaling::quad_samples [list $run] 1
} -cleanup {
    removeDirectory run_long
} -returnCodes error -match glob -result {*holds 2 samples, not the 1 asked for*}

test samples-4 {samples numbered from another seed are read in order} -body {
    set run [quad_run run_seed [list [quad_log {90 90 91 89}] [quad_log {92 88 90 90}]] 9]
    lmap sample [scaling::quad_samples [list $run] 2] {dict get $sample error}
} -cleanup {
    removeDirectory run_seed
} -result {1.0 2.0}

test samples-5 {an empty run fails} -body {
    scaling::quad_samples [list [makeDirectory run_empty]] 10
} -cleanup {
    removeDirectory run_empty
} -returnCodes error -match glob -result {*holds 0 samples*}

cleanupTests
