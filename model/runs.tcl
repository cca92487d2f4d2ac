# Behavioural loop runs

# Return the compiled oscillator in a folder, building it there if needed
proc model::osdi {dir} {
    variable here
    set path [file join $dir vco_phase.osdi]
    if {![file exists $path]} {
        exec openvaf [file join $here vco_phase.va] -o $path >& [file join $dir openvaf.log]
    }
    return $path
}

# Return the reference PWL: rising edges at the given times, with a point at
# each mid-supply crossing so that the PFD's bridge sees the crossing on time
proc model::reference_pwl {starts period vdd} {
    variable edge
    set points [list 0 0]
    set high [expr {$period / 2 - $edge}]
    set step 0.5e-12
    set slope [expr {$vdd / $edge}]
    foreach start $starts {
        set middle [expr {$start + $edge / 2}]
        lappend points [format %.8e $start] 0 \
            [format %.8e $middle] [format %.6g [expr {$vdd / 2}]] \
            [format %.8e [expr {$middle + $step}]] [format %.6g [expr {$vdd / 2 + $slope * $step}]] \
            [format %.8e [expr {$start + $edge}]] $vdd \
            [format %.8e [expr {$start + $edge + $high}]] $vdd \
            [format %.8e [expr {$start + 2 * $edge + $high}]] 0
    }
    return "pwl([join $points])"
}

# Return the oscillator's model line
proc model::oscillator_line {fit phase0} {
    set text ".model oscillator vco_phase ndiv=[dict get $fit ndiv]"
    append text "\n+ sharpness=[format %.4g [dict get $fit sharpness]] phase0=$phase0 edge_step=1e-12 edge_window=1e-9"
    for {set band 0} {$band < 8} {incr band} {
        append text "\n+ flock_$band=[dict get $fit flock_$band] vlock_$band=[dict get $fit vlock_$band]"
        append text " kvco_$band=[dict get $fit kvco_$band] kvco2_$band=[dict get $fit kvco2_$band]"
        append text " trip_$band=[dict get $fit trip_$band]"
    }
    return $text
}

# Return the PFD, pump, filter and load lines of a model deck
proc model::loop_lines {fit label} {
    set load [dict get $fit load_$label]
    return "
Xpfd ref fb up upb dn dnb pe_wide vdd 0 pfd_behav ref_delay=[dict get $fit ref_delay]
+ fb_delay=[dict get $fit fb_delay] reset_width=[dict get $fit reset_width]
+ lag_threshold=[dict get $fit pe_lag] lead_threshold=[dict get $fit pe_lead]
Xcp up upb dn dnb pump_en force vmid trim0 trim1 trim2 vtune vdd 0 cp_behav
+ i_up=[dict get $fit i_up] i_dn=[dict get $fit i_dn] slope_up=[dict get $fit slope_up]
+ slope_dn=[dict get $fit slope_dn] trim_step=[dict get $fit trim_step]
+ vcentre=[dict get $fit vcentre] ron=[dict get $fit ron]
Xlf vtune 0 lf
Xload vtune 0 vtune_load shunt=[dict get $load shunt] series_r=[dict get $load series_r]
+ series_c=[dict get $load series_c] leak=[dict get $load leak]
Vmid vmid 0 [dict get $fit vcentre]
"
}

