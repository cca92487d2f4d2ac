# Phase-noise decks and the noise budget

namespace eval model {
    # charge kicks into lp: count, charge (C), width (s), spacing and the
    # cycles left for the amplitude to settle after each
    variable kick_count 20
    variable kick_charge 10e-15
    variable kick_width 10e-12
    variable kick_spacing 8
    variable kick_settle 3
    variable kick_start 8e-9
    variable isf_steps 200

    # tank bias points a cycle for .noise, and the frequencies that give a
    # device's flicker coefficient and its white level near the carrier
    variable noise_phases 12
    variable flicker_point 1e3

    # current added to the tail's drain for its transfer into the tank and
    # for the pushing runs, about 1 % of the tail
    variable push_current 30e-6

    # devices of the VCO by noise source; the rest of the deck is 'other'
    variable noise_groups {
        pair_n {xvco.xmn1 xvco.xmn2}
        pair_p {xvco.xmp1 xvco.xmp2}
        tail {xvco.xmt0a xvco.xmt0b xvco.xmt0c xvco.xmt0d xvco.xmt0e xvco.xmt1 xvco.xmt2 xvco.xmt3 xvco.xmt4
            xvco.xsw0 xvco.xsw1 xvco.xsw2 xvco.xsw3}
    }
}

# Return the VCO deck of a lock point with the filter on vtune, as the start
# decks have it, without its analysis
# The TSPC chain and the clock-tree loads, two stages from the tank, are left
# out: the ISF run gives the same steps to 5 digits without them, for 20 %
# less CPU.
proc model::vco_lock_text {dir band tail vtune} {
    set text [vcochar::core [spice::netlist $dir] $band]
    regsub -all -line {^X(tspc|tree)\S* .*\n} $text {} text
    regsub -all -line {^Cw(div|fb|feed)\S* .*\n} $text {} text
    regsub -line {^\.ic .*$} $text ".ic v(lp)=0.74 v(ln)=0.54 v(ip)={vdd - 0.2} v(in)={vdd - 0.2} v(qp)={vdd - 0.2} v(qn)={vdd - 0.2}" text
    append text ".ic v(vtune)=$vtune v(xlf.zero)=$vtune\n"
    append text "Xlf vtune 0 lf\nCwvtune vtune 0 10f\nVaen aen 0 {vdd}\n"
    for {set bit 0} {$bit < 4} {incr bit} {
        append text "Vt$bit tail$bit 0 [model::bit $tail $bit]\n"
    }
    return $text
}

# Return the kick times and charges: each kick a whole number of cycles and a
# share of a cycle after the last, so the kicks walk once round the cycle,
# and a last kick of twice the charge at the phase of the largest step
# expected (a quarter cycle past the rising crossing) to check linearity
proc model::kick_plan {frequency} {
    variable kick_count
    variable kick_charge
    variable kick_spacing
    variable kick_start
    set period [expr {1.0 / $frequency}]
    set kicks {}
    for {set k 0} {$k < $kick_count} {incr k} {
        set time [expr {$kick_start + $k * ($kick_spacing + 1.0 / $kick_count) * $period}]
        lappend kicks [list $time $kick_charge]
    }
    set time [expr {$kick_start + $kick_count * ($kick_spacing + 1.0 / $kick_count) * $period}]
    lappend kicks [list $time [expr {2 * $kick_charge}]]
    return $kicks
}

# Return the PWL of triangular current pulses, each carrying its charge
proc model::kick_pwl {kicks} {
    variable kick_width
    set points [list 0 0]
    foreach kick $kicks {
        lassign $kick time charge
        set peak [expr {2 * $charge / $kick_width}]
        lappend points [format %.6e [expr {$time - $kick_width / 2}]] 0 \
            [format %.6e $time] [format %.6e $peak] \
            [format %.6e [expr {$time + $kick_width / 2}]] 0
    }
    return "pwl([join $points])"
}

