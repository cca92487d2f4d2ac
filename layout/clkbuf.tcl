# Clock buffer layout

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build layout clkbuf]
set gds [file join $root build gds clkbuf.gds]

# Start from an empty folder, because Magic reads a stale generated cell of
# the same name in place of a fresh one
file delete -force $work
file mkdir $work [file dirname $gds]
cd $work
puts "clkbuf: drawing in $work"

# Load the drawing helpers, in um
source [file join $root layout draw.tcl]

# ---------------------------------------------------------------------------
# Device sizes

# W and L in um of every device in ip/clkbuf.spice, one line each. A width
# change is made on its line alone: each transistor is split into the fewest
# single-finger units of 5 um or less on the 5 nm grid, and a pfet and the
# nfet that shares its gate channel column take the same number of units.
set sizes {
    cca   7     7
    ccb   7     7
    rfa   1.41  36
    rfb   1.41  36
    mpsa  8     0.15
    mnsa  4     0.15
    mpsb  8     0.15
    mnsb  4     0.15
    mpid  0.84  0.15
    mnid  0.42  0.15
    mnpa  0.42  0.15
    mppb  0.42  0.15
    mpqa  6     0.15
    mnqa  4.5   0.15
    mpqb  6     0.15
    mnqb  3     0.15
    mpka  1     0.15
    mnka  0.5   0.15
    mpkb  1     0.15
    mnkb  0.5   0.15
    mpcp  6     0.15
    mncp  3     0.15
    mpcn  5     0.15
    mncn  2.5   0.15
    mnti  2     0.15
    mpti  6     0.15
    mntf  0.42  0.15
    mptf  0.84  0.15
    mpcl  0.84  0.15
    mncl  0.42  0.15
    mnrs  1     0.15
    mpg   2     0.15
    mng   1     0.15
    mpq   0.84  0.15
    mnq   0.42  0.15
    mpnd1 6     0.15
    mpnd2 2     0.15
    mnnd1 5.4   0.15
    mnnd2 5.4   0.15
    mprl  7.5   0.15
    mnrl  2.5   0.15
    mpdrv 12    0.15
    mndrv 6     0.15
}
set size {}
foreach {name w l} $sizes {
    dict set size $name [list $w $l]
}

# Each feedback resistor is drawn as this many series segments, an even
# number so that both ends lie at the top
set segments 4

# ---------------------------------------------------------------------------
# Placement and wiring helpers

# Place a kit device with its boundary's lower left at x y
# Magic names a generated cell by a 30-bit hash of its parameters and reuses
# any cell of that name, and two sizes in this cell collide. A parameter that
# the generator ignores, variant, is raised until the name is free.
set generated {}
proc place {name device x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    set params [dict merge [sky130::sky130_fd_pr__${device}_defaults] $args]
    set variant 0
    while 1 {
        set key ${device}_[magic::get_gencell_hash $params]
        if {![dict exists $::generated $key] || [dict get $::generated $key] eq $params} {
            break
        }
        dict set params variant [incr variant]
    }
    dict set ::generated $key $params
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$params
}

# Channels hold metal2 lines 0.6 um apart, one line for each entry; an
# entry a|b holds nets that share the line at different places
set cursor 0
set track {}
set reach {}
set pads {}
set risers {}

proc channel {name entries} {
    set y [expr {$::cursor + 0.45}]
    foreach entry $entries {
        foreach net [split $entry |] {
            dict set ::track $name,$net $y
        }
        set last $y
        set y [expr {$y + 0.6}]
    }
    set ::cursor [expr {$last + 0.45}]
}

# Note where a net's line must reach
proc touch {channel net x} {
    dict lappend ::reach $channel,$net $x
}

# Run a metal1 stub from a terminal at x, y to a channel line
proc stub {x y channel net} {
    set line_y [dict get $::track $channel,$net]
    vline metal1 $x $y $line_y 0.26
    via via1 $x $line_y
    touch $channel $net $x
    dict lappend ::pads $channel,$net $x
}

