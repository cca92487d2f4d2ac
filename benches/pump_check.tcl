#!/usr/bin/env tclsh
# Reference buffer, PFD, charge pump and loop filter at one corner

source [file join [file dirname [info script]] lib spice.tcl]
source [file join [file dirname [info script]] lib wave.tcl]
source [file join [file dirname [info script]] lib pump.tcl]

set header [spice::header]
set dir [spice::rundir]
set cells [spice::netlist $dir]
set period 10e-9
set edge 80e-12

# Write, run and collect one deck
proc simulate {name body} {
    global header cells dir
    set deck [file join $dir pump_$name.spice]
    spice::write $deck "* pump check: $name\n.include $header\n.include $cells\n$body\n.end\n"
    puts "running $name"
    return [spice::values [spice::run $deck [file join $dir pump_$name.log]]]
}

# Return a clock PWL with a rising edge at each given time, 5 ns high
proc clock {starts} {
    global edge
    set points [list 0 0]
    foreach start $starts {
        set high [expr {$start + 5e-9}]
        lappend points [format %.4e $start] 0 [format %.4e [expr {$start + $edge}]] "{vdd}" \
            [format %.4e $high] "{vdd}" [format %.4e [expr {$high + $edge}]] 0
    }
    return "pwl([join $points])"
}

# Return the PFD with the pump and filter as its load
# The bias block feeds iref from its own supply, and each C is 10 fF of wire
# between blocks (2 fF for the logic's input pin).
proc pfd_with_load {tag ref fb vtune} {
    return [string map [list @ref $ref @fb $fb @vt $vtune @ $tag] {
Xpfd@ @ref @fb up@ upb@ dn@ dnb@ pe@ vddp 0 pfd
Cwu@ up@ 0 10f
Cwub@ upb@ 0 10f
Cwd@ dn@ 0 10f
Cwdb@ dnb@ 0 10f
Cwp@ pe@ 0 10f
Cin@ pe@ 0 2f
Xbias@ en 0 0 0 0 vbp@ ibias@ iref@ vmid@ vvar@ vth@ vddb 0 bias
Xcp@ up@ upb@ dn@ dnb@ en 0 vmid@ iref@ 0 0 vddc @vt vddc 0 cp
Xlf@ @vt 0 lf
}]
}

set supplies {
Vddp vddp 0 {vdd}
Vddc vddc 0 {vdd}
Vddb vddb 0 {vdd}
Ven en 0 {vdd}
}