# Write the ISF deck: the VCO at the lock point with small charge kicks into
# lp, at 200 steps a cycle
proc model::isf_deck {dir name preset frequency} {
    variable isf_steps
    variable kick_spacing
    set dir [file normalize $dir]
    file mkdir $dir
    set kicks [model::kick_plan $frequency]
    set period [expr {1.0 / $frequency}]
    set step [expr {$period / $isf_steps}]
    set stop [expr {[lindex $kicks end 0] + $kick_spacing * $period}]
    set text [model::vco_lock_text $dir [dict get $preset band] [dict get $preset tail] [dict get $preset start_vtune]]
    append text "Ikick 0 lp [model::kick_pwl $kicks]\n"
    append text ".tran [format %.4e $step] [format %.4e $stop] 0 [format %.4e $step]\n"
    append text ".control\nset num_threads=1\noption method=trap\nset wr_singlescale\nset wr_vecnames\nrun\nrusage time\n"
    append text "meas tran supply avg v(vdd) from=[format %.4e [expr {[lindex $kicks 0 0] - 4 * $period}]] to=[format %.4e $stop]\n"
    append text "meas tran ivco avg i(vvco) from=[format %.4e [expr {[lindex $kicks 0 0] - 4 * $period}]] to=[format %.4e $stop]\n"
    append text "echo \"vco_supply = \$&supply\"\necho \"vco_current = \$&ivco\"\n"
    append text "wrdata $name.data v(lp) v(ln)\n.endc\n.end\n"
    return [spice::write [file join $dir $name.spice] $text]
}

# Return the intercept and slope of the least-squares line through points
proc model::line_fit {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "a line fit needs two or more equal-length points"
    }
    set mx [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set my [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx <= 0} {
        error "a line fit needs distinct x values"
    }
    set slope [expr {$sxy / $sxx}]
    return [list [expr {$my - $slope * $mx}] $slope]
}

# Return the least-squares solution of a small linear system given as rows
# of its normal equations, by Gaussian elimination with pivoting
proc model::solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row $column} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            error "the fit's points do not fix its parameters"
        }
        set swap [lindex $matrix $column]
        lset matrix $column [lindex $matrix $pivot]
        lset matrix $pivot $swap
        set swap [lindex $vector $column]
        lset vector $column [lindex $vector $pivot]
        lset vector $pivot $swap
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# Return each kick's phase in the cycle and its phase step, both in rad, with
# the tank's period there, from the rising zero crossings of the tank voltage.
# The crossings from the settling of the kick before to the kick, and from
# the settling of this kick to the next, take one quadratic in the crossing
# count and a step between them, because the tank's frequency still creeps
# while the varactor gates settle. A later crossing is a phase lag, so a
# negative step.
#   crossings: s; kicks: {time charge} pairs; frequency: the tank's, nearly
#   settle: cycles left out after a kick; lead: cycles before the first kick
proc model::kick_steps {crossings kicks frequency settle lead} {
    tuning::numbers "tank crossings" $crossings 2
    set period [expr {1.0 / $frequency}]
    set pi [expr {acos(-1)}]
    set times [lmap kick $kicks {lindex $kick 0}]
    set results {}
    foreach time $times index [lsort -integer [lsearch -all $times *]] {
        set from [expr {$index == 0 ? $time - $lead * $period : [lindex $times $index-1] + $settle * $period}]
        set to [expr {$index == [llength $times] - 1 ? $time + ($settle + $lead) * $period : [lindex $times $index+1]}]
        if {$to - $time < ($settle + 4) * $period || $time - $from < 4 * $period} {
            error "the kick at [format %.4g $time] s leaves too few cycles about it to read its step"
        }
        set points {}
        set count 0
        set next ""
        foreach crossing $crossings {
            if {$crossing > $time && $next eq ""} {
                set next $count
            }
            if {($crossing > $from && $crossing < $time - 0.02 * $period)
                    || ($crossing > $time + $settle * $period && $crossing < $to - 0.02 * $period)} {
                lappend points [list $count $crossing [expr {$crossing > $time}]]
            }
            incr count
        }
        set before [llength [lsearch -all -index 2 $points 0]]
        set after [llength [lsearch -all -index 2 $points 1]]
        if {$before < 4 || $after < 4 || $next eq ""} {
            error "the kick at [format %.4g $time] s has $before crossings before it and $after after it, not 4"
        }

        # t = a + b x + c x^2 + step [after], x counted from the first crossing after the kick
        set matrix [lrepeat 4 [lrepeat 4 0.0]]
        set vector [lrepeat 4 0.0]
        foreach point $points {
            lassign $point count crossing late
            set x [expr {double($count - $next)}]
            set basis [list 1.0 $x [expr {$x * $x}] [expr {double($late)}]]
            set y [expr {($crossing - $time) / $period}]
            for {set i 0} {$i < 4} {incr i} {
                for {set j 0} {$j < 4} {incr j} {
                    lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $basis $i] * [lindex $basis $j]}]
                }
                lset vector $i [expr {[lindex $vector $i] + [lindex $basis $i] * $y}]
            }
        }
        lassign [model::solve $matrix $vector] a b c step
        set local [expr {$b * $period}]
        if {abs($b - 1) > 0.05} {
            error "the tank's period at the kick at [format %.4g $time] s is [format %.4g $local] s, far from [format %.4g $period] s"
        }

        # place the kick after the unperturbed crossing before it
        set cycle [expr {1.0 + (0.0 - $a) / $b}]
        if {$cycle < -0.05 || $cycle > 1.05} {
            error "the kick at [format %.4g $time] s lies [format %.3f $cycle] cycles after the last crossing"
        }
        lappend results [list [expr {2 * $pi * $cycle}] [expr {-2 * $pi * $step / $b}] $local]
    }
    return $results
}

