# Closed loop on transistors

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib wave.tcl]
source [file join $root benches lib vcochar.tcl]
source [file join $root model loop_behav.tcl]

set dir [spice::rundir]
set header [spice::header]
set netlist [spice::netlist $dir]
set vdd [expr {[info exists ::env(SIGNOFF_VDD)] ? $::env(SIGNOFF_VDD) : 1.8}]
set osdi [file join $root build model vco_phase.osdi]

set reference_hz 100e6
set divide 32
set target [expr {$reference_hz * $divide}]
set period [expr {1.0 / $reference_hz}]
set pi [expr {acos(-1)}]
set phase_error_rad 0.3
set settle_us 2.0
set steps_per_cycle 50
set warm_ns 100
set extra_lag 5e-12
set judged 10
set full_limit_min 30

# Return the level of a control bit as a net name
proc level {code bit} {
    expr {(($code >> $bit) & 1) ? "vdd" : "vss"}
}

# Write the whole transistor deck
proc transistor_deck {name preset vtune ref_delay enable stop_ns} {
    global root header netlist vdd period reference_hz divide steps_per_cycle dir
    set band [dict get $preset band]
    set tail [dict get $preset tail]
    set trim [dict get $preset trim]
    set step [expr {1.0 / ($reference_hz * $divide * $steps_per_cycle)}]
    set bands "[level $band 0] [level $band 1] [level $band 2]"
    set tails "[level $tail 0] [level $tail 1] [level $tail 2] [level $tail 3]"
    set trims "[level $trim 0] [level $trim 1] [level $trim 2]"
    set deck "* Prairie-Strobe loop on transistors, $name\n"
    append deck ".include $header\n.include $netlist\n"
    append deck ".include [file join $root ip pll.spice]\n.include [file join $root ip coil.spice]\n\n"
    append deck "Vdd vdd 0 {vdd}\nVss vss 0 0\n\n"
    append deck "* reference through 50 ohm with 200 ps edges\n"
    if {$ref_delay eq ""} {
        append deck "Vsource source vss 0\nVpump pump_en vss 0\n"
    } else {
        # One early pulse clears the dn state that the free-running fb left in
        # the PFD, so the first judged reference edge finds it idle.
        set high [expr {$period / 2 - 200e-12}]
        set clear [expr {$ref_delay - 8e-9}]
        append deck "Vsource source early PULSE(0 {vdd} $ref_delay 200p 200p $high $period)\n"
        append deck "Vclear early vss PWL(0 0 $clear 0 [expr {$clear + 200e-12}] {vdd} [expr {$clear + 2.2e-9}] {vdd} [expr {$clear + 2.4e-9}] 0)\n"
        append deck "Vpump pump_en vss PWL(0 0 $enable 0 [expr {$enable + 100e-12}] {vdd})\n"
    }
    append deck "Rsource source ref_in 50\n\n"
    append deck "Xpll ref_in clk0 clk90 clk180 clk270 lp ln ref fb pe_wide amp_ok gated\n"
    append deck "+ $bands $tails $trims\n"
    append deck "+ vdd vdd pump_en vss vdd vtune vdd vss pll\n"
    append deck "Xcoil lp ln vss coil\n\n"
    append deck "* clock-tree inputs\n"
    foreach clock {clk0 clk90 clk180 clk270} {
        append deck "Xload_$clock $clock vdd vss treeload\n"
    }
    append deck "\n* preset vtune and a kick to the tank at its running common mode\n"
    append deck ".ic v(vtune)=$vtune v(lp)=0.74 v(ln)=0.54\n\n"
    append deck ".option method=trap\n.save v(ref) v(fb) v(lp) v(ln) v(vtune) v(xpll.xlf.zero)\n"
    append deck ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    append deck "tran $step ${stop_ns}n 0 $step\n"
    append deck "rusage time\n"
    append deck "wrdata $name.dat v(ref) v(fb) v(lp) v(ln) v(vtune) v(xpll.xlf.zero)\n.endc\n.end\n"
    return [spice::write [file join $dir $name.sp] $deck]
}

# Return the CPU seconds that ngspice reported
proc cpu_seconds {text} {
    if {![regexp {Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)} $text -> seconds]} {
        error "ngspice printed no analysis time"
    }
    return $seconds
}

# Read the edges and filter voltages of one transistor run
proc transistor_edges {path} {
    global vdd
    set data [wave::read $path]
    set time [wave::column $data time]
    set half [expr {$vdd / 2}]
    set difference {}
    foreach p [wave::column $data v(lp)] n [wave::column $data v(ln)] {
        lappend difference [expr {$p - $n}]
    }
    return [dict create time $time \
        ref [wave::crossings $time [wave::column $data v(ref)] $half rise] \
        fb [wave::crossings $time [wave::column $data v(fb)] $half rise] \
        vco [wave::crossings $time $difference 0.0 rise] \
        c1 [wave::column $data v(xpll.xlf.zero)]]
}

