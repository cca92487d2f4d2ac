# Divider share of quadrature against its current

source [file join [file dirname [file normalize [info script]]] lib spice.tcl]
source [file join [file dirname [file normalize [info script]]] lib divider.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] model noise.tcl]

namespace eval scaling {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable freq 3.2e9
    variable tail_ma 1.5
    variable vdd 1.8
    variable samples 10

    # Devices outside the divider and its bias keep their values and lose
    # their mismatch. The kit's subcircuits read mult only in the mismatch
    # terms, as sqrt(w*l*mult), so 1e6 leaves a thousandth of each sigma.
    variable quiet_mult 1e6
    variable cells {bias cmldiv clkbuf ensync treeload tspc}
    variable mismatch_on {bias cmldiv}

    # quadrature budget: 0.6 degree sigma a spacing, 0.6 ps a buffer
    variable spacing_budget_deg 0.6
    variable buffer_budget_ps 0.6

    # whole IP at tt with six buffers, and the pre-amplifiers by estimate
    variable ip_mw 25.1
    variable preamp_mw 6.5
    variable ip_row_mw 36.0

    variable settle 20e-9
    variable cycles 8
    variable steps_per_cycle 100
}

# Split a device line into its fields and its trailing comment
proc scaling::Fields {line} {
    set comment ""
    set mark [string first {$} $line]
    if {$mark >= 0} {
        set comment [string range $line $mark end]
        set line [string range $line 0 [expr {$mark - 1}]]
    }
    return [list [regexp -all -inline {\S+} $line] $comment]
}

proc scaling::Join {fields comment} {
    set line [join $fields " "]
    if {$comment ne ""} {
        append line " $comment"
    }
    return $line
}

# Return the kit model of an X line, or "" for any other line
proc scaling::Model {fields} {
    if {![string match -nocase x* [lindex $fields 0]]} {
        return ""
    }
    foreach field $fields {
        if {[string match -nocase sky130_fd_pr__* $field]} {
            return [string tolower $field]
        }
    }
    return ""
}

# Return a line's value of a parameter, or "" if it has none
proc scaling::Parameter {fields name} {
    foreach field $fields {
        if {[regexp -nocase "^${name}=(.*)\$" $field -> value]} {
            if {![wave::Number $value]} {
                error "parameter $name='$value' is not a number in '[join $fields]'"
            }
            return $value
        }
    }
    return ""
}

# Set a parameter on a line, in place or at the end
proc scaling::Assign {fields name value} {
    set result {}
    set found 0
    foreach field $fields {
        if {[regexp -nocase "^${name}=" $field]} {
            lappend result "$name=$value"
            set found 1
        } else {
            lappend result $field
        }
    }
    if {!$found} {
        lappend result "$name=$value"
    }
    return $result
}

# Refuse continued device lines, which the rewrites below would cut
proc scaling::Check_lines {text} {
    set previous ""
    foreach line [split $text \n] {
        if {[string match +* [string trimleft $line]] && $previous ne ""} {
            error "continued kit device line after '$previous'"
        }
        lassign [Fields $line] fields
        set previous [expr {[Model $fields] ne "" ? [lindex $fields 0] : ""}]
    }
}

proc scaling::Number {value} {
    return [format %.6g $value]
}

# Return a cell's text with the mismatch of every kit device switched off
proc scaling::mismatch_off {text} {
    variable quiet_mult
    Check_lines $text
    set lines {}
    set count 0
    foreach line [split $text \n] {
        lassign [Fields $line] fields comment
        if {[Model $fields] ne ""} {
            if {[Parameter $fields m] ne ""} {
                error "device [lindex $fields 0] has m=, whose mismatch share this rewrite cannot keep"
            }
            set line [Join [Assign $fields mult $quiet_mult] $comment]
            incr count
        }
        lappend lines $line
    }
    if {$count == 0} {
        error "no kit device in the cell"
    }
    return [join $lines \n]
}

# Scale a FET's width, fingers and junctions by an integer factor
proc scaling::Scale_fet {fields factor} {
    set width [Parameter $fields w]
    if {$width eq ""} {
        error "FET [lindex $fields 0] has no width"
    }
    set fingers [Parameter $fields nf]
    if {$fingers eq ""} {
        set fingers 1
    }
    set fields [Assign $fields w [Number [expr {$width * $factor}]]]
    set fields [Assign $fields nf [expr {int($fingers) * $factor}]]
    foreach name {ad as pd ps} {
        set value [Parameter $fields $name]
        if {$value ne ""} {
            set fields [Assign $fields $name [Number [expr {$value * $factor}]]]
        }
    }
    return $fields
}