# Return the ISF run's kicks, the tank's frequency and node swing, the
# VCO's power and the tank voltages at bias points spread over one
# unperturbed cycle before the first kick
proc model::isf_result {dir name text kicks frequency} {
    variable kick_spacing
    variable kick_settle
    variable noise_phases
    set data [wave::read [file join $dir $name.data]]
    set time [wave::column $data time]
    set lp [wave::column $data v(lp)]
    set ln [wave::column $data v(ln)]
    set difference [lmap a $lp b $ln {expr {$a - $b}}]
    set crossings [wave::crossings $time $difference 0 rise]
    set steps [model::kick_steps $crossings $kicks $frequency $kick_settle [expr {$kick_spacing - $kick_settle}]]
    set periods [lmap step $steps {lindex $step 2}]
    set period [expr {[tcl::mathop::+ {*}$periods] / [llength $periods]}]

    # swing of lp over the cycles ahead of the first kick
    set first [lindex $kicks 0 0]
    set high -Inf
    set low Inf
    foreach t $time v $lp {
        if {$t > $first - 4 * $period && $t < $first - $period} {
            set high [expr {max($high, $v)}]
            set low [expr {min($low, $v)}]
        }
    }
    if {$high <= $low} {
        error "the ISF run has no swing on lp before the first kick"
    }

    # bias points from the last crossing a cycle or more before the first kick
    set start ""
    foreach crossing $crossings {
        if {$crossing < $first - 1.5 * $period} {
            set start $crossing
        }
    }
    if {$start eq ""} {
        error "the ISF run has no crossing a cycle ahead of the first kick"
    }
    set pi [expr {acos(-1)}]
    set points {}
    for {set k 0} {$k < $noise_phases} {incr k} {
        set at [expr {$start + $k * $period / $noise_phases}]
        lappend points [list [expr {2 * $pi * $k / $noise_phases}] [model::value_at $time $lp $at] [model::value_at $time $ln $at]]
    }
    set values [spice::values $text]
    lassign [spice::require $values vco_supply vco_current] supply current
    if {$current <= 0} {
        error "the VCO draws $current A in the ISF run"
    }
    return [dict create steps $steps frequency [expr {1.0 / $period}] vpeak [expr {0.5 * ($high - $low)}] \
        power [expr {$supply * $current}] points $points]
}

