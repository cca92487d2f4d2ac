# Block characterisation and loop-model fit

set model_here [file dirname [file normalize [info script]]]
source [file join $model_here .. benches lib vcochar.tcl]
source [file join $model_here .. benches lib wave.tcl]
source [file join $model_here response.tcl]

namespace eval model {
    variable here $::model_here
    variable root [file normalize [file join $::model_here ..]]
    variable ndiv 32
    variable references {98.5e6 100e6 101.5e6}
    variable edge 200e-12
    variable lock_limit 25e-12
    variable release 50e-9

    # band that the logic holds from reset and trims the tail in
    variable start_band 4

    # PFD sequence: reference shifts in ps against the clock edges that make
    # fb, one a period of 5 ns. At 4 ns the flag of a 760 ps error cleared.
    variable shifts {0 0 900 -700}
    for {set shift 510} {$shift >= -510} {incr shift -30} {
        lappend shifts $shift
    }
    variable period 5e-9

    # first reference edge, one period after the fb stage's first clock edge
    variable pfd_start 6e-9

    # balance deck: fb phases after the pin delays' balance, ps
    # The pump's own balance lies about 60 to 90 ps later at tt.
    variable balance_shifts {0 50 100}

    # admittance frequencies, Hz
    variable admittance_points {1e5 1e6 3e6 1e7 3e7 1e8 3e8}
}

# Return the corner supply from the header's vdd parameter
proc model::supply {} {
    set path [spice::header]
    set in [open $path]
    set text [read $in]
    close $in
    if {![regexp -line {^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$} $text -> vdd] || ![wave::Number $vdd]} {
        error "header $path sets no vdd parameter"
    }
    return $vdd
}

# Return a level of one bit of a code as a voltage expression
proc model::bit {code bit} {
    expr {(($code >> $bit) & 1) ? "{vdd}" : "0"}
}

# Write a deck with the corner header and the cells
proc model::deck {dir name body} {
    set text "* $name\n.include [spice::header]\n.include [spice::netlist $dir]\n$body\n.end\n"
    return [spice::write [file join $dir $name.spice] $text]
}

# Return the PWL of a reference with rising edges at the given times
proc model::clock_pwl {starts period {edge 200e-12}} {
    set points [list 0 0]
    set high [expr {$period / 2 - $edge}]
    foreach start $starts {
        lappend points [format %.6e $start] 0 [format %.6e [expr {$start + $edge}]] "{vdd}" \
            [format %.6e [expr {$start + $edge + $high}]] "{vdd}" \
            [format %.6e [expr {$start + 2 * $edge + $high}]] 0
    }
    return "pwl([join $points])"
}

# PFD deck: reference through 50 ohm and the buffer, fb from a TSPC stage,
# the pump with its bias and the filter as load. The fb stage's own delay is
# not known here, so the sequence of reference shifts is wide and fine, and
# every phase error is taken from the edges as they come out.
proc model::pfd_deck {dir} {
    variable shifts
    variable period
    set refs {}
    set count 0
    foreach shift $shifts {
        lappend refs [expr {$model::pfd_start + $count * $period + $shift * 1e-12}]
        incr count
    }
    set stop [expr {$model::pfd_start + ($count + 0.5) * $period}]
    set clock_period [expr {$period / 2}]
    set body "
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vsource source 0 [model::clock_pwl $refs $period]
Rsource source ref_in 50
Xrefbuf ref_in ref vdd 0 refbuf
Cwref ref 0 10f

* fb from the last TSPC stage, clocked through a stage-like driver
Vclock clock_source 0 pulse(0 {vdd} 1n 100p 100p [expr {$clock_period / 2 - 100e-12}] $clock_period)
Xdrive clock_source div8 vdd 0 tspc_driver
Xtspc div8 fb fbb vdd 0 tspc
Cwdiv8 div8 0 10f
Cwfb fb 0 10f

Xpfd ref fb up upb dn dnb pe_wide vdd 0 pfd
Cwup up 0 10f
Cwupb upb 0 10f
Cwdn dn 0 10f
Cwdnb dnb 0 10f
Cwpe pe_wide 0 10f
Xbias en vbp ibias iref vmid vvar vth vdd 0 bias
Cwiref iref 0 10f
Xcp up upb dn dnb en 0 vmid iref 0 0 vdd vtune vdd 0 cp
Xlf vtune 0 lf
Cwvt vtune 0 10f

* inverter pair standing in for the previous stage's static output
.subckt tspc_driver a y vdd vss
XN1 m a vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XP1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XN2 y m vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XP2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
.ends tspc_driver

* Start the TSPC with s high, so fb rises on the clock's second edge, one
* period ahead of the first reference edge. Its keepers hold either state
* in the operating point.
.ic v(vtune)=0.9 v(xlf.zero)=0.9 v(xtspc.s)=[model::supply]
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p [format %.6e $stop] 0 20p
rusage time
wrdata pfd.data v(ref_in) v(ref) v(fb) v(up) v(dnb) v(pe_wide) v(clock_source)
.endc"
    return [model::deck $dir pfd $body]
}

