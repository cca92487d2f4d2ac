# VCO characterisation runs

source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] tuning.tcl]

namespace eval vcochar {
    variable script [file normalize [info script]]

    # vtune ramp, tail sweep and measurement windows (ns, V)
    variable hold 6.0
    variable vstart 0.30
    variable vstop 1.70
    variable rate 0.035
    variable vstep 0.05
    variable cycles 10
    variable settle 5.0
    variable step 4.0
    variable window 2.0
    variable ramp_code 7
    variable codes 16
    variable jobs 1

    # ngspice compatibility mode for every deck that run_all starts ("" for none)
    variable behaviour ""

    # Largest step of the band, scan and start decks, ps: 40 steps a cycle
    # at 3.2 GHz, the transistor loop deck's own step. Trapezoidal
    # integration runs the tank slow by about (omega h)^2/12, some 2,000 ppm
    # here against 1,200 at 6 ps, so these decks read the frequency that
    # the loop deck gives. These decks take every step at this bound, so the
    # step sets their cost: 6.25 ps took 1.28 times the CPU of a start deck
    # at 7.8125 ps, while the tail sweep's amplitudes moved by under 0.2 %
    # and its trip code not at all (band 4 at tt, schematic).
    variable tank_step 7.8125

    # Lock-point starts (ns): each runs from the operating point at a fixed
    # vtune for as long as the loop bench's open-loop probe reads its
    # frequency, and takes the frequency over its last 32 cycles, because the
    # tank's frequency creeps for hundreds of ns after the start. The step
    # must be the transistor loop deck's, which the loop bench sets before it
    # characterises.
    variable start_ns 31.0
    variable start_window 11.4
    variable start_cycles 32
    variable start_step 7.8125
}

# Set how many decks run at once: the bench's own count, or PLL_JOBS where
# that is lower
proc vcochar::parallel {count} {
    variable jobs
    set jobs $count
    if {[info exists ::env(PLL_JOBS)] && $::env(PLL_JOBS) ne ""} {
        set limit $::env(PLL_JOBS)
        if {![string is integer -strict $limit] || $limit < 1} {
            error "PLL_JOBS must be a whole number of at least 1, not '$limit'"
        }
        set jobs [expr {min($count, $limit)}]
    }
    return $jobs
}

# Return the time in ns at which the ramp passes v
# The ramp runs to 1.70 V, because the feed lags it by about 0.07 V and the
# window must still reach vdd - 0.35 V (1.54 V) at the fast corner.
proc vcochar::ramp_time {v} {
    variable hold
    variable vstart
    variable rate
    return [expr {$hold + ($v - $vstart) / $rate}]
}

# Return the vtune grid of the ramp
proc vcochar::grid {} {
    variable vstart
    variable vstop
    variable vstep
    set points {}
    set count [expr {int(round(($vstop - $vstart) / $vstep))}]
    for {set j 0} {$j <= $count} {incr j} {
        lappend points [format %.3f [expr {$vstart + $j * $vstep}]]
    }
    return $points
}

# Return a PWL of a logic pin that holds the ramp code until end and code bits after
proc vcochar::tail_pwl {bit end start} {
    variable step
    variable codes
    variable ramp_code
    set high {{vdd}}
    set level [expr {($ramp_code >> $bit) & 1 ? $high : 0}]
    set points [list 0 $level [format %.6gn $end] $level]
    for {set code 0} {$code < $codes} {incr code} {
        set level [expr {($code >> $bit) & 1 ? $high : 0}]
        set begin [expr {$code == 0 ? $end + 0.05 : $start + $code * $step + 0.05}]
        lappend points [format %.6gn $begin] $level
        lappend points [format %.6gn [expr {$start + ($code + 1) * $step}]] $level
    }
    return "pwl([join $points { }])"
}