# Keep the reference edges that a lagging fb edge can still follow
proc judged_edges {edges stop} {
    global period
    set kept {}
    foreach edge $edges {
        if {$edge < $stop - 0.5 * $period} {
            lappend kept $edge
        }
    }
    return $kept
}

# Measure the reference buffer's delay with its PFD load
proc refbuf_delay {} {
    global header netlist dir vdd period
    set deck "* Reference buffer delay\n.include $header\n.include $netlist\n\n"
    append deck "Vdd vdd 0 {vdd}\n"
    append deck "Vsource source 0 PULSE(0 {vdd} 1n 200p 200p [expr {$period / 2 - 200e-12}] $period)\n"
    append deck "Rsource source ref_in 50\nXrefbuf ref_in ref vdd 0 refbuf\n"
    append deck "Xpfd ref 0 up upb dn dnb pe_wide vdd 0 pfd\nCwref ref 0 10f\n"
    append deck ".option method=trap\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    append deck "tran 1p 3n 0 2p\nwrdata refbuf.dat v(source) v(ref)\n.endc\n.end\n"
    spice::run [spice::write [file join $dir refbuf.sp] $deck] [file join $dir refbuf.log]
    set data [wave::read [file join $dir refbuf.dat]]
    set time [wave::column $data time]
    set half [expr {$vdd / 2}]
    set source [lindex [wave::crossings $time [wave::column $data v(source)] $half rise] 0]
    set buffered [lindex [wave::crossings $time [wave::column $data v(ref)] $half rise] 0]
    if {$source eq "" || $buffered eq ""} {
        error "the reference buffer gave no edge"
    }
    return [expr {$buffered - $source}]
}

# Keep a phase-error series for the datasheet plot
proc write_errors {name errors} {
    global dir
    set out [open [file join $dir $name.csv] w]
    puts $out "time_s,error_s"
    foreach time [dict get $errors times] value [dict get $errors values] {
        puts $out "$time,$value"
    }
    close $out
}

# Find the preset band, tail code and vtune at this corner
puts "loop: finding the preset band, tail code and vtune"
set preset [vcochar::preset $dir $target]
dict set preset trim 4
set kvco [dict get $preset f_per_v]
foreach name {band tail vtune} {
    puts [wave::format preset_$name [dict get $preset $name]]
}
puts [wave::format preset_kvco_mhz_v [expr {$kvco / 1e6}]]

# Time fb on an open-loop run long enough for the VCO's start-up to die away
puts "loop: open-loop run of $warm_ns ns at vtune [format %.4f [dict get $preset vtune]]"
set text [spice::run [transistor_deck open $preset [dict get $preset vtune] "" "" $warm_ns] [file join $dir open.log]]
set open [transistor_edges [file join $dir open.dat]]
set open_fb [dict get $open fb]
if {[llength $open_fb] < 4} {
    error "the divider gave [llength $open_fb] fb edges in $warm_ns ns"
}
set open_hz [expr {2 * $divide / ([lindex $open_fb end] - [lindex $open_fb end-2])}]
puts [wave::format open_vco_ghz [expr {$open_hz / 1e9}]]

# Correct vtune for the target with the VCO's gain
set vtune [expr {[dict get $preset vtune] + ($target - $open_hz) / $kvco}]
puts [wave::format vtune_lock $vtune]
set open_cpu [cpu_seconds $text]
puts [wave::format cpu_s_per_ns [expr {$open_cpu / $warm_ns}]]
set full_minutes [expr {$open_cpu / $warm_ns * $settle_us * 1000 / 60}]
puts [wave::format full_run_estimate_min $full_minutes]