# Pump deck: up and dn currents over vtune at trim 4, and the trim ends
proc model::pump_deck {dir} {
    set body {
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xbias en vbp ibias iref vmid vvar vth vdd 0 bias
Cwiref iref 0 10f
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vforce force 0 0
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 {vdd}
Vvt vtune 0 0.9
Xcp up upb dn dnb en force vmid iref trim0 trim1 trim2 vtune vdd 0 cp
.control
set num_threads=1
op
print v(vmid)
let vmid_level = v(vmid)
print vmid_level
let supply = v(vdd)
set on = "$&supply"
alter vup dc=$on
alter vupb dc=0
dc vvt 0.3 1.5 0.05
alter vup dc=0
alter vupb dc=$on
alter vdn dc=$on
alter vdnb dc=0
dc vvt 0.3 1.5 0.05
let up = -dc1.i(vvt)
let down = dc2.i(vvt)
let k = 0
while k < length(up)
  let value = up[k]
  echo "up_$&k = $&value"
  let value = down[k]
  echo "dn_$&k = $&value"
  let k = k + 1
end
alter vdn dc=0
alter vdnb dc=$on
alter vup dc=$on
alter vupb dc=0
alter vt2 dc=0
alter vvt dc=0.9
op
let up_trim0 = -i(vvt)
print up_trim0
alter vt0 dc=$on
alter vt1 dc=$on
alter vt2 dc=$on
op
let up_trim7 = -i(vvt)
print up_trim7
alter vup dc=0
alter vupb dc=$on
alter vforce dc=$on
alter vvt dc=1.0
op
let force_ohm = abs((1.0 - v(vmid))/i(vvt))
print force_ohm
.endc
}
    return [model::deck $dir pump $body]
}

# Divider deck: the quadrature divider from a tank-like clock, the six
# buffers with their loads as in the top level, and the TSPC chain
proc model::divider_deck {dir frequency} {
    set step [expr {1.0 / $frequency / 40}]

    # The chain takes up to about 12 ns to start at the slow corner.
    set stop [expr {4.0 / ($frequency / 32) + 4e-9}]
    set body "
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xbias en vbp ibias iref vmid vvar vth vdd 0 bias
Cwiref iref 0 10f
Cwibias ibias 0 10f

* tank-like clock through 100 ohm a side, the tank's swing about its common mode
Vckp srcp 0 sin(0.65 0.7 $frequency 0 0 0)
Vckn srcn 0 sin(0.65 0.7 $frequency 0 0 180)
Rckp srcp lp 100
Rckn srcn ln 100
Xcmldiv lp ln ibias ip in qp qn vdd 0 cmldiv
Xclk0 ip in vdd clk0 gated0 vdd 0 clkbuf
Xclk90 qp qn vdd clk90 gated90 vdd 0 clkbuf
Xclk180 in ip vdd clk180 gated180 vdd 0 clkbuf
Xclk270 qn qp vdd clk270 gated vdd 0 clkbuf
Xfeed ip in vdd feed feed_gated vdd 0 clkbuf
Xdummy qp qn vdd dummy dummy_gated vdd 0 clkbuf
Xdummy_load dummy vdd 0 treeload
Xload0 clk0 vdd 0 treeload
Xload90 clk90 vdd 0 treeload
Xload180 clk180 vdd 0 treeload
Xload270 clk270 vdd 0 treeload
Xtspc1 feed div2 div2b vdd 0 tspc
Xtspc2 div2 div4 div4b vdd 0 tspc
Xtspc3 div4 div8 div8b vdd 0 tspc
Xtspc4 div8 fb fbb vdd 0 tspc
Cwip ip 0 10f
Cwin in 0 10f
Cwqp qp 0 10f
Cwqn qn 0 10f
Cwfeed feed 0 10f
Cwdiv2 div2 0 10f
Cwdiv4 div4 0 10f
Cwdiv8 div8 0 10f

* fb into one PFD input buffer and its wire
Xpfd 0 fb up upb dn dnb pe_wide vdd 0 pfd
Cwfb fb 0 10f
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran [format %.4e $step] [format %.4e $stop] 0 [format %.4e $step]
rusage time
let tank = v(lp) - v(ln)
let quad = v(ip) - v(in)
wrdata divider.data tank quad v(feed) v(div2) v(div4) v(div8) v(fb)
.endc"
    return [model::deck $dir divider $body]
}

# Admittance deck: vtune's load besides the filter at the lock point's vtune,
# band and tail, that is the pump output with its switches open and the VCO
# input. The tank is at its DC operating point, not oscillating.
proc model::admittance_deck {dir name band tail vtune} {
    variable admittance_points
    set body "
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xbias en vbp ibias iref vmid vvar vth vdd 0 bias
Cwiref iref 0 10f
Cwvbp vbp 0 10f
Cwvvar vvar 0 10f
Cwvth vth 0 10f
Cwvmid vmid 0 10f
Xcp 0 vdd 0 vdd en 0 vmid iref 0 0 vdd vtune vdd 0 cp
Xvco vtune band0 band1 band2 tail0 tail1 tail2 tail3 vbp vvar lp ln vdd 0 vco
Xcoil lp ln 0 coil
Xamp lp ln en vth amp_ok vdd 0 amp
Xcmldiv lp ln ibias ip in qp qn vdd 0 cmldiv
Cwibias ibias 0 10f
Cwvtune vtune 0 10f
Vb0 band0 0 [model::bit $band 0]
Vb1 band1 0 [model::bit $band 1]
Vb2 band2 0 [model::bit $band 2]
Vt0 tail0 0 [model::bit $tail 0]
Vt1 tail1 0 [model::bit $tail 1]
Vt2 tail2 0 [model::bit $tail 2]
Vt3 tail3 0 [model::bit $tail 3]
Vvt vtune 0 dc $vtune ac 1
.include [file join $model::root ip coil.spice]
.control
set num_threads=1
op
"
    set index 0
    foreach frequency $admittance_points {
        append body "ac lin 1 $frequency $frequency\n"
        append body "let g = -real(i(vvt))\nlet b = -imag(i(vvt))\n"
        append body "echo \"g_$index = \$&g\"\necho \"b_$index = \$&b\"\n"
        incr index
    }
    append body ".endc"
    return [model::deck $dir $name $body]
}