# Return the kit model of the VCO's pair device XMP1 from a cell netlist, so
# the deck can name the device's internal instance
proc model::pair_model {cells} {
    if {![file isfile $cells] || ![file readable $cells]} {
        error "cell netlist $cells is missing or unreadable"
    }
    set in [open $cells]
    set text [read $in]
    close $in
    if {![regexp -nocase {\n\.subckt\s+vco\s(.*?)\n\.ends} $text -> body]} {
        error "cell netlist $cells has no vco subcircuit"
    }
    if {![regexp -nocase -line {^XMP1\s+\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__[a-z0-9_]+)} $body -> model]} {
        error "the vco subcircuit in $cells has no kit device XMP1"
    }
    return [string tolower $model]
}

# Write the .noise deck of the VCO with its tank nodes held at the cycle's
# bias points. The coil is left out, since the tank's loss is taken as
# 4kT/Rp, and vtune is held at the lock point. Each point gives every
# device's noise into the tank as a differential current, (i(lp) - i(ln)) / 2,
# at the flicker point and at the carrier, and the tail's current split.
# A small current added to the tail's drain at each point gives the tail's
# transfer into the tank, differential and common-mode.
proc model::noise_deck {dir name preset points frequency} {
    variable flicker_point
    variable push_current
    set dir [file normalize $dir]
    file mkdir $dir
    set text [model::vco_lock_text $dir [dict get $preset band] [dict get $preset tail] [dict get $preset vtune]]
    set pair [model::pair_model [spice::netlist $dir]]
    regsub -all -line {^(Xcoil|Xlf|\.ic) .*\n} $text {} text
    regsub -line {^Vdd vdd 0 \{vdd\}$} $text "Vdd vdd 0 dc {vdd} ac 1" text
    lassign [lindex $points 0] - lp ln
    append text "Vtune vtune 0 dc [dict get $preset vtune]\n"
    append text "Vlp lp 0 dc $lp\nVln ln 0 dc $ln\n"
    append text "Hsense sense 0 poly(2) Vlp Vln 0 0.5 -0.5\nRsense sense 0 1e9\n"
    append text "Ipush vdd xvco.top dc 0\n"
    append text ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    set k 0
    foreach point $points {
        lassign $point - lp ln
        append text "alter vlp dc=$lp\nalter vln dc=$ln\n"
        append text "alter ipush dc=$push_current\nop\n"
        append text "let pushed_lp = i(vlp)\nlet pushed_ln = i(vln)\nset pushplot = \$curplot\nalter ipush dc=0\nop\n"
        append text "let push_diff_$k = ({\$pushplot}.pushed_lp - i(vlp) - {\$pushplot}.pushed_ln + i(vln)) / (2 * $push_current)\n"
        append text "let push_common_$k = ({\$pushplot}.pushed_lp - i(vlp) + {\$pushplot}.pushed_ln - i(vln)) / (2 * $push_current)\n"
        append text "echo \"push_diff_$k = \$&push_diff_$k\"\necho \"push_common_$k = \$&push_common_$k\"\n"
        append text "let split_$k = abs(@m.xvco.xmp1.m$pair\[id\]) - abs(@m.xvco.xmp2.m$pair\[id\])\n"
        append text "echo \"split_$k = \$&split_$k\"\n"
        append text "noise v(sense) vdd lin 1 $flicker_point $flicker_point 1\nwrdata ${name}_${k}_flicker.data all\n"
        append text "noise v(sense) vdd lin 1 [format %.6e $frequency] [format %.6e $frequency] 1\nwrdata ${name}_${k}_white.data all\n"
        incr k
    }
    append text ".endc\n.end\n"
    return [spice::write [file join $dir $name.spice] $text]
}