# Metal3 riser through the channels that a net uses, from low or up to high
# if given
proc riser {net x channels {low ""} {high ""}} {
    set ys {}
    foreach channel $channels {
        set y [dict get $::track $channel,$net]
        lappend ys $y
        via via2 $x $y
        touch $channel $net $x
    }
    set bottom [expr {$low eq "" ? [tcl::mathfunc::min {*}$ys] - 0.2 : $low}]
    set top [expr {$high eq "" ? [tcl::mathfunc::max {*}$ys] + 0.2 : $high}]
    vline metal3 $x $bottom $top
    lappend ::risers [list $net $x $bottom $top]
}

# Mirror an x position about the cell's middle
proc mirror {x} {
    expr {$::total - $x}
}

# ---------------------------------------------------------------------------
# Transistor rows

# One single-finger unit: up puts the gate contact on top, so the source and
# drain stubs go down; down is the reverse. A dummy ties its gate, source and
# drain to the guard ring on the side that gate names: gl, gr, or gm for both.
proc unit {name device w l x y dir below above left right gate {first 0} {last 0}} {
    set width [expr {$l + 1.43}]
    set height [expr {$w + ([string match p* $device] ? 1.31 : 1.26)}]
    set params [list w $w l $l nf 1 topc [expr {$dir eq "up"}] botc [expr {$dir eq "down"}] grc $last]
    set sides [dict get {gl gl gr gr gm {gl gr}} [expr {$gate in {gl gr gm} ? $gate : "gl"}]]
    if {$gate in {gl gr gm} || $first} {
        foreach side $sides {
            lappend params via$side 100
        }
    }
    place $name $device $x $y {*}$params
    dict set ::placed $name [list $x [expr {$x + $width}]]

    if {$gate in {gl gr gm}} {
        set x1 [expr {"gl" in $sides ? $x - 0.115 : $x + 0.44}]
        set x2 [expr {"gr" in $sides ? $x + $width + 0.115 : $x + $width - 0.44}]
        if {$dir eq "up"} {
            rect metal1 $x1 [expr {$y + $w + 0.3}] $x2 [expr {$y + $height - 0.395}]
        } else {
            rect metal1 $x1 [expr {$y + 0.395}] $x2 [expr {$y + $height - $w - 0.3}]
        }
        return [list $width $height]
    }

    if {$dir eq "up"} {
        set strip_y [expr {$y + 0.475 + $w / 2}]
        set strips $below
        stub [expr {$x + $width / 2}] [expr {$y + $height - 0.51}] $above $gate
    } else {
        set strip_y [expr {$y + $height - 0.475 - $w / 2}]
        set strips $above
        stub [expr {$x + $width / 2}] [expr {$y + 0.51}] $below $gate
    }
    stub [expr {$x + 0.57}] $strip_y $strips $left
    stub [expr {$x + $width - 0.57}] $strip_y $strips $right
    return [list $width $height]
}

# Height of a row of units
proc height {units} {
    set top 0
    foreach spec $units {
        lassign $spec name device w
        set top [expr {max($top, $w + ([string match p* $device] ? 1.31 : 1.26))}]
    }
    return $top
}

# Width of a row of units
proc span {units} {
    set total 0
    foreach spec $units {
        set total [expr {$total + [lindex $spec 3] + 1.43}]
    }
    return $total
}

