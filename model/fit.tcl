# Loop-model fit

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

# Return the lock point on the quadratic through three points of a tuning
# curve: the vtune where it reaches the target (the middle point when
# no target is given), the frequency, gain and curvature there
proc model::lock_point {points {target ""}} {
    if {[llength $points] != 3} {
        error "lock point needs three points, got [llength $points]"
    }
    tuning::curve [lsort -real -index 0 $points]
    lassign [lsort -real -index 0 $points] first middle last
    lassign $first v0 f0
    lassign $middle v1 f1
    lassign $last v2 f2

    # Newton form about the middle point
    set low [expr {($f1 - $f0) / ($v1 - $v0)}]
    set high [expr {($f2 - $f1) / ($v2 - $v1)}]
    set curvature [expr {($high - $low) / ($v2 - $v0)}]
    set slope [expr {$low + $curvature * ($v1 - $v0)}]
    if {$slope == 0} {
        error "points at $v0 to $v2 V have no gain"
    }

    # root nearest the middle point, in the form that keeps its precision
    set x 0.0
    if {$target ne ""} {
        tuning::numbers "target" [list $target]
        set c [expr {$f1 - $target}]
        set discriminant [expr {$slope * $slope - 4 * $curvature * $c}]
        if {$discriminant < 0} {
            error "points at $v0 to $v2 V never reach [expr {$target / 1e9}] GHz"
        }
        set root [expr {$slope < 0 ? -sqrt($discriminant) : sqrt($discriminant)}]
        set x [expr {-2 * $c / ($slope + $root)}]
        if {$x < $v0 - $v1 - ($v2 - $v0) || $x > $v2 - $v1 + ($v2 - $v0)} {
            error "[expr {$target / 1e9}] GHz lies beyond the points at $v0 to $v2 V"
        }
    }
    return [dict create vtune [expr {$v1 + $x}] \
        frequency [expr {$f1 + $slope * $x + $curvature * $x * $x}] \
        kvco [expr {$slope + 2 * $curvature * $x}] kvco2 $curvature]
}

# Return a band's tuning curve as a quadratic about its lock point that
# holds the lock point's frequency and gain and passes through the
# frequency at vcentre. A vcentre within span of the lock point fixes no
# curvature, so the lock point's own is kept there.
proc model::band_curve {centre lock {span 0.05}} {
    if {[llength $centre] != 2} {
        error "band centre '$centre' is not a vtune and frequency pair"
    }
    tuning::numbers "band centre" $centre 2
    foreach key {vtune frequency kvco kvco2} {
        if {![dict exists $lock $key]} {
            error "lock point has no '$key'"
        }
        tuning::numbers "lock point $key" [list [dict get $lock $key]]
    }
    lassign $centre vcentre fcentre
    set vlock [dict get $lock vtune]
    set flock [dict get $lock frequency]
    set k1 [dict get $lock kvco]
    set k2 [dict get $lock kvco2]
    set x [expr {$vcentre - $vlock}]
    if {abs($x) >= $span} {
        set k2 [expr {($fcentre - $flock - $k1 * $x) / ($x * $x)}]
    }
    return [dict create vlock $vlock flock $flock kvco $k1 kvco2 $k2]
}

# Return a band's frequency and gain in the model at a vtune
proc model::band_at {fit band vtune} {
    set x [expr {$vtune - [dict get $fit vlock_$band]}]
    set k1 [dict get $fit kvco_$band]
    set k2 [dict get $fit kvco2_$band]
    return [list [expr {[dict get $fit flock_$band] + $k1 * $x + $k2 * $x * $x}] [expr {$k1 + 2 * $k2 * $x}]]
}