# Write the behavioural PFD and pump in copies of the balance deck's setting,
# each with fb at its own phase from the model's offset, so that the model's
# charge per unit phase error can be set against the transistors'
#   fit: from model::fit; shifts: phases from the offset, s
proc model::gain_deck {dir fit shifts} {
    set dir [file normalize $dir]
    file mkdir $dir
    set vdd [dict get $fit vdd]
    set period 10e-9
    set vtune [dict get $fit balance_vtune]
    set trim [dict get $fit balance_trim]
    set text "* Behavioural PFD and pump gain
.include [spice::header]
.include [spice::netlist $dir]
.include [file join $model::here behav.spice]

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vmid vmid 0 [dict get $fit vcentre]
"
    for {set bit 0} {$bit < 3} {incr bit} {
        append text "Vtrim$bit trim$bit 0 [model::bit $trim $bit]\n"
    }
    set refs {}
    for {set k 0} {$k < 7} {incr k} {
        lappend refs [expr {1e-9 + $k * $period}]
    }
    set probes ""
    set k 0
    foreach shift $shifts {
        set fbs [lmap ref $refs {expr {$ref + [dict get $fit balance] + $shift}}]
        append text [string map [list @ref [model::reference_pwl $refs $period $vdd] \
            @fb [model::reference_pwl $fbs $period $vdd] @vt $vtune @ $k] {
Vsrc@ src@ 0 @ref
Rsrc@ src@ ref@ 50
Vfb@ fbsrc@ 0 @fb
Rfb@ fbsrc@ fb@ 50
}]
        append text "Xpfd$k ref$k fb$k up$k upb$k dn$k dnb$k pe$k vdd 0 pfd_behav ref_delay=[dict get $fit ref_delay]
+ fb_delay=[dict get $fit fb_delay] reset_width=[dict get $fit reset_width]
+ lag_threshold=[dict get $fit pe_lag] lead_threshold=[dict get $fit pe_lead]
Xcp$k up$k upb$k dn$k dnb$k en 0 vmid trim0 trim1 trim2 vt$k vdd 0 cp_behav
+ i_up=[dict get $fit i_up] i_dn=[dict get $fit i_dn] slope_up=[dict get $fit slope_up]
+ slope_dn=[dict get $fit slope_dn] trim_step=[dict get $fit trim_step]
+ vcentre=[dict get $fit vcentre] ron=[dict get $fit ron]
"
        append text [string map [list @vt $vtune @ $k] {Xlf@ vt@ 0 lf
Cwv@ vt@ 0 10f
XRfeed@ vt@ vl@ 0 sky130_fd_pr__res_high_po_1p41 l=4
XClocal@ vl@ 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ic v(vt@)=@vt v(xlf@.zero)=@vt v(vl@)=@vt
}]
        append probes [model::balance_probes $k]
        incr k
    }
    append text "
.options method=trap
.control
set num_threads=1
tran 10p 61n 0 10p
rusage time
let half = v(vdd)\[0\]/2
$probes.endc
.end
"
    return [spice::write [file join $dir gain.spice] $text]
}

# Return the start phase that puts the first fb rising crossing at a time
proc model::start_phase {frequency ndiv time} {
    set pi [expr {acos(-1)}]
    set cycles [expr {-$frequency / $ndiv * $time}]
    return [expr {2 * $pi * ($cycles - floor($cycles))}]
}

# Write a run of the behavioural loop from a preset with static controls; its
# phase errors are taken at the PFD pins, positive when fb lags
#   options: lag (fb's start lag past the balance point, s), duration (s),
#   step_at and step (reference edges from step_at on come later by step),
#   reltol (the simulator's relative tolerance, its default when absent)
proc model::transient_deck {dir fit preset options} {
    set dir [file normalize $dir]
    file mkdir $dir
    set vdd [dict get $fit vdd]
    set fref [dict get $preset fref]
    set period [expr {1.0 / $fref}]
    set label [model::label $fref]
    set duration [dict get $options duration]
    set step_at [expr {[dict exists $options step_at] ? [dict get $options step_at] : Inf}]
    set step [expr {[dict exists $options step] ? [dict get $options step] : 0.0}]
    set lag [expr {[dict exists $options lag] ? [dict get $options lag] : 0.0}]
    set tolerance [expr {[dict exists $options reltol] ? "reltol=[dict get $options reltol]" : ""}]

    # reference edges, and the first fb crossing at the balance point plus the lag
    set first 5e-9
    set starts {}
    for {set time $first} {$time < $duration} {set time [expr {$time + $period}]} {
        lappend starts [expr {$time >= $step_at ? $time + $step : $time}]
    }
    set balance [expr {[dict get $fit ref_delay] - [dict get $fit fb_delay]}]
    set crossing [expr {$first + $model::edge / 2 + $balance + $lag}]
    set phase0 [model::start_phase [expr {[dict get $fit ndiv] * $fref}] [dict get $fit ndiv] $crossing]
    set band [dict get $preset band]
    set tail [dict get $preset tail]
    set trim [dict get $preset trim]
    set vtune [dict get $preset vtune]

    set text "* Behavioural loop at $label
.control
pre_osdi [model::osdi $dir]
.endc
.include [spice::header]
.include [spice::netlist $dir]
.include [file join $model::here behav.spice]

Vdd vdd 0 {vdd}
Vsource ref_source 0 [model::reference_pwl $starts $period $vdd]
Rsource ref_source ref 50
[model::loop_lines $fit $label]
[model::oscillator_line $fit $phase0]
Nvco vtune band0 band1 band2 tail0 tail1 tail2 tail3 amp_en fb vp vn amp_ok vdd 0 oscillator

* preset controls
Vpump pump_en 0 {vdd}
Vforce force 0 0
Vamp amp_en 0 0
"
    for {set bit 0} {$bit < 3} {incr bit} {
        append text "Vband$bit band$bit 0 [model::bit $band $bit]\nVtrim$bit trim$bit 0 [model::bit $trim $bit]\n"
    }
    for {set bit 0} {$bit < 4} {incr bit} {
        append text "Vtail$bit tail$bit 0 [model::bit $tail $bit]\n"
    }
    append text "
.ic v(vtune)=$vtune v(xlf.zero)=$vtune v(xlf.r1)=$vtune v(xlf.r2)=$vtune v(xlf.r3)=$vtune v(xload.inner)=$vtune
.options method=trap $tolerance
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 200p [format %.6e $duration] 0 200p
rusage time
wrdata loop.data v(ref) v(fb) v(vtune)
.endc
.end
"
    return [spice::write [file join $dir loop.spice] $text]
}