# A row of abutting units at x y, whose first unit ties the shared guard
# ring to the supply line in the channel on its strip side. Only the last
# unit keeps the contacts of its right ring side, because the contact
# columns of two abutting units of unequal height collide. A unit marked
# turned has its gate on the other side from the rest of its row.
proc row {units x y dir below above} {
    set x0 $x
    set first 1
    set count [llength $units]
    foreach spec $units {
        lassign $spec name device w l left right gate turned
        set last [expr {[incr count -1] == 0}]
        set way [expr {$turned eq "turned" ? [dict get {up down down up} $dir] : $dir}]
        lassign [unit $name $device $w $l $x $y $way $below $above $left $right $gate $first $last] width height
        if {$first} {
            set supply [expr {[string match p* $device] ? "vdd" : "vss"}]
            if {$dir eq "up"} {
                stub $x [expr {$y + 0.3}] $below $supply
            } else {
                stub $x [expr {$y + $height - 0.3}] $above $supply
            }
            set first 0
        }
        set x [expr {$x + $width}]
    }

    # Cover the whole row in one well, so shorter units leave no notch
    if {[string match p* $device]} {
        rect nwell [expr {$x0 - 0.265}] [expr {$y - 0.265}] [expr {$x + 0.265}] [expr {$y + [height $units] + 0.265}]
    }
}

# Split a device into count units, alternating its nets a and b between
# the unit's two strips
proc units {device count a b gate {turned ""}} {
    lassign [dict get $::size $device] w l
    set each [expr {double($w) / $count}]
    if {$each > 5.0 || abs($each * 200 - round($each * 200)) > 1e-6} {
        error "clkbuf: $device splits into units of $each um"
    }
    set kind [expr {[string match mp* $device] ? "pfet_01v8" : "nfet_01v8"}]
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        set nets [expr {$index % 2 ? [list $b $a] : [list $a $b]}]
        lappend result [list ${device}_$index $kind $each $l {*}$nets $gate $turned]
    }
    return $result
}

# Units needed for a device at 5 um or less each
proc count {device} {
    expr {int(ceil([lindex [dict get $::size $device] 0] / 5.0 - 1e-9))}
}

# A dummy unit with the size of another
set dummies 0
proc dummy {like gate} {
    lassign $like name kind w l
    set supply [expr {$kind eq "pfet_01v8" ? "vdd" : "vss"}]
    list md[incr ::dummies] $kind $w $l $supply $supply $gate
}

# Columns of one pfet unit over one nfet unit on one gate net. Each side is
# {device a b ?turned?} or empty for a dummy of the other side's size.
proc pair {pfet nfet gate} {
    set counts {}
    foreach side [list $pfet $nfet] {
        if {$side ne ""} {
            lappend counts [count [lindex $side 0]]
        }
    }
    # Take more units where the fewest would leave a width off the 5 nm grid
    set count [tcl::mathfunc::max {*}$counts]
    while {$count < 20} {
        set whole 1
        foreach side [list $pfet $nfet] {
            if {$side ne ""} {
                set each [expr {[lindex [dict get $::size [lindex $side 0]] 0] * 200.0 / $count}]
                set whole [expr {$whole && abs($each - round($each)) < 1e-6}]
            }
        }
        if {$whole} {
            break
        }
        incr count
    }
    # Keep a small device whole where the common count would take its
    # units under the kit's 0.42 um, and pad its column with dummies
    foreach side [list $pfet $nfet] var {pl nl} {
        set $var {}
        if {$side ne ""} {
            set device [lindex $side 0]
            set own [expr {[lindex [dict get $::size $device] 0] / $count < 0.42 ? [count $device] : $count}]
            set $var [units $device $own {*}[lrange $side 1 2] $gate [lindex $side 3]]
        }
    }
    set columns {}
    for {set index 0} {$index < $count} {incr index} {
        set p [lindex $pl $index]
        set n [lindex $nl $index]
        if {$p eq ""} {
            set p [dummy [lreplace $n 1 1 pfet_01v8] gm]
        }
        if {$n eq ""} {
            set n [dummy [lreplace $p 1 1 nfet_01v8] gm]
        }
        if {[lindex $p 3] != [lindex $n 3]} {
            error "clkbuf: [lindex $p 0] and [lindex $n 0] share a column but not a length"
        }
        lappend columns [list $p $n]
    }
    return $columns
}

