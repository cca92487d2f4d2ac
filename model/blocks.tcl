# Block decks and their parsers

namespace eval model {
    # PFD sequence: reference shifts in ps against the clock edges that make
    # fb, one a period of 5 ns. At 4 ns the flag of a 760 ps error cleared.
    variable shifts {0 0 900 -700}
    for {set shift 510} {$shift >= -510} {incr shift -30} {
        lappend shifts $shift
    }
    variable period 5e-9

    # first reference edge, one period after the fb stage's first clock edge
    variable pfd_start 6e-9

    # balance decks: fb phases after the pin delays' balance, ps
    # They only place the fine decks, and their crossing must lie 10 ps
    # inside their span. It lies about 15 ps after the pin delays' balance
    # at tt, and the balance that the model bench found moved by 11 ps at
    # most over the corners (-5.1, +5.4 and +14.0 ps at slow, tt and fast,
    # CI run of 87854b2).
    variable balance_shifts {-70 -45 -20 5 30 55 80}

    # fine balance decks: fb phases from the coarse decks' crossing, s, and
    # their tolerance. At the default reltol the charge a period scattered by
    # about 0.4 fC from deck to deck, 40 uA over 10 ps; at 1e-4 by about
    # 0.05 fC, at 1.7 times the CPU (balance decks at fast, schematic).
    variable fine_errors {-15e-12 -10e-12 -5e-12 0 5e-12 10e-12 15e-12}
    variable fine_options "reltol=1e-4"

    # errors from the balance at which the pump's gain is fitted, s
    # In lock the loop works within a few ps of the balance, so its small-
    # signal gain is the charge slope there, not 20 to 80 ps out.
    variable gain_errors {2.5e-12 5e-12 7.5e-12 10e-12}

    # admittance frequencies, Hz
    variable admittance_points {1e5 1e6 3e6 1e7 3e7 1e8 3e8}

