# Closed loop on transistors

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model model.tcl]
source [file join $root benches lib supply.tcl]

namespace eval loop {
    variable fref 100e6
    variable ndiv 32
    variable period [expr {1.0 / $fref}]
    variable target [expr {$ndiv * $fref}]
    variable phase_error_rad 0.3
    variable judged 10
    variable lock_limit 25e-12
    variable edge 200e-12

    # The trapezoidal rule runs the tank about 1,760 ppm slower at 40 steps a
    # VCO cycle than at 100, and the model's lock-point starts take the same
    # step (loop::fitted). At 32 steps the closed loop at tt settled with its
    # static offset 1.57 ps away from the 50-step run, and 50 steps take a
    # sixth more Newton iterations (Prairie-Strobe design guide, Bench cost).
    variable steps_per_cycle 40

    # The divider starts balanced, so fb runs from about 8 ns, while the
    # tank's frequency still creeps. A closed run's reference runs from the
    # first fb edge, and its pump enable rises half a period after a
    # reference edge, once the tank has run for probe_hz_ns: the PFD is then
    # between events, and the loop closes where the probe read the VCO's
    # frequency. Closed from the first edge at 7.8 ns, the slow corner's
    # error grew to -169 ps as the tank crept, and was still moving 7.4 ps a
    # period in the judged window after 26 periods (loop bench at slow).

    # Open-loop probe, long enough for the first fb edge. The tank's
    # frequency still creeps for hundreds of ns after it starts, so the
    # model's lock-point starts are timed like the probe. The buffers'
    # coupling capacitors charge to the divider's initial state in the
    # operating point, and with the divider started in one latch state the
    # feed buffer started 8.5 ns later at the slow corner and the first TSPC
    # stage toggled only from 22 ns, so a 30 ns probe saw no fb edge (slow
    # corner, merged extraction). The divider now starts balanced (see
    # loop::deck), and the probe keeps the margin. The VCO's frequency is
    # still read over the 32 cycles before 30 ns, where the model's
    # lock-point starts read it.
    variable probe_ns 40
    variable probe_hz_ns 30

    # a preset that the probe finds further off than this is corrected
    variable preset_ppm 100

    # Whole runs above these CPU minutes settle on the model instead, as the
    # specification allows above 30 minutes a corner. The estimate covers
    # the whole deck, the reference steps after the judged window included.
    variable whole_limit_min {tt 30 slow 30 fast 30}
    variable default_limit_min 30

    # The method is chosen from this fixed cost, never from the cost measured
    # under the machine's load, so every run of one tree takes the same
    # method. A 100 ns open-loop probe of the whole deck at tt took 284.7 CPU
    # s at 40 steps a cycle and reltol 1e-4, with the merged extraction of
    # the drawn divider and buffers, the pre-amplifier buffers and the
    # buffered PFD, on an otherwise idle machine (make loop-cost, load
    # average 0.08 before and 1.01 after). The same probe at the default
    # tolerance took 519.0 CPU s on a slower machine, so the figure holds
    # for the machine it was measured on. Measure it again with make
    # loop-cost whenever the cells or the deck's step or options change.
    variable cpu_s_per_ns 2.85

    # Relative tolerance of the transistor decks, probes and closed runs. A
    # 10 ps step moves vtune by about 50 uV a period, and at ngspice's
    # default of 1e-3 each Newton solution may stop 0.9 mV from vtune's, so
    # the closed run at tt stalled short of the step while the model crossed
    # zero (28.5 % against the model at tt, 4.0 % at 1e-4), at about 1.4, 1.1
    # and 1.7 times the closed run's CPU at tt, slow and fast (design
    # failures, Model against the transistors on a 10 ps step).
    variable reltol 1e-4

    # fixed preset of the cost probe, the loop bench's own preset at tt
    variable cost_preset {band 4 tail 5 trim 0 vtune 0.9}

    # two-run method: lead-in on transistors after the pump enable by
    # corner, the handover tolerance and the most open-loop probes that may
    # bring the VCO within it. The pump's bias takes tens of ns to settle
    # after its enable, and the charge that the PFD's pulses leave meanwhile
    # pulled vtune 76 mV down and moved the phase error to -166 ps at the
    # slow corner, and the loop rang out of it in about 400 ns, so a 250 ns
    # lead-in missed lock at slow. At tt and fast the same enable moved the
    # error by about 11 ps, and 250 ns held lock there (loop bench at three
    # corners, merged extraction). Any other corner takes the slow corner's.
    variable lead_ns {tt 250 fast 250}
    variable default_lead_ns 450
    variable handover_ppm 20
    variable probes_max 3

    # reference phase steps after the judged window, each followed for
    # response_ns: first a small one, within the few ps of the balance where
    # the loop works in lock, then a large one. The small step comes first,
    # so that the large step's tail does not stand in its 10 ps. 100 ns is
    # about twice the loop's time constant (45 ns at 3.5 MHz), and at 150 ns
    # the slow corner's closed run, about 900 ns at 4 CPU s per ns under
    # CI's load, left its bench only minutes inside the 95-minute time-out.
    variable steps_s {10e-12 100e-12}
    variable response_ns 100