# Rows of columns, with dummies at both ends; returns the pfet row and the
# nfet row
proc rows {columns} {
    set first [lindex $columns 0]
    set last [lindex $columns end]
    set result {}
    foreach side {0 1} {
        set units [list [dummy [lindex $first $side] gl]]
        foreach column $columns {
            lappend units [lindex $column $side]
        }
        lappend units [dummy [lindex $last $side] gr]
        lappend result $units
    }
    return $result
}

# Mirrored rows from the columns of each side, listed from the middle out:
# a unit's nets a b are its inner and outer strips. The shorter side is
# padded with dummies of the other side's size, so that the two sides'
# diffusion and lines are mirror images, and a dummy column stands between
# the sides.
proc mirrored {side_a side_b} {
    foreach one {side_a side_b} other {side_b side_a} {
        while {[llength [set $one]] < [llength [set $other]]} {
            set like [lindex [set $other] [llength [set $one]]]
            lappend $one [list [dummy [lindex $like 0] gm] [dummy [lindex $like 1] gm]]
        }
    }
    set columns {}
    foreach column [lreverse $side_a] {
        set turned {}
        foreach spec $column {
            lassign $spec name kind w l inner outer gate flag
            lappend turned [list $name $kind $w $l $outer $inner $gate $flag]
        }
        lappend columns $turned
    }
    set middle [lindex $side_a 0]
    lappend columns [list [dummy [lindex $middle 0] gm] [dummy [lindex $middle 1] gm]]
    return [rows [concat $columns $side_b]]
}

# Left and right edges of a placed unit
set placed {}
proc left {name} {
    lindex [dict get $::placed $name] 0
}
proc right {name} {
    lindex [dict get $::placed $name] 1
}

# Nets of the two sides, for mirror images of their lines
set swap {ap bp ya yb a1 b1 a1x b1x cn cp}

# ---------------------------------------------------------------------------
load clkbuf

# Bottom band: the coupling capacitors at the corners, the feedback
# resistors between them, inp and inn on metal4 at the bottom edge, which
# faces the divider
lassign [dict get $size rfa] resistor_w resistor_l
set piece [expr {$resistor_l / $segments}]
set edge 0.6
set cap [expr {[lindex [dict get $size cca] 0] + 1.86}]
set pitch 2.54
set band_y 0.6
set total [expr {2 * ($edge + $cap + 0.4) + 2 * $segments * $pitch}]
set middle [expr {$total / 2}]

place cca cap_mim_m3_1 $edge $band_y {*}[concat {*}[lmap key {w l} value [dict get $size cca] {list $key $value}]]
place ccb cap_mim_m3_1 [expr {$total - $edge - $cap}] $band_y {*}[concat {*}[lmap key {w l} value [dict get $size ccb] {list $key $value}]]
select cell ccb
sideways
select clear
set plate_x [expr {$edge + $cap / 2 - 0.73}]
set plate_y [expr {$band_y + $cap / 2 - 0.03}]
foreach x [list $plate_x [mirror $plate_x]] {
    vline metal4 $x 0 $plate_y 1.0
}

# Feedback resistors as series segments, joined alternately at the bottom
# and the top: ap at the outer end beside the capacitor, ya at the inner
# end beside the slicer, and the same mirrored for side B
set res_x [expr {$edge + $cap + 0.4}]
set res_top [expr {$band_y + $piece + 5.29}]
set low_y [expr {$band_y + 1.0}]
set high_y [expr {$band_y + $piece + 4.29}]
set ends {}
for {set index 0} {$index < 2 * $segments} {incr index} {
    set x [expr {$res_x + $pitch * $index}]
    set extra [expr {$index == 0 ? "viagl 100 grc 0" : ($index == 2 * $segments - 1 ? "" : "grc 0")}]
    place rf$index res_xhigh_po_1p41 $x $band_y l $piece {*}$extra
    lappend ends [expr {$x + $pitch / 2}]
}
for {set index 0} {$index < 2 * $segments} {incr index 2} {
    set x [lindex $ends $index]
    hline metal1 $low_y [expr {$x - 0.13}] [expr {$x + $pitch + 0.13}] 0.4
}
foreach start [list 1 [expr {$segments + 1}]] {
    for {set index $start} {$index < $start + $segments - 2} {incr index 2} {
        set x [lindex $ends $index]
        hline metal1 $high_y [expr {$x - 0.13}] [expr {$x + $pitch + 0.13}] 0.4
    }
}