# Return the phase errors of a run written by model::transient_deck
proc model::transient_result {dir fit preset} {
    set vdd [dict get $fit vdd]
    set period [expr {1.0 / [dict get $preset fref]}]
    set in [open [file join $dir loop.log]]
    set log [read $in]
    close $in
    set data [wave::read [file join $dir loop.data]]
    set time [wave::column $data time]
    set refs [wave::crossings $time [wave::column $data v(ref)] [expr {$vdd / 2}] rise]
    set fbs [wave::crossings $time [wave::column $data v(fb)] [expr {$vdd / 2}] rise]
    set stop [lindex $time end]
    set refs [lmap edge $refs {expr {$edge < $stop - 0.5 * $period ? $edge : [continue]}}]
    set errors [wave::phase_errors $refs $fbs]
    dict set errors start [lindex $refs 0]
    dict set errors refs $refs
    dict set errors cpu [model::log_cpu $log]
    dict set errors vtune_end [lindex [wave::column $data v(vtune)] end]
    return $errors
}

# Return the analysis CPU seconds that a log printed
proc model::log_cpu {text} {
    if {![regexp {Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)} $text -> seconds]} {
        error "ngspice printed no analysis time"
    }
    return $seconds
}

# Return what the sequencer settles to at a reference, as the model predicts,
# with the model's time to stay within 25 ps of its static offset from a
# 0.3 rad phase error, and that offset (fb less the reference at the PFD pins)
#   fit: parameters from model::fit; fref: reference frequency in Hz
proc model::preset {fit fref} {
    set preset [model::preset_codes $fit $fref]
    set dir [file join [spice::rundir] preset_[model::label $fref]]
    spice::run [model::settle_deck $dir $fit $preset] [file join $dir loop.log]
    return [model::settle_result $dir $fit $preset]
}

# Write the settling run from a 0.3 rad lag at a preset
proc model::settle_deck {dir fit preset} {
    set lag [expr {0.3 / (2 * acos(-1)) / [dict get $preset fref]}]
    return [model::transient_deck $dir $fit $preset [dict create lag $lag duration 2e-6]]
}

# Return the preset with the settling time and static offset of its settling run
proc model::settle_result {dir fit preset} {
    set errors [model::transient_result $dir $fit $preset]
    set values [dict get $errors values]
    if {[llength $values] < 20} {
        error "the settling run gave [llength $values] phase errors"
    }

    # Settle about the static offset that the PFD's path delays leave, which
    # is reported on its own
    set offset [expr {[tcl::mathop::+ {*}[lrange $values end-4 end]] / 5.0}]
    set moves [lmap value $values {expr {$value - $offset}}]
    if {[catch {wave::settling [dict get $errors times] $moves $model::lock_limit} settled]} {
        error "the model does not settle within 25 ps at [expr {[dict get $preset fref] / 1e6}] MHz: $settled"
    }
    dict set preset settle_s [expr {$settled - [dict get $errors start]}]
    dict set preset offset_s $offset
    dict set preset settle_cpu_s [dict get $errors cpu]
    return $preset
}

