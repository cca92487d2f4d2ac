# Behavioural loop with the logic

# Read a VCD of single-bit event nodes into a dict of name -> {time value} lists, times in s
proc model::vcd_read {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "event dump $path is missing or unreadable"
    }
    set in [open $path]
    set text [read $in]
    close $in
    if {![regexp {\$timescale\s+([0-9]+)\s*(s|ms|us|ns|ps|fs)\s*\$end} $text -> count unit]} {
        error "event dump $path has no timescale"
    }
    set scale [expr {$count * [dict get {s 1.0 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 fs 1e-15} $unit]}]
    set codes [dict create]
    foreach {-> code name} [regexp -all -inline {\$var\s+\S+\s+1\s+(\S+)\s+(\S+)\s+\$end} $text] {
        dict set codes $code $name
    }
    if {[dict size $codes] == 0} {
        error "event dump $path declares no signals"
    }
    if {![regexp -indices {\$enddefinitions\s+\$end} $text where]} {
        error "event dump $path has no end of definitions"
    }
    set events [dict create]
    dict for {code name} $codes {
        dict set events $name {}
    }
    set time 0.0
    foreach token [regexp -all -inline {\S+} [string range $text [lindex $where 1]+1 end]] {
        if {$token in {$dumpvars $end}} {
            continue
        }
        if {[string index $token 0] eq "#"} {
            set value [string range $token 1 end]
            if {![string is wideinteger -strict $value]} {
                error "event dump $path has a bad time '$token'"
            }
            set time [expr {$value * $scale}]
            continue
        }
        set level [string index $token 0]
        set code [string range $token 1 end]
        if {$level ni {0 1 x z X Z} || ![dict exists $codes $code]} {
            error "event dump $path has an unreadable change '$token'"
        }
        dict lappend events [dict get $codes $code] [list $time $level]
    }
    return $events
}

# Return the times at which an event node rises or falls, after a time
proc model::event_edges {events name edge {after -Inf}} {
    if {![dict exists $events $name]} {
        error "no event node '$name'"
    }
    set want [expr {$edge eq "rise" ? 1 : 0}]
    set last {}
    set result {}
    foreach change [dict get $events $name] {
        lassign $change time level
        if {$level eq $want && $last ne "" && $last ne $want && $time > $after} {
            lappend result $time
        }
        set last $level
    }
    return $result
}

# Return the level of an event node at a time, 0, 1 or x
proc model::event_level {events name time} {
    if {![dict exists $events $name]} {
        error "no event node '$name'"
    }
    set level x
    foreach change [dict get $events $name] {
        if {[lindex $change 0] > $time} {
            break
        }
        set level [lindex $change 1]
    }
    return $level
}

# Return a code from event nodes named prefix0, prefix1 and so on, at a time
proc model::event_code {events prefix bits time} {
    return [model::event_code_from $events $prefix 0 $bits $time]
}

# Return a code from event nodes prefix<first> upwards, at a time
proc model::event_code_from {events prefix first bits time} {
    set code 0
    for {set bit 0} {$bit < $bits} {incr bit} {
        set level [model::event_level $events $prefix[expr {$first + $bit}] $time]
        if {$level ni {0 1}} {
            error "$prefix[expr {$first + $bit}] is unknown at $time"
        }
        incr code [expr {$level << $bit}]
    }
    return $code
}

# Build the logic for the model in a folder and return the compiled file
proc model::logic_build {dir} {
    set dir [file normalize $dir]
    file mkdir $dir
    variable root
    set sources [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]]
    if {[llength $sources] == 0} {
        error "no logic sources in [file join $root rtl]"
    }
    set output [file join $dir pll_logic.vvp]
    if {[catch {exec iverilog -g2012 -s pll_logic -o $output {*}$sources} message]} {
        error "iverilog failed on the logic: $message"
    }
    return $output
}