# Balance deck: the PFD and pump's static offset in the loop's own setting.
# Three copies, each a reference through 50 ohm and the buffer, fb from a TSPC
# stage, the PFD, the pump at the band's trim with its bias, the filter and the
# VCO's input feed, start from vtune with fb at three phases from the pin
# delays' balance on. The flops start cleared, and C1's drift over four periods
# after two is taken against the phase at the PFD pins; its zero is the offset.
# The VCO's tank does not run here, so the ripple that its varactors draw on
# vtune is not in this figure.
#   pfd: from model::pfd_result; trim: pump trim code; vtune: lock point, V
proc model::balance_deck {dir pfd trim vtune} {
    variable balance_shifts
    variable edge
    set guess [expr {[dict get $pfd ref_delay] - [dict get $pfd fb_delay]}]
    set ref_pin [expr {1e-9 + $edge / 2 + [dict get $pfd buffer_delay]}]
    set body "
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
"
    set probes ""
    set k 0
    foreach shift $balance_shifts {
        set clock [expr {$ref_pin + $guess + $shift * 1e-12 - [dict get $pfd fb_stage_delay] - 50e-12}]
        set bits [lmap bit {0 1 2} {expr {($trim >> $bit) & 1 ? "vdd" : "0"}}]
        append body [string map [list @clock [format %.5e $clock] @vt $vtune \
            @t0 [lindex $bits 0] @t1 [lindex $bits 1] @t2 [lindex $bits 2] @ $k] {
Vsrc@ src@ 0 pulse(0 {vdd} 1n 200p 200p 4.8n 10n)
Rsrc@ src@ ref_in@ 50
Xrb@ ref_in@ ref@ vdd 0 refbuf
Cwr@ ref@ 0 10f
Vck@ ck@ 0 pulse(0 {vdd} @clock 100p 100p 2.4n 5n)
Xdrv@ ck@ div8@ vdd 0 tspc_driver
Cwdiv@ div8@ 0 10f
Xt@ div8@ fb@ fbb@ vdd 0 tspc
Cwf@ fb@ 0 10f
Xpfd@ ref@ fb@ up@ upb@ dn@ dnb@ pe@ vdd 0 pfd
Cwu@ up@ 0 10f
Cwub@ upb@ 0 10f
Cwdn@ dn@ 0 10f
Cwdb@ dnb@ 0 10f
Cwp@ pe@ 0 10f
Xbias@ en vbp@ ibias@ iref@ vmid@ vvar@ vth@ vdd 0 bias
Cwi@ iref@ 0 10f
XNdiv@ ibias@ ibias@ 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcp@ up@ upb@ dn@ dnb@ en 0 vmid@ iref@ @t0 @t1 @t2 vt@ vdd 0 cp
Xlf@ vt@ 0 lf
Cwv@ vt@ 0 10f
XRfeed@ vt@ vl@ 0 sky130_fd_pr__res_high_po_1p41 l=4
XClocal@ vl@ 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ic v(vt@)=@vt v(xlf@.zero)=@vt v(vl@)=@vt v(xpfd@.xfup.s)={vdd} v(xpfd@.xfdn.s)={vdd} v(xt@.s)={vdd}
}]
        append probes "meas tran za$k find v(xlf$k.zero) at=20.9n\n"
        append probes "meas tran zb$k find v(xlf$k.zero) at=60.9n\n"
        append probes "meas tran tr$k when v(ref$k)=half rise=4\n"
        append probes "meas tran tf$k when v(fb$k)=half rise=4\n"
        append probes "let phase_$k = tf$k - tr$k\nlet drift_$k = (zb$k - za$k)/4\n"
        append probes "echo \"phase_$k = \$&phase_$k\"\necho \"drift_$k = \$&drift_$k\"\n"
        incr k
    }
    append body "
* inverter pair standing in for the previous stage's static output
.subckt tspc_driver a y vdd vss
XN1 m a vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XP1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XN2 y m vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XP2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
.ends tspc_driver
.options method=trap
.control
set num_threads=1
tran 10p 61n 0 10p
rusage time
let half = v(vdd)\[0\]/2
$probes.endc"
    return [model::deck $dir balance $body]
}

# Return the static offset from the balance deck's log: the phase at the PFD
# pins, fb less the reference, at which C1 does not drift
proc model::balance_result {text} {
    variable balance_shifts
    set values [spice::values $text]
    set phases {}
    set drifts {}
    for {set k 0} {$k < [llength $balance_shifts]} {incr k} {
        lassign [spice::require $values phase_$k drift_$k] phase drift
        lappend phases $phase
        lappend drifts $drift
    }
    lassign [wave::line_zero $phases $drifts] offset slope
    if {$slope >= 0} {
        error "C1's drift does not fall as fb lags (slope $slope V/s a period)"
    }
    return [dict create offset $offset phases $phases drifts $drifts]
}

# Return the value of a waveform at a time, by interpolation
proc model::value_at {times values time} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "value_at needs equal lists of at least two points"
    }
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time lies outside the waveform"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Return the first edge at or after a time, or "" when there is none
proc model::next_edge {edges time {within Inf}} {
    foreach edge $edges {
        if {$edge >= $time} {
            if {$edge - $time > $within} {
                return ""
            }
            return $edge
        }
    }
    return ""
}

# Return the last edge at or before a time, or "" when there is none
proc model::last_edge {edges time} {
    set found ""
    foreach edge $edges {
        if {$edge > $time} {
            break
        }
        set found $edge
    }
    return $found
}

# Return the median of a list of numbers
proc model::median {values} {
    tuning::numbers "median" $values
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count % 2} {
        return [lindex $sorted [expr {$count / 2}]]
    }
    return [expr {0.5 * ([lindex $sorted [expr {$count / 2 - 1}]] + [lindex $sorted [expr {$count / 2}]])}]
}