# Return the closed-loop -3 dB frequency and peaking of the linear loop at a preset
proc model::bandwidth {dir fit preset} {
    set dir [file normalize $dir]
    file mkdir $dir
    set label [model::label [dict get $preset fref]]
    set load [dict get $fit load_$label]
    set pi [expr {acos(-1)}]
    set detector [expr {[dict get $preset icp] / (2 * $pi)}]
    set gain [expr {2 * $pi * [dict get $preset kvco] / [dict get $fit ndiv]}]
    set text "* Linear loop at $label
.include [spice::header]
.include [spice::netlist $dir]
.include [file join $model::here behav.spice]

* reference phase, rad
Vphase ref_phase 0 dc 0 ac 1

* detector and pump, sinking from vtune while fb lags
Gpump vtune 0 ref_phase fb_late $detector
Xlf vtune 0 lf
Xload vtune 0 vtune_load shunt=[dict get $load shunt] series_r=[dict get $load series_r]
+ series_c=[dict get $load series_c] leak=[dict get $load leak]

* oscillator and divider: an integrator of vtune, then the divider's delay
Gvco 0 fb_phase vtune 0 $gain
Cphase fb_phase 0 1
Rphase fb_phase 0 1e12
Edrive drive 0 fb_phase 0 2
Rdrive drive line 1
Tdivider line 0 fb_late 0 z0=1 td=[dict get $fit divider_delay]
Rline fb_late 0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 100 1e4 1e9
let gain_db = vdb(fb_phase)
wrdata loop_ac.data gain_db
.endc
.end
"
    set deck [spice::write [file join $dir loop_ac.spice] $text]
    spice::run $deck [file join $dir loop_ac.log]
    set table [wave::read [file join $dir loop_ac.data] frequency]
    return [response::bandwidth [wave::column $table frequency] [wave::column $table gain_db]]
}

# Run the model from its settled state and return its response to a reference
# phase step as {time_since_step phase_error_s} pairs, one at each reference
# edge after the step. The phase error is fb less the reference at the PFD
# pins, positive when fb lags, less its settled value before the step, so
# the response starts near -step_s and returns to 0.
#   dir: run folder; fit: from model::fit; preset: from model::preset
#   step_s: reference edges later by this, s; duration_s: time after the step, s
proc model::step_response {dir fit preset step_s duration_s} {
    set dir [file normalize $dir]
    file mkdir $dir
    tuning::numbers "step response" [list $step_s $duration_s] 2
    if {$duration_s <= 0} {
        error "step response needs a positive duration"
    }
    file mkdir $dir
    set period [expr {1.0 / [dict get $preset fref]}]
    set before 400e-9
    set step_at [expr {5e-9 + round($before / $period) * $period}]
    set deck [model::transient_deck $dir $fit $preset [dict create duration [expr {$step_at + $duration_s + $period}] \
        step_at [expr {$step_at - 0.25 * $period}] step $step_s reltol $model::step_reltol]]
    spice::run $deck [file join $dir loop.log]
    set errors [model::transient_result $dir $fit $preset]
    return [model::response_pairs [dict get $errors refs] [dict get $errors times] [dict get $errors values] \
        [expr {$step_at - 0.25 * $period}] [expr {$step_at + $model::edge / 2}]]
}

# Return {time_since_step error_less_settled} pairs from reference edges and
# phase errors, split at a boundary ahead of the first shifted edge and timed
# from that edge's unshifted time. The settled value is the line through the
# last ten errors before the step (five at least), carried on past it: a loop
# started in lock may still drift by 0.2 ps a period, 3 ps over a 150 ns
# response, which is 30 % of a 10 ps step.
proc model::response_pairs {refs times values boundary origin} {
    if {[llength $times] != [llength $values]} {
        error "response: [llength $times] times but [llength $values] errors"
    }
    set settled {}
    set after {}
    foreach time $times value $values {
        if {$time < $boundary} {
            lappend settled [list $time $value]
        } else {
            lappend after [list $time $value]
        }
    }
    if {[llength $settled] < 5 || [llength $after] < 2} {
        error "response has [llength $settled] errors before the step and [llength $after] after it"
    }
    # one error a reference period, so the trend a period over the spacing
    set line [lrange $settled end-9 end]
    set line_times [lmap sample $line {lindex $sample 0}]
    set line_values [lmap sample $line {lindex $sample 1}]
    set mean_t [wave::mean $line_times]
    set mean_v [wave::mean $line_values]
    set spacing [expr {([lindex $line_times end] - [lindex $line_times 0]) / ([llength $line] - 1)}]
    set slope [expr {$spacing > 0 ? [wave::trend $line_values] / $spacing : 0.0}]
    set pairs {}
    foreach sample $after {
        lassign $sample time value
        set ref [model::last_edge $refs [expr {$time + 0.5 * ([lindex $refs 1] - [lindex $refs 0])}]]
        set base [expr {$mean_v + $slope * ($time - $mean_t)}]
        lappend pairs [list [expr {$ref - $origin}] [expr {$value - $base}]]
    }
    return $pairs
}

