# Supply power in lock

source [file join [file dirname [file normalize [info script]]] loop.tcl]
source [file join $root benches lib supply.tcl]

namespace eval power {
    # periods run in lock ahead of the judged ones, and the judged periods
    # The pump's enable moves the phase error by some tens of ps, and the
    # loop rings out of it in about 250 ns at the slow corner, less at tt.
    variable lead_periods 15
    variable judged 4

    # CPU of the ngspice runs that loop::run starts in the background, which
    # this process never waits for, so they are taken from their logs
    variable background 0.0
}

proc power::report {name value} {
    puts [wave::format $name $value]
}

# Write the top level with a supply for each block, and point the loop's deck at it
proc power::top {dir} {
    set in [open [file join $::root ip pll.spice]]
    set text [read $in]
    close $in
    lassign [supply::separate $text pll vdd] netlist sources
    set path [spice::write [file join $dir pll_supplies.spice] "$netlist\n"]
    set loop::top $path
    set loop::vectors [lmap source $sources {format i(v.xpll.%s) [lindex $source 0]}]
    return $sources
}

# Probe open-loop until the VCO is within the handover tolerance, and return
# the last probe
proc power::handover {dir preset} {
    set target $loop::target
    set gain [dict get $preset kvco]
    set start [expr {[dict exists $preset start_vtune] ? [dict get $preset start_vtune] : [dict get $preset vtune]}]
    puts "power: open-loop probe of $loop::probe_ns ns at vtune [format %.6f $start] V"
    set probe [loop::probe $dir probe $preset $start]
    set power::background [expr {$power::background + [dict get $probe cpu]}]
    set count 1
    while {abs(([dict get $probe hz] / $target - 1) * 1e6) > $loop::handover_ppm && $count < $loop::probes_max} {
        set vtune [expr {[dict get $probe vtune] + ($target - [dict get $probe hz]) / $gain}]
        incr count
        puts "power: probe $count at vtune [format %.6f $vtune] V"
        set next [loop::probe $dir probe$count $preset $vtune]
        set power::background [expr {$power::background + [dict get $next cpu]}]
        set measured [expr {([dict get $next hz] - [dict get $probe hz]) / ([dict get $next vtune] - [dict get $probe vtune])}]
        if {$measured * $gain > 0} {
            set gain $measured
        }
        set probe $next
    }
    report probes $count
    report handover_error_ppm [expr {([dict get $probe hz] / $target - 1) * 1e6}]
    return $probe
}

proc power::main {} {
    variable lead_periods
    variable judged
    set dir [spice::rundir]
    set vdd [model::supply]

    # split the supply by block
    set sources [power::top $dir]
    puts "power: [llength $sources] supplies, one for each block of the top level"

    # Run the power deck at 50 steps a VCO cycle, where its supply currents
    # were judged, since the loop bench's coarser step has not been run here.
    set loop::steps_per_cycle 50

    # fit the model and take its lock point
    puts "power: at most [vcochar::parallel 3] ngspice at once while characterising, then one"
    lassign [loop::fitted $dir] fit preset
    set probe [power::handover $dir $preset]

    # Start in lock with the reference at the model's offset
    set period $loop::period
    set first [expr {[dict get $probe first_fb] - [dict get $preset offset_s] - [dict get $fit buffer_delay] - $loop::edge / 2}]
    if {$first < 1e-9} {
        error "the first fb edge comes too early for a whole reference edge"
    }
    lassign [loop::enable $first] enable_at ahead
    set count [expr {$ahead + $lead_periods + $judged + 1}]
    set starts [loop::starts $first $count]
    set stop [expr {[lindex $starts end] + 0.6 * $period}]
    set window_end [expr {[lindex $starts end] + 0.5 * $period}]
    puts "power: closed loop from the lock point for [format %.0f [expr {$stop * 1e9}]] ns, $judged periods judged after $lead_periods"

    # run closed, the reference from the start and the pump as in the loop bench
    set run_dir [file join $dir closed]
    file mkdir $run_dir
    set text [loop::run [loop::deck $run_dir closed $preset [dict get $probe vtune] $starts $enable_at $stop]]
    set cpu [model::log_cpu $text]
    set power::background [expr {$power::background + $cpu}]
    report cpu_s_closed $cpu
    report sim_ns [expr {$stop * 1e9}]
    set path [file join $run_dir closed.data]
    set run [loop::edges $path $vdd]

    # judge lock over the last periods
    # Two errors within 25 ps differ by at most 50 ps, so a step limit of
    # 50 ps leaves only the count and the error to judge.
    set ref [loop::before [dict get $run ref] $window_end]
    set check [wave::locked $ref [dict get $run fb] [dict get $run vco] \
        -periods $judged -n $loop::ndiv -max_error $loop::lock_limit -max_step 50e-12]
    set window [lrange $ref end-$judged end]
    report min_count [wave::worst [dict get $check counts] min]
    report max_count [wave::worst [dict get $check counts] max]
    report worst_error_ps [expr {[dict get $check worst_error] * 1e12}]
    set locked [dict get $check locked]
    report locked $locked
    if {!$locked} {
        puts "power: not locked: [dict get $check reason]"
        puts "power: no power figure is given, since the loop did not hold lock"
        report bench_cpu_s [expr {[spice::cpu_seconds] + $power::background}]
        return
    }

    # average each supply over the judged whole periods
    set data [wave::read $path]
    set powers [supply::by_cell $data $sources "i(v.xpll.%s)" $vdd $window]
    set total 0.0
    foreach cell [lsort [dict keys $powers]] {
        report ${cell}_mw [dict get $powers $cell]
        set total [expr {$total + [dict get $powers $cell]}]
    }
    report total_mw $total

    # each instance of a cell placed more than once
    set each [supply::by_instance $data $sources "i(v.xpll.%s)" $vdd $window]
    foreach cell [lsort [dict keys $powers]] {
        set instances [lmap source $sources {expr {[lindex $source 2] eq $cell ? [lindex $source 1] : [continue]}}]
        if {[llength $instances] > 1} {
            foreach instance $instances {
                report ${cell}_${instance}_mw [dict get $each $instance]
            }
        }
    }
    report window_ns [expr {([lindex $window end] - [lindex $window 0]) * 1e9}]
    puts "power: the logic (standard cells) is not in the deck, so total_mw leaves it out"
    report bench_cpu_s [expr {[spice::cpu_seconds] + $power::background}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch power::main message]} {
        puts stderr "power bench failed: $message"
        exit 1
    }
}
