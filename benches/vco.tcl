# VCO bench

source [file join [file dirname [info script]] lib vcochar.tcl]

proc report {name value {format %.4f}} {
    puts "$name = [format $format $value]"
}

# Print the bench's CPU seconds, its ngspice runs included, and its wall time
proc times {started} {
    report bench_cpu_s [spice::cpu_seconds] %.1f
    report bench_wall_s [expr {([clock milliseconds] - $started) / 1e3}] %.1f
}

proc main {} {
    set started [clock milliseconds]
    set dir [spice::rundir]

    # queue behind the loop and model benches and ahead of the one-round benches,
    # since each of its rounds of band decks asks again at the back of its level
    set ::env(SWEEP_PRIORITY) 2
    set target 3.2e9

    # characterise every band
    puts "vco: characterising 8 bands in $dir, at most [vcochar::parallel 3] ngspice at once"
    set results [vcochar::bands $dir]

    # tail headroom at code 7 from the operating point
    report tail_headroom_code7_v [vcochar::headroom $dir 7] %.3f

    # keep the curves for the datasheet plot
    set out [open [file join $dir tuning.csv] w]
    puts $out "band,vtune_v,frequency_hz"
    foreach band [lsort -integer [dict keys $results]] {
        foreach point [dict get $results $band curve] {
            puts $out "$band,[join $point ,]"
        }
    }
    close $out

    # tuning ranges over the pump's compliance window
    set vdd [dict get $results 0 vdd]
    set vlow 0.35
    set vhigh [expr {$vdd - 0.35}]
    set points {0.45 0.9 1.35}
    set ranges {}
    set middles {}
    set gains [dict create]
    foreach band [lsort -integer [dict keys $results]] {
        set curve [dict get $results $band curve]
        lappend ranges [tuning::range $curve $vlow $vhigh]
        lappend middles [tuning::at $curve [expr {0.5 * $vdd}]]
        foreach v $points {
            set gain [expr {[tuning::gain $curve $v] / 1e6}]
            dict lappend gains $v $gain
            report kvco_b${band}_[format %03d [expr {round(100 * $v)}]] $gain %.1f
        }
        report border_code_b$band [dict get $results $band border] %d
        report trip_code_b$band [dict get $results $band trip] %d
    }
    set lows [lmap range $ranges {lindex $range 0}]
    set highs [lmap range $ranges {lindex $range 1}]
    report f_low_ghz [expr {[tcl::mathfunc::min {*}$lows] / 1e9}]
    report f_high_ghz [expr {[tcl::mathfunc::max {*}$highs] / 1e9}]
    report overlap_pct [tuning::least_overlap $ranges] %.1f
    report band_step_pct [tuning::band_step $middles] %.3f

    # gain extremes over the bands at each point
    foreach v $points {
        set tag [format %03d [expr {round(100 * $v)}]]
        report kvco_least_$tag [tuning::smallest [dict get $gains $v]] %.1f
        report kvco_largest_$tag [tuning::largest [dict get $gains $v]] %.1f
    }

    # pump trim that holds Icp*Kvco at its nominal in each band
    foreach band [lsort -integer [dict keys $results]] gain [dict get $gains 0.9] {
        report pump_trim_b$band [tuning::pump_trim [expr {$gain * 1e6}]] %d
    }

    # trim against the regime border in every band
    set borders [lmap band [dict keys $results] {dict get $results $band border}]
    set trips [lmap band [dict keys $results] {dict get $results $band trip}]
    report trim_offset_steps [tuning::trim_offset $trips $borders] %d

    # preset for the target, as band search and trim would set it
    set band [tuning::nearest $middles $target]
    set result [dict get $results $band]
    set curve [dict get $result curve]
    set border [dict get $result border]
    report preset_band $band %d
    report preset_tail [dict get $result trip] %d
    report border_code $border %d
    report border_tail_ma [expr {1e3 * [lindex [dict get $result currents] $border]}] %.3f
    report border_amplitude_v [lindex [dict get $result amplitudes] $border] %.3f
    report border_common_mode_v [lindex [dict get $result modes] $border] %.3f

    # The ranges above are the rows' figures, so a target outside every band
    # is reported without failing the bench.
    if {[catch {tuning::solve $curve $target} vtune]} {
        puts "vco: no band reaches [expr {$target / 1e9}] GHz: $vtune"
        times $started
        return
    }
    report preset_vtune $vtune %.3f
    report preset_kvco_mhz_v [expr {[tuning::gain $curve $vtune] / 1e6}] %.1f

    times $started
}

if {[catch main message]} {
    puts stderr "vco bench failed: $message"
    exit 1
}