# Return the squared noise densities of a one-row noise table by device
# (the instance path, m.xvco.xmn1 as xvco.xmn1), and the total under 'total'
proc model::noise_table {path} {
    if {![file readable $path]} {
        error "noise table $path is missing"
    }
    set in [open $path]
    set lines [split [string trim [read $in]] \n]
    close $in
    if {[llength $lines] != 2} {
        error "noise table $path has [llength $lines] lines, not a header and one row"
    }
    lassign $lines header row
    if {[llength $header] != [llength $row]} {
        error "noise table $path has [llength $header] names and [llength $row] values"
    }
    # Only the totals are read, because a fully-on switch can give nan in a
    # component (the band switch's drain noise at the fast corner) while its
    # total is finite.
    set densities [dict create]
    foreach name $header value $row {
        set key ""
        if {$name eq "onoise_spectrum"} {
            set key total
        } elseif {![regexp {^onoise\.m\.(.+)\.msky130_fd_pr__[a-z0-9_]+$} $name -> key]} {
            continue
        }
        if {![wave::Number $value]} {
            error "noise table $path gives '$value' for $name"
        }
        dict set densities $key [expr {$value * $value}]
    }
    if {![dict exists $densities total] || [dict size $densities] < 2} {
        error "noise table $path has no total or no device densities"
    }
    return $densities
}

# Return the source rows of the budget input from the noise deck's tables:
# group, device, phase, white density, flicker coefficient and the sign of
# the device's share of the differential current. The tail's and the bias's
# current turn to whichever side carries more, so their sign follows the
# split of the pmos pair; the other devices keep to their side. Devices
# outside the named groups and the rest of the total are one 'other' source.
proc model::noise_sources {dir name text points frequency} {
    variable noise_groups
    variable flicker_point
    set values [spice::values $text]
    set rows {}
    set k 0
    foreach point $points {
        set phase [lindex $point 0]
        set split [lindex [spice::require $values split_$k] 0]
        set flicker [model::noise_table [file join $dir ${name}_${k}_flicker.data]]
        set white [model::noise_table [file join $dir ${name}_${k}_white.data]]
        set named [dict create]
        dict for {group devices} $noise_groups {
            foreach device $devices {
                dict set named $device $group
            }
        }
        foreach device [dict keys $flicker] {
            if {[string match xbias.* $device]} {
                dict set named $device bias
            }
        }
        set rest_low [dict get $flicker total]
        set rest_high [dict get $white total]
        dict for {device group} $named {
            if {![dict exists $flicker $device] || ![dict exists $white $device]} {
                error "the noise deck gives no density for $device"
            }
            set high [dict get $white $device]
            set coefficient [expr {max(0.0, ([dict get $flicker $device] - $high) * $flicker_point)}]
            set sign [expr {$group in {tail bias} ? ($split >= 0 ? 1 : -1) : 1}]
            lappend rows [list $group $device $phase $high $coefficient $sign]
            set rest_low [expr {$rest_low - [dict get $flicker $device]}]
            set rest_high [expr {$rest_high - $high}]
        }
        set rest_high [expr {max(0.0, $rest_high)}]
        lappend rows [list other rest $phase $rest_high [expr {max(0.0, ($rest_low - $rest_high) * $flicker_point)}] 1]
        incr k
    }
    return $rows
}