# Check the reference buffer and the last divider stage into the PFD
# fb comes from a TSPC stage clocked at 200 MHz through 50 ohm, as in the
# divider chain, with 10 fF of wire to the PFD.
puts "reference buffer and fb driver"
set values [simulate refbuf "
Vddr vddr 0 {vdd}
Vddp vddp 0 {vdd}
Vddt vddt 0 {vdd}
Vin src 0 pulse(0 {vdd} 2n 200p 200p 4.8n 10n)
Rs src ref_in 50
Xrb ref_in ref vddr 0 refbuf
Cw ref 0 10f
Clogic ref 0 5f
Vck cksource 0 pulse(0 {vdd} 2.2n 100p 100p 2.4n 5n)
Rck cksource ck 50
Cwck ck 0 10f
Xt ck fb fbb vddt 0 tspc
Cwfb fb 0 10f
Xpfd ref fb up upb dn dnb pe vddp 0 pfd
Cu up 0 10f
Cub upb 0 10f
Cd dn 0 10f
Cdb dnb 0 10f
.tran 10p 122n 0 10p
.control
run
let half = v(vddr)\[0\]/2
let full = 2*half
meas tran tin when v(ref_in)=\$&half rise=5
meas tran tout when v(ref)=\$&half rise=5
meas tran tfall when v(ref)=\$&half fall=5
meas tran iavg avg i(vddr) from=22n to=122n
meas tran r10 when v(ref)=0.1*\$&full rise=5
meas tran r90 when v(ref)=0.9*\$&full rise=5
meas tran f10 when v(fb)=0.1*\$&full rise=5
meas tran f90 when v(fb)=0.9*\$&full rise=5
meas tran br10 when v(xpfd.bref)=0.1*\$&full rise=5
meas tran br90 when v(xpfd.bref)=0.9*\$&full rise=5
meas tran bf10 when v(xpfd.bfb)=0.1*\$&full rise=5
meas tran bf90 when v(xpfd.bfb)=0.9*\$&full rise=5
meas tran tfb when v(fb)=\$&half rise=5
meas tran tbr when v(xpfd.bref)=\$&half rise=5
meas tran tbf when v(xpfd.bfb)=\$&half rise=5
let refbuf_delay_ps = (tout - tin)*1e12
let ref_rise_ps = (r90 - r10)*1e12
let fb_rise_ps = (f90 - f10)*1e12
let ref_flop_rise_ps = (br90 - br10)*1e12
let fb_flop_rise_ps = (bf90 - bf10)*1e12
let ref_buffer_ps = (tbr - tout)*1e12
let fb_buffer_ps = (tbf - tfb)*1e12
let ref_duty_pct = (tfall - tout)/10n*100
let refbuf_mw = -iavg*v(vddr)\[0\]*1e3
print refbuf_delay_ps ref_rise_ps fb_rise_ps ref_flop_rise_ps fb_flop_rise_ps
print ref_buffer_ps fb_buffer_ps tfb ref_duty_pct refbuf_mw
.endc"]
dict for {name value} $values {
    puts [format "%s = %.4g" $name $value]
}
lassign [spice::require $values refbuf_delay_ps tfb] refbuf_delay_ps fb_time

# Take the TSPC delay from the clock's last 50 % point, every 5 ns from 2.25 ns
set tspc_delay_ps [expr {fmod($fb_time - 2.25e-9, 5e-9) * 1e12}]
puts [wave::format tspc_delay_ps $tspc_delay_ps]

# Measure pump currents, mismatch, leakage and the force switch
puts "pump currents"
set values [simulate pump_dc "
Vddc vddc 0 {vdd}
Vddb vddb 0 {vdd}
Xbias en 0 0 0 0 vbp ibias iref vmid vvar vth vddb 0 bias
XNdiv ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cwi iref 0 10f
Vpen pen 0 {vdd}
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Ven en 0 {vdd}
Vforce force 0 0
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 {vdd}
Vvt vtune 0 0.9
Xcp up upb dn dnb pen force vmid iref trim0 trim1 trim2 vtune vddc 0 cp
.control
op
let cp_idle_ua = -i(vddc)*1e6
let bias_ua = -i(vddb)*1e6
let bias_mw = -i(vddb)*v(vddb)*1e3
print cp_idle_ua bias_ua bias_mw
let supply = v(vddc)
set on = \"\$&supply\"
alter vup dc=\$on
alter vupb dc=0
dc vvt 0.45 1.35 0.05
alter vup dc=0
alter vupb dc=\$on
alter vdn dc=\$on
alter vdnb dc=0
dc vvt 0.45 1.35 0.05
let up = -dc1.i(vvt)*1e6
let down = dc2.i(vvt)*1e6
let icp_up_045_ua = up\[0\]
let icp_up_090_ua = up\[9\]
let icp_up_135_ua = up\[18\]
let icp_dn_045_ua = down\[0\]
let icp_dn_090_ua = down\[9\]
let icp_dn_135_ua = down\[18\]
let mismatch_pct = vecmax(abs(up - down)/(up + down)*200)
foreach name icp_up_045_ua icp_up_090_ua icp_up_135_ua icp_dn_045_ua icp_dn_090_ua icp_dn_135_ua mismatch_pct
  print \$name
end
alter vt2 dc=0
alter vvt dc=0.9
op
let icp_trim0_ua = i(vvt)*1e6
print icp_trim0_ua
alter vt0 dc=\$on
alter vt1 dc=\$on
alter vt2 dc=\$on
op
let icp_trim7_ua = i(vvt)*1e6
print icp_trim7_ua
alter vup dc=\$on
alter vupb dc=0
alter vpen dc=0
dc vvt 0.35 1.45 0.05
let leak_dc_na = vecmax(abs(dc3.i(vvt)))*1e9
let cp_off_ua = abs(dc3.i(vddc)\[0\])*1e6
print leak_dc_na
print cp_off_ua
alter vpen dc=\$on
alter vforce dc=\$on
alter vvt dc=0.8
op
let force_ohm = 0.8 - v(vmid)
let force_ohm = abs(force_ohm/i(vvt))
print force_ohm
.endc"]
dict for {name value} $values {
    puts [format "%s = %.4g" $name $value]
}
lassign [spice::require $values icp_up_045_ua icp_up_090_ua icp_up_135_ua \
    icp_dn_045_ua icp_dn_090_ua icp_dn_135_ua] u045 u090 u135 d045 d090 d135
puts [format "icp_up_ua = %.1f" $u090]
puts [format "icp_dn_ua = %.1f" $d090]

# Measure the static phase offset at the ends and middle of the lock window
puts "static phase offset"
set starts {}
for {set k 0} {$k < 6} {incr k} {
    lappend starts [expr {2e-9 + $k * $period}]
}
set values [simulate offset "
$supplies
Vref ref 0 [clock $starts]
Vfb fb 0 [clock $starts]
[pfd_with_load l ref fb vtl]
[pfd_with_load m ref fb vtm]
[pfd_with_load h ref fb vth]
Vtl vtl 0 0.45
Vtm vtm 0 0.9
Vth vth 0 1.35
.tran 10p 62n 0 20p
.control
run
meas tran ql integ i(vtl) from=51n to=61n
meas tran qm integ i(vtm) from=51n to=61n
meas tran qh integ i(vth) from=51n to=61n
meas tran ip avg i(vddp) from=51n to=61n
meas tran ic avg i(vddc) from=51n to=61n
let charge_045_fc = ql*1e15
let charge_090_fc = qm*1e15
let charge_135_fc = qh*1e15
let pfd_ua = -ip*1e6/3
let cp_ua = -ic*1e6/3
print charge_045_fc charge_090_fc charge_135_fc pfd_ua cp_ua
.endc"]
dict for {name value} $values {
    puts [format "%s = %.4g" $name $value]
}
lassign [spice::require $values charge_045_fc charge_090_fc charge_135_fc] q045 q090 q135
puts [format "offset_045_ps = %.2f" [expr {$q045 * 1e-15 / ($u045 * 1e-6) * 1e12}]]
puts [format "offset_090_ps = %.2f" [expr {$q090 * 1e-15 / ($u090 * 1e-6) * 1e12}]]
puts [format "offset_135_ps = %.2f" [expr {$q135 * 1e-15 / ($u135 * 1e-6) * 1e12}]]


# Return one PFD, pump and filter in the loop's own setting, vtune at level
# ref comes through the buffer and fb from a TSPC stage, the pump takes iref
# from the bias block, and vtune is the filter node with the VCO's input
# network on it. Each block has its own supply for the power figures.
proc loop_copy {tag ck_start level enable} {
    return [string map [list @start [format %.4e $ck_start] @vt0 $level @en $enable @ $tag] {
Vddp@ vddp@ 0 {vdd}
Vddc@ vddc@ 0 {vdd}
Vddb@ vddb@ 0 {vdd}
Vck@ cksource@ 0 pulse(0 {vdd} @start 100p 100p 2.4n 5n)
Rck@ cksource@ ck@ 50
Cwck@ ck@ 0 10f
Xt@ ck@ fb@ fbb@ vdd 0 tspc
Xrb@ ref_in ref@ vdd 0 refbuf
Xpfd@ ref@ fb@ up@ upb@ dn@ dnb@ pe@ vddp@ 0 pfd
Cwr@ ref@ 0 10f
Cwf@ fb@ 0 10f
Cwu@ up@ 0 10f
Cwub@ upb@ 0 10f
Cwd@ dn@ 0 10f
Cwdb@ dnb@ 0 10f
Cwp@ pe@ 0 12f
Xbias@ vdd 0 0 0 0 vbp@ ibias@ iref@ vmid@ vvar@ vth@ vddb@ 0 bias
XNdiv@ ibias@ ibias@ 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cwi@ iref@ 0 10f
Xcp@ up@ upb@ dn@ dnb@ @en 0 vmid@ iref@ 0 0 vdd vt@ vddc@ 0 cp
Xlf@ vt@ 0 lf
Cwv@ vt@ 0 10f
XRfeed@ vt@ vl@ 0 sky130_fd_pr__res_high_po_1p41 l=8
XClocal@ vl@ 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ic v(vt@)=@vt0 v(xlf@.zero)=@vt0 v(vl@)=@vt0 v(xpfd@.xfup.s)={vdd} v(xpfd@.xfdn.s)={vdd} v(xt@.s)={vdd}
}]
}

# Return the start of the TSPC clock that puts fb shift ps after ref at the PFD
# The TSPC starts with its state node high, so its first clock edge raises fb.
proc clock_start {shift} {
    global refbuf_delay_ps tspc_delay_ps
    return [expr {1.1e-9 + ($refbuf_delay_ps + $shift - $tspc_delay_ps) * 1e-12 - 50e-12}]
}

# Measure the static offset in the loop's own setting at three levels
# The flops start cleared, because a pump pulse left over from the operating
# point takes several periods to leave C2. The zero of C1's drift against
# the phase at the PFD pins is the offset.
set shifts {-40 0 40}
foreach level {0.45 0.9 1.35} {
    set label [format %03d [expr {round($level * 100)}]]
    puts "in-situ static offset at vtune $level V"
    set body ""
    set probes ""
    set k 0
    foreach shift $shifts {
        append body [loop_copy $k [clock_start $shift] $level vdd]
        append probes "meas tran za$k find v(xlf$k.zero) at=10.9n\n"
        append probes "meas tran zb$k find v(xlf$k.zero) at=40.9n\n"
        append probes "meas tran tr$k when v(ref$k)=half rise=4\n"
        append probes "meas tran tf$k when v(fb$k)=half rise=4\n"
        append probes "meas tran ip$k avg i(vddp$k) from=30.9n to=40.9n\n"
        append probes "meas tran ic$k avg i(vddc$k) from=30.9n to=40.9n\n"
        append probes "meas tran ib$k avg i(vddb$k) from=30.9n to=40.9n\n"
        append probes "let phase_${k}_ps = (tf$k - tr$k)*1e12\n"
        append probes "let drift_${k}_uv = (zb$k - za$k)/3*1e6\n"
        append probes "let pfd_${k}_ua = -ip$k*1e6\n"
        append probes "let cp_${k}_ua = -ic$k*1e6\n"
        append probes "let bias_${k}_ua = -ib$k*1e6\n"
        append probes "print phase_${k}_ps drift_${k}_uv pfd_${k}_ua cp_${k}_ua bias_${k}_ua\n"
        incr k
    }
    set values [simulate insitu_$label "
Vdd vdd 0 {vdd}
Vref refsource 0 pulse(0 {vdd} 1n 200p 200p 4.8n 10n)
Rref refsource ref_in 50
$body
.options method=trap
.control
tran 5p 41n 0 5p
let half = v(vdd)\[0\]/2
$probes
.endc"]
    set phases {}
    set drifts {}
    for {set k 0} {$k < [llength $shifts]} {incr k} {
        lassign [spice::require $values phase_${k}_ps drift_${k}_uv] phase drift
        puts [format "phase %.1f ps: C1 drift %.1f uV a period" $phase $drift]
        lappend phases $phase
        lappend drifts $drift
    }
    lassign [wave::line_zero $phases $drifts] offset slope
    if {$slope >= 0} {
        error "C1 drift does not fall as fb lags at vtune $level V (slope $slope)"
    }
    puts [wave::format offset_loop_${label}_ps $offset]
    if {$level == 0.9} {
        lassign [spice::require $values pfd_1_ua cp_1_ua bias_1_ua] pfd cp bias
        puts [wave::format pfd_supply_ua $pfd]
        puts [wave::format cp_supply_ua $cp]
        puts [wave::format bias_supply_ua $bias]
    }
}

# Measure the disabled pump's charge into vtune while the PFD runs
# fb lags by 2 ns so that every up pulse is wide, and vtune is held by a
# source at each level.
puts "disabled pump"
set body ""
set probes ""
foreach level {0.45 0.9 1.35} {
    set label [format %03d [expr {round($level * 100)}]]
    append body [loop_copy $label [clock_start 2000] $level 0]
    append body "Vhold$label vt$label 0 $level\n"
    append probes "meas tran q$label integ i(vhold$label) from=20.9n to=50.9n\n"
    append probes "let leak_${label}_na = abs(q$label)/30n*1e9\n"
    append probes "print leak_${label}_na\n"
}
set values [simulate disabled "
Vdd vdd 0 {vdd}
Vref refsource 0 pulse(0 {vdd} 1n 200p 200p 4.8n 10n)
Rref refsource ref_in 50
$body
.options method=trap
.control
tran 10p 51n 0 10p
$probes
.endc"]
set leaks [spice::require $values leak_045_na leak_090_na leak_135_na]
puts [wave::format leak_na [wave::worst $leaks max]]

# Measure force settling from both ends of the vtune window
# The PFD outputs are held low, since force parks the switches anyway.
puts "force settling"
set values [simulate force "
Vdd vdd 0 {vdd}
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vforce force 0 pwl(0 0 10n 0 10.1n {vdd})
XbiasL vdd 0 0 0 0 vbpL ibiasL irefL vmidL vvarL vthL vdd 0 bias
XNdivL ibiasL ibiasL 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XcpL up upb dn dnb vdd force vmidL irefL 0 0 vdd vtL vdd 0 cp
XlfL vtL 0 lf
XRfL vtL vlL 0 sky130_fd_pr__res_high_po_1p41 l=8
XClL vlL 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XbiasH vdd 0 0 0 0 vbpH ibiasH irefH vmidH vvarH vthH vdd 0 bias
XNdivH ibiasH ibiasH 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XcpH up upb dn dnb vdd force vmidH irefH 0 0 vdd vtH vdd 0 cp
XlfH vtH 0 lf
XRfH vtH vlH 0 sky130_fd_pr__res_high_po_1p41 l=8
XClH vlH 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Cwm1 vmidL 0 10f
Cwm2 vmidH 0 10f
.ic v(vtL)=0.35 v(xlfL.zero)=0.35 v(vlL)=0.35 v(vtH)={vdd-0.35} v(xlfH.zero)={vdd-0.35} v(vlH)={vdd-0.35}
.options method=trap
.control
tran 1n 4u 0 2n
let vt_low = v(vtL) - v(vmidL)
let c1_low = v(xlfL.zero) - v(vmidL)
let vt_high = v(vtH) - v(vmidH)
let c1_high = v(xlfH.zero) - v(vmidH)
set wr_singlescale
set wr_vecnames
wrdata pump_force.txt vt_low c1_low vt_high c1_high
.endc"]
set data [wave::read [file join $dir pump_force.txt]]
set times [wave::column $data time]
foreach name {vt_low vt_high c1_low c1_high} {
    set settle [expr {[pump::settle_time $times [wave::column $data $name] 0.0 0.005] - 10.1e-9}]
    puts [wave::format force_${name}_ns [expr {$settle * 1e9}]]
}

# Check reset width and pe_wide at both signs of phase error
puts "phase error sequence"
set errors {ref 0 ref 100 ref 200 ref 500 ref 2000 fb 0 fb 100 fb 200 fb 500 fb 2000}
set refs {}
set fbs {}
set k 0
foreach {leader error} $errors {
    set shift [expr {($leader eq "ref" ? 1 : -1) * $error * 1e-12}]
    for {set n 0} {$n < 3} {incr n} {
        set start [expr {4e-9 + $k * $period}]
        lappend refs $start
        lappend fbs [expr {$start + $shift}]
        incr k
    }
}
set stop [expr {4e-9 + $k * $period}]
set probes {}
set block 0
foreach {leader error} $errors {
    set at [expr {4e-9 + ($block + 1) * 3 * $period - 1e-9}]
    set label $leader$error
    append probes "meas tran pe_$label find v(pe) at=[format %.4e $at]\n"
    append probes "let pe_$label = pe_$label gt half\nprint pe_$label\n"
    incr block
}
set values [simulate sequence "
$supplies
Vref ref 0 [clock $refs]
Vfb fb 0 [clock $fbs]
[pfd_with_load {} ref fb vtune]
.tran 10p [format %.4e $stop] 0 20p
.control
run
let half = v(vddp)\[0\]/2
meas tran tup1 when v(up)=\$&half rise=1 td=23n
meas tran tup2 when v(up)=\$&half fall=1 td=23n
meas tran tdn1 when v(dnb)=\$&half fall=1 td=23n
meas tran tdn2 when v(dnb)=\$&half rise=1 td=23n
let reset_ps = (tup2 - tup1)*1e12
let reset_dn_ps = (tdn2 - tdn1)*1e12
let supply_v = v(vddp)\[0\]
print reset_ps reset_dn_ps supply_v
$probes
set wr_singlescale
set wr_vecnames
wrdata pump_sequence.txt v(pe)
.endc"]
dict for {name value} $values {
    puts [format "%s = %.4g" $name $value]
}
lassign [spice::require $values reset_ps supply_v] reset supply

# Time pe_wide's changes from the reference edge before each
set data [wave::read [file join $dir pump_sequence.txt]]
set pe [wave::column $data v(pe)]
set half [expr {$supply / 2}]
set changes [llength [concat [wave::crossings [wave::column $data time] $pe $half rise] \
    [wave::crossings [wave::column $data time] $pe $half fall]]]
if {$changes < 3} {
    error "pe_wide changed $changes times in the sequence, expected at least 3"
}
set settle [pump::latest_change [wave::column $data time] $pe $half $refs]
puts [wave::format pe_edges $changes]
puts [wave::format pe_settle_ps [expr {$settle * 1e12}]]

# Return pe_wide for ref leading and for fb leading by the given ps
proc pe_pair {errors} {
    global period supplies
    lassign $errors lead lag
    set refs {}
    set fbs {}
    set leads {}
    set lags {}
    for {set k 0} {$k < 3} {incr k} {
        set start [expr {2e-9 + $k * $period}]
        lappend refs $start
        lappend fbs [expr {$start + $lead * 1e-12}]
        lappend lags $start
        lappend leads [expr {$start + $lag * 1e-12}]
    }
    set values [simulate threshold "
$supplies
Vrefa refa 0 [clock $refs]
Vfba fba 0 [clock $fbs]
Vrefb refb 0 [clock $leads]
Vfbb fbb 0 [clock $lags]
[pfd_with_load a refa fba vta]
[pfd_with_load b refb fbb vtb]
.tran 10p 31n 0 20p
.control
run
let half = v(vddp)\[0\]/2
meas tran pa find v(pea) at=31n
meas tran pb find v(peb) at=31n
let pe_a = pa gt half
let pe_b = pb gt half
print pe_a pe_b
.endc"]
    set flags {}
    foreach flag [spice::require $values pe_a pe_b] {
        lappend flags [expr {$flag > 0.5 ? 1 : 0}]
    }
    return $flags
}

# Bisect the least phase error of each sign that sets pe_wide, 5 ps steps
puts "pe_wide thresholds"
lassign [pump::bisect pe_pair {0 0} {320 320} 6] lead lag
puts [wave::format pe_lead_ps $lead]
puts [wave::format pe_lag_ps $lag]

# Extract R1, C1 and C2 of the filter from its admittance
puts "loop filter"
set values [simulate filter {
Vt vtune 0 dc 0.9 ac 1
Xlf vtune 0 lf
.control
ac lin 1 1e3 1e3
let c_total = -imag(i(vt))/(2*pi*1e3)
ac lin 1 100e6 100e6
let r1 = -1/real(i(vt))
let c2 = -imag(i(vt))/(2*pi*100e6)
let c1 = ac1.c_total - c2
let lf_r1_kohm = r1/1e3
let lf_c1_pf = c1*1e12
let lf_c2_pf = c2*1e12
let lf_zero_khz = 1/(2*pi*r1*c1)/1e3
let lf_pole_mhz = 1/(2*pi*r1*c1*c2/(c1 + c2))/1e6
print lf_r1_kohm lf_c1_pf lf_c2_pf lf_zero_khz lf_pole_mhz
.endc
}]
dict for {name value} $values {
    puts [format "%s = %.4g" $name $value]
}
spice::require $values lf_r1_kohm lf_c1_pf lf_c2_pf
