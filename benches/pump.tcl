# Reference spur in lock

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model model.tcl]
source [file join $root benches lib spur.tcl]

namespace eval refspur {
    variable fref 100e6
    variable period 10e-9
    variable target [expr {32 * 100e6}]

    # vtune either side of the lock point for the VCO gain, V
    variable span 0.05

    # first clock edges of the fb stage for the first balance decks, s
    # A clock edge at 1.05 ns put fb 135 ps after the reference at the PFD
    # pins at tt, with the charge crossing zero some 100 ps earlier.
    variable first_clocks {0.89e-9 0.95e-9}
    variable rounds 3

    # fb phases either side of the short decks' balance for the long runs, s
    variable straddle 3e-12

    # long runs: periods before the window and periods in it
    # The fast pole (R1 with C2, about 9.4 ns) and the pump's replica settle
    # within the lead-in, and the window's halves are compared. With 6 and 8
    # periods, the halves' A1 agreed within 0.1 % at tt.
    variable lead 5
    variable window 4
}

proc refspur::report {name value} {
    puts [wave::format $name $value]
}

# Return the lock band and pump trim from the band scan
proc refspur::band {dir} {
    variable target
    puts "pump: band scan"
    set text [lindex [vcochar::run_all [list [vcochar::scan_deck $dir]]] 0]
    set frequencies [model::scan_result $text]
    set band [tuning::nearest $frequencies $target]
    set trim [lindex [model::trim_table [file join $::root rtl pll_regs.sv]] $band]
    report lock_band $band
    report pump_trim $trim
    report band_ghz [expr {[lindex $frequencies $band] / 1e9}]
    return [list $band $trim]
}

# Return the VCO's gain and the lock vtune from two starts at the trimmed tail
# code, either side of a vtune
proc refspur::gain {dir band tail centre tag} {
    variable span
    variable target
    set levels [list [expr {$centre - $span}] [expr {$centre + $span}]]
    set decks {}
    set index 0
    foreach level $levels {
        lappend decks [vcochar::start_deck $dir start_${tag}_$index $band $tail $level]
        incr index
    }
    set points {}
    foreach text [vcochar::run_all $decks] level $levels {
        lappend points [vcochar::start_result $text $level]
    }
    lassign $points low high
    lassign $low feed_low f_low
    lassign $high feed_high f_high
    set gain [expr {($f_high - $f_low) / ($feed_high - $feed_low)}]
    if {$gain >= 0} {
        error "the VCO's frequency does not fall as vtune rises ([format %.4f [expr {$f_low / 1e9}]] GHz at\
            [format %.3f $feed_low] V, [format %.4f [expr {$f_high / 1e9}]] GHz at [format %.3f $feed_high] V)"
    }
    set vtune [expr {$centre + ($target - 0.5 * ($f_low + $f_high)) / $gain}]
    return [list $gain $vtune]
}

# Return the tail code and the tuning curve's vtune for the target from the
# band deck, after running it beside other decks; their logs come back too
proc refspur::band_curve {dir band others} {
    variable target
    puts "pump: tuning curve and tail trim in band $band, and the first balance decks"
    set texts [vcochar::run_all [concat [list [vcochar::band_deck $dir $band]] $others]]
    set result [vcochar::band_result [lindex $texts 0] $band]
    set tail [dict get $result trip]
    set centre [tuning::solve [dict get $result curve] $target]
    report lock_tail $tail
    report curve_vtune $centre
    return [list $tail $centre [lrange $texts 1 end]]
}

# Return the VCO gain at the lock point and its vtune, from starts at the
# trimmed tail code about the curve's vtune, and again about the lock vtune
# if it lies further off
proc refspur::lock_gain {dir band tail centre} {
    variable span
    puts "pump: VCO starts at tail code $tail, vtune [format %.3f $centre] V +/- $span V"
    lassign [refspur::gain $dir $band $tail $centre a] gain vtune
    if {abs($vtune - $centre) > $span} {
        puts "pump: the lock vtune [format %.3f $vtune] V is over $span V from the starts, so they run again about it"
        lassign [refspur::gain $dir $band $tail $vtune b] gain vtune
    }
    report lock_vtune $vtune
    report kvco_mhz_v [expr {$gain / 1e6}]
    return [list $gain $vtune]
}

# Write short balance decks, one a clock edge
proc refspur::short_decks {dir tag clocks trim vtune} {
    set decks {}
    set k 0
    foreach clock $clocks {
        set body [model::balance_copy $k $clock $trim $vtune]
        append body ".options method=trap\n.control\nset num_threads=1\ntran 10p 61n 0 10p\nrusage time\n"
        append body "let half = v(vdd)\[0\]/2\n"
        append body [model::balance_probes $k]
        append body ".endc"
        lappend decks [model::deck $dir balance_${tag}_$k $body]
        incr k
    }
    return $decks
}

