# Waveform measurements

namespace eval wave {
    # Decimal numbers only. A bare integer with a leading zero is refused,
    # because Tcl would read it as octal.
    variable number {[-+]?(?:(?:[0-9]+\.[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?|[0-9]+[eE][-+]?[0-9]+|0|[1-9][0-9]*)}
}

# Tell whether a string is a finite decimal number
proc wave::Number {value} {
    variable number
    return [expr {[regexp "^$number\$" $value] && abs(double($value)) < Inf}]
}

# Read a wrdata file written with wr_singlescale and wr_vecnames
proc wave::read {path {scale time}} {
    variable number

    if {![file isfile $path] || ![file readable $path]} {
        error "waveform $path is missing or unreadable"
    }
    set in [open $path]
    set text [::read $in]
    close $in

    # Take the header
    if {[string trim $text] eq ""} {
        error "waveform $path is empty"
    }
    set lines [split $text \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] == 0 || [regexp "^$number\$" [lindex $names 0]]} {
        error "waveform $path has no header line"
    }
    if {[string tolower [lindex $names 0]] ne $scale} {
        error "waveform $path starts with '[lindex $names 0]', not $scale"
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "waveform $path repeats a column name"
    }
    set width [llength $names]

    # Check each row as a whole, and find the fault only when it fails
    set row "^\\s*${number}(?:\\s+${number})*\\s*\$"
    set columns [lrepeat $width {}]
    set previous {}
    set lineNumber 1
    foreach line [lrange $lines 1 end] {
        incr lineNumber
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp $row $line] || [llength $line] != $width} {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != $width} {
                error "waveform $path line $lineNumber has [llength $fields] fields, not $width"
            }
            foreach field $fields {
                if {![regexp "^$number\$" $field]} {
                    error "waveform $path line $lineNumber has a non-numeric field '$field'"
                }
            }
            error "waveform $path line $lineNumber is unreadable"
        }
        set time [lindex $line 0]
        # ngspice repeats a time point at some breakpoints, so only a step
        # back in time is refused.
        if {$previous ne "" && $time < $previous} {
            error "waveform $path line $lineNumber: $scale $time goes back"
        }
        set previous $time
        set index 0
        foreach value $line {
            lset columns $index end+1 $value
            incr index
        }
    }

    if {$previous eq ""} {
        error "waveform $path has a header but no data"
    }
    set data [dict create]
    foreach name $names values $columns {
        dict set data $name $values
    }
    return $data
}

# Read a wrdata table and name its columns in order
proc wave::table {path names} {
    set raw [wave::read $path]
    set columns [dict keys $raw]
    if {[llength $columns] != [llength $names] + 1} {
        error "$path has [llength $columns] columns, expected [expr {[llength $names] + 1}]"
    }
    set data [dict create time [dict get $raw [lindex $columns 0]]]
    foreach name $names column [lrange $columns 1 end] {
        dict set data $name [dict get $raw $column]
    }
    return $data
}

# Keep the times from start on
proc wave::since {times start} {
    set result {}
    foreach time $times {
        if {$time >= $start} {
            lappend result $time
        }
    }
    return $result
}

# Fetch one column
proc wave::column {data name} {
    if {![dict exists $data $name]} {
        error "no column '$name' (have: [dict keys $data])"
    }
    return [dict get $data $name]
}

# Times where values cross level on the given edge, interpolated
proc wave::crossings {times values level edge} {
    if {[llength $times] != [llength $values]} {
        error "crossings: [llength $times] times but [llength $values] values"
    }
    if {$edge ni {rise fall}} {
        error "crossings: edge must be rise or fall, not '$edge'"
    }

    # Flip a falling search into a rising one
    set sign [expr {$edge eq "rise" ? 1.0 : -1.0}]
    set level [expr {$sign * $level}]

    set result {}
    set lastTime {}
    set lastValue {}
    foreach time $times value $values {
        set value [expr {$sign * $value}]
        if {$lastTime ne "" && $lastValue < $level && $value >= $level} {
            lappend result [expr {$lastTime + ($level - $lastValue) \
                * ($time - $lastTime) / ($value - $lastValue)}]
        }
        set lastTime $time
        set lastValue $value
    }
    return $result
}

# Differences of successive edge times
proc wave::periods {edges} {
    set result {}
    foreach earlier [lrange $edges 0 end-1] later [lrange $edges 1 end] {
        lappend result [expr {$later - $earlier}]
    }
    return $result
}