# Return the phase step per unit charge into lp at a phase, rad/C, from the
# ISF's kicks by periodic linear interpolation, as the budget reads the ISF
proc model::isf_slope {steps kicks phase} {
    set pi [expr {acos(-1)}]
    set points {}
    foreach step [lrange $steps 0 end-1] kick [lrange $kicks 0 end-1] {
        lappend points [list [expr {fmod([lindex $step 0], 2 * $pi)}] [expr {[lindex $step 1] / [lindex $kick 1]}]]
    }
    if {[llength $points] < 4} {
        error "the ISF needs at least 4 kicks, not [llength $points]"
    }
    set points [lsort -real -index 0 $points]
    set wrapped [concat [list [list [expr {[lindex $points end 0] - 2 * $pi}] [lindex $points end 1]]] \
        $points [list [list [expr {[lindex $points 0 0] + 2 * $pi}] [lindex $points 0 1]]]]
    set phase [expr {fmod(fmod($phase, 2 * $pi) + 2 * $pi, 2 * $pi)}]
    foreach left [lrange $wrapped 0 end-1] right [lrange $wrapped 1 end] {
        lassign $left x0 y0
        lassign $right x1 y1
        if {$phase >= $x0 && $phase <= $x1 && $x1 > $x0} {
            return [expr {$y0 + ($y1 - $y0) * ($phase - $x0) / ($x1 - $x0)}]
        }
    }
    error "phase $phase lies outside the ISF"
}

# Return the pushing, Hz per A, that the ISF gives for a current added to the
# tail: the cycle's mean of each bias point's transfer into lp and ln times
# the phase step per unit charge there, over 2 pi. The differential part is
# the one the noise budget takes, and the total adds the common-mode part.
#   transfers: {phase differential common} at the bias points
proc model::isf_pushing {steps kicks transfers} {
    set pi [expr {acos(-1)}]
    if {[llength $transfers] < 4} {
        error "the tail's transfer has [llength $transfers] bias points, not 4 or more"
    }
    set differential 0.0
    set common 0.0
    foreach transfer $transfers {
        lassign $transfer phase diff cm
        tuning::numbers "tail transfer" [list $phase $diff $cm] 3
        set into_lp [model::isf_slope $steps $kicks $phase]
        set into_ln [model::isf_slope $steps $kicks [expr {$phase + $pi}]]
        set differential [expr {$differential + ($into_lp - $into_ln) * $diff}]
        set common [expr {$common + ($into_lp + $into_ln) * $cm}]
    }
    set count [llength $transfers]
    set differential [expr {$differential / $count / (2 * $pi)}]
    set common [expr {$common / $count / (2 * $pi)}]
    return [dict create differential $differential total [expr {$differential + $common}]]
}

# Return the tail's transfer at each bias point from the noise deck's log
proc model::push_transfers {text points} {
    set values [spice::values $text]
    set result {}
    set k 0
    foreach point $points {
        lassign [spice::require $values push_diff_$k push_common_$k] diff cm
        lappend result [list [lindex $point 0] $diff $cm]
        incr k
    }
    return $result
}

# Write the pump's .noise deck in its on state (up and dn both on, as in the
# PFD's reset pulse) at a trim and vtune, and an AC run of the loop filter
# for R1, C1 and its own shunt capacitance
proc model::pump_noise_deck {dir name trim vtune} {
    set dir [file normalize $dir]
    file mkdir $dir
    set bits [lmap bit {0 1 2} {model::bit $trim $bit}]
    set body "
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xbias en 0 0 0 0 vbp ibias iref vmid vvar vth vdd 0 bias
Cwiref iref 0 10f
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 {vdd}
Vdnb dnb 0 0
Vforce force 0 0
Vt0 trim0 0 [lindex $bits 0]
Vt1 trim1 0 [lindex $bits 1]
Vt2 trim2 0 [lindex $bits 2]
Vvt vtune 0 dc $vtune
Xcp up upb dn dnb en force vmid iref trim0 trim1 trim2 vtune vdd 0 cp
Hsense sense 0 Vvt 1
Rsense sense 0 1e9
Xlf filter 0 lf
Vfilter filter 0 dc $vtune ac 1
.control
set num_threads=1
op
noise v(sense) vfilter lin 1 1e3 1e3
let density = onoise_spectrum
echo \"pump_flicker_point = \$&density\"
noise v(sense) vfilter lin 1 1e7 1e7
let density = onoise_spectrum
echo \"pump_white_point = \$&density\"
"
    set index 0
    foreach frequency $model::filter_points {
        append body "ac lin 1 $frequency $frequency\n"
        append body "let g = -real(i(vfilter))\nlet b = -imag(i(vfilter))\n"
        append body "echo \"g_$index = \$&g\"\necho \"b_$index = \$&b\"\n"
        incr index
    }
    append body ".endc"
    return [model::deck $dir $name $body]
}