# Return the text of the load on the tank: the divider with its buffers as the IP has them
proc vcochar::load {cells} {
    set text [read [set in [open $cells]]]
    close $in
    foreach cell {cmldiv clkbuf treeload tspc} {
        if {![regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s" $text]} {
            error "cell $cell is missing from $cells"
        }
    }
    return [join {
        "Xdiv lp ln ibias ip in qp qn vdd 0 cmldiv"
        "Xclk0 ip in vdd vdd vdd clk0 rail0 gated0 vdd 0 clkbuf"
        "Xclk90 qp qn vdd vdd vdd clk90 rail90 gated90 vdd 0 clkbuf"
        "Xclk180 in ip vdd vdd vdd clk180 rail180 gated180 vdd 0 clkbuf"
        "Xclk270 qn qp vdd vdd vdd clk270 rail270 gated270 vdd 0 clkbuf"
        "Xfeed ip in vdd vdd vdd feed feed_rail feed_gated vdd 0 clkbuf"
        "Xdummy qp qn 0 vdd 0 dummy dummy_rail dummy_gated vdd 0 clkbuf"
        "Xtree0 clk0 vdd 0 treeload"
        "Xtree90 clk90 vdd 0 treeload"
        "Xtree180 clk180 vdd 0 treeload"
        "Xtree270 clk270 vdd 0 treeload"
        "Xtreed dummy vdd 0 treeload"
        "Xtspc1 feed div2 div2b vdd 0 tspc"
        "Xtspc2 div2 div4 div4b vdd 0 tspc"
        "Xtspc3 div4 div8 div8b vdd 0 tspc"
        "Xtspc4 div8 fb fbb vdd 0 tspc"
        "Cwip ip 0 10f"
        "Cwin in 0 10f"
        "Cwqp qp 0 10f"
        "Cwqn qn 0 10f"
        "Cwfeed feed 0 10f"
        "Cwdiv2 div2 0 10f"
        "Cwdiv4 div4 0 10f"
        "Cwdiv8 div8 0 10f"
        "Cwfb fb 0 10f"
        ""
    } \n]
}

# Return the shared part of a deck: blocks, load and supply
# The bias's filter bypass is closed (bypass {vdd}) while the tail is swept,
# as the sequencer closes it while it steps the code, and open at a lock point.
proc vcochar::core {cells band {bypass 0}} {
    set text "* VCO with bias, detector and divider load\n"
    append text ".include [spice::header]\n.include $cells\n"
    append text ".include [file join $spice::root ip coil.spice]\n\n"
    append text "Vdd vdd 0 {vdd}\nVvco vdd vddv 0\nVen en 0 {vdd}\n"
    for {set bit 0} {$bit < 3} {incr bit} {
        append text "Vb$bit band$bit 0 [expr {($band >> $bit) & 1 ? {{vdd}} : 0}]\n"
    }
    append text "Vbypass bypass 0 $bypass\n"
    append text "Xbias en bypass band0 band1 band2 vbp ibias iref vmid vvar vth vdd 0 bias\n"
    append text "Xvco vtune band0 band1 band2 tail0 tail1 tail2 tail3 vbp vvar lp ln vddv 0 vco\n"
    append text "Xcoil lp ln 0 coil\n"
    append text "Xamp lp ln aen vth amp_ok vdd 0 amp\n"
    append text "XLi iref iref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58\n"
    append text [vcochar::load $cells]
    append text ".ic v(lp)=0.9 v(ln)=0.5\n"
    return $text
}

# Write the deck of one band: vtune ramp at a fixed tail code, then the tail sweep
proc vcochar::band_deck {dir band} {
    variable hold
    variable vstart
    variable vstop
    variable cycles
    variable settle
    variable step
    variable window
    variable codes

    set cells [spice::netlist $dir]
    set end [vcochar::ramp_time $vstop]
    set start [expr {$end + $settle}]
    set stop [expr {$start + $codes * $step}]

    set text [vcochar::core $cells $band {{vdd}}]
    append text "Vt vtune 0 pwl(0 $vstart ${hold}n $vstart ${end}n $vstop ${start}n 0.9)\n"
    append text "Vaen aen 0 pwl(0 {vdd} ${end}n {vdd} [expr {$end + 0.1}]n 0 [expr {$start - 0.1}]n 0 ${start}n {vdd})\n"
    for {set bit 0} {$bit < 4} {incr bit} {
        append text "Vt$bit tail$bit 0 [vcochar::tail_pwl $bit $end $start]\n"
    }
    variable tank_step
    append text ".tran ${tank_step}p ${stop}n 0 ${tank_step}p\n.control\nset num_threads=1\noption method=trap\nrun\n"
    append text "let vd = v(lp) - v(ln)\nlet cm = (v(lp) + v(ln)) / 2\n"
    append text "meas tran supply avg v(vdd) from=1n to=${hold}n\n"

    # frequency windows along the ramp
    set j 0
    foreach v [vcochar::grid] {
        set centre [vcochar::ramp_time $v]
        set td [format %.4g [expr {$centre - 0.5 * $cycles / 3.2}]]
        append text "meas tran ta_$j when vd=0 rise=1 td=${td}n\n"
        append text "meas tran tb_$j when vd=0 rise=[expr {$cycles + 1}] td=${td}n\n"
        append text "meas tran vl_$j avg v(xvco.vlocal) from=${td}n to=[format %.4g [expr {$td + $cycles / 3.2}]]n\n"
        append text "echo \"vfeed_$j = \$&vl_$j\"\n"
        incr j
    }

    # amplitude, current and comparator at each tail code
    for {set code 0} {$code < $codes} {incr code} {
        set to [expr {$start + ($code + 1) * $step}]
        set from [expr {$to - $window}]
        append text "meas tran hi_$code max vd from=${from}n to=${to}n\n"
        append text "meas tran lo_$code min vd from=${from}n to=${to}n\n"
        append text "meas tran iv_$code avg i(vvco) from=${from}n to=${to}n\n"
        append text "meas tran cm_$code avg cm from=${from}n to=${to}n\n"
        append text "meas tran ok_$code find v(amp_ok) at=[expr {$to - 0.1}]n\n"
        append text "echo \"amp_$code = \$&hi_$code \$&lo_$code\"\n"
        append text "echo \"ivco_$code = \$&iv_$code\"\necho \"cmode_$code = \$&cm_$code\"\n"
    }
    append text "echo \"vdd_level = \$&supply\"\n.endc\n.end\n"

    set deck [file join $dir band$band.spice]
    spice::write $deck $text
    return $deck
}

# Write the deck of one band started at one tail code with the loop filter
# preset to a vtune, and the tank and divider started as the loop deck
# starts them, with any extra lines of the bench
proc vcochar::start_deck {dir name band tail vtune {extra ""}} {
    variable start_ns
    variable start_window
    variable start_cycles
    variable start_step
    tuning::numbers "start vtune and tail code" [list $vtune $tail] 2
    set text [vcochar::core [spice::netlist $dir] $band]
    # the divider's outputs start balanced, as in the loop bench's decks
    regsub -line {^\.ic .*$} $text ".ic v(lp)=0.74 v(ln)=0.54 v(ip)={vdd - 0.2} v(in)={vdd - 0.2} v(qp)={vdd - 0.2} v(qn)={vdd - 0.2}" text
    append text ".ic v(vtune)=$vtune v(xlf.zero)=$vtune\n"
    append text "Xlf vtune 0 lf\nCwvtune vtune 0 10f\nVaen aen 0 {vdd}\n"
    for {set bit 0} {$bit < 4} {incr bit} {
        append text "Vt$bit tail$bit 0 [expr {($tail >> $bit) & 1 ? {{vdd}} : 0}]\n"
    }
    append text $extra
    set td [expr {$start_ns - $start_window}]
    append text ".tran ${start_step}p ${start_ns}n 0 ${start_step}p\n.control\nset num_threads=1\noption method=trap\nrun\n"
    append text "let vd = v(lp) - v(ln)\n"
    append text "meas tran sa when vd=0 rise=1 td=${td}n\n"
    append text "meas tran sb when vd=0 rise=[expr {$start_cycles + 1}] td=${td}n\n"
    append text "meas tran sv avg v(xvco.vlocal) from=${td}n to=${start_ns}n\n"
    append text "meas tran si avg i(vvco) from=${td}n to=${start_ns}n\n"
    append text "echo \"start_vfeed = \$&sv\"\necho \"start_ivco = \$&si\"\n.endc\n.end\n"
    set deck [file join $dir $name.spice]
    spice::write $deck $text
    return $deck
}

# Return the varactor feed's mean and the frequency from a start deck's log
# The feed sags a few mV below the filter's preset while the tank starts, so
# a feed far from the preset means a broken run.
proc vcochar::start_result {text vtune} {
    variable start_cycles
    set values [spice::values $text]
    lassign [spice::require $values sa sb start_vfeed] first last feed
    if {abs($feed - $vtune) > 0.02} {
        error "the varactor feed sits at $feed V, not near the preset $vtune V"
    }
    return [list $feed [tuning::frequency $first $last $start_cycles]]
}

# Write the pushing decks of a lock point: start decks with a small current
# added to the tail's drain and one taken from it. The current is about 1 %
# of the tail's, small enough to stay linear and large enough to move the
# frequency well above the decks' own spread.
proc vcochar::push_decks {dir name band tail vtune {current 30e-6}} {
    set decks {}
    foreach sign {-1 1} side {low high} {
        set extra "Ipush vdd xvco.top dc [format %.6g [expr {$sign * $current}]]\n"
        lappend decks [vcochar::start_deck $dir ${name}_$side $band $tail $vtune $extra]
    }
    return $decks
}

# Return the pushing, Hz per A of tail current, from the logs of two start
# decks and the currents added in each: the VCO's own supply current plus
# the added one, so that the tail's output conductance is counted
proc vcochar::push_result {texts added} {
    variable start_cycles
    if {[llength $texts] != 2 || [llength $added] != 2} {
        error "pushing needs two runs and their two added currents"
    }
    tuning::numbers "added currents" $added 2
    set points {}
    foreach text $texts current $added {
        lassign [spice::require [spice::values $text] sa sb start_ivco] first last supply
        lappend points [list [expr {$supply + $current}] [tuning::frequency $first $last $start_cycles]]
    }
    lassign $points low high
    set span [expr {[lindex $high 0] - [lindex $low 0]}]
    if {abs($span) < 1e-9} {
        error "the two pushing runs draw the same current"
    }
    return [dict create hz_per_a [expr {([lindex $high 1] - [lindex $low 1]) / $span}] \
        current [expr {0.5 * ([lindex $high 0] + [lindex $low 0])}] \
        frequency [expr {0.5 * ([lindex $high 1] + [lindex $low 1])}]]
}

# Write a deck that steps the band at vtune = vmid and a fixed tail code
proc vcochar::scan_deck {dir} {
    variable cycles
    variable ramp_code
    set cells [spice::netlist $dir]
    set dwell 8.0
    set text [vcochar::core $cells 0 {{vdd}}]

    # band bits stepped from the bench, so drop the static ones
    regsub -all -line {^Vb[0-9] band[0-9] 0 .*\n} $text {} text
    for {set bit 0} {$bit < 3} {incr bit} {
        set points {}
        for {set band 0} {$band < 8} {incr band} {
            set level [expr {($band >> $bit) & 1 ? {{vdd}} : 0}]
            set begin [expr {$band == 0 ? 0 : $band * $dwell + 0.05}]
            lappend points [format %.4gn $begin] $level [format %.4gn [expr {($band + 1) * $dwell}]] $level
        }
        append text "Vb$bit band$bit 0 pwl([join $points { }])\n"
    }
    append text "Vt vtune vmid 0\nVaen aen 0 {vdd}\n"
    for {set bit 0} {$bit < 4} {incr bit} {
        append text "Vt$bit tail$bit 0 [expr {($ramp_code >> $bit) & 1 ? {{vdd}} : 0}]\n"
    }
    variable tank_step
    append text ".tran ${tank_step}p [expr {8 * $dwell}]n 0 ${tank_step}p\n.control\nset num_threads=1\noption method=trap\nrun\n"
    append text "let vd = v(lp) - v(ln)\n"
    for {set band 0} {$band < 8} {incr band} {
        set td [format %.4g [expr {($band + 1) * $dwell - 0.5 - $cycles / 3.0}]]
        append text "meas tran ta_$band when vd=0 rise=1 td=${td}n\n"
        append text "meas tran tb_$band when vd=0 rise=[expr {$cycles + 1}] td=${td}n\n"
    }
    append text "meas tran vmid_level avg v(vmid) from=2n to=[expr {8 * $dwell}]n\n"
    append text ".endc\n.end\n"
    set deck [file join $dir scan.spice]
    spice::write $deck $text
    return $deck
}

# Write a deck that solves the operating point of the VCO and bias at one tail code
proc vcochar::headroom_deck {dir code} {
    variable codes
    tuning::numbers "tail code" [list $code]
    if {![string is integer -strict $code] || $code < 0 || $code >= $codes} {
        error "tail code $code is not a whole number from 0 to [expr {$codes - 1}]"
    }
    set text [vcochar::core [spice::netlist $dir] 0]
    regsub -line {^\.ic .*$} $text {} text
    append text "Vt vtune vmid 0\nVaen aen 0 {vdd}\n"
    for {set bit 0} {$bit < 4} {incr bit} {
        append text "Vt$bit tail$bit 0 [expr {($code >> $bit) & 1 ? {{vdd}} : 0}]\n"
    }
    append text ".control\nset num_threads=1\nop\n"
    append text "let top_dc = v(xvco.top)\nlet supply_dc = v(vdd)\nlet tail_dc = i(vvco)\n"
    append text "echo \"top_level = \$&top_dc\"\necho \"supply_level = \$&supply_dc\"\n"
    append text "echo \"tail_current = \$&tail_dc\"\n.endc\n.end\n"
    set deck [file join $dir headroom$code.spice]
    spice::write $deck $text
    return $deck
}

# Return the tail's headroom, vdd less the top node, from a headroom deck's log
proc vcochar::headroom_result {text} {
    lassign [spice::require [spice::values $text] top_level supply_level] top supply
    if {$supply <= 0 || $top < 0 || $top > $supply} {
        error "top node at $top V does not lie between vss and the $supply V supply"
    }
    return [expr {$supply - $top}]
}

# Return the tail's headroom at one code from the operating point
proc vcochar::headroom {dir code} {
    set text [lindex [vcochar::run_all [list [vcochar::headroom_deck $dir $code]]] 0]
    return [vcochar::headroom_result $text]
}

# Return the command that simulates one deck in a child tclsh, so that
# spice::run keeps its own checks
proc vcochar::command {deck} {
    variable script
    variable behaviour
    return [list [info nameofexecutable] $script run $deck [file rootname $deck].log $behaviour]
}

# Run decks, at most jobs at once, and return their logs' text in order
proc vcochar::run_all {decks} {
    variable jobs
    variable pending
    variable failures
    set pending 0
    set failures {}
    set queue $decks
    set texts {}

    # start each deck as a slot frees
    set started 0
    set total [llength $decks]
    while {[llength $queue] || $pending} {
        while {[llength $queue] && $pending < $jobs} {
            set deck [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set chan [open "|[vcochar::command $deck] 2>@1" r]
            fconfigure $chan -blocking 0
            fileevent $chan readable [list vcochar::finished $chan $deck]
            incr pending
            incr started
            puts stderr "decks: started [file tail $deck] ($started of $total, at most $jobs at once)"
        }
        vwait ::vcochar::pending
    }
    if {[llength $failures]} {
        error "[llength $failures] run(s) failed:\n[join $failures \n]"
    }
    foreach deck $decks {
        set in [open [file rootname $deck].log]
        lappend texts [read $in]
        close $in
    }
    return $texts
}

proc vcochar::finished {chan deck} {
    variable pending
    variable failures
    append ::vcochar::output($chan) [read $chan]
    if {![eof $chan]} {
        return
    }
    fconfigure $chan -blocking 1
    if {[catch {close $chan} message]} {
        lappend failures "[file tail $deck]: [string trim $::vcochar::output($chan)] $message"
    }
    unset ::vcochar::output($chan)
    incr pending -1
}

# Return the tuning curve of a band from its log values
# Each point's vtune is the varactor feed's mean over its own window, so the
# feed's lag behind the ramp does not shift the curve.
proc vcochar::curve {values} {
    variable cycles
    set points {}
    set j 0
    foreach v [vcochar::grid] {
        lassign [spice::require $values ta_$j tb_$j vfeed_$j] first last vtune
        set frequency [tuning::frequency $first $last $cycles]
        lappend points [list $vtune $frequency]
        incr j
    }
    return [tuning::curve $points]
}

# Parse the log of one band into a dict
proc vcochar::band_result {text band} {
    variable codes
    set values [spice::values $text]
    set result [dict create band $band]
    dict set result curve [vcochar::curve $values]
    dict set result vdd [lindex [spice::require $values vdd_level] 0]

    # echo lines carry two numbers, so take them by hand
    set amplitudes {}
    for {set code 0} {$code < $codes} {incr code} {
        if {![regexp -line "^amp_$code = (\\S+) (\\S+)\$" $text -> high low]} {
            error "band $band: amplitude at code $code was not printed"
        }
        tuning::numbers "amplitude at code $code" [list $high $low] 2
        lappend amplitudes [expr {0.5 * ($high - $low)}]
    }
    dict set result amplitudes $amplitudes
    set currents {}
    set modes {}
    set levels {}
    for {set code 0} {$code < $codes} {incr code} {
        lappend currents [expr {[lindex [spice::require $values ivco_$code] 0]}]
        lappend modes [lindex [spice::require $values cmode_$code] 0]
        lappend levels [lindex [spice::require $values ok_$code] 0]
    }
    dict set result currents $currents
    dict set result modes $modes
    dict set result levels $levels
    dict set result border [tuning::border $amplitudes]
    dict set result trip [tuning::trip $levels [expr {0.5 * [dict get $result vdd]}]]
    return $result
}

# Characterise bands and return a dict of band results
proc vcochar::bands {dir {bands {0 1 2 3 4 5 6 7}}} {
    set decks {}
    foreach band $bands {
        lappend decks [vcochar::band_deck $dir $band]
    }
    set results [dict create]
    foreach band $bands text [vcochar::run_all $decks] {
        dict set results $band [vcochar::band_result $text $band]
    }
    return $results
}

# Frequency of each band at vtune = vmid from the scan deck
proc vcochar::scan {dir} {
    variable cycles
    set text [lindex [vcochar::run_all [list [vcochar::scan_deck $dir]]] 0]
    set values [spice::values $text]
    set frequencies {}
    for {set band 0} {$band < 8} {incr band} {
        lassign [spice::require $values ta_$band tb_$band] first last
        lappend frequencies [tuning::frequency $first $last $cycles]
    }
    return $frequencies
}

# Preset for a target: band nearest at vmid, trimmed tail, vtune and gain there
proc vcochar::preset {dir target_hz} {
    set dir [file normalize $dir]
    file mkdir $dir
    set band [tuning::nearest [vcochar::scan $dir] $target_hz]
    set result [dict get [vcochar::bands $dir [list $band]] $band]
    set curve [dict get $result curve]
    set vtune [tuning::solve $curve $target_hz]
    return [dict create band $band tail [dict get $result trip] \
        vtune $vtune f_per_v [tuning::gain $curve $vtune]]
}

# Child process entry: run one deck through spice::run
if {[info exists ::argv0] && [file normalize $::argv0] eq $vcochar::script
        && [lindex $::argv 0] eq "run"} {
    if {[catch {spice::run [lindex $::argv 1] [lindex $::argv 2] [lindex $::argv 3]} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}
