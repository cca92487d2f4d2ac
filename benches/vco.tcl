# VCO bench

source [file join [file dirname [info script]] lib vcochar.tcl]

proc report {name value {format %.4f}} {
    puts "$name = [format $format $value]"
}

proc main {} {
    set dir [spice::rundir]
    set target 3.2e9

    # characterise every band
    puts stderr "vco: characterising 8 bands in $dir"
    set results [vcochar::bands $dir]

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
    set ranges {}
    set middles {}
    set low045 {}
    set high135 {}
    foreach band [lsort -integer [dict keys $results]] {
        set curve [dict get $results $band curve]
        lappend ranges [tuning::range $curve $vlow $vhigh]
        lappend middles [tuning::at $curve [expr {0.5 * $vdd}]]
        set gain045 [expr {[tuning::gain $curve 0.45] / 1e6}]
        set gain135 [expr {[tuning::gain $curve 1.35] / 1e6}]
        lappend low045 $gain045
        lappend high135 $gain135
        report kvco_b${band}_045 $gain045 %.1f
        report kvco_b${band}_135 $gain135 %.1f
        report border_code_b$band [dict get $results $band border] %d
        report trip_code_b$band [dict get $results $band trip] %d
    }
    set lows [lmap range $ranges {lindex $range 0}]
    set highs [lmap range $ranges {lindex $range 1}]
    report f_low_ghz [expr {[tcl::mathfunc::min {*}$lows] / 1e9}]
    report f_high_ghz [expr {[tcl::mathfunc::max {*}$highs] / 1e9}]
    report overlap_pct [tuning::least_overlap $ranges] %.1f
    report band_step_pct [tuning::band_step $middles] %.3f
    report kvco_low_mhz_v [tuning::largest $low045] %.1f
    report kvco_high_mhz_v [tuning::largest $high135] %.1f
    report kvco_low_least_mhz_v [tuning::smallest $low045] %.1f
    report kvco_high_least_mhz_v [tuning::smallest $high135] %.1f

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
        return
    }
    report preset_vtune $vtune %.3f
    report preset_kvco_mhz_v [expr {[tuning::gain $curve $vtune] / 1e6}] %.1f
}

if {[catch main message]} {
    puts stderr "vco bench failed: $message"
    exit 1
}