    # top level of the deck, and the supply currents written beside the
    # loop's own vectors, one source a block as {source instance cell}
    variable top [file join $::root ip pll.spice]
    variable vectors {}
    variable sources {}

    # most negative power that a block on its own supply may read, mW
    variable static_mw 1e-3
}

# Return the level of a control bit as a net name
proc loop::level {code bit} {
    expr {(($code >> $bit) & 1) ? "vdd" : "vss"}
}

# Return the pump enable's time for a closed run whose reference starts at
# first, and the number of reference edges before it
proc loop::enable {first} {
    variable period
    variable probe_hz_ns
    set ahead [expr {int(ceil(($probe_hz_ns * 1e-9 - $first) / $period - 0.5))}]
    set ahead [expr {max(0, $ahead)}]
    return [list [expr {$first + ($ahead + 0.5) * $period}] [expr {$ahead + 1}]]
}

# Return the time step of the transistor decks, s
proc loop::step {} {
    variable target
    variable steps_per_cycle
    return [expr {1.0 / ($target * $steps_per_cycle)}]
}

# Write the whole transistor deck
# starts: rising edges of the reference source; enable_at: the time at which
# the pump enable rises, or 0 to park the pump; stop: s; vtune: preset on the
# filter
proc loop::deck {dir name preset vtune starts enable_at stop} {
    variable period
    variable target
    variable edge
    variable top
    variable vectors
    set band [dict get $preset band]
    set tail [dict get $preset tail]
    set trim [dict get $preset trim]
    set step [loop::step]
    set bands "[level $band 0] [level $band 1] [level $band 2]"
    set tails "[level $tail 0] [level $tail 1] [level $tail 2] [level $tail 3]"
    set trims "[level $trim 0] [level $trim 1] [level $trim 2]"

    set text "* Prairie-Strobe loop on transistors, $name\n"
    append text ".include [spice::header]\n.include [spice::netlist $dir]\n"
    append text ".include $top\n.include [file join $::root ip coil.spice]\n\n"
    append text "Vdd vdd 0 {vdd}\nVss vss 0 0\n\n"

    append text "* reference through 50 ohm with 200 ps edges\n"
    append text "Vsource source vss [model::clock_pwl $starts $period $edge]\n"
    append text "Rsource source ref_in 50\n\n"

    # The pump enable rises after the operating point, as the logic drives
    # it. A probe keeps the same source and only holds it low, so the probe
    # and the closed run that follows it solve one circuit at the operating
    # point and start with the divider in one state.
    append text "* pump enable from the logic\n"
    if {$enable_at > 0} {
        append text "Venable enable_source vss pwl(0 0 $enable_at 0 [expr {$enable_at + 100e-12}] {vdd})\n"
    } else {
        append text "Venable enable_source vss 0\n"
    }
    append text "Renable enable_source pump_en 1k\n\n"

    append text "Xpll ref_in clk0 clk90 clk180 clk270 lp ln ref fb pe_wide amp_ok gated\n"
    append text "+ $bands $tails $trims\n"
    append text "+ vdd vss vdd pump_en vss vdd vtune vdd vss pll\n"
    append text "Xcoil lp ln vss coil\n\n"
    append text "* clock-tree inputs\n"
    foreach clock {clk0 clk90 clk180 clk270} {
        append text "Xload_$clock $clock vdd vss treeload\n"
    }

    # The filter holds the preset through the operating point, and the
    # tank gets a kick at its running common mode.
    append text "\n* preset vtune and a kick to the tank\n"
    append text ".ic v(vtune)=$vtune v(xpll.xlf.zero)=$vtune v(lp)=0.74 v(ln)=0.54\n"
    # The CML outputs start balanced at their running common mode, as they
    # stand before the bias comes up. With one latch state held instead
    # (ip and qn at vdd, in and qp 0.4 V lower), the buffers' coupling
    # capacitors took that state into the operating point, the feed buffer
    # started only 8.5 ns later at the slow corner with narrow pulses, and
    # the pump's enable changed how many of them the first TSPC stage
    # missed, so the closed run's fb lost the probe's first two edges (slow
    # corner, merged extraction). Balanced, the feed starts within 2.2 ns,
    # fb comes at 7.8 ns, and the probe and a run with the pump enabled give
    # the same first fb edges within 1 ps (scratch copies of the slow probe).
    set vdd [model::supply]
    set middle [format %.3f [expr {$vdd - 0.2}]]
    append text "* CML divider outputs balanced\n"
    append text ".ic v(xpll.ip)=$middle v(xpll.in)=$middle v(xpll.qp)=$middle v(xpll.qn)=$middle\n\n"
    set saved [concat {v(ref) v(fb) v(lp) v(ln) v(vtune) v(xpll.xlf.zero)} $vectors]
    # Keep ngspice's default Sparse solver. With KLU the 40 ns cost probe at
    # tt stopped at its first steps (time step too small at a PFD flop's
    # clock node), and on earlier cells its gmin stepping took the TSPC chain
    # to another DC state at the slow corner, with fb low.
    append text ".option method=trap reltol=$loop::reltol\n.save [join $saved { }]\n"
    append text ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    append text "tran $step [format %.6e $stop] 0 $step\n"
    append text "rusage time\n"
    set base [lrange $saved 0 end-[llength $vectors]]
    append text "wrdata $name.data [join $base { }]\n"
    if {[llength $vectors]} {
        append text "wrdata ${name}_supply.data [join $vectors { }]\n"
    }
    append text ".endc\n.end\n"
    return [spice::write [file join $dir $name.spice] $text]
}