proc scaling::Factor {factor} {
    if {![string is integer -strict $factor] || $factor < 1} {
        error "the current factor '$factor' is not a whole number of 1 or more"
    }
    return $factor
}

# Return the divider with its current multiplied by factor at the same swing
# Every FET, the tail reference diode among them, is widened by adding
# fingers, each output load is repeated factor times in parallel, and every
# MIM capacitor grows in area, so the clock pairs' gate share of the tank
# swing and the bias nodes' filtering stay as they are.
proc scaling::scale_divider {text factor} {
    Factor $factor
    Check_lines $text
    set outputs {ip in qp qn}
    set lines {}
    set counts [dict create fet 0 load 0 cap 0]
    foreach line [split $text \n] {
        lassign [Fields $line] fields comment
        set model [Model $fields]
        if {[string match *fet* $model]} {
            lappend lines [Join [Scale_fet $fields $factor] $comment]
            dict incr counts fet
        } elseif {[string match *res_* $model] && ([lindex $fields 1] in $outputs || [lindex $fields 2] in $outputs)} {
            lappend lines [Join $fields $comment]
            for {set copy 2} {$copy <= $factor} {incr copy} {
                lappend lines [Join [lreplace $fields 0 0 "[lindex $fields 0]_$copy"] $comment]
            }
            dict incr counts load
        } elseif {[string match *cap_mim* $model]} {
            set side [expr {sqrt($factor)}]
            foreach name {w l} {
                set value [Parameter $fields $name]
                if {$value eq ""} {
                    error "capacitor [lindex $fields 0] has no $name"
                }
                set fields [Assign $fields $name [Number [expr {$value * $side}]]]
            }
            lappend lines [Join $fields $comment]
            dict incr counts cap
        } else {
            lappend lines $line
        }
    }
    dict for {kind count} $counts {
        if {$count == 0} {
            error "no [dict get {fet FET load {output load} cap {MIM capacitor}} $kind] found in the divider"
        }
    }
    return [join $lines \n]
}

# Return the bias block with the divider's reference leg multiplied by factor
# The leg is the one pfet that drives ibias from pg.
proc scaling::scale_bias {text factor} {
    Factor $factor
    Check_lines $text
    set lines {}
    set found 0
    foreach line [split $text \n] {
        lassign [Fields $line] fields comment
        if {[string match *fet* [Model $fields]] && [lindex $fields 1] eq "ibias" && [lindex $fields 2] eq "pg"} {
            set line [Join [Scale_fet $fields $factor] $comment]
            incr found
        }
        lappend lines $line
    }
    if {$found != 1} {
        error "found $found FETs from pg to ibias in the bias block, not one"
    }
    return [join $lines \n]
}