# Fail unless a list of edge times rises strictly
proc wave::Increasing {edges what} {
    foreach earlier [lrange $edges 0 end-1] later [lrange $edges 1 end] {
        if {$later <= $earlier} {
            error "$what edges do not increase ($earlier then $later)"
        }
    }
}

# VCO edges within each reference interval [ref_k, ref_k+1)
proc wave::counts {ref_edges vco_edges} {
    Increasing $ref_edges reference
    Increasing $vco_edges VCO
    set result {}
    set total [llength $vco_edges]
    set index 0
    foreach start [lrange $ref_edges 0 end-1] stop [lrange $ref_edges 1 end] {
        while {$index < $total && [lindex $vco_edges $index] < $start} {
            incr index
        }
        set count 0
        while {$index < $total && [lindex $vco_edges $index] < $stop} {
            incr count
            incr index
        }
        lappend result $count
    }
    return $result
}

# Pair each fb edge with its nearest reference edge, as {ref_index fb_time error}
proc wave::Pairs {ref_edges fb_edges} {
    if {[llength $ref_edges] < 2} {
        error "phase error needs at least two reference edges"
    }
    Increasing $ref_edges reference
    Increasing $fb_edges fb
    set last [expr {[llength $ref_edges] - 1}]
    set result {}
    set index 0
    foreach fb $fb_edges {
        while {$index < $last && [lindex $ref_edges $index+1] <= $fb} {
            incr index
        }

        # Choose the nearer neighbour and the period that holds fb
        set before [lindex $ref_edges $index]
        if {$fb < $before} {
            set nearest $index
            set period [expr {[lindex $ref_edges 1] - $before}]
        } elseif {$index == $last} {
            set nearest $index
            set period [expr {$before - [lindex $ref_edges $index-1]}]
        } else {
            set after [lindex $ref_edges $index+1]
            set period [expr {$after - $before}]
            set nearest [expr {$fb - $before <= $after - $fb ? $index : $index + 1}]
        }

        set offset [expr {$fb - [lindex $ref_edges $nearest]}]
        if {abs($offset) < $period / 2.0} {
            lappend result [list $nearest $fb $offset]
        }
    }
    return $result
}

# Phase error at each paired fb edge, positive when fb lags
proc wave::phase_errors {ref_edges fb_edges} {
    set times {}
    set values {}
    foreach pair [Pairs $ref_edges $fb_edges] {
        lassign $pair -> time error
        lappend times $time
        lappend values $error
    }
    return [dict create times $times values $values]
}

# First time after which |pe| stays within limit
proc wave::settling {pe_times pe_values limit} {
    if {[llength $pe_times] != [llength $pe_values]} {
        error "settling: [llength $pe_times] times but [llength $pe_values] values"
    }
    if {[llength $pe_values] == 0} {
        error "settling: no phase errors"
    }
    set outside -1
    set index 0
    foreach value $pe_values {
        if {abs($value) > $limit} {
            set outside $index
        }
        incr index
    }
    if {$outside == [llength $pe_values] - 1} {
        error "phase error never settles within $limit (last [lindex $pe_values end])"
    }
    return [lindex $pe_times [expr {$outside + 1}]]
}

# Value of largest magnitude (abs), or the largest (max) or smallest (min)
proc wave::worst {values {mode abs}} {
    if {$mode ni {abs max min}} {
        error "worst: mode must be abs, max or min, not '$mode'"
    }
    if {[llength $values] == 0} {
        error "worst: no values"
    }
    set result {}
    foreach value $values {
        if {![Number $value]} {
            error "worst: '$value' is not a number"
        }
        if {$result eq ""} {
            set result $value
        } elseif {$mode eq "abs" && abs($value) > abs($result)} {
            set result $value
        } elseif {$mode eq "max" && $value > $result} {
            set result $value
        } elseif {$mode eq "min" && $value < $result} {
            set result $value
        }
    }
    return $result
}