# Return each short deck's clock edge, phase at the PFD pins and charge a period
proc refspur::short_results {texts clocks filter} {
    set runs {}
    set k 0
    foreach text $texts clock $clocks {
        lassign [spice::require [spice::values $text] phase_$k drift_$k tune_$k] phase drift tune
        set charge [expr {[dict get $filter c1] * $drift + [dict get $filter vtune] * $tune}]
        puts [format "pump: fb at %+.1f ps from the reference, %+.2f fC a period" [expr {$phase * 1e12}] [expr {$charge * 1e15}]]
        lappend runs [list $clock $phase $charge]
        incr k
    }
    return $runs
}

# Write a long run of one copy that keeps its waveforms
proc refspur::long_deck {dir name clock point} {
    variable lead
    variable window
    variable period
    set stop [expr {1e-9 + ($lead + $window) * $period + 0.5e-9}]
    set body [model::balance_copy 0 $clock [dict get $point trim] [dict get $point vtune]]
    append body ".options method=trap reltol=1e-4\n.save v(ref0) v(fb0) v(vt0) v(xlf0.zero) v(vl0) v(vdd)\n"
    append body ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    append body "tran 10p [format %.4e $stop] 0 10p\nrusage time\n"
    append body "wrdata $name.data v(ref0) v(fb0) v(vt0) v(xlf0.zero) v(vl0)\n.endc"
    return [model::deck $dir $name $body]
}

# Return a long run's phase at the PFD pins, its charge a period and the
# harmonics of vtune and of the varactor feed over the window and its halves
proc refspur::long_result {path filter vdd} {
    variable fref
    variable lead
    variable window
    variable period
    set data [wave::read $path]
    set time [wave::column $data time]
    set half [expr {$vdd / 2}]
    set start [expr {1e-9 + $lead * $period}]
    set stop [expr {$start + $window * $period}]

    # phase of each fb edge in the window against its reference edge
    set refs [wave::crossings $time [wave::column $data v(ref0)] $half rise]
    set fbs [wave::crossings $time [wave::column $data v(fb0)] $half rise]
    set errors [wave::phase_errors $refs $fbs]
    set phases {}
    foreach at [dict get $errors times] value [dict get $errors values] {
        if {$at > $start && $at < $stop} {
            lappend phases $value
        }
    }
    if {[llength $phases] < $window - 1} {
        error "the long run has [llength $phases] fb edges in its window"
    }

    set result [dict create phase [wave::mean $phases]]
    foreach name {v(vt0) v(xlf0.zero) v(vl0)} key {vtune zero feed} {
        dict set result $key [spur::ripple $time [wave::column $data $name] $fref $start $window]
    }
    set halves {}
    foreach from [list $start [expr {$start + $window / 2 * $period}]] {
        lappend halves [spur::ripple $time [wave::column $data v(vt0)] $fref $from [expr {$window / 2}]]
    }
    dict set result halves $halves
    dict set result charge [expr {([dict get $filter c1] * [dict get $result zero drift] \
        + [dict get $filter vtune] * [dict get $result vtune drift]) * $period}]
    return $result
}