# Check that a band's gain keeps its sign from low to high vtune
proc model::monotonic {fit band low high} {
    set sign [expr {[dict get $fit kvco_$band] < 0 ? -1 : 1}]
    for {set step 0} {$step <= 40} {incr step} {
        set v [expr {$low + ($high - $low) * $step / 40.0}]
        set gain [lindex [model::band_at $fit $band $v] 1]
        if {$gain * $sign <= 0} {
            error "band $band's curve turns at vtune [format %.3f $v] V"
        }
    }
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

# Fit the loop model to a characterisation and return its parameters
#   measured: the dict from model::characterise
proc model::fit {measured} {
    variable ndiv
    foreach key {vdd scan curves trips pfd pump divider admittance trims balance filter} {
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
        dict set fit vlock_$band $vcentre
        if {$band == $source} {
            dict set fit flock_$band [dict get $shape f0]
        } else {
            dict set fit flock_$band [lindex $scan $band]
        }
        dict set fit kvco_$band [dict get $shape kvco]
        dict set fit kvco2_$band [dict get $shape kvco2]
        dict set fit trip_$band [dict get $measured trips [model::nearest_band [dict keys [dict get $measured trips]] $band]]
    }

    # Bands started at their trip code about their lock points follow those
    # starts instead: the lock point of the reference nearest the centre one
    # sets the expansion, and the others are kept to be reported
    set lock_bands {}
    if {[dict exists $measured starts]} {
        set middle [expr {$ndiv * [lindex $model::references [expr {[llength $model::references] / 2}]]}]
        dict for {band start} [dict get $measured starts] {
            set best {}
            foreach lock [dict get $start locks] {
                # a target out of the band's reach keeps the window's edge,
                # and the preset then fails there
                if {[catch {model::lock_point [dict get $lock points] [dict get $lock target]} point]} {
                    set point [model::lock_point [dict get $lock points]]
                }
                dict set point tail [dict get $start tail]
                dict set point band $band
                dict set fit lock_[dict get $lock label] $point
                if {$best eq "" || abs([dict get $lock target] - $middle) < abs([dict get $best target] - $middle)} {
                    set best [dict merge $point [dict create target [dict get $lock target]]]
                }
            }
            if {$best eq ""} {
                error "band $band has starts but no lock point"
            }
            dict for {key value} [model::band_curve [dict get $start centre] $best $model::lock_span] {
                dict set fit ${key}_$band $value
            }
            dict set fit lock_tail_$band [dict get $start tail]
            set sags [dict get $start sags]
            tuning::numbers "band $band's start sags" $sags
            dict set fit lock_sag_$band [expr {[tcl::mathop::+ {*}$sags] / [llength $sags]}]
            lappend lock_bands $band
        }
    }
    dict set fit lock_bands [lsort -integer $lock_bands]
    for {set band 0} {$band < 8} {incr band} {
        dict set fit f0_$band [lindex [model::band_at $fit $band $vcentre] 0]
    }

    # The curve is fitted between vcentre and the lock point, and the
    # model's vtune stays near that span from band search to lock
    foreach band $lock_bands {
        set low [expr {min($vcentre, [dict get $fit vlock_$band]) - 0.2}]
        set high [expr {max($vcentre, [dict get $fit vlock_$band]) + 0.2}]
        model::monotonic $fit $band [expr {max(0.45, $low)}] [expr {min([dict get $fit vdd] - 0.45, $high)}]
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
    set balance [dict get $measured balance]
    dict set fit balance [dict get $balance offset]

    # DC pump at trim 4 and vcentre, slopes over the lock window, trim step
    set up [model::pump_at $pump up $vcentre]
    set down [model::pump_at $pump down $vcentre]
    if {$up <= 0 || $down <= 0} {
        error "pump currents at vcentre are $up and $down A"
    }
    dict set fit i_up_dc $up
    dict set fit i_dn_dc $down
    dict set fit slope_up [expr {([model::pump_at $pump up 1.35] - [model::pump_at $pump up 0.45]) / (0.9 * $up)}]
    dict set fit slope_dn [expr {([model::pump_at $pump down 1.35] - [model::pump_at $pump down 0.45]) / (0.9 * $down)}]
    dict set fit trim_step [expr {([dict get $pump up_trim7] - [dict get $pump up_trim0]) / (7 * $up)}]
    dict set fit ron [dict get $pump force_ohm]

    # The pump's currents are the charge per unit phase error that the
    # balance deck measured at the lock point, referred back to trim 4 and
    # vcentre through the DC slopes and trim step, so that a trim still scales
    # them.
    set trim [dict get $balance trim]
    set vtune [dict get $balance vtune]
    dict set fit balance_trim $trim
    dict set fit balance_vtune $vtune
    dict set fit gain_up [dict get $balance up]
    dict set fit gain_dn [dict get $balance dn]
    foreach side {up dn} {
        dict set fit i_$side [model::refer_current [dict get $balance $side] $trim $vtune \
            [dict get $fit trim_step] [dict get $fit slope_$side] $vcentre]
    }
    dict set fit filter [dict get $measured filter]

    # vtune's load at each reference's lock point
    dict for {label point} [dict get $measured admittance] {
        dict set fit load_$label [model::admittance_fit [dict get $point frequencies] \
            [dict get $point conductances] [dict get $point susceptances]]
    }
    return $fit
}

# Return the current at trim 4 and vcentre that the pump's trim step and
# slope over vtune turn into a current at another trim and vtune
proc model::refer_current {current trim vtune trim_step slope vcentre} {
    tuning::numbers "pump current" [list $current $trim $vtune $trim_step $slope $vcentre] 6
    set scale [expr {(1 + $trim_step * ($trim - 4)) * (1 + $slope * ($vtune - $vcentre))}]
    if {$scale <= 0} {
        error "trim $trim and vtune $vtune leave the pump no current"
    }
    return [expr {$current / $scale}]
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
    set vtune [dict get $fit vlock_$band]
    for {set pass 0} {$pass < 50} {incr pass} {
        lassign [model::band_at $fit $band $vtune] frequency slope
        if {$slope == 0} {
            error "band $band has no gain at vtune $vtune"
        }
        set vtune [expr {$vtune - ($frequency - $target) / $slope}]
        if {$vtune < -1.0 || $vtune > [dict get $fit vdd] + 1.0} {
            break
        }
    }
    lassign [model::band_at $fit $band $vtune] frequency slope
    if {abs($frequency - $target) > 1e3 || $vtune < 0.2 || $vtune > [dict get $fit vdd] - 0.2} {
        error "band $band does not reach [expr {$target / 1e9}] GHz inside the pump's range"
    }
    return [list $vtune $slope]
}

# Return the pump's mean current at a trim and vtune
proc model::icp {fit trim vtune} {
    set scale [expr {1 + [dict get $fit trim_step] * ($trim - 4)}]
    set x [expr {$vtune - [dict get $fit vcentre]}]
    set up [expr {[dict get $fit i_up] * (1 + [dict get $fit slope_up] * $x)}]
    set down [expr {[dict get $fit i_dn] * (1 + [dict get $fit slope_dn] * $x)}]
    return [expr {0.5 * $scale * ($up + $down)}]
}

# Return the band, tail, trim, vtune, gain and pump current at a reference
proc model::preset_codes {fit fref} {
    variable ndiv
    set target [expr {$ndiv * $fref}]
    set band [model::band_for $fit $target]
    if {$band ni [dict get $fit curve_bands]} {
        # The characterisation picks its bands from the band scan, and the
        # fit's band frequencies come from the lock-point starts, so near a
        # tie the two can pick neighbours (98.5 MHz at the slow corner: 18
        # and 22 MHz from bands 3 and 4). The nearest band with a curve then
        # serves, and the choice is printed.
        set measured [dict get $fit curve_bands]
        set frequencies [lmap one $measured {dict get $fit f0_$one}]
        set nearest [lindex $measured [tuning::nearest $frequencies $target]]
        if {abs([dict get $fit f0_$nearest] - $target) > 2 * abs([dict get $fit f0_$band] - $target) + 10e6} {
            error "band $band, nearest [expr {$target / 1e9}] GHz, has no measured tuning curve"
        }
        puts "model: band $band is nearest [expr {$target / 1e9}] GHz in the fit but has no measured tuning curve, so band $nearest, which the band scan picked, serves"
        set band $nearest
    }
    lassign [model::solve_vtune $fit $band $target] vtune kvco
    set trim [lindex [dict get $fit trims] $band]

    # The transistors' filter starts above the lock point by the feed's sag
    # while the tank starts, and the model's filter at it
    set sag [expr {[dict exists $fit lock_sag_$band] ? [dict get $fit lock_sag_$band] : 0.0}]
    return [dict create fref $fref band $band tail [expr {int(round([dict get $fit trip_$band]))}] \
        trim $trim vtune $vtune start_vtune [expr {$vtune + $sag}] kvco $kvco icp [model::icp $fit $trim $vtune]]
}

# Return the fit with the PFD's fb delay moved so that the model settles at
# the measured static offset (the balance deck's) rather than at the balance
# of the pin-to-switch delays, which leaves out the pump's own skew and
# mismatch. Settling runs at the reference measure the model's offset.
#   fit: parameters from model::fit; fref: reference frequency in Hz
proc model::calibrate {fit fref} {
    variable calibrate_passes
    variable calibrate_tolerance
    set preset [model::preset_codes $fit $fref]

    # Once up and dn differ, the settled offset does not follow the fb delay
    # one for one (0.2 to 1.4 times at tt, and a 30 ps jump for 9 ps at the
    # slow corner), so one step can leave 7 ps. Repeat the step until the
    # model settles within the tolerance of the balance or the passes run
    # out, and keep the fb delay of the pass that settled nearest.
    set best ""
    for {set pass 0} {$pass < $calibrate_passes} {incr pass} {
        set dir [file join [spice::rundir] calibrate_[model::label $fref]_$pass]
        spice::run [model::settle_deck $dir $fit $preset] [file join $dir loop.log]
        set settled [model::settle_result $dir $fit $preset]
        set shift [expr {[dict get $settled offset_s] - [dict get $fit balance]}]
        if {$pass == 0} {
            dict set fit delay_offset [dict get $settled offset_s]
        }
        if {$best eq "" || abs($shift) < abs([lindex $best 0])} {
            set best [list $shift [dict get $fit fb_delay]]
        }
        if {abs($shift) <= $calibrate_tolerance} {
            break
        }
        dict set fit fb_delay [expr {[dict get $fit fb_delay] + $shift}]
    }
    lassign $best residual delay
    dict set fit calibrate_residual $residual
    dict set fit fb_delay $delay

    # Measure the model's own gain as the balance decks measure the
    # transistors'. The phases are 2.5 ps apart within 15 ps of the balance,
    # because the model's kink between the up and dn slopes is sharp and the
    # gain errors lie within 10 ps of it; at 25 ps the nearest gain error
    # interpolated across the kink and read 4.7 % low at the fast corner.
    set dir [file join [spice::rundir] gain]
    set shifts {}
    foreach ps {-40 -30 -20} {
        lappend shifts [expr {$ps * 1e-12}]
    }
    for {set step -6} {$step <= 6} {incr step} {
        lappend shifts [expr {$step * 2.5e-12}]
    }
    foreach ps {20 30 40} {
        lappend shifts [expr {$ps * 1e-12}]
    }
    set text [spice::run [model::gain_deck $dir $fit $shifts] [file join $dir gain.log]]
    set gain [model::balance_result $text [dict get $fit filter]]
    dict set fit model_gain_up [dict get $gain up]
    dict set fit model_gain_dn [dict get $gain dn]
    dict set fit model_balance [dict get $gain offset]
    return $fit
}