# Return the pump's white density (A^2/Hz) and flicker coefficient (A^2), and
# the filter's R1, C1 and shunt capacitance, from the pump noise deck's log
proc model::pump_noise_result {text} {
    lassign [spice::require [spice::values $text] pump_flicker_point pump_white_point] low high
    set low [expr {$low * $low}]
    set high [expr {$high * $high}]
    set flicker [expr {max(0.0, ($low - $high) / (1 / 1e3 - 1 / 1e7))}]
    set white [expr {$high - $flicker / 1e7}]
    if {$white <= 0} {
        error "the pump's white noise reads $white A^2/Hz"
    }
    set filter [model::admittance_result $text $model::filter_points]
    set fit [model::admittance_fit [dict get $filter frequencies] [dict get $filter conductances] \
        [dict get $filter susceptances]]
    if {[dict get $fit series_r] <= 0 || [dict get $fit series_c] <= 0} {
        error "the filter's AC run gives no series R1 and C1"
    }
    return [dict create white $white flicker $flicker r1 [dict get $fit series_r] \
        c1 [dict get $fit series_c] c2 [dict get $fit shunt]]
}

# Return the temperature that a corner header sets with .temp
proc model::temperature {} {
    set in [open [spice::header]]
    set text [read $in]
    close $in
    if {![regexp -line -nocase {^\s*\.temp\s+([-+0-9.eE]+)\s*$} $text -> celsius] || ![wave::Number $celsius]} {
        error "header [spice::header] sets no .temp"
    }
    return [expr {$celsius + 273.15}]
}

# Return the coil's inductance and its Q at a frequency from its pi model
proc model::coil {frequency} {
    set in [open [file join $model::root ip coil.spice]]
    set text [read $in]
    close $in
    if {![regexp -line -nocase {^Lcoil\s+\S+\s+\S+\s+([0-9.]+)n\s*$} $text -> nano]
            || ![regexp -line -nocase {^Rcoil\s+\S+\s+\S+\s+([0-9.]+)\s*$} $text -> resistance]} {
        error "ip/coil.spice has no Lcoil in nH or no Rcoil in ohm"
    }
    set inductance [expr {$nano * 1e-9}]
    set pi [expr {acos(-1)}]
    return [list $inductance [expr {2 * $pi * $frequency * $inductance / $resistance}]]
}

# Return the decks of the noise estimate that need no other run first: the
# ISF run and the pump's noise, at the 100 MHz lock point
proc model::noise_decks {dir fit preset} {
    set target [expr {[dict get $fit ndiv] * [dict get $preset fref]}]
    return [list [model::isf_deck $dir isf $preset $target] \
        [model::pump_noise_deck $dir pump_noise [dict get $preset trim] [dict get $preset vtune]]]
}

