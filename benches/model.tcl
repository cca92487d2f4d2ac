# Behavioural loop bench

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model model.tcl]

proc report {name value} {
    puts [wave::format $name $value]
}

# Print the fitted values, each a schematic measurement at the corner
proc report_fit {fit} {
    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "the header's corner"}]
    puts "model: fitted from schematic block runs at $corner"
    for {set band 0} {$band < 8} {incr band} {
        report fit_f0_b${band}_ghz [expr {[dict get $fit f0_$band] / 1e9}]
    }
    foreach band [dict get $fit curve_bands] {
        report fit_vlock_b${band}_v [dict get $fit vlock_$band]
        report fit_kvco_b${band}_mhz_v [expr {[dict get $fit kvco_$band] / 1e6}]
        report fit_kvco2_b${band}_mhz_v2 [expr {[dict get $fit kvco2_$band] / 1e6}]
        report fit_trip_b$band [dict get $fit trip_$band]
    }

    # lock points from the VCO's starts at its trip code, against the model
    foreach band [dict get $fit lock_bands] {
        report fit_lock_tail_b$band [dict get $fit lock_tail_$band]
    }
    foreach fref $model::references {
        set label [model::label $fref]
        if {![dict exists $fit lock_$label]} {
            continue
        }
        set lock [dict get $fit lock_$label]
        set band [dict get $lock band]
        report fit_lock_band_$label $band
        report fit_lock_tail_$label [dict get $lock tail]
        report fit_lock_vtune_v_$label [dict get $lock vtune]
        report fit_lock_kvco_mhz_v_$label [expr {[dict get $lock kvco] / 1e6}]
        lassign [model::band_at $fit $band [dict get $lock vtune]] frequency gain
        report fit_model_lock_error_ppm_$label [expr {($frequency / [dict get $lock frequency] - 1) * 1e6}]
        report fit_model_lock_kvco_mhz_v_$label [expr {$gain / 1e6}]
    }
    report fit_vcentre_v [dict get $fit vcentre]
    report fit_icp_up_ua [expr {[dict get $fit i_up_dc] * 1e6}]
    report fit_icp_dn_ua [expr {[dict get $fit i_dn_dc] * 1e6}]
    report fit_icp_eff_up_ua [expr {[dict get $fit i_up] * 1e6}]
    report fit_icp_eff_dn_ua [expr {[dict get $fit i_dn] * 1e6}]
    report fit_icp_eff_up_ratio [expr {[dict get $fit i_up] / [dict get $fit i_up_dc]}]
    report fit_icp_eff_dn_ratio [expr {[dict get $fit i_dn] / [dict get $fit i_dn_dc]}]
    report fit_gain_trim [dict get $fit balance_trim]
    report fit_gain_vtune_v [dict get $fit balance_vtune]
    report fit_gain_up_ua [expr {[dict get $fit gain_up] * 1e6}]
    report fit_gain_dn_ua [expr {[dict get $fit gain_dn] * 1e6}]
    report fit_filter_c1_pf [expr {[dict get $fit filter c1] * 1e12}]
    report fit_filter_vtune_pf [expr {[dict get $fit filter vtune] * 1e12}]
    report fit_icp_slope_up_pct_v [expr {[dict get $fit slope_up] * 100}]
    report fit_icp_slope_dn_pct_v [expr {[dict get $fit slope_dn] * 100}]
    report fit_trim_step_pct [expr {[dict get $fit trim_step] * 100}]
    report fit_force_ohm [dict get $fit ron]
    report fit_refbuf_delay_ps [expr {[dict get $fit buffer_delay] * 1e12}]
    report fit_pfd_ref_delay_ps [expr {[dict get $fit ref_delay] * 1e12}]
    report fit_pfd_fb_delay_ps [expr {[dict get $fit fb_delay] * 1e12}]
    report fit_pump_balance_ps [expr {[dict get $fit balance] * 1e12}]
    report fit_delay_offset_ps [expr {[dict get $fit delay_offset] * 1e12}]
    report fit_calibrate_residual_ps [expr {[dict get $fit calibrate_residual] * 1e12}]
    report fit_reset_width_ps [expr {[dict get $fit reset_width] * 1e12}]
    report fit_pe_lag_ps [expr {[dict get $fit pe_lag] * 1e12}]
    report fit_pe_lead_ps [expr {[dict get $fit pe_lead] * 1e12}]
    report fit_fb_rise_ps [expr {[dict get $fit fb_rise] * 1e12}]
    report fit_divider_delay_ps [expr {[dict get $fit divider_delay] * 1e12}]
    puts "model: the model's own charge per unit phase error, from the same setting"
    report model_gain_up_ua [expr {[dict get $fit model_gain_up] * 1e6}]
    report model_gain_dn_ua [expr {[dict get $fit model_gain_dn] * 1e6}]
    report model_gain_up_error_pct [expr {100 * ([dict get $fit model_gain_up] / [dict get $fit gain_up] - 1)}]
    report model_gain_dn_error_pct [expr {100 * ([dict get $fit model_gain_dn] / [dict get $fit gain_dn] - 1)}]
    report model_balance_ps [expr {[dict get $fit model_balance] * 1e12}]
    foreach fref $model::references {
        set label [model::label $fref]
        set load [dict get $fit load_$label]
        report fit_vtune_shunt_pf_$label [expr {[dict get $load shunt] * 1e12}]
        report fit_vtune_series_kohm_$label [expr {[dict get $load series_r] / 1e3}]
        report fit_vtune_series_pf_$label [expr {[dict get $load series_c] * 1e12}]
    }
}