# Stop a process and every process under it
# Under the slot limiter ngspice runs two levels below the shell, so killing
# the shell's children alone would leave it running without a slot.
proc loop::stop {pid} {
    if {![catch {exec pgrep -P $pid} children]} {
        foreach child [split $children \n] {
            loop::stop $child
        }
    }
    catch {exec kill $pid}
}

# Run a deck, and stop it at once if its operating point fails
# ngspice falls back to a transient operating point that can take tens of
# CPU minutes, so the log is watched while it runs.
proc loop::run {deck} {
    set dir [file dirname $deck]
    set log [file rootname $deck].log
    set init [file join $dir .spiceinit]
    if {![file exists $init]} {
        spice::write $init "set num_threads=1\nset ng_nomodcheck\n"
    }
    file delete -force $log.status
    set pid [exec sh -c "cd [list $dir] && ngspice -b [list [file tail $deck]] > [list $log] 2>&1; echo \$? > [list $log.status]" &]
    while {![file exists $log.status]} {
        after 2000
        if {![file exists $log]} {
            continue
        }
        set in [open $log]
        set failure [wave::operating_point_failure [read $in]]
        close $in
        if {$failure ne ""} {
            loop::stop $pid
            error "the operating point of $deck failed ('$failure'), so the run was stopped (see $log)"
        }
    }

    # Reap the finished shell, so that its ngspice counts in this process's
    # CPU seconds (bench_cpu_s). Tcl reaps a background process only at its
    # next exec.
    set waited 0
    while {[file exists /proc/$pid] && $waited < 30000} {
        catch {exec true}
        after 100
        incr waited 100
    }
    if {[file exists /proc/$pid]} {
        error "the shell of $deck ($pid) had not ended 30 s after ngspice did"
    }
    set in [open $log.status]
    set status [string trim [read $in]]
    close $in
    set in [open $log]
    set text [read $in]
    close $in
    if {$status ne "0"} {
        error "ngspice exited with $status on $deck (see $log)"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|timestep too small|simulation\(s\) aborted|no such vector|warning from checkvalid} $line]} {
            error "ngspice reported '[string trim $line]' on $deck (see $log)"
        }
    }
    set failure [wave::operating_point_failure $text]
    if {$failure ne ""} {
        error "the operating point of $deck failed ('$failure') (see $log)"
    }
    return $text
}

# Read the edges and filter voltages of one transistor run
proc loop::edges {path vdd} {
    set data [wave::read $path]
    set time [wave::column $data time]
    set half [expr {$vdd / 2}]
    set difference [lmap p [wave::column $data v(lp)] n [wave::column $data v(ln)] {expr {$p - $n}}]
    return [dict create time $time \
        ref [wave::crossings $time [wave::column $data v(ref)] $half rise] \
        fb [wave::crossings $time [wave::column $data v(fb)] $half rise] \
        vco [wave::crossings $time $difference 0.0 rise] \
        vtune [wave::column $data v(vtune)] \
        c1 [wave::column $data v(xpll.xlf.zero)]]
}

# Give each block of the top level its own supply, and point the decks at it
# The sources sit on the ground port at the supply's own value, so the deck
# solves the same circuit, and every block's current is saved.
proc loop::supplies {dir} {
    variable top
    variable vectors
    variable sources
    set path [file join $::root ip pll.spice]
    if {![file readable $path]} {
        error "the top level $path is missing or unreadable"
    }
    set in [open $path]
    set text [read $in]
    close $in
    lassign [supply::separate $text pll vdd] netlist sources
    set top [spice::write [file join $dir pll_supplies.spice] "$netlist\n"]
    set vectors [lmap source $sources {format i(v.xpll.%s) [lindex $source 0]}]
    return $sources
}