# Return the change of a step response over its first span, the time at
# which it has come back by half its first value, and the time of its first
# zero crossing ("" where it does not cross), each interpolated between the
# pairs that straddle it
#   pairs: {time_since_step phase_error_s} from model::response_pairs;
#   span: s
proc model::response_figures {pairs span} {
    if {[llength $pairs] < 2} {
        error "response figures need two or more samples, got [llength $pairs]"
    }
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "response figures: '$pair' is not a time and error pair"
        }
        tuning::numbers "response sample" $pair 2
    }
    tuning::numbers "response span" [list $span]
    lassign [lindex $pairs 0] start first
    if {$first == 0} {
        error "the response starts at zero, so it has no recovery to time"
    }

    # change over the span, interpolated at its end
    set times [lmap pair $pairs {lindex $pair 0}]
    set values [lmap pair $pairs {lindex $pair 1}]
    if {[lindex $times end] < $start + $span} {
        error "the response ends [format %.1f [expr {([lindex $times end] - $start) * 1e9}]] ns after its first sample, short of the span"
    }
    set change [expr {[model::value_at $times $values [expr {$start + $span}]] - $first}]

    # first passes through half the first value and through zero
    set half {}
    set crossing {}
    for {set index 1} {$index < [llength $pairs]} {incr index} {
        lassign [lindex $pairs [expr {$index - 1}]] t0 v0
        lassign [lindex $pairs $index] t1 v1
        foreach level [list [expr {0.5 * $first}] 0.0] name {half crossing} {
            if {[set $name] eq "" && ($v1 - $level) * $first <= 0} {
                set $name [expr {$t0 + ($t1 - $t0) * ($v0 - $level) / ($v0 - $v1)}]
            }
        }
    }
    if {$half eq ""} {
        error "the response never comes back by half its first value"
    }
    return [dict create change_s $change half_s $half crossing_s $crossing]
}

# Return the largest difference between two step responses, matched by
# reference edge after the step, as a percentage of the step
#   transistor, model: lists of {time_since_step phase_error_s}; step_s: the step, s
proc model::step_error {transistor model step_s} {
    tuning::numbers "step" [list $step_s]
    if {$step_s == 0} {
        error "step error needs a nonzero step"
    }
    set count [expr {min([llength $transistor], [llength $model])}]
    if {$count < 3} {
        error "step error needs three samples in each response, got [llength $transistor] and [llength $model]"
    }
    set worst 0.0
    for {set index 0} {$index < $count} {incr index} {
        set first [lindex $transistor $index]
        set second [lindex $model $index]
        if {[llength $first] != 2 || [llength $second] != 2} {
            error "step error: sample $index is not a time and error pair"
        }
        tuning::numbers "step response sample" [concat $first $second] 4
        set worst [expr {max($worst, abs([lindex $first 1] - [lindex $second 1]))}]
    }
    return [expr {100.0 * $worst / abs($step_s)}]
}

# Return the value with the least margin to the nearer of two limits; a value
# outside the limits has a negative margin
proc model::least_margin {values low high} {
    foreach value [concat $values [list $low $high]] {
        if {![wave::Number $value]} {
            error "least margin: '$value' is not a number"
        }
    }
    set best {}
    foreach value $values {
        set margin [expr {min($value - $low, $high - $value)}]
        if {$best eq "" || $margin < $least} {
            set best $value
            set least $margin
        }
    }
    return $best
}