# Slicer front end, listed from the middle out: the trip-point inverter, the
# parking switch and the idle inverter on side A. Side B's parking pfet is
# turned, so that its drain meets bp on the gate line as ap's nfet meets ap
# on the line below, and its gate meets the bias_en line above.
set front [mirrored [concat \
    [pair {mpsa ya vdd} {mnsa ya vss} ap] \
    [pair {} {mnpa ap vss} idle] \
    [pair {mpid idle vdd} {mnid idle vss} bias_en]] [concat \
    [pair {mpsb yb vdd} {mnsb yb vss} bp] \
    [pair {mppb bp vdd turned} {} bias_en]]]

# Square-up inverters, cross-coupled pair and clock rails, from the middle
# out. The cross-coupled gates take b1x and a1x, the halves of the gate
# channel's upper line, which cross over to b1 and a1 in the middle.
set chain [mirrored [concat \
    [pair {mpqa a1 vdd} {mnqa a1 vss} ya] \
    [pair {mpka a1 vdd} {mnka a1 vss} b1x] \
    [pair {mpcn cn vdd} {mncn cn vss} a1]] [concat \
    [pair {mpqb b1 vdd} {mnqb b1 vss} yb] \
    [pair {mpkb b1 vdd} {mnkb b1 vss} a1x] \
    [pair {mpcp cp vdd} {mncp cp vss} b1]]]

# Rail inverter, clear inverter, en_q and gated inverters, latch clear, gate
# latch, AND and driver, left to right: the cn loads on the left under the cn
# riser, the cp loads on the right under the cp riser. The latch clear stands
# beside the gate latch to keep s short.
set logic [rows [concat \
    [pair {mprl vdd rail} {mnrl vss rail} cn] \
    [pair {mpcl clear vdd} {mncl clear vss} clear_n] \
    [pair {mpq en_q vdd} {mnq en_q vss} gated] \
    [pair {mpg gated vdd} {mng gated vss} s] \
    [pair {} {mnrs vss s} clear] \
    [pair {mptf s en_q} {mnti en s} cn] \
    [pair {mpti en s} {mntf s en_q} cp] \
    [pair {mpnd2 vdd nd} {mnnd2 vss k} s] \
    [pair {mpnd1 nd vdd} {mnnd1 k nd} cp] \
    [pair {mpdrv vdd out} {mndrv vss out} nd]]]

lassign $front front_p front_n
lassign $chain chain_p chain_n
lassign $logic logic_p logic_n

# Rows and channels, bottom to top
set cursor $res_top
channel ch1 {ap|bp vss ya|yb idle}
set row1 $cursor
set cursor [expr {$cursor + [height $front_n]}]
channel ch2 {ap|bp {} idle|vdd bias_en}
set row2 $cursor
set cursor [expr {$cursor + [height $front_p]}]
# Keep an empty line between a1 and cn, which swing in opposite directions
channel ch3 {ya|yb idle bias_en vdd a1|b1 {} cn|cp}
set row3 $cursor
set cursor [expr {$cursor + [height $chain_p]}]
channel ch4 {a1|b1 {} b1x|a1x ya|yb}
set row4 $cursor
set cursor [expr {$cursor + [height $chain_n]}]
channel ch5 {a1|b1 {} cn|cp vss rail|k clear|en_q|out s|nd gated en}
set row5 $cursor
set cursor [expr {$cursor + [height $logic_n]}]
channel ch6 {clear_n cn gated|s clear|cp|nd}
set row6 $cursor
set cursor [expr {$cursor + [height $logic_p]}]
channel ch7 {vdd rail|gated clear|s|out en|nd en_q}
set top [expr {$cursor + 0.3}]