# Print the supply power of each block, of each instance of a cell placed
# more than once, and the total, averaged over whole reference periods, and
# return the figures
#   path: the supply currents that the closed run wrote; window: its edges
proc loop::power {path sources vdd window} {
    set started [clock milliseconds]
    set cpu [spice::cpu_seconds]
    if {[llength $sources] == 0} {
        error "no block supplies to read"
    }
    set data [wave::read $path]
    set each [supply::by_instance $data $sources "i(v.xpll.%s)" $vdd $window]
    set powers [supply::by_cell $data $sources "i(v.xpll.%s)" $vdd $window]

    # A block that returns power to its supply means a swapped sign, never a
    # real figure. A static block reads within a few nW of zero either way
    # (the dummy's tree load, 7 pA of leakage at tt, read -1.3 nW over 20 ns
    # of an open-loop probe), so the bound allows a microwatt.
    foreach source $sources {
        lassign $source name instance cell
        set value [dict get $each $instance]
        if {!($value > -$loop::static_mw)} {
            error "instance $instance ($cell) draws [format %.4g $value] mW from its supply, so its current has the wrong sign"
        }
    }

    # per cell and total
    set figures [dict create]
    set total 0.0
    foreach cell [lsort [dict keys $powers]] {
        dict set figures ${cell}_mw [dict get $powers $cell]
        set total [expr {$total + [dict get $powers $cell]}]
    }
    if {!($total > 0)} {
        error "the blocks draw [format %.4g $total] mW in all, so the supply currents have the wrong sign"
    }
    dict set figures total_mw $total

    # each instance of a cell placed more than once
    foreach cell [lsort [dict keys $powers]] {
        set instances [lmap source $sources {expr {[lindex $source 2] eq $cell ? [lindex $source 1] : [continue]}}]
        if {[llength $instances] > 1} {
            foreach instance $instances {
                dict set figures ${cell}_${instance}_mw [dict get $each $instance]
            }
        }
    }
    dict set figures power_window_ns [expr {([lindex $window end] - [lindex $window 0]) * 1e9}]
    dict set figures power_periods [expr {[llength $window] - 1}]
    dict for {name value} $figures {
        report $name $value
    }
    puts "loop: the logic (standard cells) is not in the deck, so total_mw leaves it out"
    report power_cpu_s [expr {[spice::cpu_seconds] - $cpu}]
    report power_wall_s [expr {([clock milliseconds] - $started) / 1e3}]
    return $figures
}

# Return the reference edges at or before a time
proc loop::before {edges time} {
    return [lmap edge $edges {expr {$edge <= $time ? $edge : [continue]}}]
}

# Keep a phase-error series for the lock-transient plot
proc loop::write_errors {dir name errors} {
    set out [open [file join $dir $name.csv] w]
    puts $out "time_s,error_s"
    foreach time [dict get $errors times] value [dict get $errors values] {
        puts $out "$time,$value"
    }
    close $out
}

proc loop::report {name value} {
    puts [wave::format $name $value]
}

# Judge the ten periods that end at a reference edge, and print the figures
proc loop::judge {run window_end prefix} {
    variable judged
    variable ndiv
    variable target
    set ref [loop::before [dict get $run ref] $window_end]
    set check [wave::locked $ref [dict get $run fb] [dict get $run vco] -periods $judged -n $ndiv]
    set window [lrange $ref end-$judged end]
    set errors [wave::phase_errors $window [dict get $run fb]]
    set values [dict get $errors values]
    set counts [dict get $check counts]
    set cycles [wave::counts [list [lindex $window 0] [lindex $window end]] [dict get $run vco]]
    set frequency [expr {[lindex $cycles 0] / ([lindex $window end] - [lindex $window 0])}]
    report ${prefix}min_count [wave::worst $counts min]
    report ${prefix}max_count [wave::worst $counts max]
    report ${prefix}static_offset_ps [expr {[wave::mean $values] * 1e12}]
    report ${prefix}offset_trend_ps_per_period [expr {[wave::trend $values] * 1e12}]
    report ${prefix}worst_error_ps [expr {[dict get $check worst_error] * 1e12}]
    report ${prefix}worst_step_ps [expr {[dict get $check worst_step] * 1e12}]
    report ${prefix}vco_final_ghz [expr {$frequency / 1e9}]
    report ${prefix}vco_error_ppm [expr {($frequency / $target - 1) * 1e6}]
    if {![dict get $check locked]} {
        puts "loop: not locked: [dict get $check reason]"
    }
    return [dict get $check locked]
}

# Reference source edges from a first edge: count of them, each moved by
# the sum of the steps whose index it has reached
#   moves: flat list of edge index and step, s
proc loop::starts {first count {moves {}}} {
    variable period
    set starts {}
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {$first + $index * $period}]
        foreach {step_index step} $moves {
            if {$index >= $step_index} {
                set time [expr {$time + $step}]
            }
        }
        lappend starts $time
    }
    return $starts
}

# Return the flat list of edge index and step for the reference steps, the
# first at the edge after the judged window and each later one response
# periods after the one before
proc loop::moves {window_index response_periods} {
    variable steps_s
    set moves {}
    set index [expr {$window_index + 1}]
    foreach step $steps_s {
        lappend moves $index $step
        incr index $response_periods
    }
    return $moves
}