# Return the phase error threshold of a flag from errors and flags of one
# sign, as the midpoint between the largest clear and the smallest set error.
# Flags must rise with the error, once.
proc model::threshold {errors flags} {
    if {[llength $errors] != [llength $flags] || [llength $errors] < 2} {
        error "threshold needs equal lists of at least two errors and flags"
    }
    tuning::numbers "threshold errors" $errors
    set pairs {}
    foreach error $errors flag $flags {
        if {$flag ni {0 1}} {
            error "threshold: flag '$flag' is not 0 or 1"
        }
        lappend pairs [list [expr {abs($error)}] $flag]
    }
    set clear {}
    set set {}
    foreach pair [lsort -real -index 0 $pairs] {
        lassign $pair size flag
        if {$flag} {
            if {$set eq ""} {
                set set $size
            }
        } else {
            if {$set ne ""} {
                error "threshold: flag clear at $size after it was set at $set"
            }
            set clear $size
        }
    }
    if {$clear eq ""} {
        error "threshold: the flag is set at every error"
    }
    if {$set eq ""} {
        error "threshold: the flag is never set"
    }
    return [expr {0.5 * ($clear + $set)}]
}

# Return a flag threshold, naming the side of the balance point if it fails
proc model::side_threshold {side errors flags} {
    if {[catch {model::threshold $errors $flags} result]} {
        error "pe_wide on the $side side, [llength $errors] errors up to [format %.0f [expr {1e12 * [tcl::mathfunc::max 0 {*}[lmap e $errors {expr {abs($e)}}]]}]] ps: $result"
    }
    return $result
}

# Return the PFD's delays, reset width, flag thresholds and fb edge from the
# sequence's waveforms. Delays run from each input pin's crossing to the
# pump switch drive, and the thresholds are taken from the balance point,
# where the up and dn pulses start together.
proc model::pfd_result {data vdd period} {
    set time [wave::column $data time]
    set half [expr {0.5 * $vdd}]
    set sources [wave::crossings $time [wave::column $data v(ref_in)] $half rise]
    set refs [wave::crossings $time [wave::column $data v(ref)] $half rise]
    set fbs [wave::crossings $time [wave::column $data v(fb)] $half rise]
    set up [wave::column $data v(up)]
    set up_rise [wave::crossings $time $up $half rise]
    set up_fall [wave::crossings $time $up $half fall]
    set dnb [wave::column $data v(dnb)]
    set dn_rise [wave::crossings $time $dnb $half fall]
    set dn_fall [wave::crossings $time $dnb $half rise]
    set flag [wave::column $data v(pe_wide)]
    if {[llength $refs] < 10 || [llength $fbs] < 10} {
        error "PFD sequence gave [llength $refs] reference and [llength $fbs] fb edges"
    }

    # buffer delay from the 50 ohm node to the PFD's reference pin
    set buffer {}
    foreach source $sources {
        set edge [model::next_edge $refs $source [expr {$period / 2}]]
        if {$edge ne ""} {
            lappend buffer [expr {$edge - $source}]
        }
    }

    # pair each reference edge with its fb edge, skipping the first two periods
    set ref_delays {}
    set fb_delays {}
    set widths {}
    set samples {}
    foreach pair [wave::Pairs $refs $fbs] {
        lassign $pair index fb error
        if {$index < 2 || $index + 2 >= [llength $refs]} {
            continue
        }
        set ref [lindex $refs $index]
        set up_edge [model::next_edge $up_rise $ref [expr {$period / 2}]]
        set dn_edge [model::next_edge $dn_rise $fb [expr {$period / 2}]]
        if {$up_edge eq "" || $dn_edge eq ""} {
            error "PFD gave no up or dn pulse at the reference edge at $ref"
        }
        lappend ref_delays [expr {$up_edge - $ref}]
        lappend fb_delays [expr {$dn_edge - $fb}]

        # the later pulse of the pair lasts for the reset alone
        set skew [expr {$dn_edge - $up_edge}]
        if {$skew > 100e-12} {
            lappend widths [expr {[model::next_edge $dn_fall $dn_edge] - $dn_edge}]
        } elseif {$skew < -100e-12} {
            lappend widths [expr {[model::next_edge $up_fall $up_edge] - $up_edge}]
        }

        # pe_wide is retimed on the next reference edge
        set level [model::value_at $time $flag [expr {[lindex $refs [expr {$index + 2}]] - 0.3e-9}]]
        lappend samples [list $error [expr {$level > $half ? 1 : 0}]]
    }
    if {[llength $widths] < 2} {
        error "PFD sequence has too few wide errors for the reset width"
    }
    set ref_delay [model::median $ref_delays]
    set fb_delay [model::median $fb_delays]
    set balance [expr {$ref_delay - $fb_delay}]
    set lag_errors {}
    set lag_flags {}
    set lead_errors {}
    set lead_flags {}
    foreach sample $samples {
        lassign $sample error high
        set error [expr {$error - $balance}]
        if {$error >= 0} {
            lappend lag_errors $error
            lappend lag_flags $high
        } else {
            lappend lead_errors $error
            lappend lead_flags $high
        }
    }

    # fb stage delay, from the clock source's rising mid-supply crossing
    # through the driver and the TSPC to fb's, for placing fb in other decks
    set clocks [wave::crossings $time [wave::column $data v(clock_source)] $half rise]
    set stage {}
    foreach fb [lrange $fbs 2 end] {
        set clock [model::last_edge $clocks $fb]
        if {$clock ne ""} {
            lappend stage [expr {$fb - $clock}]
        }
    }
    if {[llength $stage] < 5} {
        error "PFD sequence gave [llength $stage] fb stage delays"
    }

    # fb rise, 10 to 90 %
    set rises {}
    set fb_wave [wave::column $data v(fb)]
    set low_cross [wave::crossings $time $fb_wave [expr {0.1 * $vdd}] rise]
    set high_cross [wave::crossings $time $fb_wave [expr {0.9 * $vdd}] rise]
    foreach edge [lrange $low_cross 2 end] {
        set top [model::next_edge $high_cross $edge [expr {$period / 4}]]
        if {$top ne ""} {
            lappend rises [expr {$top - $edge}]
        }
    }
    return [dict create \
        buffer_delay [model::median $buffer] \
        ref_delay $ref_delay \
        fb_delay $fb_delay \
        reset_width [model::median $widths] \
        pe_lag [model::side_threshold lag $lag_errors $lag_flags] \
        pe_lead [model::side_threshold lead $lead_errors $lead_flags] \
        fb_rise [model::median $rises] \
        fb_stage_delay [model::median $stage]]
}

