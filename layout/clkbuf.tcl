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

# Kit device, W and L in um of every device in ip/clkbuf.spice, one line
# each (a resistor's W is its kit width). A size change is made on its line
# alone: each transistor is split into the fewest single-finger units of
# 5 um or less on the 5 nm grid, and a pfet and the nfet that shares its
# gate channel column take the same number of units.
set sizes {
    mpin  nfet_01v8          12    0.25
    mpip  nfet_01v8          12    0.25
    rln   res_high_po_1p41   1.41  5.6
    rlp   res_high_po_1p41   1.41  5.6
    mpt   nfet_01v8          45    1
    mpm   nfet_01v8          4     1
    mpsw  pfet_01v8          2     0.15
    rpr   res_high_po_0p35   0.35  11.5
    mpof  nfet_01v8          0.42  0.15
    cca   cap_mim_m3_1       7     7
    ccb   cap_mim_m3_1       7     7
    rfa   res_xhigh_po_1p41  1.41  36
    rfb   res_xhigh_po_1p41  1.41  36
    mpsa  pfet_01v8          8     0.15
    mnsa  nfet_01v8          4     0.15
    mpsb  pfet_01v8          8     0.15
    mnsb  nfet_01v8          4     0.15
    mpid  pfet_01v8          0.84  0.15
    mnid  nfet_01v8          0.42  0.15
    mppa  pfet_01v8          0.42  0.15
    mnpb  nfet_01v8          0.42  0.15
    mpka  pfet_01v8          1     0.15
    mnka  nfet_01v8          0.5   0.15
    mpkb  pfet_01v8          1     0.15
    mnkb  nfet_01v8          0.5   0.15
    mpcp  pfet_01v8          6     0.15
    mncp  nfet_01v8          3.25  0.15
    mpcn  pfet_01v8          5     0.15
    mncn  nfet_01v8          2.5   0.15
    mnti  nfet_01v8          2     0.15
    mpti  pfet_01v8          6     0.15
    mntf  nfet_01v8          0.42  0.15
    mptf  pfet_01v8          0.84  0.15
    mpcl  pfet_01v8          0.84  0.15
    mncl  nfet_01v8          0.42  0.15
    mnrs  nfet_01v8          1     0.15
    mpg   pfet_01v8          2     0.15
    mng   nfet_01v8          1     0.15
    mpq   pfet_01v8          0.84  0.15
    mnq   nfet_01v8          0.42  0.15
    mpnd1 pfet_01v8          6     0.15
    mpnd2 pfet_01v8          2     0.15
    mnnd1 nfet_01v8          5.4   0.15
    mnnd2 nfet_01v8          5.4   0.15
    mprl  pfet_01v8          7.5   0.15
    mnrl  nfet_01v8          2.5   0.15
    mpdrv pfet_01v8          12    0.15
    mndrv nfet_01v8          6     0.15
}
set size {}
set kit {}
foreach {name device w l} $sizes {
    dict set size $name [list $w $l]
    dict set kit $name $device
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
set stubs {}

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
# A net listed in stretch has its stubs carried on past its own line to its
# partner's, so that the stubs of a matched pair have one length
set stretch {}

proc stub {x y channel net} {
    set line_y [dict get $::track $channel,$net]
    vline metal1 $x $y $line_y 0.26
    via via1 $x $line_y
    touch $channel $net $x
    dict lappend ::pads $channel,$net $x
    set ends [list $y $line_y]
    if {[dict exists $::stretch $channel,$net]} {
        set other [dict get $::track $channel,[dict get $::stretch $channel,$net]]
        vline metal1 $x $line_y $other 0.26
        lappend ends $other
    }
    lappend ::stubs [list $net $x [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]]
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
    set kind [dict get $::kit $device]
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

# Nets of the two sides, for mirror images of their lines. The first
# stages' drains run on lines a1s and b1s of their own, joined to a1 and b1
# by risers, so that stubs from the rows on either side of a channel never
# cross.
set swap {inp inn pn pp ap bp a1s b1s a1 b1 a1x b1x cn cp}

# Pitch of a resistor in a row of abutting segments
proc pitch {name} {
    expr {[lindex [dict get $::size $name] 0] + 1.13}
}

# Input pair units in the order A B B A, repeated, so that both devices have
# their centroid in the middle. Each unit's drain faces the next unit's
# source towards the middle, except that the two units beside the middle
# turn their drains outwards, so that pn and pp each face one source and
# each other, and both end units face the dummies with their sources.
proc inputs {a b} {
    lassign [dict get $::size $a] w l
    if {[dict get $::size $b] ne [list $w $l]} {
        error "clkbuf: $a and $b differ in size"
    }
    set count [count $a]
    incr count [expr {$count % 2}]
    while {abs($w * 200.0 / $count - round($w * 200.0 / $count)) > 1e-6} {
        incr count 2
    }
    set each [expr {double($w) / $count}]
    set kind [dict get $::kit $a]
    set nets [dict create $a {pn inp} $b {pp inn}]
    set used [dict create $a 0 $b 0]
    set result {}
    for {set index 0} {$index < 2 * $count} {incr index} {
        set device [expr {($index % 4) in {0 3} ? $a : $b}]
        lassign [dict get $nets $device] drain gate
        set outer [expr {$index < $count ? $index : 2 * $count - 1 - $index}]
        set strips [expr {$outer == $count - 1 ? [list $drain pt] : [list pt $drain]}]
        if {$index >= $count} {
            set strips [lreverse $strips]
        }
        set unit [dict get $used $device]
        dict incr used $device
        lappend result [list ${device}_$unit $kind $each $l {*}$strips $gate]
    }
    return $result
}

# A row with a dummy at each end
proc ends {units} {
    concat [list [dummy [lindex $units 0] gl]] $units [list [dummy [lindex $units end] gr]]
}

# Series resistor segments in a row from x at band_y, joined alternately at
# the bottom and the top; returns the x of each segment's contacts
proc segments {name count x} {
    set p [pitch $name]
    set piece [expr {double([lindex [dict get $::size $name] 1]) / $count}]
    set ends {}
    for {set index 0} {$index < $count} {incr index} {
        set extra [expr {$index == $count - 1 ? "" : "grc 0"}]
        if {$index == 0 && $name eq "rfa"} {
            lappend extra viagl 100
        }
        if {$index == $count - 1 && $name eq "rfb"} {
            lappend extra viagr 100
        }
        place $name$index [dict get $::kit $name] [expr {$x + $p * $index}] $::band_y l $piece {*}$extra
        lappend ends [expr {$x + $p * $index + $p / 2}]
    }
    set low_y [expr {$::band_y + 1.0}]
    set high_y [expr {$::band_y + $piece + 4.29}]
    for {set index 0} {$index < $count - 1} {incr index} {
        set y [expr {$index % 2 ? $high_y : $low_y}]
        set x1 [lindex $ends $index]
        hline metal1 $y [expr {$x1 - 0.13}] [expr {$x1 + $p + 0.13}] 0.4
    }
    return $ends
}

# ---------------------------------------------------------------------------
load clkbuf

# Band widths: the coupling capacitors at the corners, the feedback
# resistors between them and the reference resistor in the middle
lassign [dict get $size cca] cap_w cap_l
set cap [expr {$cap_w + 1.86}]
set edge 0.6
set gap 0.93
set rf_width [expr {$segments * [pitch rfa]}]
set res_x [expr {$edge + $cap + 0.4}]

# The reference resistor is drawn in one piece, even where it stands taller
# than the feedback resistors, because every segment adds the kit's end
# resistance of about 0.6 kohm: three segments of the 11.5 um high_po_0p35
# set 9 % less reference and tail current than the schematic. It is split
# into an odd number of segments, so that pr leaves at the top and pg at
# the bottom, only beyond twice the feedback resistors' height.
set piece [expr {double([lindex [dict get $size rfa] 1]) / $segments}]
set reference_segments 1
while {double([lindex [dict get $size rpr] 1]) / $reference_segments > 2 * $piece} {
    incr reference_segments 2
}
set total [expr {2 * $res_x + 2 * $rf_width + 2 * $gap + $reference_segments * [pitch rpr]}]
set middle [expr {$total / 2}]

# Pre-amplifier rows, bottom up: the input pair interdigitated between
# dummies, then the tail with the mirror diode in its middle and the off
# switch at its end
set input_units [ends [inputs mpin mpip]]
set tail_units [units mpt [count mpt] vss pt pg]
set half [expr {[llength $tail_units] / 2}]
set tail_units [ends [concat \
    [units mpof 1 vss pg idle] \
    [lrange $tail_units 0 [expr {$half - 1}]] \
    [units mpm [count mpm] vss pg pg] \
    [lrange $tail_units $half end]]]

# Pre-amplifier channels and rows. The pair's stubs stop at pp and the
# tail's gates start at pg, so stubs from above and below never cross. The
# empty line keeps vss as far from pp as the pair's guard ring is from pn,
# so that both drain lines see the same neighbours.
set cursor 0
channel c0 {vdd inp inn}
set input_y $cursor
set cursor [expr {$cursor + [height $input_units]}]
channel c1 {pn pt pp {} vss pg idle}
set tail_y $cursor
set cursor [expr {$cursor + [height $tail_units]}]
channel c2 {pt vss pg pn|pp}
# The capacitors' bottom plates keep 1.34 um from the metal3 of the via
# stacks that take their top plates down to the drain line
set band_y [expr {[dict get $track c2,pn] + 1.75}]
dict set stretch c0,inn inp
dict set stretch c1,pn pp
dict set stretch c1,pt pp

row $input_units [expr {$middle - [span $input_units] / 2}] $input_y down c0 c1
row $tail_units [expr {$middle - [span $tail_units] / 2}] $tail_y down c1 c2
puts "clkbuf: pre-amplifier rows placed"

# Load resistors under the coupling capacitors, vdd at the bottom end and
# the drain line at the top
set load_l [lindex [dict get $size rln] 1]
set load_x [expr {$edge + $cap / 2 - [pitch rln] / 2}]
set load_y [expr {[dict get $track c2,pn] - 1.0 - $load_l - 4.29}]
if {$load_y < 0.3} {
    error "clkbuf: loads of $load_l um do not fit beside the pre-amplifier rows"
}
foreach name {rln rlp} x [list $load_x [expr {$total - $load_x - [pitch rlp]}]] net {pn pp} {
    place $name [dict get $kit $name] $x $load_y l $load_l
    set contact_x [expr {$x + [pitch $name] / 2}]
    stub $contact_x [expr {$load_y + 1.0}] c0 vdd
    stub $contact_x [expr {$load_y + $load_l + 4.29}] c2 $net
}

# Coupling capacitors at the band's corners, each top plate down to its
# drain line on metal4
place cca [dict get $kit cca] $edge $band_y w $cap_w l $cap_l
place ccb [dict get $kit ccb] [expr {$total - $edge - $cap}] $band_y w $cap_w l $cap_l
select cell ccb
sideways
select clear
set plate_x [expr {$edge + $cap / 2 - 0.73}]
set plate_y [expr {$band_y + $cap / 2 - 0.03}]
foreach x [list $plate_x [mirror $plate_x]] net {pn pp} {
    set y [dict get $track c2,$net]
    vline metal4 $x $y $plate_y 1.0
    via via3 $x $y
    via via2 $x $y
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    touch c2 $net $x
}

# Feedback resistors as series segments: ap at the outer end beside the
# capacitor, a1 at the inner end beside the slicer, and the same mirrored
# for side B. The reference resistor stands between them, pr at the top
# and pg at the bottom.
set ends_a [segments rfa $segments $res_x]
set rpr_x [expr {$middle - $reference_segments * [pitch rpr] / 2}]
set ends_r [segments rpr $reference_segments $rpr_x]
set ends_b [segments rfb $segments [expr {$total - $res_x - $rf_width}]]
set res_top $band_y
foreach name {rfa rpr} count [list $segments $reference_segments] {
    set res_top [expr {max($res_top, $band_y + double([lindex [dict get $size $name] 1]) / $count + 5.29)}]
}
set res_top [expr {max($res_top, $band_y + $cap_l + 0.7)}]

# Slicer front end, listed from the middle out: the trip-point inverter, the
# parking switch and the idle inverter on side A, the trip-point inverter,
# the parking switch and the reference switch on side B. Side A's parking
# pfet is turned, so that its drain meets ap on the gate line as bp's nfet
# meets bp on the line below, and its gate meets the bias_en line above.
set front [mirrored [concat \
    [pair {mpsa a1s vdd} {mnsa a1s vss} ap] \
    [pair {mppa ap vdd turned} {} bias_en] \
    [pair {mpid idle vdd} {mnid idle vss} bias_en]] [concat \
    [pair {mpsb b1s vdd} {mnsb b1s vss} bp] \
    [pair {} {mnpb bp vss} idle] \
    [pair {mpsw pr vdd} {} idle]]]

# Cross-coupled pair and clock rails, from the middle out. The
# cross-coupled gates take b1x and a1x, the halves of the gate channel's
# upper line, which cross over to b1 and a1 in the middle.
set chain [mirrored [concat \
    [pair {mpka a1 vdd} {mnka a1 vss} b1x] \
    [pair {mpcn cn vdd} {mncn cn vss} a1]] [concat \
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

# Rows and channels above the band, bottom to top
set cursor $res_top
channel ch1 {pr a1s|b1s ap|bp vss idle vdd}
set row1 $cursor
set cursor [expr {$cursor + [height $front_n]}]
channel ch2 {ap|bp {} vdd|idle bias_en}
set row2 $cursor
set cursor [expr {$cursor + [height $front_p]}]
# Keep an empty line between a1 and cn, which swing in opposite directions
channel ch3 {a1s|b1s idle|pr bias_en vdd a1|b1 {} cn|cp}
set row3 $cursor
set cursor [expr {$cursor + [height $chain_p]}]
channel ch4 {a1|b1 {} b1x|a1x}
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

# Resistor ends to their lines, and the feedback resistors' guard rings to
# ground on both sides
set high_a [expr {$band_y + double([lindex [dict get $size rfa] 1]) / $segments + 4.29}]
foreach x [list [lindex $ends_a 0] [lindex $ends_a end] [lindex $ends_b 0] [lindex $ends_b end]] net {ap a1s b1s bp} {
    stub $x $high_a ch1 $net
}
stub [lindex $ends_r 0] [expr {$band_y + double([lindex [dict get $size rpr] 1]) / $reference_segments + 4.29}] ch1 pr
stub [lindex $ends_r end] [expr {$band_y + 1.0}] c2 pg
foreach x [list $res_x [mirror $res_x]] {
    stub $x [expr {$high_a + 0.7}] ch1 vss
}

# Pre-amplifier risers: the drains up to the capacitors' line, side B
# mirrored, and the tail and bias nodes between their two channels
set drain_x [expr {[left [lindex $input_units 0 0]] - 0.6}]
riser pn $drain_x {c1 c2}
riser pp [mirror $drain_x] {c1 c2}
foreach x [list [left mpt_0] [mirror [left mpt_0]]] {
    riser pt $x {c1 c2}
}
riser pg [left mpm_0] {c1 c2}

# Inputs from the bottom edge, which faces the divider
riser inp $drain_x c0 0
riser inn [mirror $drain_x] c0 0

# Slicer risers, side A placed and side B mirrored
set ap_x [expr {$edge + $cap - 0.5}]
riser ap $ap_x ch1 [expr {$band_y + 4.0}]
riser bp [mirror $ap_x] ch1 [expr {$band_y + 4.0}]
foreach {net x channels} [list \
    ap [left mnsa_0] {ch1 ch2} \
    cn [right mpcn_0] {ch3 ch5 ch6}] {
    riser $net $x $channels
    riser [dict get $swap $net] [mirror $x] $channels
}

# First stages' drains to a1 and b1, and a1 and b1 on to the cross-coupled
# pair and the rail inverters
foreach {net first x} [list a1 a1s [right mnsa_0] b1 b1s [mirror [right mnsa_0]]] {
    foreach channel {ch1 ch3} {
        set y [dict get $track $channel,$first]
        via via2 $x $y
        touch $channel $first $x
    }
    riser $net $x ch3 [expr {[dict get $track ch1,$first] - 0.2}]
}
foreach x [list [right mpka_0] [mirror [right mpka_0]]] net {a1 b1} {
    riser $net $x {ch3 ch4 ch5}
}

# Parking and bias switches: idle from the idle inverter to side B's gate
# line and down to the off switch, bias_en down to the idle inverter's
# gates, vdd to side A's turned pfet, and pr from the reference switch
set park_x [left mnpb_0]
riser idle [left mnid_0] {ch1 ch3}
riser idle $park_x {ch1 ch2}
riser vdd [mirror $park_x] {ch2 ch3}
riser bias_en [expr {[left mnid_0] - 1.0}] {ch2 ch3}
riser pr [right mpsw_0] {ch1 ch3}

# Risers through the band, placed once every riser that they pass is
# drawn: idle down to the off switch, and the pre-amplifier's supplies in
# mirrored pairs. Each stands over the resistors, clear of the capacitors.
proc clear {want low high {mirrored 0} {from ""} {to ""}} {
    if {$from eq ""} {
        set from [expr {$::res_x + 0.6}]
        set to [expr {$::total - $::res_x - 0.6}]
    }
    for {set step 0} {$step < 400} {incr step} {
        foreach x [list [expr {$want + 0.1 * $step}] [expr {$want - 0.1 * $step}]] {
            if {$x < $from || $x > $to} {
                continue
            }
            set free 1
            foreach at [expr {$mirrored ? [list $x [mirror $x]] : [list $x]}] {
                foreach one $::risers {
                    lassign $one net x1 low1 high1
                    if {abs($at - $x1) < 0.7 && $low < $high1 + 0.3 && $low1 < $high + 0.3} {
                        set free 0
                    }
                }
            }
            if {$free} {
                return $x
            }
        }
    }
    error "clkbuf: no room for a riser near x [format %.2f $want]"
}
# idle keeps 2 um from the drain risers, beside which it would run for
# their whole length
set x [clear [left mpof_0] [expr {[dict get $track c1,idle] - 0.2}] [expr {[dict get $track ch1,idle] + 0.2}] 0 \
    [expr {$drain_x + 2.0}] [expr {[mirror $drain_x] - 2.0}]]
riser idle $x {c1 ch1}
set x [clear [expr {$middle - 6}] [expr {[dict get $track c1,vss] - 0.2}] [expr {[dict get $track ch1,vss] + 0.2}] 1]
foreach at [list $x [mirror $x]] {
    riser vss $at {c1 c2 ch1}
}
set x [clear [expr {$middle - 6}] [expr {[dict get $track c0,vdd] - 0.2}] [expr {[dict get $track ch1,vdd] + 0.2}] 1]
foreach at [list $x [mirror $x]] {
    riser vdd $at {c0 ch1}
}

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
    riser vdd $x {ch1 ch3 ch7}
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
    foreach channel {c0 c1 c2 ch1 ch2 ch3 ch4 ch5} {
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

# Mirror vdd's line beside ap in the slicer's gate channel with side B's
# idle line beside bp, so that ap and bp see the same neighbours
set vdd_xs [dict get $reach ch2,vdd]
foreach x [dict get $reach ch2,idle] {
    touch ch2 vdd [mirror $x]
}
foreach x $vdd_xs {
    touch ch2 idle [mirror $x]
}

# Mirror pr's line beside b1s in the slicer's lower channel onto side A, and
# in the upper channel give idle beside a1s and pr beside b1s each other's
# extent, so that a1s and b1s see the same neighbours
foreach x [dict get $reach ch1,pr] {
    touch ch1 pr [mirror $x]
}
set idle_xs [dict get $reach ch3,idle]
foreach x [dict get $reach ch3,pr] {
    touch ch3 idle [mirror $x]
}
foreach x $idle_xs {
    touch ch3 pr [mirror $x]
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

# Stop on stubs of different nets that meet, which happens where stubs
# from the rows on both sides of a channel share a column
set count [llength $stubs]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $stubs $i] net1 x1 low1 high1
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $stubs $j] net2 x2 low2 high2
        if {$net1 ne $net2 && abs($x1 - $x2) < 0.43 && $low1 < $high2 + 0.3 && $low2 < $high1 + 0.3} {
            error "clkbuf: stubs of $net1 and $net2 meet at x [format %.2f $x1] and [format %.2f $x2], y [format "%.2f to %.2f and %.2f to %.2f" $low1 $high1 $low2 $high2]"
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

# Ports: inp and inn on metal3 at the bottom edge, rail, en, gated and out
# on metal3 at the top edge, bias_en and clear_n on metal2 at the left edge
# (their lines reach the right edge too), and the supplies on their lines
proc pin {name layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}
pin inp metal3 $drain_x 0.3
pin inn metal3 [mirror $drain_x] 0.3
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