# Characterise the blocks at the reference's lock point, fit the model and
# return the fit and its preset
proc loop::fitted {dir} {
    variable fref
    puts "loop: characterising the blocks at the 100 MHz lock point and fitting the model"
    # Start the VCO at the deck's own step, because the trapezoidal rule's
    # frequency shift would otherwise land the preset off the transistors.
    set vcochar::start_step [format %.8g [expr {[loop::step] * 1e12}]]
    set measured [model::characterise [file join $dir model] [list $fref] 0]
    set fit [model::calibrate [model::fit $measured] $fref]
    report pump_balance_ps [expr {[dict get $fit balance] * 1e12}]
    set preset [model::preset $fit $fref]
    foreach name {band tail trim vtune} {
        report preset_$name [dict get $preset $name]
    }
    report preset_kvco_mhz_v [expr {[dict get $preset kvco] / 1e6}]
    report preset_start_vtune [dict get $preset start_vtune]
    report model_settle_ns [expr {[dict get $preset settle_s] * 1e9}]
    report model_offset_ps [expr {[dict get $preset offset_s] * 1e12}]
    return [list $fit $preset]
}

# Run the deck open-loop at a vtune, with the pump parked and no reference,
# and return its first fb edge, its VCO frequency over the 32 cycles before
# probe_hz_ns and its CPU seconds. The closed run at the same vtune starts from the same
# operating point, so its first fb edge comes at the same time.
proc loop::probe {dir name preset vtune} {
    variable probe_ns
    variable probe_hz_ns
    set probe_dir [file join $dir $name]
    file mkdir $probe_dir
    set text [loop::run [loop::deck $probe_dir $name $preset $vtune {} 0 [expr {$probe_ns * 1e-9}]]]
    set probe [loop::edges [file join $probe_dir $name.data] [model::supply]]
    set fb [dict get $probe fb]
    set vco [dict get $probe vco]
    if {[llength $fb] < 1 || [llength $vco] < 40} {
        error "the probe at vtune $vtune V gave [llength $fb] fb edges and [llength $vco] VCO edges in $probe_ns ns"
    }
    set late [lrange [loop::before $vco [expr {$probe_hz_ns * 1e-9}]] end-32 end]
    return [dict create vtune $vtune first_fb [lindex $fb 0] fb $fb \
        hz [expr {32 / ([lindex $late end] - [lindex $late 0])}] cpu [model::log_cpu $text]]
}

# Return the first fb edge that keeps step with its neighbour, one period
# from the next edge or the one before within 5 %, and leaves room for a whole
# reference edge lead ahead of it. The divider chain's operating point sets
# where the first fb edge falls: it can come within a few ns of the start, or
# be a lone edge of the chain's first count, 12 ns ahead of the steady
# sequence at slow, so a later edge of the same probe anchors the reference
# then.
proc loop::anchor {edges lead period} {
    foreach edge $edges {
        if {![string is double -strict $edge]} {
            error "fb edge '$edge' is not a time"
        }
    }
    if {![string is double -strict $period] || $period <= 0} {
        error "the fb period '$period' is not a positive time"
    }
    set count [llength $edges]
    for {set k 0} {$k < $count} {incr k} {
        set edge [lindex $edges $k]
        set in_step 0
        foreach other [list [expr {$k - 1}] [expr {$k + 1}]] {
            if {$other >= 0 && $other < $count} {
                set gap [expr {abs($edge - [lindex $edges $other])}]
                if {abs($gap - $period) <= 0.05 * $period} {
                    set in_step 1
                }
            }
        }
        if {$in_step && $edge - $lead >= 1e-9} {
            return $edge
        }
    }
    error "no fb edge of $count in the probe keeps step with a neighbour one period away and leaves [format %.2f [expr {$lead * 1e9 + 1}]] ns for a whole reference edge ahead of it"
}

# Return the run's corner's entry of a table, or the default
proc loop::by_corner {table default} {
    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : ""}]
    if {[dict exists $table $corner]} {
        return [dict get $table $corner]
    }
    return $default
}

# Return the corner's lead-in of the two-run method, in ns
proc loop::lead {} {
    variable lead_ns
    variable default_lead_ns
    return [by_corner $lead_ns $default_lead_ns]
}

# Return the corner's limit on a whole run, in CPU minutes
proc loop::whole_limit {} {
    variable whole_limit_min
    variable default_limit_min
    return [by_corner $whole_limit_min $default_limit_min]
}

# Measure the deck's CPU cost per simulated ns with an open-loop probe of a
# given length at the fixed preset, for cpu_s_per_ns
# The probe must run alone on an idle core, so the load average is printed
# before and after it.
proc loop::cost {dir length_ns} {
    variable cost_preset
    variable probe_ns
    tuning::numbers "cost probe length" [list $length_ns] 1
    if {$length_ns < $probe_ns} {
        error "the cost probe needs at least $probe_ns ns for its first fb edge, not $length_ns"
    }
    set probe_ns $length_ns
    report cost_load_before [loop::load]
    puts "loop: cost probe of $length_ns ns at band [dict get $cost_preset band], tail code [dict get $cost_preset tail], vtune [dict get $cost_preset vtune] V"
    set probe [loop::probe $dir cost $cost_preset [dict get $cost_preset vtune]]
    report cost_load_after [loop::load]
    report cost_probe_ns $length_ns
    report cost_cpu_s [dict get $probe cpu]
    report cost_cpu_s_per_ns [expr {[dict get $probe cpu] / $length_ns}]
    report cost_vco_ghz [expr {[dict get $probe hz] / 1e9}]
}