proc scaling::Read {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# Write the cells and a configuration for one current factor into dir
proc scaling::prepare {dir factor} {
    variable root
    variable cells
    variable mismatch_on
    variable samples
    Factor $factor
    set cell_dir [file join $dir cells]
    file mkdir $cell_dir
    foreach cell $cells {
        set text [Read [file join $root ip $cell.spice]]
        if {$cell eq "cmldiv"} {
            set text [scale_divider $text $factor]
        } elseif {$cell eq "bias"} {
            set text [scale_bias $text $factor]
        }
        if {$cell ni $mismatch_on} {
            set text [mismatch_off $text]
        }
        spice::write [file join $cell_dir $cell.spice] $text
    }

    set quoted [join [lmap cell $cells {string cat \" $cell \"}] ", "]
    set config [file join $dir divider_scaling.toml]
    spice::write $config [string map [list @CELLS@ $quoted @DIR@ $cell_dir @FACTOR@ $factor @SAMPLES@ $samples] {# Divider and bias mismatch alone, divider current times @FACTOR@
# Written by benches/divider_scaling.tcl prepare. The cells are copies of
# ip/, with the divider scaled and every other cell's mismatch off.
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[library]
cells = [@CELLS@]
schematic = "@DIR@/{cell}.spice"

[[bench]]
name = "quad"
command = "tclsh benches/quad.tcl"
cell = [@CELLS@]
minutes = 60

[[bench]]
name = "divpower"
command = "tclsh benches/divider_scaling.tcl power"
cell = [@CELLS@]
minutes = 20

[[spec]]
name = "quadrature"
figure = "quad.error_deg"
max = 2.0
unit = "deg"
samples = @SAMPLES@
corners = ["tt"]
about = "Quadrature error with mismatch on the divider and its bias alone"

[[spec]]
name = "divider_power"
figure = "divpower.div_mw"
max = 100
unit = "mW"
corners = ["tt"]
about = "Divider supply power without mismatch"
}]
    puts "prepared current factor $factor in $dir"
    return $config
}

# Return the lowest and highest of values over times from start on
proc scaling::span {times values start} {
    set low ""
    set high ""
    foreach time $times value $values {
        if {$time < $start} {
            continue
        }
        if {$low eq "" || $value < $low} {
            set low $value
        }
        if {$high eq "" || $value > $high} {
            set high $value
        }
    }
    if {$low eq ""} {
        error "no samples after [format %.3g $start] s"
    }
    return [list $low $high]
}

# Return the peak amplitude of values over times from start on
proc scaling::amplitude {times values start} {
    lassign [span $times $values $start] low high
    return [expr {($high - $low) / 2.0}]
}

# Supply power and swings of the clock path without mismatch
# Run as a command bench of the configuration that prepare writes.
proc scaling::power {} {
    variable freq
    variable settle
    variable cycles
    variable steps_per_cycle
    set dir [spice::rundir]
    set header [spice::header]
    set vdd [spice::vdd $header]
    set paths [spice::completed [spice::netlist $dir] [concat $divider::cells tspc]]

    # simulate the clock path with the feed on its TSPC stage, as the quad bench
    set step [expr {1.0 / $freq / $steps_per_cycle}]
    set stop [expr {$settle + $cycles * 2.0 / $freq}]
    set text "* divider supply power and swings\n.include $header\n"
    foreach path $paths {
        append text ".include $path\n"
    }
    append text "\n[divider::clock_path $freq]\n"
    append text "Vdd_t1 vdd_t1 0 {vdd}\nXt1 feed t1 t1b vdd_t1 0 tspc\nCwt1 t1 0 10f\n\n"
    set vectors {i(vdd_div) i(vdd_ref) v(ckp,ckn) v(xdiv.ckpi,xdiv.ckni) v(ip,in) v(qp,qn) v(ip)}
    append text ".options method=trap\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    append text "tran [format %.4g $step] [format %.4g $stop] 0 [format %.4g $step]\n"
    append text "wrdata divpower.txt [join $vectors { }]\n.endc\n.end\n"
    set deck [spice::write [file join $dir divpower.spice] $text]
    puts "divpower: clock path for [format %.2f [expr {$stop * 1e9}]] ns"
    spice::run $deck [file join $dir divpower.log]

    # average the supplies and take the swings over the settled window
    set columns {i(vdd_div) i(vdd_ref) v(ckp,ckn) v(xdiv.ckpi,xdiv.ckni) v(ip,in) v(qp,qn) v(ip)}
    set data [wave::table [file join $dir divpower.txt] $columns]
    set times [dict get $data time]
    set div_mw [expr {-1e3 * $vdd * [divider::average $times [dict get $data i(vdd_div)] $settle]}]
    set ref_mw [expr {-1e3 * $vdd * [divider::average $times [dict get $data i(vdd_ref)] $settle]}]
    if {$div_mw <= 0} {
        error "the divider draws no current from its supply ($div_mw mW)"
    }
    set rises [wave::since [wave::crossings $times [dict get $data v(ip,in)] 0.0 rise] $settle]
    if {[llength $rises] < 3} {
        error "the divider's I output has [llength $rises] rising edges in the window"
    }
    set period [expr {([lindex $rises end] - [lindex $rises 0]) / ([llength $rises] - 1)}]
    if {abs($period * $freq / 2.0 - 1) > 0.01} {
        error "the divider runs at a period of [format %.2f [expr {$period * 1e12}]] ps"
    }
    puts [wave::format div_mw $div_mw]
    puts [wave::format bias_mw $ref_mw]
    puts [wave::format tank_swing_v [amplitude $times [dict get $data v(ckp,ckn)] $settle]]
    puts [wave::format gate_swing_v [amplitude $times [dict get $data v(xdiv.ckpi,xdiv.ckni)] $settle]]
    puts [wave::format i_swing_v [amplitude $times [dict get $data v(ip,in)] $settle]]
    puts [wave::format q_swing_v [amplitude $times [dict get $data v(qp,qn)] $settle]]
    puts [wave::format i_low_v [lindex [span $times [dict get $data v(ip)] $settle] 0]]
}

# Read a command log's figures and fail on any that is missing
proc scaling::figures {path names} {
    if {![file readable $path]} {
        error "log $path is missing"
    }
    set values [spice::values [Read $path]]
    set result {}
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$path prints no $name"
        }
        set value [dict get $values $name]
        if {![wave::Number $value]} {
            error "$path prints $name = '$value', not a number"
        }
        dict set result $name $value
    }
    return $result
}

# Return each sample's four spacings and error from quad runs' folders
# signoff numbers the samples from the seed, so a folder holds exactly
# count folders tt_sample_N, read in the order of N.
proc scaling::quad_samples {run_dirs count} {
    set names {spacing_clk0_clk90_deg spacing_clk90_clk180_deg spacing_clk180_clk270_deg spacing_clk270_clk0_deg error_deg}
    set result {}
    foreach run_dir $run_dirs {
        set numbers {}
        foreach path [glob -nocomplain -type d -directory [file join $run_dir spec quad] tt_sample_*] {
            if {[regexp {^tt_sample_([0-9]+)$} [file tail $path] -> number]} {
                lappend numbers [scan $number %d]
            }
        }
        if {[llength $numbers] != $count} {
            error "$run_dir holds [llength $numbers] samples, not the $count asked for"
        }
        foreach number [lsort -integer $numbers] {
            set log [file join $run_dir spec quad tt_sample_$number command.log]
            set values [figures $log $names]
            lappend result [dict create \
                spacings [lmap name [lrange $names 0 3] {dict get $values $name}] \
                error [dict get $values error_deg]]
        }
    }
    return $result
}

# Return the worst error, the rms deviation of every spacing from 90
# degrees, and the delay sigma an output in ps that the rms implies
# A spacing is the difference of two outputs' delays, so an output's sigma
# is the spacing's over the square root of two.
proc scaling::statistics {samples} {
    variable freq
    if {[llength $samples] == 0} {
        error "no samples"
    }
    set worst ""
    set sum 0.0
    set count 0
    foreach sample $samples {
        set error [dict get $sample error]
        if {$worst eq "" || $error > $worst} {
            set worst $error
        }
        foreach spacing [dict get $sample spacings] {
            set sum [expr {$sum + ($spacing - 90.0) ** 2}]
            incr count
        }
    }
    set rms [expr {sqrt($sum / $count)}]
    set ps_per_degree [expr {2.0 / $freq / 360.0 * 1e12}]
    return [dict create worst $worst rms_deg $rms sigma_ps [expr {$rms * $ps_per_degree / sqrt(2.0)}]]
}

# Fit sigma = sigma_1 (current / current_1)^-exponent through the points
# Return the exponent, the fitted sigma at the first current, and the
# exponent's standard error for each point's log sigma known to 1.
proc scaling::fit {currents sigmas} {
    if {[llength $currents] < 2 || [llength $currents] != [llength $sigmas]} {
        error "the fit needs two or more currents, each with a sigma"
    }
    set xs {}
    set ys {}
    foreach current $currents sigma $sigmas {
        if {!($current > 0) || !($sigma > 0)} {
            error "the fit needs positive currents and sigmas, got $current and $sigma"
        }
        lappend xs [expr {log($current)}]
        lappend ys [expr {log($sigma)}]
    }
    if {[catch {model::line_fit $xs $ys} line]} {
        error "the fit needs two different currents"
    }
    lassign $line intercept slope
    set mean_x [wave::mean $xs]
    set sxx 0.0
    foreach x $xs {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
    }
    set first [lindex $xs 0]
    return [list [expr {-$slope}] [expr {exp($intercept + $slope * $first)}] [expr {1.0 / sqrt($sxx)}]]
}

# Return the relative standard error of an rms taken over samples of four
# spacings, three of them free since the four close the cycle
proc scaling::relative_error {count} {
    if {$count < 1} {
        error "no samples"
    }
    return [expr {1.0 / sqrt(2.0 * 3 * $count)}]
}

# Return the divider's delay sigma that leaves each buffer its budget
proc scaling::divider_budget {} {
    variable freq
    variable spacing_budget_deg
    variable buffer_budget_ps
    set ps_per_degree [expr {2.0 / $freq / 360.0 * 1e12}]
    set output_ps [expr {$spacing_budget_deg * $ps_per_degree / sqrt(2.0)}]
    if {$output_ps <= $buffer_budget_ps} {
        error "the buffers' [format %.3g $buffer_budget_ps] ps leave the divider nothing of [format %.3g $output_ps] ps"
    }
    return [expr {sqrt($output_ps ** 2 - $buffer_budget_ps ** 2)}]
}

# Return the current factor at which the fit reaches a sigma, or "" if the
# sigma does not fall with current
proc scaling::required_factor {exponent sigma_1 target} {
    if {$exponent <= 0.05} {
        return ""
    }
    return [expr {max(1.0, ($sigma_1 / $target) ** (1.0 / $exponent))}]
}

# Return the least-squares line's value at x
proc scaling::line_at {xs ys x} {
    lassign [model::line_fit $xs $ys] intercept slope
    return [expr {$intercept + $slope * $x}]
}

proc scaling::Report {name value} {
    puts [wave::format $name $value]
}

# Return the whole IP's power at tt with the divider at a current factor
# The divider's and the bias block's power follow lines through the
# measured factors, and the present IP holds the divider at factor 1.
proc scaling::Ip_power {factors powers bias_powers factor} {
    variable ip_mw
    variable preamp_mw
    set added [expr {[line_at $factors $powers $factor] - [line_at $factors $powers 1] \
        + [line_at $factors $bias_powers $factor] - [line_at $factors $bias_powers 1]}]
    return [expr {$ip_mw + $preamp_mw + $added}]
}

# Print the figures of every factor's runs under dir and the fit
proc scaling::summary {dir factors {samples ""}} {
    variable tail_ma
    if {$samples eq ""} {
        set samples $::scaling::samples
    }
    variable ip_row_mw
    variable vdd
    set sigmas {}
    set relatives {}
    set powers {}
    set bias_powers {}
    foreach factor $factors {
        Factor $factor
        set run_dirs [lsort [glob -nocomplain -directory $dir -type d x${factor}_quad x${factor}_quad_seed*]]
        if {[llength $run_dirs] == 0} {
            error "no quad run for factor $factor under $dir"
        }
        set all_samples [quad_samples $run_dirs $samples]
        set stats [statistics $all_samples]
        set power [figures [file join $dir x${factor}_power spec divpower tt command.log] \
            {div_mw bias_mw tank_swing_v gate_swing_v i_swing_v q_swing_v i_low_v}]
        puts "factor $factor: [llength $run_dirs] runs of $samples samples ([join [lmap run $run_dirs {file tail $run}] {, }])"
        set run_worsts {}
        foreach run_dir $run_dirs {
            set run_samples [quad_samples [list $run_dir] $samples]
            set errors [lmap sample $run_samples {format %.2f [dict get $sample error]}]
            puts "  [file tail $run_dir] error_deg: [join $errors { }]"
            lappend run_worsts [dict get [statistics $run_samples] worst]
        }
        lappend relatives [relative_error [llength $all_samples]]
        set relative [lindex $relatives end]
        set prefix x${factor}
        Report ${prefix}_tail_ma [expr {$tail_ma * $factor}]
        Report ${prefix}_supply_ma_per_latch [expr {[dict get $power div_mw] / $vdd / 2.0}]
        foreach run_dir $run_dirs worst $run_worsts {
            Report [file tail $run_dir]_error_deg_worst $worst
        }
        Report ${prefix}_spacing_rms_deg [dict get $stats rms_deg]
        Report ${prefix}_sigma_ps [dict get $stats sigma_ps]
        Report ${prefix}_sigma_relative_error [expr {$relative}]
        dict for {name value} $power {
            Report ${prefix}_$name $value
        }
        lappend sigmas [dict get $stats sigma_ps]
        lappend powers [dict get $power div_mw]
        lappend bias_powers [dict get $power bias_mw]
    }

    # fit sigma against current and find the current that the budget needs
    lassign [fit $factors $sigmas] exponent sigma_1 spread
    set relative [tcl::mathfunc::max {*}$relatives]
    Report sigma_exponent $exponent
    Report sigma_exponent_error [expr {$spread * $relative}]
    Report sigma_fit_1x_ps $sigma_1
    set target [divider_budget]
    Report divider_budget_ps $target
    set factor [required_factor $exponent $sigma_1 $target]
    if {$factor eq ""} {
        puts "the divider's sigma does not fall with its current, so no current meets the budget"
        return
    }
    set divider_mw [line_at $factors $powers $factor]
    Report budget_factor $factor
    Report budget_tail_ma [expr {$tail_ma * $factor}]
    Report budget_supply_ma_per_latch [expr {$divider_mw / $vdd / 2.0}]
    Report budget_divider_mw $divider_mw
    Report budget_ip_mw [Ip_power $factors $powers $bias_powers $factor]
    Report ip_row_mw $ip_row_mw
    Report ip_row_margin_mw [expr {$ip_row_mw - [Ip_power $factors $powers $bias_powers $factor]}]

    # bound the current by the exponent's standard error alone
    foreach {name bound} [list low [expr {$exponent + $spread * $relative}] high [expr {$exponent - $spread * $relative}]] {
        set bound_factor [required_factor $bound $sigma_1 $target]
        if {$bound_factor eq ""} {
            puts "at the exponent's $name bound the sigma does not fall with current"
            continue
        }
        Report budget_factor_$name $bound_factor
        Report budget_ip_mw_$name [Ip_power $factors $powers $bias_powers $bound_factor]
    }

    # find the largest current that the power row allows, and what it leaves the buffers
    set slope [expr {[Ip_power $factors $powers $bias_powers 2] - [Ip_power $factors $powers $bias_powers 1]}]
    set row_factor [expr {1 + ($ip_row_mw - [Ip_power $factors $powers $bias_powers 1]) / $slope}]
    Report row_factor $row_factor
    if {$row_factor > 0} {
        set row_sigma [expr {$sigma_1 * $row_factor ** -$exponent}]
        Report row_divider_sigma_ps $row_sigma
        set output_ps [expr {sqrt($target ** 2 + $::scaling::buffer_budget_ps ** 2)}]
        if {$row_sigma < $output_ps} {
            Report row_buffer_budget_ps [expr {sqrt($output_ps ** 2 - $row_sigma ** 2)}]
        } else {
            puts "at the power row the divider alone uses the whole budget"
        }
    }

    # the same at the square-root law, for comparison
    set root_factor [required_factor 0.5 $sigma_1 $target]
    Report root_law_factor $root_factor
    Report root_law_ip_mw [Ip_power $factors $powers $bias_powers $root_factor]
}

# Run signoff on one factor's configuration and keep its log
proc scaling::Simulate {config bench out arguments} {
    set log $out.log
    puts "running $bench into $out"
    flush stdout
    set status [catch {exec signoff sim $config $bench --corner tt --schematic {*}$arguments --out $out >& $log} message]
    set text [Read $log]
    puts [string trimright $text]

    # A missed row may exit non-zero, so only a run that judged no row
    # counts as failed here, and the summary then reads every sample.
    if {$status && ![regexp -line {^row \S+, } $text]} {
        error "signoff sim of $bench failed: $message (see $log)"
    }
}

# Prepare, simulate and summarize every factor under dir
proc scaling::all {dir factors seeds {samples ""}} {
    if {$samples eq ""} {
        set samples $::scaling::samples
    }
    if {[llength [lsort -unique $factors]] < 2} {
        error "the fit needs two or more different factors, got '$factors'"
    }
    foreach factor $factors {
        set config [prepare [file join $dir x$factor] $factor]

        # drop runs of other seeds, which the summary would read
        foreach stale [glob -nocomplain -directory $dir x${factor}_quad x${factor}_quad_seed*] {
            file delete -force $stale
        }
        foreach seed $seeds {
            set out [file join $dir x${factor}_quad]
            set arguments [list --samples $samples -j 1]
            if {$seed ne "default"} {
                append out _seed$seed
                lappend arguments --seed $seed
            }
            Simulate $config quad $out $arguments
        }
        Simulate $config divpower [file join $dir x${factor}_power] {--samples 0}
    }
    summary $dir $factors $samples
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set command [lindex $argv 0]
    set status [catch {
        switch -- $command {
            prepare {
                if {[llength $argv] != 3} {
                    error "usage: divider_scaling.tcl prepare DIR FACTOR"
                }
                scaling::prepare [file normalize [lindex $argv 1]] [lindex $argv 2]
            }
            power {
                scaling::power
            }
            all {
                if {[llength $argv] < 5} {
                    error "usage: divider_scaling.tcl all DIR SAMPLES SEEDS FACTOR FACTOR..."
                }
                scaling::all [file normalize [lindex $argv 1]] [lrange $argv 4 end] [lindex $argv 3] [lindex $argv 2]
            }
            summary {
                if {[llength $argv] < 3} {
                    error "usage: divider_scaling.tcl summary DIR FACTOR FACTOR..."
                }
                scaling::summary [file normalize [lindex $argv 1]] [lrange $argv 2 end]
            }
            default {
                error "unknown command '$command'"
            }
        }
    } message]
    if {$status} {
        puts stderr "divider scaling failed: $message"
        exit 1
    }
}