# Read the ISF and pump runs, run the tank's .noise deck at the bias points
# they give, write the budget's input and return the budget's figures
#   presets: label to preset at every reference with a lock point
proc model::noise_estimate {dir fit presets} {
    variable kick_spacing
    set dir [file normalize $dir]
    set preset [dict get $presets [model::label 100e6]]
    set target [expr {[dict get $fit ndiv] * [dict get $preset fref]}]
    set kicks [model::kick_plan $target]
    set in [open [file join $dir isf.log]]
    set isf_text [read $in]
    close $in
    set isf [model::isf_result $dir isf $isf_text $kicks $target]
    set in [open [file join $dir pump_noise.log]]
    set pump [model::pump_noise_result [read $in]]
    close $in

    set frequency [dict get $isf frequency]
    set points [dict get $isf points]
    variable push_current
    set decks [list [model::noise_deck $dir tank_noise $preset $points $frequency]]
    lappend decks {*}[vcochar::push_decks $dir push [dict get $preset band] [dict get $preset tail] \
        [dict get $preset start_vtune] $push_current]
    set texts [vcochar::run_all $decks]
    set sources [model::noise_sources $dir tank_noise [lindex $texts 0] $points $frequency]

    # pushing by the tail, measured and from the ISF
    set measured [vcochar::push_result [lrange $texts 1 2] [list [expr {-$push_current}] $push_current]]
    set predicted [model::isf_pushing [dict get $isf steps] $kicks [model::push_transfers [lindex $texts 0] $points]]

    # write the input
    lassign [model::coil $frequency] inductance quality
    set lines [list "# Noise budget input, written by the model bench"]
    foreach {name value} [list temperature_k [model::temperature] carrier_hz $frequency \
            inductance_h $inductance coil_q $quality vpeak_v [dict get $isf vpeak] \
            vco_power_w [dict get $isf power] offset_hz 1e6 r1_ohm [dict get $pump r1] \
            c1_f [dict get $pump c1] ndiv [dict get $fit ndiv] pump_on_s [dict get $fit reset_width] \
            pump_white_a2_hz [dict get $pump white] pump_flicker_a2 [dict get $pump flicker]] {
        lappend lines "$name = [format %.9g $value]"
    }
    lappend lines "" "table kicks role phase_rad charge_c step_rad"
    foreach kick $kicks step [dict get $isf steps] index [lsearch -all $kicks *] {
        set role [expr {$index == [llength $kicks] - 1 ? "check" : "isf"}]
        lappend lines [format "%s %.9g %.9g %.9g" $role [lindex $step 0] [lindex $kick 1] [lindex $step 1]]
    }
    lappend lines end "" "table sources group device phase_rad white_a2_hz flicker_a2 sign"
    foreach row $sources {
        lassign $row group device phase white flicker sign
        lappend lines [format "%s %s %.9g %.9g %.9g %d" $group $device $phase $white $flicker $sign]
    }
    lappend lines end "" "table loops label fref_hz icp_a kvco_hz_v c2_f series_r_ohm series_c_f delay_s"
    dict for {label lock} $presets {
        set load [dict get $fit load_$label]
        lappend lines [format "%s %.9g %.9g %.9g %.9g %.9g %.9g %.9g" $label [dict get $lock fref] \
            [dict get $lock icp] [dict get $lock kvco] [expr {[dict get $pump c2] + [dict get $load shunt]}] \
            [dict get $load series_r] [dict get $load series_c] [dict get $fit divider_delay]]
    }
    lappend lines end
    set input [spice::write [file join $dir noise_input.txt] "[join $lines \n]\n"]

    # run the budget with the project's own package
    set status [catch {exec env PYTHONPATH=$model::root python3 -m noise $input 2>@1} output]
    if {$status} {
        error "the noise budget failed on $input: $output"
    }
    set values [dict create]
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![wave::Number $value]} {
            error "the noise budget printed '$line'"
        }
        dict set values $name $value
    }
    foreach name {jitter_ps vco_fom_db pn_1mhz_dbc vco_power_mw gamma_rms gamma_dc jitter_vco_ps jitter_pump_ps jitter_r1_ps} {
        if {![dict exists $values $name]} {
            error "the noise budget printed no $name"
        }
    }
    dict set values input $input
    dict set values pushing_mhz_per_ma [expr {[dict get $measured hz_per_a] / 1e9}]
    dict set values pushing_isf_mhz_per_ma [expr {[dict get $predicted differential] / 1e9}]
    dict set values pushing_isf_total_mhz_per_ma [expr {[dict get $predicted total] / 1e9}]
    dict set values pushing_ratio [expr {[dict get $measured hz_per_a] / [dict get $predicted differential]}]
    return $values
}

# Return the analysis CPU seconds that a log file printed
proc model::file_cpu {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return [model::log_cpu $text]
}
