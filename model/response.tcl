# Closed-loop response measurements

namespace eval response {}

# Return the -3 dB frequency and the peaking of a closed-loop gain in dB
proc response::bandwidth {frequencies gains} {
    if {[llength $frequencies] != [llength $gains] || [llength $gains] < 2} {
        error "bandwidth needs equal lists of at least two points"
    }
    set peak [lindex $gains 0]
    foreach gain $gains {
        set peak [expr {max($peak, $gain)}]
    }
    set corner {}
    for {set i 1} {$i < [llength $gains]} {incr i} {
        set before [lindex $gains [expr {$i - 1}]]
        set after [lindex $gains $i]
        if {$before >= -3.0 && $after < -3.0} {
            set low [expr {log([lindex $frequencies [expr {$i - 1}]])}]
            set high [expr {log([lindex $frequencies $i])}]
            set corner [expr {exp($low + (-3.0 - $before)*($high - $low)/($after - $before))}]
        }
    }
    if {$corner eq ""} {
        error "gain never falls through -3 dB"
    }
    return [list $corner [expr {max($peak, 0.0)}]]
}