# Settle on the phase-model oscillator fitted at this corner
set delay [refbuf_delay]
puts [wave::format refbuf_delay_ps [expr {$delay * 1e12}]]
if {$full_minutes <= $full_limit_min} {
    error "the whole transistor loop fits in $full_limit_min minutes here; run it instead of the two-run method"
}
puts "loop: the whole transistor loop would take [format %.0f $full_minutes] minutes, so it settles on the phase model"
set settings $::loop::options
foreach {key value} [list -variant transistor -f0 $open_hz -kvco $kvco -vmid [dict get $preset vtune] \
        -offset [expr {$vtune - [dict get $preset vtune]}] \
        -phase [expr {$phase_error_rad + 2 * $pi * $delay / $period}] -stop [expr {$settle_us * 1e-6}] \
        -step 20e-12 -osdi $osdi -name settle] {
    dict set settings $key $value
}
set text [spice::run [loop::deck $dir $settings] [file join $dir settle.log]]
set data [wave::read [file join $dir settle.data]]
set time [wave::column $data time]
set half [expr {$vdd / 2}]
set ref [judged_edges [wave::crossings $time [wave::column $data v(ref)] $half rise] [lindex $time end]]
set fb [wave::crossings $time [wave::column $data v(fb)] $half rise]
set vco [wave::crossings $time [wave::column $data v(vp)] $half rise]
set errors [wave::phase_errors $ref $fb]
write_errors settle_errors $errors
set values [dict get $errors values]
set settle [wave::locked $ref $fb $vco -periods $judged -n $divide]
set static_error [lindex $values end]
puts [wave::format settle_initial_error_ps [expr {[lindex $values 0] * 1e12}]]
puts [wave::format settle_final_error_ps [expr {$static_error * 1e12}]]
puts [wave::format settle_worst_step_ps [expr {[dict get $settle worst_step] * 1e12}]]
if {[catch {wave::settling [dict get $errors times] $values 25e-12} settled]} {
    puts "loop: the model run never settled within 25 ps"
} else {
    puts [wave::format settle_ns [expr {$settled * 1e9}]]
}
puts [wave::format settle_vtune [lindex [wave::column $data v(vtune)] end]]
puts [wave::format settle_cpu_s [cpu_seconds $text]]
puts [wave::format settle_locked [dict get $settle locked]]

# Run ten reference cycles on transistors, started in lock with fb a little late
# The cycles run repeats the open-loop run, pump off and no reference, at the
# corrected vtune, so its fb edges are the open run's rescaled to the target.
# The reference then arrives just ahead of the last of them, and the pump is
# enabled just before it.
set lag [expr {$static_error + $extra_lag}]
set window_fb [expr {[lindex $open_fb end] * $open_hz / $target}]
set ref_delay [expr {$window_fb - $lag - $delay - 100e-12}]
set enable [expr {$ref_delay - 2e-9}]
set stop_ns [expr {($ref_delay + ($judged + 0.6) * $period) * 1e9}]
puts "loop: ten reference cycles on transistors from [format %.1f [expr {$ref_delay * 1e9}]] ns, fb [format %.1f [expr {$lag * 1e12}]] ps late"
set text [spice::run [transistor_deck cycles $preset $vtune $ref_delay $enable $stop_ns] [file join $dir cycles.log]]
set cycles [transistor_edges [file join $dir cycles.dat]]
set stop [lindex [dict get $cycles time] end]
set ref {}
foreach edge [judged_edges [dict get $cycles ref] $stop] {
    if {$edge > $enable} {
        lappend ref $edge
    }
}
set fb [dict get $cycles fb]
set check [wave::locked $ref $fb [dict get $cycles vco] -periods $judged -n $divide]
set errors [wave::phase_errors $ref $fb]
write_errors cycles_errors $errors
set values [dict get $errors values]
set c1_start {}
foreach time [dict get $cycles time] value [dict get $cycles c1] {
    if {$time >= $enable} {
        set c1_start $value
        break
    }
}
set c1_change [expr {[lindex [dict get $cycles c1] end] - $c1_start}]
set counts [dict get $check counts]
puts [wave::format cycles_min_count [wave::worst $counts min]]
puts [wave::format cycles_max_count [wave::worst $counts max]]
puts [wave::format cycles_first_error_ps [expr {[lindex $values 0] * 1e12}]]
puts [wave::format cycles_last_error_ps [expr {[lindex $values end] * 1e12}]]
puts [wave::format cycles_worst_error_ps [expr {[dict get $check worst_error] * 1e12}]]
puts [wave::format cycles_worst_step_ps [expr {[dict get $check worst_step] * 1e12}]]
puts [wave::format cycles_c1_change_mv [expr {$c1_change * 1e3}]]
puts [wave::format cycles_cpu_s [cpu_seconds $text]]

# Judge: settled on the model, and the transistors hold the count and correct the right way
# A pump of the wrong sign makes the error's motion grow from period to period,
# and a VCO gain of the wrong sign moves the error against C1.
set first_step [expr {[lindex $values 1] - [lindex $values 0]}]
set last_step [expr {[lindex $values end] - [lindex $values end-1]}]
set error_change [expr {[lindex $values end] - [lindex $values 0]}]
puts [wave::format cycles_first_step_ps [expr {$first_step * 1e12}]]
puts [wave::format cycles_last_step_ps [expr {$last_step * 1e12}]]
set sign_right [expr {abs($last_step) < abs($first_step) && $c1_change * $error_change > 0}]
puts [wave::format correction_sign_right $sign_right]
if {![dict get $settle locked]} {
    puts "loop: the model run is not locked: [dict get $settle reason]"
}
if {![dict get $check locked]} {
    puts "loop: the transistor cycles are not locked: [dict get $check reason]"
}
puts [wave::format locked [expr {[dict get $settle locked] && [dict get $check locked] && $sign_right}]]