# Return the pump currents over vtune and at the trim ends from the pump log
proc model::pump_result {text} {
    set values [spice::values $text]
    set vtunes {}
    set ups {}
    set downs {}
    for {set k 0} {[dict exists $values up_$k]} {incr k} {
        lappend vtunes [format %.3f [expr {0.3 + 0.05 * $k}]]
        lassign [spice::require $values up_$k dn_$k] up down
        lappend ups $up
        lappend downs $down
    }
    if {[llength $vtunes] < 20} {
        error "pump sweep printed [llength $vtunes] points"
    }
    lassign [spice::require $values vmid_level up_trim0 up_trim7 force_ohm] vmid trim0 trim7 force
    return [dict create vtune $vtunes up $ups down $downs vmid $vmid \
        up_trim0 $trim0 up_trim7 $trim7 force_ohm $force]
}

# Return a current at vtune from a pump sweep
proc model::pump_at {pump which vtune} {
    set points {}
    foreach v [dict get $pump vtune] i [dict get $pump $which] {
        lappend points [list $v $i]
    }
    return [tuning::at $points $vtune]
}

# Return the divider's delay from the tank's rising crossing to fb, and the
# number of tank cycles in an fb period, from the divider waveforms
proc model::divider_result {data vdd} {
    set time [wave::column $data time]
    set half [expr {0.5 * $vdd}]
    set tank [wave::crossings $time [wave::column $data tank] 0 rise]
    set quad [wave::crossings $time [wave::column $data quad] 0 rise]
    set chain {}
    foreach name {v(feed) v(div2) v(div4) v(div8) v(fb)} {
        lappend chain [wave::crossings $time [wave::column $data $name] $half rise]
    }
    set fb [lindex $chain end]
    if {[llength $fb] < 3} {
        error "the divider gave [llength $fb] fb edges"
    }

    # walk back from the last fb edge through each stage's clock
    set edge [lindex $fb end]
    set total 0.0
    foreach edges [lreverse [concat [list $tank $quad] [lrange $chain 0 end-1]]] {
        set before [model::last_edge $edges $edge]
        if {$before eq ""} {
            error "no clock edge ahead of the divider edge at $edge"
        }
        set total [expr {$total + $edge - $before}]
        set edge $before
    }
    set count 0
    foreach crossing $tank {
        if {$crossing > [lindex $fb end-1] && $crossing <= [lindex $fb end]} {
            incr count
        }
    }
    return [dict create delay $total cycles $count]
}

# Return the shunt C, series R and C and leak conductance that fit an admittance
# The lowest point gives the total capacitance and the leak, and the point of
# largest conductance splits the capacitance.
proc model::admittance_fit {frequencies conductances susceptances} {
    set count [llength $frequencies]
    if {$count < 3 || [llength $conductances] != $count || [llength $susceptances] != $count} {
        error "admittance fit needs equal lists of at least three points"
    }
    tuning::numbers "admittance" [concat $frequencies $conductances $susceptances]
    set pi [expr {acos(-1)}]
    set omega [expr {2 * $pi * [lindex $frequencies 0]}]
    set total [expr {[lindex $susceptances 0] / $omega}]
    set leak [expr {max([lindex $conductances 0], 0.0)}]
    if {$total <= 0} {
        error "admittance is not capacitive at [lindex $frequencies 0] Hz"
    }

    # take the point with the largest conductance
    set best 1
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $conductances $i] > [lindex $conductances $best]} {
            set best $i
        }
    }
    set omega [expr {2 * $pi * [lindex $frequencies $best]}]
    set low [expr {2 * $pi * [lindex $frequencies 0]}]
    set b [lindex $susceptances $best]

    # With a = omega Rs Cs, the branch gives omega Ctotal - B = a G exactly.
    # The second pass takes the branch's own conductance out of the leak.
    for {set pass 0} {$pass < 2} {incr pass} {
        set g [expr {[lindex $conductances $best] - $leak}]
        if {$g <= 0} {
            return [dict create shunt $total series_r 0.0 series_c 0.0 leak $leak]
        }
        set a [expr {($omega * $total - $b) / $g}]
        if {$a <= 0} {
            error "admittance at [lindex $frequencies $best] Hz has no series branch"
        }
        set series [expr {$g * (1 + $a * $a) / ($omega * $a)}]
        if {$series > $total} {
            error "admittance's series capacitance exceeds its total"
        }
        set resistance [expr {$a / ($omega * $series)}]
        set x [expr {$low * $resistance * $series}]
        set leak [expr {max([lindex $conductances 0] - $low * $series * $x / (1 + $x * $x), 0.0)}]
    }
    return [dict create shunt [expr {$total - $series}] series_r $resistance series_c $series leak $leak]
}