# Return the one-minute load average
proc loop::load {} {
    set in [open /proc/loadavg]
    set text [read $in]
    close $in
    return [lindex $text 0]
}

proc loop::closed {dir fit preset} {
    variable fref
    variable ndiv
    variable period
    variable target
    variable phase_error_rad
    variable judged
    variable lock_limit
    variable edge
    variable probe_ns
    variable preset_ppm
    variable handover_ppm
    variable probes_max
    variable steps_s
    variable response_ns
    variable enable_at
    variable cpu_s_per_ns
    variable sources

    set vdd [model::supply]
    set pi [expr {acos(-1)}]
    set settle [dict get $preset settle_s]

    # Probe the deck open-loop: first fb edge, VCO frequency and CPU rate
    puts "loop: open-loop probe of $probe_ns ns on transistors"
    set start [expr {[dict exists $preset start_vtune] ? [dict get $preset start_vtune] : [dict get $preset vtune]}]
    set probe [loop::probe $dir probe $preset $start]
    set rate [expr {[dict get $probe cpu] / $probe_ns}]
    set probe_hz [dict get $probe hz]
    report probe_vco_ghz [expr {$probe_hz / 1e9}]
    report probe_error_ppm [expr {($probe_hz / $target - 1) * 1e6}]
    report cpu_s_per_ns $rate

    # Place the reference so fb lags it by 0.3 rad at the PFD pins
    set balance [expr {[dict get $fit ref_delay] - [dict get $fit fb_delay]}]
    set lag [expr {$phase_error_rad / (2 * $pi) * $period}]
    set delay [dict get $fit buffer_delay]
    set reach [expr {$balance + $lag + $delay + $edge / 2}]
    set first_fb [loop::anchor [dict get $probe fb] $reach $period]
    report anchor_fb_ns [expr {$first_fb * 1e9}]
    set first [expr {$first_fb - $reach}]
    lassign [loop::enable $first] enable_at ahead

    # Choose the whole run, or the two runs where it would be too long
    set settle_periods [expr {int(ceil(2 * $settle / $period))}]
    set window_index [expr {$ahead + $settle_periods + $judged}]
    set response_periods [expr {int(ceil($response_ns * 1e-9 / $period))}]
    set steps_after [expr {[dict exists $preset unfitted] ? 0 : [llength $steps_s] * $response_periods}]
    set whole_ns [expr {($first + ($window_index + $steps_after + 0.6) * $period) * 1e9}]
    set whole_min [expr {$cpu_s_per_ns * $whole_ns / 60}]
    set limit [loop::whole_limit]
    report method_cpu_s_per_ns $cpu_s_per_ns
    report whole_run_estimate_min $whole_min
    report whole_run_limit_min $limit
    set fallback [expr {$whole_min > $limit}]
    if {[dict exists $preset unfitted]} {
        set response_periods 0
        if {$fallback} {
            puts "loop: the whole run is over $limit minutes here, but there is no fitted model to settle on, so it runs whole"
            set fallback 0
        }
    }
    report fallback $fallback
    puts "loop: method [expr {$fallback ? {two runs} : {whole}}], from [format %.0f $whole_ns] simulated ns at a fixed $cpu_s_per_ns CPU s per ns ([format %.1f $whole_min] CPU minutes against $limit)"

    if {!$fallback} {
        puts "loop: whole transistor loop closed from the preset for [format %.0f $whole_ns] ns, which ends with $response_periods periods after each reference step of [join [lmap step $steps_s {format %.0f [expr {$step * 1e12}]}] { and }] ps"
        set count [expr {$window_index + 1 + [llength $steps_s] * $response_periods}]
        set starts [loop::starts $first $count [loop::moves $window_index $response_periods]]
        set stop [expr {[lindex $starts end] + 0.6 * $period}]
        # A preset further off than preset_ppm is corrected by the probe's
        # frequency error at the preset's gain, since the charge that a
        # frequency error leaves on C1 settles only with the slow pole near
        # 1/(R1 C1). The first fb edge moves by under 1 ps for each 100 ppm
        # of correction.
        set vtune [dict get $probe vtune]
        set corrected [expr {abs(($probe_hz / $target - 1) * 1e6) > $preset_ppm}]
        if {$corrected} {
            set vtune [expr {$vtune + ($target - $probe_hz) / [dict get $preset kvco]}]
        }
        report vtune_corrected $corrected
        report vtune_start $vtune
    } else {
        # Settled on the model; start the transistors in lock, with the
        # reference placed at the model's offset (the pump's measured balance)
        # and vtune corrected by open-loop probes until the VCO is within
        # the handover tolerance, each step by the gain that the last two
        # probes show
        puts "loop: the whole run would take [format %.0f $whole_min] CPU minutes, over $limit, so it settles on the fitted model and the transistors start in lock"
        set gain [dict get $preset kvco]
        set count 1
        while {abs(([dict get $probe hz] / $target - 1) * 1e6) > $handover_ppm && $count < $probes_max} {
            set vtune [expr {[dict get $probe vtune] + ($target - [dict get $probe hz]) / $gain}]
            incr count
            puts "loop: probe $count at vtune [format %.6f $vtune] V"
            set next [loop::probe $dir probe$count $preset $vtune]
            set moved [expr {[dict get $next vtune] - [dict get $probe vtune]}]
            set measured_gain [expr {([dict get $next hz] - [dict get $probe hz]) / $moved}]
            if {$measured_gain * $gain > 0} {
                set gain $measured_gain
            }
            set probe $next
        }
        set vtune [dict get $probe vtune]
        set reach [expr {[dict get $preset offset_s] + $delay + $edge / 2}]
        set first_fb [loop::anchor [dict get $probe fb] $reach $period]
        set handover [expr {([dict get $probe hz] / $target - 1) * 1e6}]
        report probes $count
        report probe_gain_mhz_v [expr {$gain / 1e6}]
        report handover_error_ppm $handover
        set first [expr {$first_fb - $reach}]
        lassign [loop::enable $first] enable_at ahead
        set lead [expr {int(ceil([loop::lead] * 1e-9 / $period))}]
        report lead_ns [loop::lead]
        set window_index [expr {$ahead + $lead + $judged}]
        set count [expr {$window_index + 1 + [llength $steps_s] * $response_periods}]
        set starts [loop::starts $first $count [loop::moves $window_index $response_periods]]
        set stop [expr {[lindex $starts end] + 0.6 * $period}]
        report vtune_start $vtune
    }
    set window_end [expr {[lindex $starts $window_index] + 0.5 * $period}]
    set step_starts {}
    foreach {index step} [loop::moves $window_index $response_periods] {
        if {$index < [llength $starts]} {
            lappend step_starts [lindex $starts $index]
        }
    }

    # Run the transistors closed, pump and reference from the start
    set run_dir [file join $dir closed]
    file mkdir $run_dir
    puts "loop: reference from [format %.2f [expr {$first * 1e9}]] ns, pump enabled at [format %.2f [expr {$enable_at * 1e9}]] ns after $ahead reference edges"
    report enable_ns [expr {$enable_at * 1e9}]
    set text [loop::run [loop::deck $run_dir closed $preset $vtune $starts $enable_at $stop]]
    set cpu [model::log_cpu $text]
    set run [loop::edges [file join $run_dir closed.data] $vdd]
    report cpu_s $cpu
    report sim_ns [expr {$stop * 1e9}]
    report cpu_s_per_ns_closed [expr {$cpu / ($stop * 1e9)}]

    # Phase error from the start to the judged window
    set ref [loop::before [dict get $run ref] $window_end]
    set errors [wave::phase_errors $ref [dict get $run fb]]
    loop::write_errors $dir phase_error $errors
    set values [dict get $errors values]
    report initial_error_ps [expr {[lindex $values 0] * 1e12}]
    if {$fallback} {
        set lead_end [lindex $starts [expr {$ahead + $lead}]]
        set early [wave::counts [list [lindex $ref 0] [lindex [loop::before $ref $lead_end] end]] [dict get $run vco]]
        set span [expr {[lindex [loop::before $ref $lead_end] end] - [lindex $ref 0]}]
        report lead_error_ppm [expr {([lindex $early 0] / $span / $target - 1) * 1e6}]
    }
    if {[catch {wave::settling [dict get $errors times] $values $lock_limit} settled]} {
        puts "loop: the phase error never stays within 25 ps"
    } else {
        report settle_ns [expr {($settled - [lindex $ref 0]) * 1e9}]
    }
    set locked [loop::judge $run $window_end ""]
    if {$fallback && abs($handover) > $handover_ppm} {
        puts "loop: the VCO was [format %.1f $handover] ppm off the target at the handover, over $handover_ppm ppm"
        set locked 0
    }
    if {$fallback} {
        puts "loop: two-run method, settling figures from the fitted model, and lock judged on the transistors after a lead-in of $lead periods started in lock"
    }
    report locked $locked

    # supply power over the judged periods, where the loop is settled
    if {$locked} {
        set window [lrange [loop::before [dict get $run ref] $window_end] end-$judged end]
        loop::power [file join $run_dir closed_supply.data] $sources $vdd $window
    } else {
        puts "loop: no power figure is given, since the loop did not hold lock in the judged window"
    }

    return [dict create run $run starts $starts step_starts $step_starts delay $delay]
}