# Judge lock over the last reference periods
proc wave::locked {ref_edges fb_edges vco_edges args} {
    set options [dict create -periods 10 -n 32 -max_error 25e-12 -max_step 2e-12]
    if {[llength $args] % 2} {
        error "locked: options come in pairs"
    }
    foreach {name value} $args {
        if {![dict exists $options $name]} {
            error "locked: unknown option '$name' (have: [dict keys $options])"
        }
        dict set options $name $value
    }
    foreach name {-periods -n} {
        if {![string is integer -strict [dict get $options $name]] || [dict get $options $name] < 1} {
            error "locked: $name must be a positive integer"
        }
    }
    foreach name {-max_error -max_step} {
        if {![string is double -strict [dict get $options $name]] || [dict get $options $name] <= 0} {
            error "locked: $name must be a positive number"
        }
    }
    set periods [dict get $options -periods]
    set cycles [dict get $options -n]
    set maxError [dict get $options -max_error]
    set maxStep [dict get $options -max_step]

    # Take the window
    if {[llength $ref_edges] < $periods + 1} {
        error "locked: [llength $ref_edges] reference edges, need [expr {$periods + 1}]"
    }
    set window [lrange $ref_edges end-$periods end]
    set first [lindex $window 0]
    set last [lindex $window end]
    set half [expr {($last - $first) / $periods / 2.0}]
    set feedback {}
    foreach edge $fb_edges {
        if {$edge > $first - $half && $edge < $last + $half} {
            lappend feedback $edge
        }
    }
    if {[llength $feedback] < $periods + 1} {
        error "locked: [llength $feedback] fb edges in the window, need [expr {$periods + 1}]"
    }

    # Collect counts and phase errors
    set counts [counts $window $vco_edges]
    set pairs [Pairs $window $feedback]
    set errors {}
    set indices {}
    foreach pair $pairs {
        lappend indices [lindex $pair 0]
        lappend errors [lindex $pair 2]
    }
    if {[llength $errors] < 2} {
        error "locked: [llength $errors] fb edges pair with reference edges, need 2"
    }
    set worstError [worst $errors]
    set worstStep [worst [periods $errors]]

    # Judge
    set reasons {}
    set index 0
    foreach count $counts {
        if {$count != $cycles} {
            lappend reasons "period $index of the window holds $count VCO cycles, not $cycles"
        }
        incr index
    }
    set expected {}
    for {set index 0} {$index <= $periods} {incr index} {
        lappend expected $index
    }
    if {$indices ne $expected} {
        lappend reasons "fb edges do not pair one to one with reference edges"
    }
    if {abs($worstError) > $maxError} {
        lappend reasons "phase error reaches $worstError s, limit $maxError s"
    }
    if {abs($worstStep) >= $maxStep} {
        lappend reasons "phase error moves $worstStep s in a period, limit $maxStep s"
    }

    set result [dict create locked [expr {[llength $reasons] == 0}] \
        counts $counts worst_error $worstError worst_step $worstStep]
    if {[llength $reasons]} {
        dict set result reason [join $reasons "; "]
    }
    return $result
}

# Make a 'name = number' line
proc wave::format {name value} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_.]*$} $name]} {
        error "format: '$name' is not a valid name"
    }
    if {![Number $value]} {
        error "format: $name has no finite value ('$value')"
    }
    return "$name = [::format %.6g $value]"
}

# Return where the least-squares line through (x, y) crosses zero, and its slope
proc wave::line_zero {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "line_zero needs two or more equal-length points"
    }
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set spread [expr {$count * $sxx - $sx * $sx}]
    if {$spread <= 0} {
        error "line_zero needs distinct x values"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $spread}]
    if {$slope == 0} {
        error "line_zero has a flat line"
    }
    set intercept [expr {($sy - $slope * $sx) / $count}]
    return [list [expr {-$intercept / $slope}] $slope]
}

# Mean of a list of numbers
proc wave::mean {values} {
    if {[llength $values] == 0} {
        error "mean: no values"
    }
    set sum 0.0
    foreach value $values {
        if {![Number $value]} {
            error "mean: '$value' is not a number"
        }
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# Least-squares slope of values taken once a period, per period
proc wave::trend {values} {
    if {[llength $values] < 2} {
        error "trend: needs two or more values, got [llength $values]"
    }
    set indices {}
    set index 0
    foreach value $values {
        if {![Number $value]} {
            error "trend: '$value' is not a number"
        }
        lappend indices $index
        incr index
    }
    set mean_x [mean $indices]
    set mean_y [mean $values]
    set sxx 0.0
    set sxy 0.0
    foreach x $indices y $values {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    return [expr {$sxy / $sxx}]
}

# Return the first log line that shows a failed DC operating point, or ""
# True gmin or source stepping that failed, and the transient operating
# point that ngspice then falls back to, all count as a failure. A failed
# dynamic gmin stepping does not, since ngspice goes on to true gmin
# stepping, whose failure is caught in its turn.
proc wave::operating_point_failure {text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {dynamic gmin stepping failed} $line]} {
            continue
        }
        if {[regexp -nocase {gmin stepping failed|source stepping failed|transient op started|^\s*transient op\M} $line]} {
            return [string trim $line]
        }
    }
    return ""
}