# Return f0, gain and curvature of a quadratic fit to a tuning curve about
# a centre voltage, over a vtune window
proc model::curve_fit {curve centre {low 0.4} {high 1.4}} {
    tuning::curve $curve
    set s0 0.0; set s1 0.0; set s2 0.0; set s3 0.0; set s4 0.0
    set t0 0.0; set t1 0.0; set t2 0.0
    set count 0
    foreach point $curve {
        lassign $point v f
        if {$v < $low || $v > $high} {
            continue
        }
        set x [expr {$v - $centre}]
        set y [expr {$f - 3e9}]
        set s0 [expr {$s0 + 1}]
        set s1 [expr {$s1 + $x}]
        set s2 [expr {$s2 + $x * $x}]
        set s3 [expr {$s3 + $x * $x * $x}]
        set s4 [expr {$s4 + $x * $x * $x * $x}]
        set t0 [expr {$t0 + $y}]
        set t1 [expr {$t1 + $x * $y}]
        set t2 [expr {$t2 + $x * $x * $y}]
        incr count
    }
    if {$count < 3} {
        error "tuning curve has $count points in $low to $high V, need 3"
    }

    # normal equations by Cramer's rule
    set det [model::det3 $s0 $s1 $s2 $s1 $s2 $s3 $s2 $s3 $s4]
    if {abs($det) < 1e-30} {
        error "tuning curve points do not fix a quadratic"
    }
    set a [expr {[model::det3 $t0 $s1 $s2 $t1 $s2 $s3 $t2 $s3 $s4] / $det}]
    set b [expr {[model::det3 $s0 $t0 $s2 $s1 $t1 $s3 $s2 $t2 $s4] / $det}]
    set c [expr {[model::det3 $s0 $s1 $t0 $s1 $s2 $t1 $s2 $s3 $t2] / $det}]
    return [dict create f0 [expr {$a + 3e9}] kvco $b kvco2 $c]
}

proc model::det3 {a b c d e f g h i} {
    expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}
}

# Return the nearest measured band to a band
proc model::nearest_band {bands band} {
    set best [lindex $bands 0]
    foreach candidate $bands {
        if {abs($candidate - $band) < abs($best - $band)} {
            set best $candidate
        }
    }
    return $best
}

# Fit the loop model to a characterisation and return its parameters
#   measured: the dict from model::characterise
proc model::fit {measured} {
    variable ndiv
    foreach key {vdd scan curves trips pfd pump divider admittance trims balance} {
        if {![dict exists $measured $key]} {
            error "characterisation has no '$key'"
        }
    }
    set pump [dict get $measured pump]
    set vcentre [dict get $pump vmid]
    set fit [dict create vdd [dict get $measured vdd] vcentre $vcentre ndiv $ndiv \
        trims [dict get $measured trims]]

    # band table: measured curves where there are any, the scan elsewhere
    set curves [dict get $measured curves]
    set measured_bands [lsort -integer [dict keys $curves]]
    if {[llength $measured_bands] == 0} {
        error "characterisation has no tuning curve"
    }
    dict set fit curve_bands $measured_bands
    set scan [dict get $measured scan]
    if {[llength $scan] != 8} {
        error "band scan has [llength $scan] bands, not 8"
    }
    for {set band 0} {$band < 8} {incr band} {
        set source [model::nearest_band $measured_bands $band]
        set shape [model::curve_fit [dict get $curves $source] $vcentre]
        if {$band == $source} {
            dict set fit f0_$band [dict get $shape f0]
        } else {
            dict set fit f0_$band [lindex $scan $band]
        }
        dict set fit kvco_$band [dict get $shape kvco]
        dict set fit kvco2_$band [dict get $shape kvco2]
        dict set fit trip_$band [dict get $measured trips [model::nearest_band [dict keys [dict get $measured trips]] $band]]
    }

    # PFD and fb edge
    set pfd [dict get $measured pfd]
    foreach key {ref_delay fb_delay reset_width pe_lag pe_lead buffer_delay fb_rise} {
        dict set fit $key [dict get $pfd $key]
    }
    set pi [expr {acos(-1)}]
    # tanh runs from 10 to 90 % over 2 atanh(0.8) = ln 9
    dict set fit sharpness [expr {log(9.0) / (2 * $pi * 100e6 * [dict get $pfd fb_rise])}]
    dict set fit divider_delay [dict get $measured divider delay]
    dict set fit balance [dict get $measured balance offset]

    # pump at trim 4 and vcentre, slopes over the lock window, trim step
    set up [model::pump_at $pump up $vcentre]
    set down [model::pump_at $pump down $vcentre]
    if {$up <= 0 || $down <= 0} {
        error "pump currents at vcentre are $up and $down A"
    }
    dict set fit i_up $up
    dict set fit i_dn $down
    dict set fit slope_up [expr {([model::pump_at $pump up 1.35] - [model::pump_at $pump up 0.45]) / (0.9 * $up)}]
    dict set fit slope_dn [expr {([model::pump_at $pump down 1.35] - [model::pump_at $pump down 0.45]) / (0.9 * $down)}]
    dict set fit trim_step [expr {([dict get $pump up_trim7] - [dict get $pump up_trim0]) / (7 * $up)}]
    dict set fit ron [dict get $pump force_ohm]

    # vtune's load at each reference's lock point
    dict for {label point} [dict get $measured admittance] {
        dict set fit load_$label [model::admittance_fit [dict get $point frequencies] \
            [dict get $point conductances] [dict get $point susceptances]]
    }
    return $fit
}

# Return a reference's label, 985 for 98.5 MHz
proc model::label {fref} {
    return [format %.0f [expr {$fref / 1e5}]]
}

# Return the band whose frequency at vcentre is nearest a target, as band search picks it
proc model::band_for {fit target} {
    set frequencies {}
    for {set band 0} {$band < 8} {incr band} {
        lappend frequencies [dict get $fit f0_$band]
    }
    return [tuning::nearest $frequencies $target]
}

# Return the vtune at which the model's band reaches a target, and the gain there
proc model::solve_vtune {fit band target} {
    set f0 [dict get $fit f0_$band]
    set k1 [dict get $fit kvco_$band]
    set k2 [dict get $fit kvco2_$band]
    set x 0.0
    for {set pass 0} {$pass < 50} {incr pass} {
        set slope [expr {$k1 + 2 * $k2 * $x}]
        if {$slope == 0} {
            error "band $band has no gain at vtune [expr {$x + [dict get $fit vcentre]}]"
        }
        set x [expr {$x - ($f0 + $k1 * $x + $k2 * $x * $x - $target) / $slope}]
    }
    set vtune [expr {[dict get $fit vcentre] + $x}]
    if {abs($f0 + $k1 * $x + $k2 * $x * $x - $target) > 1e3 || $vtune < 0.2 || $vtune > [dict get $fit vdd] - 0.2} {
        error "band $band does not reach [expr {$target / 1e9}] GHz inside the pump's range"
    }
    return [list $vtune [expr {$k1 + 2 * $k2 * $x}]]
}