# Compare the transistors' response to each reference step with the model's
# response to the same step from lock; step_error_pct is the worst of them
proc loop::compare {dir fit preset closed} {
    variable period
    variable edge
    variable steps_s
    variable response_ns
    set run [dict get $closed run]
    set delay [dict get $closed delay]
    set all [dict get $run ref]
    set after [wave::phase_errors $all [dict get $run fb]]
    set starts [dict get $closed step_starts]
    if {[llength $starts] != [llength $steps_s]} {
        error "the run has [llength $starts] reference steps of [llength $steps_s]"
    }
    set worst ""
    set index 0
    foreach step_s $steps_s step_start $starts {
        set tag [format %.0f [expr {$step_s * 1e12}]]ps
        set boundary [expr {$step_start + $delay - 0.25 * $period}]
        set origin [expr {$step_start - $step_s + $edge / 2}]

        # the response stops where the next step's starts
        set times {}
        set values {}
        set next [lindex $starts [expr {$index + 1}]]
        foreach time [dict get $after times] value [dict get $after values] {
            if {$next eq "" || $time < $next + $delay - 0.25 * $period} {
                lappend times $time
                lappend values $value
            }
        }
        set transistor [model::response_pairs $all $times $values $boundary $origin]
        set model [model::step_response [file join $dir model_step_$tag] $fit $preset $step_s [expr {$response_ns * 1e-9}]]
        set out [open [file join $dir step_response_$tag.csv] w]
        puts $out "time_since_step_s,transistor_error_s,model_error_s"
        foreach pair $transistor other $model {
            puts $out "[lindex $pair 0],[lindex $pair 1],[lindex $other 1]"
        }
        close $out
        set error [model::step_error $transistor $model $step_s]
        report step_first_ps_$tag [expr {[lindex $transistor 0 1] * 1e12}]
        report model_step_first_ps_$tag [expr {[lindex $model 0 1] * 1e12}]
        report step_error_pct_$tag $error
        if {$worst eq "" || $error > $worst} {
            set worst $error
        }

        # early slope and zero crossing of each response
        set early 50e-9
        set ours [model::response_figures $transistor $early]
        set theirs [model::response_figures $model $early]
        report step_change_50ns_ps_$tag [expr {[dict get $ours change_s] * 1e12}]
        report model_step_change_50ns_ps_$tag [expr {[dict get $theirs change_s] * 1e12}]
        report step_change_ratio_$tag [expr {[dict get $ours change_s] / [dict get $theirs change_s]}]
        report step_half_ns_$tag [expr {[dict get $ours half_s] * 1e9}]
        report model_step_half_ns_$tag [expr {[dict get $theirs half_s] * 1e9}]
        foreach figures [list $ours $theirs] name [list step_zero_ns_$tag model_step_zero_ns_$tag] who {transistor model} {
            if {[dict get $figures crossing_s] eq ""} {
                puts "loop: the $who response to the $tag step does not cross zero within $response_ns ns of it"
            } else {
                report $name [expr {[dict get $figures crossing_s] * 1e9}]
            }
        }
        incr index
    }
    report step_error_pct $worst
}