# Transistor rows, each centred
row $front_n [expr {$middle - [span $front_n] / 2}] $row1 up ch1 ch2
row $front_p [expr {$middle - [span $front_p] / 2}] $row2 down ch2 ch3
row $chain_p [expr {$middle - [span $chain_p] / 2}] $row3 up ch3 ch4
row $chain_n [expr {$middle - [span $chain_n] / 2}] $row4 down ch4 ch5
row $logic_n [expr {$middle - [span $logic_n] / 2}] $row5 up ch5 ch6
row $logic_p [expr {$middle - [span $logic_p] / 2}] $row6 down ch6 ch7
puts "clkbuf: transistor rows placed"

# Resistor ends to their lines, and the guard ring to ground on both sides
foreach index [list 0 [expr {$segments - 1}] $segments [expr {2 * $segments - 1}]] net {ap ya yb bp} {
    stub [lindex $ends $index] $high_y ch1 $net
}
foreach x [list $res_x [mirror $res_x]] {
    stub $x [expr {$band_y + $piece + 4.99}] ch1 vss
}

# Slicer risers, side A placed and side B mirrored
set ap_x [expr {$edge + $cap - 0.5}]
riser ap $ap_x ch1 [expr {$band_y + 4.0}]
riser bp [mirror $ap_x] ch1 [expr {$band_y + 4.0}]
foreach {net x channels} [list \
    ap [left mnsa_0] {ch1 ch2} \
    ya [right mnsa_0] {ch1 ch3 ch4} \
    a1 [left mpqa_0] {ch3 ch4 ch5} \
    cn [right mpcn_0] {ch3 ch5 ch6}] {
    riser $net $x $channels
    riser [dict get $swap $net] [mirror $x] $channels
}

# Parking: idle on side A, and bias_en down to the idle inverter's gates;
# side B's turned pfet takes vdd from a short riser
riser idle [left mnpa_0] {ch1 ch2 ch3}
riser bias_en [expr {[left mnid_0] - 1.0}] {ch2 ch3}
riser vdd [mirror [left mnpa_0]] {ch2 ch3}

# Cross a1 over to the upper gate line on metal3 and b1 to the lower one on
# metal1, in the gap over the middle dummies
set inner [dict get $track ch4,a1]
set outer [dict get $track ch4,a1x]
via via2 $middle $inner
via via2 $middle $outer
vline metal3 $middle $inner $outer
lappend risers [list a1 $middle [expr {$inner - 0.2}] [expr {$outer + 0.2}]]
touch ch4 a1 $middle
touch ch4 a1x $middle
set x1 [expr {$middle - 0.55}]
set x2 [expr {$middle + 0.55}]
via via1 $x1 $outer
via via1 $x2 $inner
vline metal1 $x1 $inner $outer 0.32
hline metal1 $inner $x1 $x2 0.32
touch ch4 b1x $x1
touch ch4 b1 $x2

# Logic risers, each at a column edge beside its devices
foreach {net x channels} [list \
    clear [left mncl_0] {ch5 ch6 ch7} \
    s [right mnrs_0] {ch5 ch6 ch7} \
    en_q [right mntf_0] {ch5 ch7} \
    nd [right mnnd1_1] {ch5 ch6 ch7}] {
    riser $net $x $channels
}

# Port risers up to the top edge: rail, en, gated and out leave at the top
# so that the buffers can stand side by side
foreach {net x channels} [list \
    rail [left mnrl_0] {ch5 ch7} \
    en [right mnti_0] {ch5 ch7} \
    gated [left mnq_0] {ch5 ch6 ch7} \
    out [right mndrv_1] {ch5 ch7}] {
    riser $net $x $channels "" $top
    set port($net) $x
}

# Supply risers at both edges
foreach x [list 0.5 [mirror 0.5]] {
    riser vss $x {ch1 ch5}
}
foreach x [list 1.3 [mirror 1.3]] {
    riser vdd $x {ch3 ch7}
}