# Return the lines that put the logic into a model deck, its register port
# reading STATUS, with the gates' report of gated
proc model::logic_lines {vvp} {
    return "* logic, with its register port reading STATUS
Asense \[ref fb reset pe_wide amp_ok\] \[d_ref d_fb d_reset d_pe d_amp\] logic_sense
.model logic_sense adc_bridge(in_low={vdd/2 - 1m} in_high={vdd/2 - 1m} rise_delay=1p fall_delay=1p)
Azero d_zero logic_zero
.model logic_zero d_pulldown(load=0)
Aone d_one logic_one
.model logic_one d_pullup(load=0)
Alogic \[d_ref d_fb d_reset d_pe d_amp d_gated d_zero d_zero d_one
+ d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero\]
+ \[d_bias_en d_vbp_bypass d_amp_en d_tail3 d_tail2 d_tail1 d_tail0 d_band2 d_band1 d_band0
+ d_trim2 d_trim1 d_trim0 d_force d_pump_en d_out_en d_lock d_lol d_lor
+ d_rdata7 d_rdata6 d_rdata5 d_rdata4 d_rdata3 d_rdata2 d_rdata1 d_rdata0\] logic
.model logic d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\] delay=300p
Aout \[d_amp_en d_tail3 d_tail2 d_tail1 d_tail0 d_band2 d_band1 d_band0 d_trim2 d_trim1 d_trim0
+ d_force d_pump_en\] \[amp_en tail3 tail2 tail1 tail0 band2 band1 band0 trim2 trim1 trim0
+ force pump_en\] logic_drive
.model logic_drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* The output gates report gated a fixed 1.5 ns after out_en falls, an estimate
* of two 1.6 GHz cycles through the gate chain, since the gates are not in the model.
Agate d_out_en d_gated logic_gate
.model logic_gate d_inverter(rise_delay=1.5n fall_delay=1.5n)"
}

# Write a run of the behavioural loop with the logic from reset, which stops
# the reference at a level a while after lock
#   level: high or low, the level at which the reference stops
proc model::logic_deck {dir fit fref level vvp} {
    set dir [file normalize $dir]
    file mkdir $dir
    variable edge
    set vdd [dict get $fit vdd]
    set period [expr {1.0 / $fref}]
    set label [model::label $fref]
    set release $model::release
    set limit 40e-6
    set vcentre [dict get $fit vcentre]
    if {$level eq "high"} {
        set clock d_ref
        set held "{vdd}"
    } elseif {$level eq "low"} {
        set clock d_ref_inverse
        set held 0
    } else {
        error "reference stops high or low, not '$level'"
    }

    # The reference is two series pulses, each half the swing, so that a
    # breakpoint falls on every mid-supply crossing.
    set half_edge [expr {$edge / 2}]
    set width [expr {$period / 2 - $edge}]
    set text "* Behavioural loop with the logic at $label, reference stopped $level
.control
pre_osdi [model::osdi $dir]
.endc
.include [spice::header]
.include [spice::netlist $dir]
.include [file join $model::here behav.spice]

Vdd vdd 0 {vdd}
Vlower clock_half 0 pulse(0 {vdd/2} 5n $half_edge $half_edge [expr {$width + $edge}] $period)
Vupper clock clock_half pulse(0 {vdd/2} [expr {5e-9 + $half_edge}] $half_edge $half_edge $width $period)
Bsource ref_source 0 V = V(clock)*(1 - V(stopped)/{vdd}) + $held*V(stopped)/{vdd}
Rsource ref_source ref 50
Vreset reset 0 pwl(0 0 $release 0 [expr {$release + 100e-12}] {vdd})
[model::loop_lines $fit $label]
[model::oscillator_line $fit 0]
Nvco vtune band0 band1 band2 tail0 tail1 tail2 tail3 amp_en fb vp vn amp_ok vdd 0 oscillator

[model::logic_lines $vvp]
* Stop the reference 50 periods after lock, on the edge that leaves it at its
* held level, and end the run 20 periods later
Aask d_lock d_ask stop_wait
.model stop_wait d_buffer(rise_delay=[expr {50 * $period}] fall_delay=1p)
Ainvert d_ref d_ref_inverse stop_invert
.model stop_invert d_inverter(rise_delay=1p fall_delay=1p)
Astop d_ask $clock NULL NULL d_stop d_stop_inverse stop_flop
.model stop_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
Alatch d_one d_stop NULL NULL d_stopped d_stopped_inverse stop_flop
Aend d_stopped d_end end_wait
.model end_wait d_buffer(rise_delay=[expr {20 * $period}] fall_delay=1p)

* end the run too once the logic has reported an error for 1 us
Aerror \[d_rdata1 d_rdata0\] d_error error_or
.model error_or d_or(rise_delay=1p fall_delay=1p)
Aerror_wait d_error d_error_late error_wait
.model error_wait d_buffer(rise_delay=1u fall_delay=1p)
Afinish \[d_end d_error_late\] d_finish error_or
Amix \[d_stopped d_finish\] \[stopped finished\] stop_drive
.model stop_drive dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=10p t_fall=10p)

