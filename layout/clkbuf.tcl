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
# entry a|b holds two nets on the two halves of the cell
set cursor 0
set track {}
set reach {}
set pads {}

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

# Metal3 riser through the channels that a net uses, from low if given
proc riser {net x channels {low ""}} {
    set ys {}
    foreach channel $channels {
        set y [dict get $::track $channel,$net]
        lappend ys $y
        via via2 $x $y
        touch $channel $net $x
    }
    set bottom [expr {$low eq "" ? [tcl::mathfunc::min {*}$ys] - 0.2 : $low}]
    vline metal3 $x $bottom [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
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
# columns of two abutting units of unequal height collide.
proc row {units x y dir below above} {
    set x0 $x
    set first 1
    set count [llength $units]
    foreach spec $units {
        lassign $spec name device w l left right gate
        set last [expr {[incr count -1] == 0}]
        lassign [unit $name $device $w $l $x $y $dir $below $above $left $right $gate $first $last] width height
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

# Mirror a list of units for the B side: reverse the order, swap the
# strips, the dummies' ring sides and the nets of the two sides
set swap {xa xb ya yb sa sb a1 b1 a1x b1x cn cp ap an gl gr}
foreach {a b} $swap {
    dict set swap $b $a
}
proc flip {units} {
    set result {}
    foreach spec [lreverse $units] {
        lassign $spec name device w l left right gate
        set nets {}
        foreach net [list $right $left $gate] {
            lappend nets [expr {[dict exists $::swap $net] ? [dict get $::swap $net] : $net}]
        }
        lappend result [list ${name}_b $device $w $l {*}$nets]
    }
    return $result
}

# ---------------------------------------------------------------------------
load clkbuf

# Cell width from the bottom band: capacitors at the corners, the bias
# resistors between them
set edge 0.6
set cap 8.86
set segment 2.54
set band_y 0.6
set total [expr {2 * ($edge + $cap + 0.4) + 8 * $segment}]
set middle [expr {$total / 2}]

# Coupling capacitors, inp and inn on metal4 at the bottom edge
place ccp cap_mim_m3_1 $edge $band_y w 7 l 7
place ccn cap_mim_m3_1 [expr {$total - $edge - $cap}] $band_y w 7 l 7
select cell ccn
sideways
select clear
set plate_x [expr {$edge + 3.7}]
set plate_y [expr {$band_y + 4.4}]
foreach x [list $plate_x [mirror $plate_x]] {
    vline metal4 $x 0 $plate_y 1.0
}

# Bias resistors in pairs of series segments joined at the bottom: Rbp,
# Rtop, Rbot and Rbn, the outer pairs mirrored
set res_x [expr {$edge + $cap + 0.4}]
set tops {ap vb vb vdd vss vb vb an}
set lengths {20 20 16 16 20 20 20 20}
set names {rbp1 rbp2 rtop1 rtop2 rbot1 rbot2 rbn2 rbn1}
set res_top 0
for {set index 0} {$index < 8} {incr index} {
    set x [expr {$res_x + $segment * $index}]
    set length [lindex $lengths $index]
    set extra [expr {$index == 0 ? "viagl 100 grc 0" : ($index == 7 ? "" : "grc 0")}]
    place [lindex $names $index] res_xhigh_po_1p41 $x $band_y l $length {*}$extra
    set res_top [expr {max($res_top, $band_y + $length + 5.29)}]
}
for {set index 0} {$index < 8} {incr index 2} {
    set x [expr {$res_x + $segment * $index + 1.27}]
    hline metal1 [expr {$band_y + 1.0}] [expr {$x - 0.13}] [expr {$x + $segment + 0.13}] 0.4
}

# Slicer pairs A1 A2 A2 A1 and B1 B2 B2 B1 between dummies, with the tails
# at the ends. Each 6/0.3 input device is drawn as two units of 3/0.3 and
# each 8/0.3 load as two units of 4/0.3, so the halves can be interleaved,
# and each 20/0.3 tail as four units of 5/0.3, so the row stays low.
set half {
    {mta_0 nfet_01v8 5 0.3 vss sa vb}
    {mta_1 nfet_01v8 5 0.3 sa vss vb}
    {mta_2 nfet_01v8 5 0.3 vss sa vb}
    {mta_3 nfet_01v8 5 0.3 sa vss vb}
    {mda0 nfet_01v8 3 0.3 vss vss gl}
    {mna1_0 nfet_01v8 3 0.3 sa xa ap}
    {mna2_0 nfet_01v8 3 0.3 sa ya an}
    {mna2_1 nfet_01v8 3 0.3 sa ya an}
    {mna1_1 nfet_01v8 3 0.3 sa xa ap}
}
set inputs [concat $half {{mdm nfet_01v8 3 0.3 vss vss gm}} [flip $half]]

set half {
    {mpda0 pfet_01v8 4 0.3 vdd vdd gl}
    {mpa1_0 pfet_01v8 4 0.3 vdd xa xa}
    {mpa2_0 pfet_01v8 4 0.3 vdd ya xa}
    {mpa2_1 pfet_01v8 4 0.3 vdd ya xa}
    {mpa1_1 pfet_01v8 4 0.3 vdd xa xa}
}
set loads [concat $half {{mpdm pfet_01v8 4 0.3 vdd vdd gm}} [flip $half]]

# Square-up inverters, cross-coupled pair and clock rails, A side on the
# left and a dummy between the sides. The cross-coupled gates take b1x and
# a1x, the halves of the gate channel's outer line, which cross over to b1
# and a1 in the middle. The 16 um pfets are four units of 4 um and the 8 um
# nfets four units of 2 um, so each nfet's gate stub lines up with the gate
# stub of the same net on the pfet below.
set half {
    {mpqa1_0 pfet_01v8 4 0.15 vdd a1 ya}
    {mpqa1_1 pfet_01v8 4 0.15 a1 vdd ya}
    {mpqa1_2 pfet_01v8 4 0.15 vdd a1 ya}
    {mpqa1_3 pfet_01v8 4 0.15 a1 vdd ya}
    {mpka pfet_01v8 1 0.15 vdd a1 b1x}
    {mpcp_0 pfet_01v8 4 0.15 vdd cp a1}
    {mpcp_1 pfet_01v8 4 0.15 cp vdd a1}
    {mpcp_2 pfet_01v8 4 0.15 vdd cp a1}
    {mpcp_3 pfet_01v8 4 0.15 cp vdd a1}
}
set chain_p [concat $half {{mpdc pfet_01v8 1 0.15 vdd vdd gm}} [flip $half]]
set half {
    {mnqa1_0 nfet_01v8 2 0.15 vss a1 ya}
    {mnqa1_1 nfet_01v8 2 0.15 a1 vss ya}
    {mnqa1_2 nfet_01v8 2 0.15 vss a1 ya}
    {mnqa1_3 nfet_01v8 2 0.15 a1 vss ya}
    {mnka nfet_01v8 0.5 0.15 vss a1 b1x}
    {mncp_0 nfet_01v8 2 0.15 vss cp a1}
    {mncp_1 nfet_01v8 2 0.15 cp vss a1}
    {mncp_2 nfet_01v8 2 0.15 vss cp a1}
    {mncp_3 nfet_01v8 2 0.15 cp vss a1}
}
set chain_n [concat $half {{mndc nfet_01v8 0.5 0.15 vss vss gm}} [flip $half]]

# Gate latch, AND and driver in columns of one pfet unit over one nfet unit
# of the same gate net, with the clock gates in the middle under the clock
# risers. Wide devices are split into units of 5 um or less, so the rows
# stay low.
set logic_n {
    {mndrv_0 nfet_01v8 2.5 0.15 vss out nd}
    {mndrv_1 nfet_01v8 2.5 0.15 out vss nd}
    {mndrv_2 nfet_01v8 2.5 0.15 vss out nd}
    {mndrv_3 nfet_01v8 2.5 0.15 out vss nd}
    {mnnd2_0 nfet_01v8 4.5 0.15 vss k en_out}
    {mnnd2_1 nfet_01v8 4.5 0.15 k vss en_out}
    {mnnd1_0 nfet_01v8 4.5 0.15 nd k cp}
    {mnnd1_1 nfet_01v8 4.5 0.15 k nd cp}
    {mntf nfet_01v8 0.42 0.15 en_out s cp}
    {mnti nfet_01v8 2.52 0.15 en_in s cn}
    {mng1_0 nfet_01v8 5 0.15 g gated s}
    {mng1_1 nfet_01v8 5 0.15 gated g s}
    {mng2_0 nfet_01v8 5 0.15 g vss clear_n}
    {mng2_1 nfet_01v8 5 0.15 vss g clear_n}
    {mno_0 nfet_01v8 2 0.15 vss en_out gated}
    {mno_1 nfet_01v8 2 0.15 en_out vss gated}
    {mno_2 nfet_01v8 2 0.15 vss en_out gated}
    {mno_3 nfet_01v8 2 0.15 en_out vss gated}
}
set logic_p {
    {mpdrv_0 pfet_01v8 5 0.15 vdd out nd}
    {mpdrv_1 pfet_01v8 5 0.15 out vdd nd}
    {mpdrv_2 pfet_01v8 5 0.15 vdd out nd}
    {mpdrv_3 pfet_01v8 5 0.15 out vdd nd}
    {mpnd2_0 pfet_01v8 5 0.15 vdd nd en_out}
    {mpnd2_1 pfet_01v8 5 0.15 nd vdd en_out}
    {mpnd1_0 pfet_01v8 5 0.15 vdd nd cp}
    {mpnd1_1 pfet_01v8 5 0.15 nd vdd cp}
    {mpti pfet_01v8 5.04 0.15 en_in s cp}
    {mptf pfet_01v8 0.84 0.15 en_out s cn}
    {mpg1_0 pfet_01v8 4 0.15 vdd gated s}
    {mpg1_1 pfet_01v8 4 0.15 gated vdd s}
    {mpg2_0 pfet_01v8 4 0.15 vdd gated clear_n}
    {mpg2_1 pfet_01v8 4 0.15 gated vdd clear_n}
    {mpo_0 pfet_01v8 4 0.15 vdd en_out gated}
    {mpo_1 pfet_01v8 4 0.15 en_out vdd gated}
    {mpo_2 pfet_01v8 4 0.15 vdd en_out gated}
    {mpo_3 pfet_01v8 4 0.15 en_out vdd gated}
}

# Rows and channels, bottom to top
set cursor $res_top
channel ch1 {ap|an vb vdd vss xa|xb sa|sb ya|yb}
set row1 $cursor
set cursor [expr {$cursor + [height $inputs]}]
channel ch2 {vb ap an xa|xb vdd ya|yb}
set row2 $cursor
set cursor [expr {$cursor + [height $loads]}]
channel ch3 {xa|xb vdd a1|b1 cp|cn}
set row3 $cursor
set cursor [expr {$cursor + [height $chain_p]}]
# Leave an empty track between a1 and b1 and the cross-coupled gate lines,
# because lines of the two sides swing in opposite directions
channel ch4 {ya|yb a1|b1 {} b1x|a1x}
set row4 $cursor
set cursor [expr {$cursor + [height $chain_n]}]
channel ch5 {a1|b1 cp|cn vss en_out out|k|s|g nd|en_in|gated}
set row5 $cursor
set cursor [expr {$cursor + [height $logic_n]}]
channel ch6 {gated cp s cn en_out clear_n nd}
set row6 $cursor
set cursor [expr {$cursor + [height $logic_p]}]
channel ch7 {vdd out|nd|gated s en_in en_out}
set top [expr {$cursor + 0.3}]

# Transistor rows, each centred
row $inputs [expr {$middle - [span $inputs] / 2}] $row1 up ch1 ch2
row $loads [expr {$middle - [span $loads] / 2}] $row2 up ch2 ch3
set chain_x [expr {$middle - [span $chain_p] / 2}]
row $chain_p $chain_x $row3 up ch3 ch4
row $chain_n $chain_x $row4 down ch4 ch5
set logic_x [expr {$middle - [span $logic_p] / 2}]
row $logic_n $logic_x $row5 up ch5 ch6
row $logic_p $logic_x $row6 down ch6 ch7
puts "clkbuf: transistor rows placed"

# Resistor tops to the bias channel, and the guard ring to ground
for {set index 0} {$index < 8} {incr index} {
    set x [expr {$res_x + $segment * $index}]
    set length [lindex $lengths $index]
    stub [expr {$x + 1.27}] [expr {$band_y + $length + 4.29}] ch1 [lindex $tops $index]
}
stub $res_x [expr {$band_y + [lindex $lengths 0] + 4.99}] ch1 vss

# Feedback resistors beside the loads, from ya in the loads' channel to a1
# in the channel above, with the upper contact on the a1 line, and their
# guard rings up to ground
set length 2
set res_height [expr {$length + 5.29}]
set y [expr {[dict get $track ch3,a1] - $res_height + 1.0}]
set x [expr {$middle - [span $chain_p] / 2 - 1.0 - $segment}]
place rfa res_xhigh_po_1p41 $x $y l $length viagl 100
place rfb res_xhigh_po_1p41 [mirror [expr {$x + $segment}]] $y l $length viagr 100
foreach {x1 near far guard} [list [expr {$x + 1.27}] ya a1 $x [mirror [expr {$x + 1.27}]] yb b1 [mirror $x]] {
    stub $x1 [expr {$y + 1.0}] ch2 $near
    stub $x1 [expr {$y + $res_height - 1.0}] ch3 $far
    stub $guard [expr {$y + $res_height - 0.3}] ch5 vss
}

# Signal risers beside their devices, A side left of the middle and
# mirrored for B. Those of successive stages are kept over 1.3 um apart.
foreach {net offset channels} {
    xa 6.0 {ch1 ch2 ch3} a1 6.72 {ch3 ch4 ch5} ya 4.17 {ch1 ch2 ch4}
    cp 2.94 {ch3 ch5 ch6}
} {
    riser $net [expr {$middle - $offset}] $channels
    riser [dict get $swap $net] [expr {$middle + $offset}] $channels
}

# Cross a1 over to the outer gate line on metal3 and b1 to the inner one on
# metal1, in the gap over the middle dummies
set inner [dict get $track ch4,a1]
set outer [dict get $track ch4,a1x]
via via2 $middle $inner
via via2 $middle $outer
vline metal3 $middle $inner $outer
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

# Input and bias risers
set ap_x [expr {$edge + $cap - 0.5}]
riser ap $ap_x {ch1 ch2} [expr {$band_y + 4.0}]
riser an [mirror $ap_x] {ch1 ch2} [expr {$band_y + 4.0}]
riser vb $middle {ch1 ch2}

# Supply risers at both edges
foreach x [list 0.5 [mirror 0.5]] {
    riser vss $x {ch1 ch5}
}
foreach x [list 1.3 [mirror 1.3]] {
    riser vdd $x {ch1 ch2 ch3 ch7}
}

# Logic risers over the logic rows, each gate's input and output apart
foreach {net offset channels} {
    out 1.58 {ch5 ch7} nd 6.2 {ch5 ch6 ch7} en_out 15.8 {ch5 ch6 ch7}
    en_in 12.6 {ch5 ch7} s 14.4 {ch5 ch6 ch7} gated 19.0 {ch5 ch6 ch7}
} {
    riser $net [expr {$logic_x + $offset}] $channels
}

# Enable lines out to the sides, for buffers placed in a chain, and the
# clear line out beside en_in
touch ch7 en_in 0
touch ch7 en_out $total
touch ch6 clear_n 0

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

# Output riser up to the top edge
set out_x [expr {$logic_x + 1.58}]
vline metal3 $out_x [dict get $track ch7,out] $top

# Ports
proc pin {name layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}
pin inp metal4 $plate_x 0.3
pin inn metal4 [mirror $plate_x] 0.3
pin out metal3 $out_x [expr {$top - 0.3}]
pin en_in metal2 0.3 [dict get $track ch7,en_in]
pin en_out metal2 [expr {$total - 0.3}] [dict get $track ch7,en_out]
pin clear_n metal2 0.3 [dict get $track ch6,clear_n]
pin gated metal2 [expr {$logic_x + 19.0}] [dict get $track ch7,gated]
pin vdd metal2 $middle [dict get $track ch1,vdd]
pin vss metal2 $middle [dict get $track ch5,vss]

# Write the layout
save clkbuf
gds write $gds
puts "clkbuf: wrote $gds, [format %.1f $total] by [format %.1f $top] um"
quit -noprompt