# Return a preset from the VCO's own sweep, for a corner where the model fails
# The settling time is then the plan's 275 ns, and the reference is placed
# with no PFD or buffer delays, so the first error shows how near 0.3 rad it is.
proc loop::unfitted {dir} {
    variable target
    set sweep [vcochar::preset [file join $dir sweep] $target]
    set preset [dict create fref $loop::fref band [dict get $sweep band] tail [dict get $sweep tail] \
        trim 4 vtune [dict get $sweep vtune] kvco [dict get $sweep f_per_v] settle_s 275e-9 offset_s 0.0 \
        unfitted 1]
    foreach name {band tail trim vtune} {
        report preset_$name [dict get $preset $name]
    }
    report preset_kvco_mhz_v [expr {[dict get $preset kvco] / 1e6}]
    return [list [dict create ref_delay 0.0 fb_delay 0.0 buffer_delay 0.0] $preset]
}

proc loop::main {} {
    set started [clock milliseconds]
    set dir [spice::rundir]
    set sources [loop::supplies $dir]
    puts "loop: [llength $sources] supplies in the transistor deck, one for each block of the top level"
    if {[info exists ::env(LOOP_COST_NS)] && $::env(LOOP_COST_NS) ne ""} {
        loop::cost $dir $::env(LOOP_COST_NS)
        return
    }
    # six decks at once, since the closed run, the longest chain of the
    # sign-off, waits for the characterisation's rounds
    puts "loop: at most [vcochar::parallel 6] ngspice at once while characterising, then one"

    # put this bench's decks ahead in the slot queue, since it is the critical path
    set ::env(SWEEP_PRIORITY) 0
    set fitted [expr {![catch {loop::fitted $dir} result]}]
    report preset_from_model $fitted
    if {$fitted} {
        lassign $result fit preset
    } else {
        puts "loop: the model could not be fitted at this corner ($result)"
        puts "loop: the preset comes from the VCO sweep and the settling time from the plan, and no step comparison is made"
        lassign [loop::unfitted $dir] fit preset
    }
    set closed [loop::closed $dir $fit $preset]
    if {$fitted} {
        loop::compare $dir $fit $preset $closed
    }
    report bench_cpu_s [spice::cpu_seconds]
    report bench_wall_s [expr {([clock milliseconds] - $started) / 1e3}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch loop::main message]} {
        puts stderr "loop bench failed: $message"
        exit 1
    }
}