.ic v(vtune)=$vcentre v(xlf.zero)=$vcentre v(xlf.r1)=$vcentre v(xlf.r2)=$vcentre
+ v(xlf.r3)=$vcentre v(xload.inner)=$vcentre
.options method=trap
.control
set num_threads=1
stop when v(finished) > {[format %.4g [expr {$vdd / 2}]]}
tran 200p [format %.6e $limit] 0 200p
rusage time
eprvcd d_ref d_fb d_reset d_pe d_amp d_gated d_amp_en d_tail0 d_tail1 d_tail2 d_tail3
+ d_band0 d_band1 d_band2 d_trim0 d_trim1 d_trim2 d_force d_pump_en d_out_en d_lock d_lol d_lor d_stopped
+ d_rdata0 d_rdata1 d_rdata2 d_rdata3 d_rdata4 > logic.vcd
.endc
.end
"
    return [spice::write [file join $dir logic.spice] $text]
}

# Return the events of a run written by model::logic_deck
proc model::logic_run {dir fref level} {
    set in [open [file join $dir logic.log]]
    set log [read $in]
    close $in
    return [dict create events [model::vcd_read [file join $dir logic.vcd]] release $model::release \
        period [expr {1.0 / $fref}] level $level cpu [model::log_cpu $log]]
}

# Return the cold start and reference loss figures of a logic run
#   run: the dict from model::logic_run
proc model::logic_result {run} {
    set events [dict get $run events]
    set period [dict get $run period]
    set release [dict get $run release]
    set locks [model::event_edges $events d_lock rise]
    if {[llength $locks] == 0} {
        set end [lindex [dict get $events d_ref] end 0]
        set error [lindex {none TAIL_RANGE BAND_RANGE unknown} [model::event_code $events d_rdata 2 $end]]
        set state [lindex {OFF BIAS TRIM SEARCH RETRIM ACQUIRE LOCKED HOLD} [model::event_code_from $events d_rdata 2 3 $end]]
        error "the model did not lock: the logic ends in $state with error $error,\
            band [model::event_code $events d_band 3 $end] and tail [model::event_code $events d_tail 4 $end]"
    }
    set lock [lindex $locks 0]
    set result [dict create cold_start_s [expr {$lock - $release}] \
        band [model::event_code $events d_band 3 $lock] \
        tail [model::event_code $events d_tail 4 $lock] \
        trim [model::event_code $events d_trim 3 $lock]]

    # phase error at the PFD pins on the reference edge ahead of lock
    set ref [model::last_edge [model::event_edges $events d_ref rise] $lock]
    set fb {}
    foreach edge [model::event_edges $events d_fb rise [expr {$ref - 0.5 * $period}]] {
        set fb $edge
        break
    }
    if {$ref eq "" || $fb eq ""} {
        error "no reference or fb edge ahead of lock"
    }
    dict set result lock_error_s [expr {$fb - $ref}]

    # the loss, half a period after the reference's last edge
    set stops [model::event_edges $events d_stopped rise]
    if {[llength $stops] == 0} {
        error "the reference was never stopped"
    }
    set edge [expr {[dict get $run level] eq "high" ? "rise" : "fall"}]
    set last [model::last_edge [model::event_edges $events d_ref $edge] [lindex $stops 0]]
    set loss [expr {$last + 0.5 * $period}]
    set flagged [model::event_edges $events d_lor rise $loss]
    set gated [model::event_edges $events d_gated rise $loss]
    if {[llength $flagged] == 0 || [llength $gated] == 0} {
        error "LOR or gated did not rise after the reference stopped [dict get $run level]"
    }
    dict set result lor_s [expr {[lindex $flagged 0] - $loss}]
    dict set result gated_s [expr {[lindex $gated 0] - $loss}]
    dict set result loss_periods [expr {(max([lindex $flagged 0], [lindex $gated 0]) - $loss) / $period}]
    return $result
}