# Return the pump's mean current at a trim and vtune
proc model::icp {fit trim vtune} {
    set scale [expr {1 + [dict get $fit trim_step] * ($trim - 4)}]
    set x [expr {$vtune - [dict get $fit vcentre]}]
    set up [expr {[dict get $fit i_up] * (1 + [dict get $fit slope_up] * $x)}]
    set down [expr {[dict get $fit i_dn] * (1 + [dict get $fit slope_dn] * $x)}]
    return [expr {0.5 * $scale * ($up + $down)}]
}

# Return the fit with the PFD's fb delay moved so that the model settles at
# the measured static offset (the balance deck's) rather than at the balance
# of the pin-to-switch delays, which leaves out the pump's own skew and
# mismatch. One settling run at the reference measures the model's offset.
#   fit: parameters from model::fit; fref: reference frequency in Hz
proc model::calibrate {fit fref} {
    set preset [model::preset_codes $fit $fref]
    set dir [file join [spice::rundir] calibrate_[model::label $fref]]
    spice::run [model::settle_deck $dir $fit $preset] [file join $dir loop.log]
    set settled [model::settle_result $dir $fit $preset]
    set shift [expr {[dict get $settled offset_s] - [dict get $fit balance]}]
    dict set fit delay_offset [dict get $settled offset_s]
    dict set fit fb_delay [expr {[dict get $fit fb_delay] + $shift}]
    return $fit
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

# Return the band, tail, trim, vtune, gain and pump current at a reference
proc model::preset_codes {fit fref} {
    variable ndiv
    set target [expr {$ndiv * $fref}]
    set band [model::band_for $fit $target]
    if {$band ni [dict get $fit curve_bands]} {
        error "band $band, nearest [expr {$target / 1e9}] GHz, has no measured tuning curve"
    }
    lassign [model::solve_vtune $fit $band $target] vtune kvco
    set trim [lindex [dict get $fit trims] $band]
    return [dict create fref $fref band $band tail [expr {int(round([dict get $fit trip_$band]))}] \
        trim $trim vtune $vtune kvco $kvco icp [model::icp $fit $trim $vtune]]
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
    set text ".model oscillator vco_phase vcentre=[dict get $fit vcentre] ndiv=[dict get $fit ndiv]"
    append text "\n+ sharpness=[format %.4g [dict get $fit sharpness]] phase0=$phase0 edge_step=1e-12 edge_window=1e-9"
    for {set band 0} {$band < 8} {incr band} {
        append text "\n+ f0_$band=[dict get $fit f0_$band] kvco_$band=[dict get $fit kvco_$band]"
        append text " kvco2_$band=[dict get $fit kvco2_$band] trip_$band=[dict get $fit trip_$band]"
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

# Return the start phase that puts the first fb rising crossing at a time
proc model::start_phase {frequency ndiv time} {
    set pi [expr {acos(-1)}]
    set cycles [expr {-$frequency / $ndiv * $time}]
    return [expr {2 * $pi * ($cycles - floor($cycles))}]
}

# Write a run of the behavioural loop from a preset with static controls; its
# phase errors are taken at the PFD pins, positive when fb lags
#   options: lag (fb's start lag past the balance point, s), duration (s),
#   step_at and step (reference edges from step_at on come later by step)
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
.options method=trap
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

# Return the frequencies of the band scan from its log
proc model::scan_result {text} {
    set values [spice::values $text]
    set frequencies {}
    for {set band 0} {$band < 8} {incr band} {
        lassign [spice::require $values ta_$band tb_$band] first last
        lappend frequencies [tuning::frequency $first $last $vcochar::cycles]
    }
    return $frequencies
}

# Return the admittance points of one lock point from its log
proc model::admittance_result {text} {
    variable admittance_points
    set values [spice::values $text]
    set conductances {}
    set susceptances {}
    for {set index 0} {$index < [llength $admittance_points]} {incr index} {
        lassign [spice::require $values g_$index b_$index] g b
        lappend conductances $g
        lappend susceptances $b
    }
    return [dict create frequencies $admittance_points conductances $conductances susceptances $susceptances]
}

# Measure the blocks at the corner and return a dict of the results
#   dir: run folder for the decks
#   references: reference frequencies whose lock points are measured, Hz
#   start: 1 also measures the band that the logic trims the tail in
proc model::characterise {dir {references ""} {start 1}} {
    variable ndiv
    if {$references eq ""} {
        set references $model::references
    }
    set dir [file normalize $dir]
    file mkdir $dir
    set vcochar::jobs [expr {min($vcochar::jobs, 2)}]
    set vdd [model::supply]
    set measured [dict create vdd $vdd trims [model::trim_table [file join $model::root rtl pll_regs.sv]]]


    # band scan, PFD and pump
    puts "model: band scan, PFD and pump runs"
    set texts [vcochar::run_all [list [vcochar::scan_deck $dir] [model::pfd_deck $dir] [model::pump_deck $dir]]]
    lassign $texts scan_text pfd_text pump_text
    dict set measured scan [model::scan_result $scan_text]
    dict set measured pfd [model::pfd_result [wave::read [file join $dir pfd.data]] $vdd $model::period]
    dict set measured pump [model::pump_result $pump_text]

    # tuning curves and tail sweeps in the bands that band search picks, and
    # in the band where the logic trims the tail first; the divider run fills
    # the odd slot
    set bands [expr {$start ? [list $model::start_band] : {}}]
    foreach fref $references {
        lappend bands [tuning::nearest [dict get $measured scan] [expr {$ndiv * $fref}]]
    }
    set bands [lsort -integer -unique $bands]
    puts "model: tuning curves and tail sweeps in bands [join $bands {, }], and the divider run"
    set decks [lmap band $bands {vcochar::band_deck $dir $band}]
    lappend decks [model::divider_deck $dir [expr {$ndiv * 100e6}]]
    set texts [vcochar::run_all $decks]
    set curves [dict create]
    set trips [dict create]
    foreach band $bands text [lrange $texts 0 end-1] {
        set result [vcochar::band_result $text $band]
        dict set curves $band [dict get $result curve]
        dict set trips $band [dict get $result trip]
    }
    dict set measured curves $curves
    dict set measured trips $trips
    dict set measured divider [model::divider_result [wave::read [file join $dir divider.data]] $vdd]

    # vtune's admittance at each lock point, the window's edge where a target is out of reach
    set decks {}
    set points {}
    foreach fref $references {
        set target [expr {$ndiv * $fref}]
        set band [tuning::nearest [dict get $measured scan] $target]
        set curve [dict get $curves $band]
        if {[catch {tuning::solve $curve $target} vtune]} {
            set low [tuning::at $curve 0.45]
            set vtune [expr {abs($target - $low) < abs($target - [tuning::at $curve 1.35]) ? 0.45 : 1.35}]
        }
        set label [model::label $fref]
        lappend points $label [list $band [dict get $trips $band] $vtune]
        lappend decks [model::admittance_deck $dir admittance_$label $band [dict get $trips $band] $vtune]
    }
    # the PFD and pump's static offset at the lock point nearest 100 MHz
    set centre [lindex $references [expr {[llength $references] / 2}]]
    lassign [dict get $points [model::label $centre]] band tail vtune
    lappend decks [model::balance_deck $dir [dict get $measured pfd] \
        [lindex [dict get $measured trims] $band] $vtune]
    puts "model: vtune admittance at [llength $references] lock point(s), and the pump's balance"
    set texts [vcochar::run_all $decks]
    dict set measured balance [model::balance_result [lindex $texts end]]
    set admittance [dict create]
    foreach {label point} $points text [lrange $texts 0 end-1] {
        lassign $point band tail vtune
        set result [model::admittance_result $text]
        dict set result band $band
        dict set result tail $tail
        dict set result vtune $vtune
        dict set admittance $label $result
    }
    dict set measured admittance $admittance
    return $measured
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
        step_at [expr {$step_at - 0.25 * $period}] step $step_s]]
    spice::run $deck [file join $dir loop.log]
    set errors [model::transient_result $dir $fit $preset]
    return [model::response_pairs [dict get $errors refs] [dict get $errors times] [dict get $errors values] \
        [expr {$step_at - 0.25 * $period}] [expr {$step_at + $model::edge / 2}]]
}

# Return {time_since_step error_less_settled} pairs from reference edges and
# phase errors, split at a boundary ahead of the first shifted edge and timed
# from that edge's unshifted time; the settled value is the mean of the last
# five errors before the step
proc model::response_pairs {refs times values boundary origin} {
    if {[llength $times] != [llength $values]} {
        error "response: [llength $times] times but [llength $values] errors"
    }
    set settled {}
    set after {}
    foreach time $times value $values {
        if {$time < $boundary} {
            lappend settled $value
        } else {
            lappend after [list $time $value]
        }
    }
    if {[llength $settled] < 5 || [llength $after] < 2} {
        error "response has [llength $settled] errors before the step and [llength $after] after it"
    }
    set base [expr {[tcl::mathop::+ {*}[lrange $settled end-4 end]] / 5.0}]
    set pairs {}
    foreach sample $after {
        lassign $sample time value
        set ref [model::last_edge $refs [expr {$time + 0.5 * ([lindex $refs 1] - [lindex $refs 0])}]]
        lappend pairs [list [expr {$ref - $origin}] [expr {$value - $base}]]
    }
    return $pairs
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

# Return the pump trims by band from the logic's default table
proc model::trim_table {path} {
    if {![file readable $path]} {
        error "logic source $path is not readable"
    }
    set in [open $path]
    set text [read $in]
    close $in
    if {![regexp {ICP_DEFAULT\s*=\s*\{([^\}]*)\}} $text -> body]} {
        error "$path has no ICP_DEFAULT table"
    }
    set trims {}
    foreach field [split $body ,] {
        if {![regexp {^\s*3'd([0-7])\s*$} $field -> value]} {
            error "$path: ICP_DEFAULT entry '[string trim $field]' is not a 3-bit decimal"
        }
        lappend trims $value
    }
    if {[llength $trims] != 8} {
        error "$path: ICP_DEFAULT has [llength $trims] entries, not 8"
    }

    # the table is written from band 7 down to band 0
    return [lreverse $trims]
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

* logic, with its register port reading STATUS
Asense \[ref fb reset pe_wide amp_ok\] \[d_ref d_fb d_reset d_pe d_amp\] logic_sense
.model logic_sense adc_bridge(in_low={vdd/2 - 1m} in_high={vdd/2 - 1m} rise_delay=1p fall_delay=1p)
Azero d_zero logic_zero
.model logic_zero d_pulldown(load=0)
Aone d_one logic_one
.model logic_one d_pullup(load=0)
Alogic \[d_ref d_fb d_reset d_pe d_amp d_gated d_zero d_zero d_one
+ d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero\]
+ \[d_bias_en d_amp_en d_tail3 d_tail2 d_tail1 d_tail0 d_band2 d_band1 d_band0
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
.model logic_gate d_inverter(rise_delay=1.5n fall_delay=1.5n)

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