# Return the levels at which the reference stops in the runs at a reference.
# Every run gives a cold start; the loss is counted in periods of fb, which
# follows the reference, so the low stop runs at 100 MHz alone.
proc levels {fref} {
    return [expr {$fref == 100e6 ? {high low} : {high}}]
}

# Reference steps in lock at 100 MHz: up by 0.3 % well after the cold
# start, and back to 100 MHz, each with 3 us for LOL to rise
proc steps {} {
    return {22e-6 0.003 25e-6 0.0}
}

proc main {} {
    global root
    set started [clock milliseconds]
    set dir [spice::rundir]

    # queue this bench's decks behind the loop bench's and ahead of the
    # short benches', since its fifteen rounds each wait for their slots
    set ::env(SWEEP_PRIORITY) 1

    # measure the blocks and fit the model
    puts "model: at most [vcochar::parallel 3] ngspice at once"
    set measured [model::characterise $dir]
    set fit [model::calibrate [model::fit $measured] 100e6]
    report_fit $fit
    puts "model: characterisation took [format %.0f [expr {([clock milliseconds] - $started) / 1e3}]] s"

    # linear loop at each reference's lock point
    set presets [dict create]
    set failures {}
    foreach fref $model::references {
        set label [model::label $fref]
        if {[catch {model::preset_codes $fit $fref} preset]} {
            lappend failures "$label: $preset"
            puts "model: no lock point at [expr {$fref / 1e6}] MHz: $preset"
            continue
        }
        dict set presets $label $preset
        lassign [model::bandwidth [file join $dir ac_$label] $fit $preset] corner peaking
        dict set presets $label bw_mhz [expr {$corner / 1e6}]
        dict set presets $label peaking_db $peaking
        report band_$label [dict get $preset band]
        report tail_$label [dict get $preset tail]
        report trim_$label [dict get $preset trim]
        report vtune_$label [dict get $preset vtune]
        report kvco_mhz_v_$label [expr {[dict get $preset kvco] / 1e6}]
        report icp_ua_$label [expr {[dict get $preset icp] * 1e6}]
        if {[dict get $preset vtune] < 0.45 || [dict get $preset vtune] > [dict get $fit vdd] - 0.45} {
            puts "model: the lock point at [expr {$fref / 1e6}] MHz lies outside the lock window (0.45 V to vdd - 0.45 V)"
        }
        report bw_mhz_$label [expr {$corner / 1e6}]
        report peaking_db_$label $peaking
    }

    # bandwidth as vtune drifts to either end of the lock window after lock at
    # 100 MHz, with Kvco from the band's vtune ramp at tail code 7
    if {[dict exists $presets 1000]} {
        set preset [dict get $presets 1000]
        set curve [dict get $measured curves [dict get $preset band]]
        foreach vtune {0.45 1.35} {
            set tag [format %03d [expr {round(100 * $vtune)}]]
            set drifted [dict merge $preset [dict create vtune $vtune kvco [tuning::gain $curve $vtune] \
                icp [model::icp $fit [dict get $preset trim] $vtune]]]
            lassign [model::bandwidth [file join $dir ac_1000_$tag] $fit $drifted] corner peaking
            report kvco_mhz_v_1000_at_$tag [expr {[dict get $drifted kvco] / 1e6}]
            report bw_mhz_1000_at_$tag [expr {$corner / 1e6}]
            report peaking_db_1000_at_$tag $peaking
        }
    }

    # settling runs, and cold starts with the logic that end in a stopped reference
    puts "model: settling and logic runs"
    set vvp [model::logic_build [file join $dir logic]]
    set decks {}
    dict for {label preset} $presets {
        set fref [dict get $preset fref]
        lappend decks [model::settle_deck [file join $dir settle_$label] $fit $preset]
        foreach level [levels $fref] {
            lappend decks [model::logic_deck [file join $dir logic_${label}_$level] $fit $fref $level $vvp]
        }
        if {$fref == 100e6} {
            lappend decks [model::step_deck [file join $dir step_$label] $fit $fref [steps] 28e-6 $vvp]
        }
    }
    # the phase-noise runs at the 100 MHz lock point share the slots
    set noise_dir [file join $dir noise]
    if {[dict exists $presets 1000]} {
        lappend decks {*}[model::noise_decks $noise_dir $fit [dict get $presets 1000]]
    }
    vcochar::run_all $decks

    set widths {}
    set peaks {}
    set starts {}
    set losses {}
    dict for {label preset} $presets {
        set fref [dict get $preset fref]
        lappend widths [dict get $preset bw_mhz]
        lappend peaks [dict get $preset peaking_db]
        if {[catch {model::settle_result [file join $dir settle_$label] $fit $preset} settled]} {
            lappend failures "$label: $settled"
        } else {
            report settle_ns_$label [expr {[dict get $settled settle_s] * 1e9}]
            report static_offset_ps_$label [expr {[dict get $settled offset_s] * 1e12}]
        }
        foreach level [levels $fref] {
            if {[catch {model::logic_result [model::logic_run [file join $dir logic_${label}_$level] $fref $level]} result]} {
                lappend failures "$label, reference stopped $level: $result"
                continue
            }
            if {$level eq "high"} {
                lappend starts [expr {[dict get $result cold_start_s] * 1e6}]
                report cold_start_us_$label [expr {[dict get $result cold_start_s] * 1e6}]
                report lock_band_$label [dict get $result band]
                report lock_tail_$label [dict get $result tail]
                report lock_trim_$label [dict get $result trim]
                report lock_error_ps_$label [expr {[dict get $result lock_error_s] * 1e12}]
            }
            lappend losses [dict get $result loss_periods]
            report ref_loss_periods_${label}_$level [dict get $result loss_periods]
            report lor_periods_${label}_$level [expr {[dict get $result lor_s] * $fref}]
        }
        if {$fref == 100e6} {
            if {[catch {model::step_result [file join $dir step_$label] [steps]} stepped]} {
                lappend failures "$label, reference step: $stepped"
                continue
            }
            report lol_on_step [dict get $stepped lol]
            report step_gated [dict get $stepped gated]
            report step_peak_error_ps [expr {[dict get $stepped peak_s] * 1e12}]
            report step_offset_ps [expr {[dict get $stepped offset_s] * 1e12}]
            foreach name {up back} value [dict get $stepped step_error_s] flagged [dict get $stepped step_flagged] {
                report step_${name}_error_ps [expr {$value * 1e12}]
                report step_${name}_flagged_periods $flagged
            }
            report step_cpu_s [dict get $stepped cpu]
        }
    }

    # jitter and the VCO's figure of merit, estimates from the ISF, .noise and pump noise
    if {![dict exists $presets 1000]} {
        lappend failures "no lock point at 100 MHz for the noise estimate"
    } else {
        set before [spice::cpu_seconds]
        if {[catch {model::noise_estimate $noise_dir $fit $presets} noise]} {
            lappend failures "noise estimate: $noise"
        } else {
            puts "model: jitter and phase noise below are estimates from the ISF of [dict get $noise gamma_kicks] charge kicks,\
                .noise at the tank's bias points and the pump's .noise, through the fitted loop (noise budget input [dict get $noise input])"
            dict for {name value} $noise {
                if {$name ni {input jitter_ps vco_fom_db}} {
                    report $name $value
                }
            }
            report noise_isf_cpu_s [model::file_cpu [file join $noise_dir isf.log]]
            report noise_after_cpu_s [expr {[spice::cpu_seconds] - $before}]
        }
    }
    report bench_cpu_s [spice::cpu_seconds]
    report bench_wall_s [expr {([clock milliseconds] - $started) / 1e3}]

    # row figures, each the worst of the three references
    if {[llength $failures]} {
        error "no row figures, because [llength $failures] measurement(s) could not be made:\n[join $failures \n]"
    }
    report bw_mhz [model::least_margin $widths 2.0 4.5]
    report bw_min_mhz [tcl::mathfunc::min {*}$widths]
    report bw_max_mhz [tcl::mathfunc::max {*}$widths]
    report peaking_db [tcl::mathfunc::max {*}$peaks]
    report cold_start_us [tcl::mathfunc::max {*}$starts]
    report ref_loss_periods [tcl::mathfunc::max {*}$losses]
    puts "model: jitter_ps and vco_fom_db are estimates (ISF, .noise and pump noise through the fitted loop)"
    report jitter_ps [dict get $noise jitter_ps]
    report vco_fom_db [dict get $noise vco_fom_db]
}

if {[catch main message]} {
    puts stderr "model bench failed: $message"
    exit 1
}