# Write a run of the behavioural loop with the logic from reset at 100 MHz
# whose reference steps by a fraction at a fixed time and back at a second
#   steps: {time fraction} pairs, each applied from the reference edge at or
#   after its time, the fraction taken from the starting frequency
proc model::step_deck {dir fit fref steps end vvp} {
    set dir [file normalize $dir]
    file mkdir $dir
    set vdd [dict get $fit vdd]
    set period [expr {1.0 / $fref}]
    set label [model::label $fref]
    set release $model::release
    set vcentre [dict get $fit vcentre]

    # precompute the edges, each step on a rising edge
    set starts {}
    set time 5e-9
    set now $period
    set pending $steps
    while {$time < $end} {
        if {[llength $pending] && $time >= [lindex $pending 0]} {
            set now [expr {$period / (1.0 + [lindex $pending 1])}]
            set pending [lrange $pending 2 end]
        }
        lappend starts $time
        set time [expr {$time + $now}]
    }

    set text "* Behavioural loop with the logic at $label, reference stepped in lock
.control
pre_osdi [model::osdi $dir]
.endc
.include [spice::header]
.include [spice::netlist $dir]
.include [file join $model::here behav.spice]

Vdd vdd 0 {vdd}
Vsource ref_source 0 [model::reference_pwl $starts $period $vdd]
Rsource ref_source ref 50
Vreset reset 0 pwl(0 0 $release 0 [expr {$release + 100e-12}] {vdd})
[model::loop_lines $fit $label]
[model::oscillator_line $fit 0]
Nvco vtune band0 band1 band2 tail0 tail1 tail2 tail3 amp_en fb vp vn amp_ok vdd 0 oscillator

[model::logic_lines $vvp]

.ic v(vtune)=$vcentre v(xlf.zero)=$vcentre v(xlf.r1)=$vcentre v(xlf.r2)=$vcentre
+ v(xlf.r3)=$vcentre v(xload.inner)=$vcentre
.options method=trap
.control
set num_threads=1
tran 200p [format %.6e $end] 0 200p
rusage time
eprvcd d_ref d_fb d_reset d_pe d_gated d_out_en d_lock d_lol d_lor > logic.vcd
.endc
.end
"
    return [spice::write [file join $dir logic.spice] $text]
}

# Return the figures of a run written by model::step_deck: whether LOL rose
# or the outputs were gated after the first step, the largest phase error at
# the PFD pins from the first step to the end or to LOL, and the error and
# the flagged periods after each step
proc model::step_result {dir steps} {
    set in [open [file join $dir logic.log]]
    set log [read $in]
    close $in
    set result [model::step_figures [model::vcd_read [file join $dir logic.vcd]] $steps]
    dict set result cpu [model::log_cpu $log]
    return $result
}

# Return the figures of model::step_result from the events of a run
proc model::step_figures {events steps} {
    set first [lindex $steps 0]

    # lock must stand, with no LOL, before the first step
    set locks [model::event_edges $events d_lock rise]
    if {[llength $locks] == 0 || [lindex $locks 0] >= $first} {
        error "lock had not risen by the step at [format %.1f [expr {$first * 1e6}]] us"
    }
    set early [model::event_edges $events d_lol rise]
    if {[llength $early] && [lindex $early 0] < $first} {
        error "LOL rose before the step"
    }
    if {[model::event_level $events d_lock $first] ne "1" || [model::event_level $events d_gated $first] ne "0"} {
        error "the loop was not locked and ungated at the step"
    }

    # loss of lock and gating after the step
    set lols [model::event_edges $events d_lol rise $first]
    set gates [model::event_edges $events d_gated rise $first]
    set stop [lindex [dict get $events d_ref] end 0]
    set until [expr {[llength $lols] ? [lindex $lols 0] : $stop}]
    set result [dict create lol [expr {[llength $lols] > 0}] gated [expr {[llength $gates] > 0}] \
        lock_s [lindex $locks 0]]

    # phase errors, fb less the reference at the pins
    set refs [model::event_edges $events d_ref rise]
    set errors [wave::phase_errors $refs [model::event_edges $events d_fb rise]]
    set before {}
    foreach time [dict get $errors times] value [dict get $errors values] {
        if {$time < $first} { set before $value }
    }
    if {$before eq ""} {
        error "no phase error ahead of the step"
    }
    dict set result offset_s $before
    set peak 0.0
    set bounds {}
    foreach {time fraction} $steps {
        lappend bounds $time
    }
    lappend bounds $until
    set index 0
    foreach {time fraction} $steps {
        incr index
        set next [lindex $bounds $index]
        set largest 0.0
        set seen 0
        foreach at [dict get $errors times] value [dict get $errors values] {
            if {$at >= $time && $at < min($next, $until)} {
                incr seen
                if {abs($value) > abs($largest)} { set largest $value }
            }
        }
        if {$seen == 0 && $time < $until} {
            error "no phase error after the step at [format %.1f [expr {$time * 1e6}]] us"
        }
        set flagged 0
        foreach edge $refs {
            if {$edge >= $time && $edge < min($next, $until) && [model::event_level $events d_pe $edge] eq "1"} {
                incr flagged
            }
        }
        dict lappend result step_error_s $largest
        dict lappend result step_flagged $flagged
        set peak [expr {max($peak, abs($largest))}]
    }
    dict set result peak_s $peak
    return $result
}