# bias_en and clear_n run across the whole cell, so that the buffers set
# side by side join them
foreach {channel net} {ch3 bias_en ch6 clear_n} {
    touch $channel $net 0
    touch $channel $net $total
}

# Give each net of side A the extent of its side B partner's line mirrored,
# and the reverse, wherever both have a line. Points at the crossover in
# the middle stay where they are.
dict for {a b} $swap {
    foreach channel {ch1 ch2 ch3 ch4 ch5} {
        if {[dict exists $reach $channel,$a] && [dict exists $reach $channel,$b]} {
            set xs_a [dict get $reach $channel,$a]
            set xs_b [dict get $reach $channel,$b]
            foreach net [list $a $b] others [list $xs_b $xs_a] {
                foreach x $others {
                    if {abs($x - $middle) > 0.6} {
                        touch $channel $net [mirror $x]
                    }
                }
            }
        }
    }
}

# Mirror idle's line beside ap in the slicer's gate channel with side B's
# vdd line beside bp, so that ap and bp see the same neighbours
set idle_xs [dict get $reach ch2,idle]
foreach x [dict get $reach ch2,vdd] {
    touch ch2 idle [mirror $x]
}
foreach x $idle_xs {
    touch ch2 vdd [mirror $x]
}

# Stop on nets whose lines overlap on a shared track
set spans {}
dict for {key xs} $reach {
    lassign [split $key ,] channel net
    dict lappend spans $channel,[dict get $track $key] [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $net]
}
dict for {key lines} $spans {
    set lines [lsort -real -index 0 $lines]
    foreach one [lrange $lines 0 end-1] two [lrange $lines 1 end] {
        if {[lindex $two 0] - [lindex $one 1] < 0.5} {
            error "clkbuf: [lindex $one 2] and [lindex $two 2] overlap on $key"
        }
    }
}

# Stop on risers of different nets that come within metal3 spacing
foreach one $risers {
    foreach two $risers {
        lassign $one net1 x1 low1 high1
        lassign $two net2 x2 low2 high2
        if {$net1 ne $net2 && abs($x1 - $x2) < 0.7 && $low1 < $high2 + 0.3 && $low2 < $high1 + 0.3} {
            error "clkbuf: risers of $net1 and $net2 collide at x [format %.2f $x1]"
        }
    }
}

# Channel lines, each from its first to its last connection
dict for {key xs} $reach {
    lassign [split $key ,] channel net
    set y [dict get $track $key]
    set x1 [expr {max(0, [tcl::mathfunc::min {*}$xs] - 0.16)}]
    set x2 [expr {min($total, [tcl::mathfunc::max {*}$xs] + 0.16)}]
    hline metal2 $y $x1 $x2 0.32
}

# Join the metal1 pads of a line that lie closer than the spacing rule
dict for {key xs} $pads {
    set y [dict get $track $key]
    set xs [lsort -real $xs]
    foreach x1 [lrange $xs 0 end-1] x2 [lrange $xs 1 end] {
        if {$x2 - $x1 < 0.6} {
            hline metal1 $y $x1 $x2 0.32
        }
    }
}

# Ports: inp and inn on metal4 at the bottom edge, rail, en, gated and out
# on metal3 at the top edge, bias_en and clear_n on metal2 at the left edge
# (their lines reach the right edge too), and the supplies on their lines
proc pin {name layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}
pin inp metal4 $plate_x 0.3
pin inn metal4 [mirror $plate_x] 0.3
foreach net {rail en gated out} {
    pin $net metal3 $port($net) [expr {$top - 0.3}]
}
pin bias_en metal2 0.3 [dict get $track ch3,bias_en]
pin clear_n metal2 0.3 [dict get $track ch6,clear_n]
pin vdd metal2 $middle [dict get $track ch7,vdd]
pin vss metal2 $middle [dict get $track ch5,vss]

# Write the layout
save clkbuf
gds write $gds
puts "clkbuf: wrote $gds, [format %.1f $total] by [format %.1f $top] um"
quit -noprompt