    # The filter's capacitance is read at 1 kHz, since at 100 kHz R1 already
    # hides 7 % of C1.
    variable filter_points {1e3 1e5 1e6 1e7 1e8 3e8}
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
Xbias en 0 0 0 0 vbp ibias iref vmid vvar vth vdd 0 bias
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
Xbias en 0 0 0 0 vbp ibias iref vmid vvar vth vdd 0 bias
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
Xbias en 0 0 0 0 vbp ibias iref vmid vvar vth vdd 0 bias
Cwiref iref 0 10f
Cwibias ibias 0 10f

* tank-like clock through 100 ohm a side, the tank's swing about its common mode
Vckp srcp 0 sin(0.65 0.7 $frequency 0 0 0)
Vckn srcn 0 sin(0.65 0.7 $frequency 0 0 180)
Rckp srcp lp 100
Rckn srcn ln 100
Xcmldiv lp ln ibias ip in qp qn vdd 0 cmldiv
Xclk0 ip in vdd vdd vdd clk0 rail0 gated0 vdd 0 clkbuf
Xclk90 qp qn vdd vdd vdd clk90 rail90 gated90 vdd 0 clkbuf
Xclk180 in ip vdd vdd vdd clk180 rail180 gated180 vdd 0 clkbuf
Xclk270 qn qp vdd vdd vdd clk270 rail270 gated vdd 0 clkbuf
Xfeed ip in vdd vdd vdd feed feed_rail feed_gated vdd 0 clkbuf
Xdummy qp qn 0 vdd 0 dummy dummy_rail dummy_gated vdd 0 clkbuf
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
Xbias en 0 band0 band1 band2 vbp ibias iref vmid vvar vth vdd 0 bias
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

# Balance decks: the PFD and pump's static offset and gain in the loop's own
# setting. Each deck is a reference through 50 ohm and the buffer, fb from a
# TSPC stage, the PFD, the pump at the band's trim with its bias, the filter
# and the VCO's input feed, started from vtune with fb at one phase from the
# pin delays' balance. The flops start cleared, and C1's and vtune's drift over
# four periods after two are taken against the phase at the PFD pins. The
# copies run as separate decks, because in one deck every copy's edges refine
# the time step of all the others and the cost grows as the square of the
# count. The VCO's tank does not run here, so the ripple that its varactors
# draw on vtune is not in these figures.
#   pfd: from model::pfd_result; trim: pump trim code; vtune: lock point, V
#   shifts: fb phases from the pin delays' balance, ps (default the coarse
#   set); name: the decks' name before their index; options: added to the
#   decks' .options line
proc model::balance_decks {dir pfd trim vtune {shifts ""} {name balance} {options ""}} {
    variable balance_shifts
    variable edge
    if {$shifts eq ""} {
        set shifts $balance_shifts
    }
    set guess [expr {[dict get $pfd ref_delay] - [dict get $pfd fb_delay]}]
    set ref_pin [expr {1e-9 + $edge / 2 + [dict get $pfd buffer_delay]}]
    set decks {}
    set k 0
    foreach shift $shifts {
        set clock [expr {$ref_pin + $guess + $shift * 1e-12 - [dict get $pfd fb_stage_delay] - 50e-12}]
        set body [model::balance_copy $k $clock $trim $vtune]
        append body ".options method=trap $options\n"
        append body {.control
set num_threads=1
tran 10p 61n 0 10p
rusage time
let half = v(vdd)[0]/2
}
        append body [model::balance_probes $k]
        append body ".endc"
        lappend decks [model::deck $dir ${name}_$k $body]
        incr k
    }
    return $decks
}

# Return the fb shifts, in ps from the pin delays' balance, that place the
# fine decks at the fine errors from the coarse decks' crossing. A deck's
# phase at the PFD pins runs one for one with its shift, offset by the fb
# stage, so the offset is the median of the coarse decks' phase less shift.
#   result: from model::balance_result of the coarse decks; shifts: theirs, ps
proc model::fine_shifts {result shifts} {
    variable fine_errors
    set phases [dict get $result phases]
    if {[llength $phases] != [llength $shifts]} {
        error "fine shifts: [llength $phases] phases for [llength $shifts] shifts"
    }
    tuning::numbers "coarse shifts" $shifts
    set offsets [lsort -real [lmap phase $phases shift $shifts {expr {$phase - $shift * 1e-12}}]]
    set offset [model::median $offsets]
    return [lmap error $fine_errors {
        format %.2f [expr {([dict get $result offset] + $error - $offset) * 1e12}]
    }]
}

# Return one balance copy: the reference through 50 ohm and the buffer, fb
# from a TSPC stage whose clock rises first at clock, the PFD, the pump at a
# trim code with its bias, the filter preset to vtune and the varactor feed
proc model::balance_copy {k clock trim vtune} {
    set bits [lmap bit {0 1 2} {expr {($trim >> $bit) & 1 ? "vdd" : "0"}}]
    return [string map [list @clock [format %.5e $clock] @vt $vtune \
        @t0 [lindex $bits 0] @t1 [lindex $bits 1] @t2 [lindex $bits 2] @ $k] {
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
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
Xbias@ en 0 0 0 0 vbp@ ibias@ iref@ vmid@ vvar@ vth@ vdd 0 bias
Cwi@ iref@ 0 10f
XNdiv@ ibias@ ibias@ 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcp@ up@ upb@ dn@ dnb@ en 0 vmid@ iref@ @t0 @t1 @t2 vt@ vdd 0 cp
Xlf@ vt@ 0 lf
Cwv@ vt@ 0 10f
XRfeed@ vt@ vl@ 0 sky130_fd_pr__res_high_po_1p41 l=4
XClocal@ vl@ 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ic v(vt@)=@vt v(xlf@.zero)=@vt v(vl@)=@vt v(xpfd@.xfup.s)={vdd} v(xpfd@.xfdn.s)={vdd} v(xt@.s)={vdd}

* inverter pair standing in for the previous stage's static output
.subckt tspc_driver a y vdd vss
XN1 m a vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XP1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XN2 y m vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XP2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
.ends tspc_driver
}]
}

# Return the control lines that print one copy's phase at the PFD pins and
# its C1 and vtune drift a period
proc model::balance_probes {k} {
    set probes ""
    append probes "meas tran za$k find v(xlf$k.zero) at=20.9n\n"
    append probes "meas tran zb$k find v(xlf$k.zero) at=60.9n\n"
    append probes "meas tran va$k find v(vt$k) at=20.9n\n"
    append probes "meas tran vb$k find v(vt$k) at=60.9n\n"
    append probes "meas tran tr$k when v(ref$k)=half rise=4\n"
    append probes "meas tran tf$k when v(fb$k)=half rise=4\n"
    append probes "let phase_$k = tf$k - tr$k\nlet drift_$k = (zb$k - za$k)/4\nlet tune_$k = (vb$k - va$k)/4\n"
    append probes "echo \"phase_$k = \$&phase_$k\"\necho \"drift_$k = \$&drift_$k\"\necho \"tune_$k = \$&tune_$k\"\n"
    return $probes
}

# Return the static offset and the pump's gain from the balance deck's log,
# with the filter's capacitances from model::filter_result. Each copy's charge
# a period is taken from C1's drift and vtune's, sampled a whole number of
# periods apart.
proc model::balance_result {text filter} {
    set values [spice::values $text]
    set count 0
    foreach key [dict keys $values] {
        if {[regexp {^(?:phase|drift|tune)_([0-9]+)$} $key -> index]} {
            set count [expr {max($count, $index + 1)}]
        }
    }
    if {$count < 2} {
        error "balance deck printed $count phases"
    }
    set phases {}
    set charges {}
    for {set k 0} {$k < $count} {incr k} {
        lassign [spice::require $values phase_$k drift_$k tune_$k] phase drift tune
        lappend phases $phase
        lappend charges [expr {[dict get $filter c1] * $drift + [dict get $filter vtune] * $tune}]
    }
    return [model::charge_gain $phases $charges]
}

# Return the phase at which the charge a period crosses zero (fb less the
# reference at the PFD pins), and the charge per unit phase error on either
# side of it, up from the lagging phases and dn from the leading ones. Each
# side's slope is fitted through the charges at the gain errors from the
# crossing, interpolated between the phases measured.
#   phases: s; charges: C a period into vtune, falling as fb lags
proc model::charge_gain {phases charges} {
    variable gain_errors
    if {[llength $phases] != [llength $charges] || [llength $phases] < 2} {
        error "charge gain needs equal lists of at least two phases and charges"
    }
    tuning::numbers "balance phases and charges" [concat $phases $charges]
    set points [lsort -real -index 0 [lmap phase $phases charge $charges {list $phase $charge}]]

    # zero crossing by interpolation between its neighbours
    set crossings {}
    for {set k 1} {$k < [llength $points]} {incr k} {
        lassign [lindex $points [expr {$k - 1}]] p0 q0
        lassign [lindex $points $k] p1 q1
        if {$q0 >= 0 && $q1 < 0} {
            lappend crossings [expr {$p0 + $q0 * ($p1 - $p0) / ($q0 - $q1)}]
        } elseif {$q0 < 0 && $q1 >= 0} {
            error "the charge rises from [format %.3g $q0] to [format %.3g $q1] C as fb lags at [format %.1f [expr {$p1 * 1e12}]] ps"
        }
    }
    if {[llength $crossings] != 1} {
        error "the charge crosses zero [llength $crossings] times over [format %.1f [expr {[lindex $points 0 0] * 1e12}]] to [format %.1f [expr {[lindex $points end 0] * 1e12}]] ps"
    }
    set offset [lindex $crossings 0]

    # slope on each side, through the charges interpolated at the gain errors
    set sorted_phases [lmap point $points {lindex $point 0}]
    set sorted_charges [lmap point $points {lindex $point 1}]
    set gains {}
    foreach side {lag lead} sign {1 -1} {
        set xs {}
        set ys {}
        foreach error $gain_errors {
            set phase [expr {$offset + $sign * $error}]
            if {$phase < [lindex $sorted_phases 0] || $phase > [lindex $sorted_phases end]} {
                error "the $side side needs a charge at [format %.1f [expr {$phase * 1e12}]] ps, outside the phases measured"
            }
            lappend xs $phase
            lappend ys [model::value_at $sorted_phases $sorted_charges $phase]
        }
        set slope [lindex [wave::line_zero $xs $ys] 1]
        if {$slope >= 0} {
            error "the charge does not fall as fb lags on the $side side (slope $slope C/s)"
        }
        lappend gains [expr {-$slope}]
    }
    return [dict create offset $offset up [lindex $gains 0] dn [lindex $gains 1] \
        phases $phases charges $charges]
}

# Filter deck: the capacitances that turn the balance deck's filter state into
# charge. The filter alone gives C1 and the shunt side, and the rest of a
# balance copy's load on vtune (wire, varactor feed, parked pump output) is
# read at the lowest frequency.
proc model::filter_deck {dir vtune} {
    variable filter_points
    set body "
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xbias en 0 0 0 0 vbp ibias iref vmid vvar vth vdd 0 bias
Cwiref iref 0 10f
Xlf filter 0 lf
Vfilter filter 0 dc $vtune ac 1
Xcp 0 vdd 0 vdd en 0 vmid iref 0 0 vdd rest vdd 0 cp
Cwv rest 0 10f
XRfeed rest vl 0 sky130_fd_pr__res_high_po_1p41 l=4
XClocal vl 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Vrest rest 0 dc $vtune ac 1
.control
set num_threads=1
op
"
    set index 0
    foreach frequency $filter_points {
        append body "ac lin 1 $frequency $frequency\n"
        append body "let g = -real(i(vfilter))\nlet b = -imag(i(vfilter))\n"
        append body "echo \"g_$index = \$&g\"\necho \"b_$index = \$&b\"\n"
        if {$index == 0} {
            append body "let c_rest = -imag(i(vrest))/(2*pi*$frequency)\necho \"c_rest = \$&c_rest\"\n"
        }
        incr index
    }
    append body ".endc"
    return [model::deck $dir filter $body]
}

# Return C1, the filter's shunt side and the rest of vtune's capacitance from
# the filter deck's log
proc model::filter_result {text} {
    set filter [model::admittance_result $text $model::filter_points]
    set fit [model::admittance_fit [dict get $filter frequencies] [dict get $filter conductances] \
        [dict get $filter susceptances]]
    lassign [spice::require [spice::values $text] c_rest] rest
    set c1 [dict get $fit series_c]
    if {$c1 <= 0 || $rest < 0} {
        error "filter deck gives C1 $c1 F and $rest F on vtune besides the filter"
    }
    return [dict create c1 $c1 vtune [expr {[dict get $fit shunt] + $rest}]]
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
proc model::admittance_result {text {points ""}} {
    if {$points eq ""} {
        set points $model::admittance_points
    }
    set values [spice::values $text]
    set conductances {}
    set susceptances {}
    for {set index 0} {$index < [llength $points]} {incr index} {
        lassign [spice::require $values g_$index b_$index] g b
        lappend conductances $g
        lappend susceptances $b
    }
    return [dict create frequencies $points conductances $conductances susceptances $susceptances]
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
    set trim [lindex [dict get $measured trims] $band]
    set balance_vtune $vtune
    set balances [model::balance_decks $dir [dict get $measured pfd] $trim $vtune]
    lappend decks [model::filter_deck $dir $vtune] {*}$balances
    set count [llength $decks]

    # the VCO started at its trip code at vcentre and about each lock point
    set vcentre [dict get $measured pump vmid]
    set starts [dict create]
    foreach {label point} $points fref $references {
        lassign $point band tail vtune
        if {![dict exists $starts $band]} {
            dict set starts $band [dict create tail $tail centre $vcentre locks {}]
            lappend decks [vcochar::start_deck $dir start_b${band}_centre $band $tail $vcentre]
        }
        set levels [list [expr {$vtune - $model::lock_span}] $vtune [expr {$vtune + $model::lock_span}]]
        set locks [dict get $starts $band locks]
        lappend locks [dict create label $label target [expr {$ndiv * $fref}] levels $levels]
        dict set starts $band locks $locks
        set index 0
        foreach level $levels {
            lappend decks [vcochar::start_deck $dir start_b${band}_${label}_$index $band $tail $level]
            incr index
        }
    }
    puts "model: vtune admittance at [llength $references] lock point(s), the pump's balance and gain, and [expr {[llength $decks] - $count}] VCO starts about the lock points"
    set texts [vcochar::run_all $decks]
    set start_texts [lrange $texts $count end]
    set texts [lrange $texts 0 [expr {$count - 1}]]

    # starts in deck order: a band's centre ahead of its first lock point
    set seen {}
    foreach {label point} $points {
        set band [lindex $point 0]
        if {$band ni $seen} {
            lappend seen $band
            dict set starts $band centre [vcochar::start_result [lindex $start_texts 0] $vcentre]
            dict set starts $band sags [list [expr {$vcentre - [lindex [dict get $starts $band centre] 0]}]]
            set start_texts [lrange $start_texts 1 end]
        }
        set locks {}
        foreach lock [dict get $starts $band locks] {
            if {[dict get $lock label] eq $label} {
                set results {}
                foreach level [dict get $lock levels] {
                    set result [vcochar::start_result [lindex $start_texts 0] $level]
                    lappend results $result
                    dict lappend starts $band sags [expr {$level - [lindex $result 0]}]
                    set start_texts [lrange $start_texts 1 end]
                }
                dict set lock points $results
            }
            lappend locks $lock
        }
        dict set starts $band locks $locks
    }
    dict set measured starts $starts

    set balance_count [llength $balances]
    set filter [model::filter_result [lindex $texts end-$balance_count]]
    dict set measured filter $filter
    set coarse_text [join [lrange $texts end-[expr {$balance_count - 1}] end] \n]
    set coarse [model::balance_result $coarse_text $filter]

    # The offset and gain come from fine decks about the coarse crossing
    # alone, since the gain is the slope within 10 ps of the balance, the
    # coarse decks lie 25 ps apart, and only the fine decks run at the
    # tighter tolerance. They span 15 ps either side, so the crossing that
    # they find may lie 5 ps from the coarse one.
    set shifts [model::fine_shifts $coarse $model::balance_shifts]
    puts "model: the pump's gain near its balance at [format %.1f [expr {[dict get $coarse offset] * 1e12}]] ps, from [llength $shifts] decks within 15 ps of it"
    set fine [vcochar::run_all [model::balance_decks $dir [dict get $measured pfd] $trim $balance_vtune $shifts balance_fine $model::fine_options]]
    set balance [model::balance_result [join $fine \n] $filter]
    dict set balance trim $trim
    dict set balance vtune $balance_vtune
    dict set measured balance $balance
    set admittance [dict create]
    foreach {label point} $points text [lrange $texts 0 [expr {[llength $points] / 2 - 1}]] {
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
