# Layout drawing helpers

proc um {value} {
    format %.3fum [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Pads around a via give the kit deck's wider enclosure on every side
proc via {layer x y} {
    lassign [dict get {
        via1 {0.13 0.16 metal1 metal2} via2 {0.14 0.2 metal2 metal3} via3 {0.16 0.2 metal3 metal4}
    } $layer] half pad below above
    foreach metal [list $below $above] {
        rect $metal [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hline {layer y x1 x2 {width 0.3}} {
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc vline {layer x y1 y2 {width 0.4}} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}