proc refspur::main {} {
    variable rounds
    variable straddle
    variable first_clocks
    variable fref
    set started [clock milliseconds]
    set dir [spice::rundir]

    # queue behind the vco bench and ahead of the one-round benches, since each
    # of its rounds asks again at the back of its level
    set ::env(SWEEP_PRIORITY) 3
    set vdd [model::supply]
    puts "pump: at most [vcochar::parallel 2] ngspice at once"

    # lock band, then its curve and tail code beside the first balance
    # decks, which take vtune at mid-supply until the lock vtune is known
    lassign [refspur::band $dir] band trim
    set decks [refspur::short_decks $dir 0 $first_clocks $trim [format %.4f [expr {$vdd / 2}]]]
    lassign [refspur::band_curve $dir $band $decks] tail centre texts

    # VCO gain and lock vtune, with the filter's capacitances, which turn C1's
    # and vtune's drift into charge
    lassign [refspur::lock_gain $dir $band $tail $centre] gain vtune
    set point [dict create band $band tail $tail trim $trim vtune $vtune gain $gain]
    set filter [model::filter_result [lindex [vcochar::run_all [list [model::filter_deck $dir $vtune]]] 0]]
    report c1_pf [expr {[dict get $filter c1] * 1e12}]
    report vtune_shunt_pf [expr {[dict get $filter vtune] * 1e12}]

    # balance from the short decks, more of them at the lock vtune until two
    # straddle zero charge
    set runs [refspur::short_results $texts $first_clocks $filter]
    set round 1
    while 1 {
        lassign [spur::balance $runs] clock phase straddled pfd_gain
        if {$straddled} {
            break
        }
        if {$round >= $rounds} {
            error "no two short balance decks straddle zero charge after $rounds rounds"
        }
        puts [format "pump: zero charge lies outside the decks, near %+.1f ps" [expr {$phase * 1e12}]]
        set clocks [list [expr {$clock - 15e-12}] [expr {$clock + 15e-12}]]
        set texts [vcochar::run_all [refspur::short_decks $dir $round $clocks $trim $vtune]]
        lappend runs {*}[refspur::short_results $texts $clocks $filter]
        incr round
    }
    report balance_rounds $round
    report short_offset_ps [expr {$phase * 1e12}]
    report pfd_gain_ua [expr {$pfd_gain * 1e6}]

    # two long runs either side, each figure interpolated to zero charge
    puts [format "pump: long runs at %+.1f ps and %+.1f ps" \
        [expr {($phase - $straddle) * 1e12}] [expr {($phase + $straddle) * 1e12}]]
    set decks {}
    foreach shift [list [expr {-$straddle}] $straddle] name {long_early long_late} {
        lappend decks [refspur::long_deck $dir $name [expr {$clock + $shift}] $point]
    }
    vcochar::run_all $decks
    set results {}
    foreach name {long_early long_late} {
        set result [refspur::long_result [file join $dir $name.data] $filter $vdd]
        puts [format "pump: %s at %+.2f ps: %+.3f fC a period, A1 %.4f mV" $name \
            [expr {[dict get $result phase] * 1e12}] [expr {[dict get $result charge] * 1e15}] \
            [expr {[lindex [dict get $result vtune amplitudes] 0] * 1e3}]]
        lappend results $result
    }
    set charges [lmap result $results {dict get $result charge}]
    if {[lindex $charges 0] == [lindex $charges 1]} {
        error "the long runs give the same charge"
    }
    if {[lindex $charges 0] * [lindex $charges 1] > 0} {
        puts "pump: the long runs do not straddle zero charge, so their figures are extrapolated to it"
    }
    set offset [spur::at_zero $charges [lmap result $results {dict get $result phase}]]
    report offset_ps [expr {$offset * 1e12}]
    foreach result $results name {early late} {
        report charge_${name}_fc [expr {[dict get $result charge] * 1e15}]
        report c1_drift_${name}_uv [expr {[dict get $result zero drift] * $refspur::period * 1e6}]
    }

    # harmonics at zero charge, from each run's coefficients
    foreach key {vtune feed} {
        set amplitudes {}
        foreach harmonic {0 1 2} {
            lappend amplitudes [refspur::harmonic $charges [lmap result $results {dict get $result $key}] $harmonic]
        }
        dict set ripple $key $amplitudes
    }
    lassign [dict get $ripple vtune] a1 a2 a3
    report a1_mv [expr {$a1 * 1e3}]
    report a2_mv [expr {$a2 * 1e3}]
    report a3_mv [expr {$a3 * 1e3}]
    report a1_feed_mv [expr {[lindex [dict get $ripple feed] 0] * 1e3}]
    foreach index {0 1} name {first second} {
        set halves [lmap result $results {lindex [dict get $result halves] $index}]
        report a1_${name}_half_mv [expr {[refspur::harmonic $charges $halves 0] * 1e3}]
    }
    foreach result $results name {early late} {
        report a1_${name}_mv [expr {[lindex [dict get $result vtune amplitudes] 0] * 1e3}]
    }

    # narrow-band FM sideband at the VCO
    set gain [dict get $point gain]
    report spur_dbc [spur::sideband_dbc $gain $a1 $fref]
    report spur_feed_dbc [spur::sideband_dbc $gain [lindex [dict get $ripple feed] 0] $fref]
    report bench_cpu_s [spice::cpu_seconds]
    report bench_wall_s [expr {([clock milliseconds] - $started) / 1e3}]
}

# Return one harmonic's amplitude at zero charge from two runs' ripple results
proc refspur::harmonic {charges ripples index} {
    set parts {}
    foreach part {0 1} {
        set values [lmap ripple $ripples {lindex [dict get $ripple coefficients] $index $part}]
        lappend parts [spur::at_zero $charges $values]
    }
    return [expr {hypot([lindex $parts 0], [lindex $parts 1])}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch refspur::main message]} {
        puts stderr "pump bench failed: $message"
        exit 1
    }
}
