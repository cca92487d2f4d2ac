# CML divider layout

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build layout cmldiv]
set gds [file join $root build gds cmldiv.gds]

# Start from an empty folder, because Magic reads a stale generated cell of
# the same name in place of a fresh one
file delete -force $work
file mkdir $work [file dirname $gds]
cd $work
puts "cmldiv: drawing in $work"

# Load the drawing helpers, in um
source [file join $root layout draw.tcl]

# Place a kit device with its boundary's lower left at x y
proc place {name device x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    set params [dict merge [sky130::sky130_fd_pr__${device}_defaults] $args]
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$params
}

# Run a metal1 stub from a terminal at x, y to the metal2 line at line_y;
# reach carries it on past the line, so the stubs of a matched pair have one
# length whichever of the pair's lines they end on
proc stub {x y line_y {reach ""}} {
    vline metal1 $x $y $line_y 0.26
    via via1 $x $line_y
    if {$reach ne ""} {
        vline metal1 $x $line_y $reach 0.26
    }
}

# Return how far a stub to net must reach to match its partner's line
proc reach {lines net} {
    set pairs {op on dop don}
    set index [lsearch $pairs $net]
    if {$index < 0} {
        return ""
    }
    set partner [lindex $pairs [expr {$index ^ 1}]]
    if {![dict exists $lines $partner]} {
        return ""
    }
    dict get $lines $partner
}

# Join a metal2 line to a metal3 riser
proc tap {x y} {
    via via2 $x $y
}

# Channel lines: a channel at base with its lines 0.6 um apart
proc lines {base names} {
    set result {}
    set y [expr {$base + 0.45}]
    foreach name $names {
        dict set result $name $y
        set y [expr {$y + 0.6}]
    }
    return $result
}

# Stack a channel or a row on the latch, from the running height
proc channel {names} {
    set result [lines $::level $names]
    set ::level [expr {$::level + 0.6 * [llength $names] + 0.3}]
    return $result
}

proc row {height} {
    set result $::level
    set ::level [expr {$::level + $height}]
    return $result
}

# Pitch of the abutted single-finger units
set unit 1.58

# Latch, drawn once and placed twice, the Q copy mirrored
load latch

# Side column risers (outer edge) and device area
set riser [dict create op 0.5 on 1.3 sn 2.1 hn 2.9 ts 3.7 vss 4.5]
set x0 5.4
set width 30.6

# Rows and channels, bottom to top. Every output line lies between two grounded lines, so op and on, and the
# other latch's outputs on the data gates, see the same neighbours.
set names [dict create \
    ch0 {ts vss} \
    ch1 {ibias ts sn hn} \
    ch2 {cka ckb sn hn vss1 op vss2 on vss3} \
    ch3 {vss1 dop vss2 don vss3 op vss4 on vss5} \
    ch4 {vdd}]
set level 0
set ch0 [channel [dict get $names ch0]]
set row0 [row 5.26]
set ch1 [channel [dict get $names ch1]]
set row1 [row 7.26]
set ch2 [channel [dict get $names ch2]]
set row2 [row 5.26]
set ch3 [channel [dict get $names ch3]]
set row3 [row 7.59]
set ch4 [channel [dict get $names ch4]]
set top $level

# Tail, 30 fingers of 4/0.5 with every gate contact on top
place tail nfet_01v8 $x0 $row0 w 4 l 0.5 nf 30 topc 1 botc 0 viagl 100
for {set k 0} {$k <= 30} {incr k} {
    set x [expr {$x0 + 0.57 + 0.79 * $k}]
    stub $x [expr {$row0 + 1.0}] [dict get $ch0 [expr {$k % 2 ? "ts" : "vss"}]]
}
rect metal1 [expr {$x0 + 0.735}] [expr {$row0 + 4.635}] [expr {$x0 + 24.105}] [expr {$row0 + 4.865}]
stub [expr {$x0 + 12.42}] [expr {$row0 + 4.75}] [dict get $ch1 ibias]

# Dummy units tie gate, source and drain to the guard ring beside them
proc dummy {name x y w side} {
    place $name nfet_01v8_lvt $x $y w $w l 0.15 nf 1 topc 1 botc 0 via$side 100
    set height [expr {$w + 1.26}]
    if {$side eq "gl"} {
        rect metal1 [expr {$x - 0.115}] [expr {$y + $height - 0.8}] [expr {$x + 1.125}] [expr {$y + $height - 0.395}]
    } else {
        rect metal1 [expr {$x + 0.455}] [expr {$y + $height - 0.8}] [expr {$x + 1.695}] [expr {$y + $height - 0.395}]
    }
}

# Active unit: source on the left strip, drain on the right, gate on top
proc active {name x y w source drain gate below above} {
    place $name nfet_01v8_lvt $x $y w $w l 0.15 nf 1 topc 1 botc 0
    set height [expr {$w + 1.26}]
    stub [expr {$x + 0.57}] [expr {$y + 1.0}] [dict get $below $source]
    set line [dict get $below $drain]
    set other [reach $below $drain]
    stub [expr {$x + 1.01}] [expr {$y + 1.0}] $line [expr {$other ne "" && $other < $line ? $other : ""}]
    set line [dict get $above $gate]
    set other [reach $above $gate]
    stub [expr {$x + 0.79}] [expr {$y + $height - 0.5}] $line [expr {$other ne "" && $other > $line ? $other : ""}]
}

# Clock pair, A B B A between dummies
# Each 12/0.15 device with two fingers is drawn as two single-finger units
# of 6/0.15, so the pair can be interleaved.
set x1 [expr {$x0 + 7.68}]
dummy ckd0 $x1 $row1 6 gl
set index 1
foreach kind {a b b a} {
    set x [expr {$x1 + $unit * $index}]
    set drain [expr {$kind eq "a" ? "sn" : "hn"}]
    active ck$kind$index $x $row1 6 ts $drain ck$kind $ch1 $ch2
    incr index
}
dummy ckd5 [expr {$x1 + $unit * 5}] $row1 6 gr

# Data and hold pairs, X Y Y X X Y Y X and U V V U between dummies
# The four-finger data devices and two-finger hold devices are drawn as
# single-finger units of 4/0.15, because the generator staggers the gate
# contacts of minimum-length fingers.
set x2 [expr {$x0 + 0.57}]
set pattern {d x y y x x y y x d u v v u d}
set roles {
    x {sn on don} y {sn op dop} u {hn on op} v {hn op on}
}
set index 0
foreach kind $pattern {
    set x [expr {$x2 + $unit * $index}]
    if {$kind eq "d"} {
        dummy dd$index $x $row2 4 [expr {$index == 14 ? "gr" : "gl"}]
    } else {
        lassign [dict get $roles $kind] source drain gate
        active d$kind$index $x $row2 4 $source $drain $gate $ch2 $ch3
    }
    incr index
}

# Loads, op on on op, 2.3 um of high-resistance poly each
set x3 [expr {$x0 + 3.39}]
set index 0
foreach net {op on on op} {
    set x [expr {$x3 + 2.54 * $index}]
    if {$index == 0} {
        place r$index res_high_po_1p41 $x $row3 l 2.3 viagl 100
    } else {
        place r$index res_high_po_1p41 $x $row3 l 2.3
    }
    stub [expr {$x + 1.27}] [expr {$row3 + 1.0}] [dict get $ch3 $net] [expr {$net eq "on" ? [dict get $ch3 op] : ""}]
    stub [expr {$x + 1.27}] [expr {$row3 + 6.6}] [dict get $ch4 vdd]
    incr index
}

# Channel lines start at their side risers; lines that leave the latch run
# to its inner edge for the level above
foreach channel {ch0 ch1 ch2 ch3 ch4} {
    foreach name [dict get $names $channel] {
        set y [dict get [set $channel] $name]
        set net [regsub {^vss[0-9]$} $name vss]
        set start [expr {[dict exists $riser $net] ? [dict get $riser $net] - 0.25 : $x0 - 0.3}]
        set inner [expr {$net in {ts sn hn} || ($channel eq "ch2" && $net in {op on vss})}]
        hline metal2 $y $start [expr {$inner ? $x0 + 24.5 : $width}]
        if {[dict exists $riser $net]} {
            tap [dict get $riser $net] $y
        }
    }
}

# Side risers
foreach {name from to} {ts ch0 ch1 sn ch1 ch2 hn ch1 ch2 op ch2 ch3 on ch2 ch3} {
    set y1 [dict get [set $from] $name]
    set y2 [dict get [set $to] $name]
    vline metal3 [dict get $riser $name] [expr {$y1 - 0.2}] [expr {$y2 + 0.2}]
}

# Ground riser, tied to each row's guard ring, runs on to the shields above
set ground [dict get $riser vss]
vline metal3 $ground [expr {[dict get $ch0 vss] - 0.2}] [expr {$top + 7.2}]
foreach {guard y} [list $x0 [expr {$row0 + 2.6}] $x1 [expr {$row1 + 3.6}] \
        $x2 [expr {$row2 + 2.6}] $x3 [expr {$row3 + 3.8}]] {
    via via1 $guard $y
    hline metal2 $y [expr {$ground - 0.2}] [expr {$guard + 0.13}]
    tap $ground $y
}
save latch
puts "cmldiv: latch drawn"

# Top cell
load cmldiv

set edge 1.2
set gap 14.8
set total [expr {2 * ($edge + $width) + $gap}]
set left [expr {$edge + $width}]
set right [expr {$left + $gap}]
set middle [expr {$total / 2}]

# Bias row hangs from the bias channel, so every top terminal is near it
set bias_top 29.5
# The clock track holds ckpi on the left and ckni on the right, and two short
# links cross the middle, so both clock nets see the same wiring
set chb [lines $bias_top {skip skip vss clock ckpi_link ckni_link vdd ibias}]
set chl [lines 0 {vcb}]
set base [expr {$bias_top + 5.1}]

# Latches, Q mirrored about the middle
box 0 0 0 0
getcell latch child 0 0 parent [um $edge] [um $base]
box 0 0 0 0
getcell latch h child 0 0 parent [um [expr {$total - $edge}]] [um $base]

# Mirror an x position of the I half into the Q half
proc mirror {x} {
    expr {$::total - $x}
}

# Lines shared by both latches run across the middle
foreach {channel name} {ch0 vss ch1 ibias ch4 vdd} {
    hline metal2 [expr {$base + [dict get [set $channel] $name]}] $left $right
}

# Middle risers, four in each half, each between two grounded risers
set slots {}
set shields {}
for {set index 0} {$index < 4} {incr index} {
    lappend slots [expr {$left + 1.4 + 1.6 * $index}]
}
for {set index 0} {$index <= 4} {incr index} {
    lappend shields [expr {$left + 0.6 + 1.6 * $index}]
}
set trunk_base [expr {$base + $top + 0.5}]
set edge_top [expr {$trunk_base + 7.2}]

# Clock lines go down to the bias channel: I takes ckpi on A, Q takes ckni
foreach {line slot tracks_i tracks_q} {
    cka 0 {clock ckpi_link} {clock ckni_link}
    ckb 1 {ckni_link} {ckpi_link}
} {
    set y [expr {$base + [dict get $ch2 $line]}]
    set x [lindex $slots $slot]
    foreach side {i q} tracks [list $tracks_i $tracks_q] {
        set position [expr {$side eq "i" ? $x : [mirror $x]}]
        set from [expr {$side eq "i" ? $left : $right}]
        hline metal2 $y $from $position
        tap $position $y
        vline metal3 $position [expr {[dict get $chb [lindex $tracks 0]] - 0.2}] [expr {$y + 0.2}]
        foreach track $tracks {
            tap $position [dict get $chb $track]
        }
    }
}

# Data and output lines go up to the trunks; the trunks close the cross
# connection between the latches
set outputs_i {op ip on in dop qp don qn}
set outputs_q {op qp on qn dop in don ip}
set output_risers {}
foreach {line net_i} $outputs_i {line_q net_q} $outputs_q slot {0 1 2 3} {
    set y [expr {$base + [dict get $ch3 $line]}]
    set x [lindex $slots $slot]
    hline metal2 $y $left $x
    tap $x $y
    vline metal3 $x [expr {$y - 0.2}] $edge_top
    lappend output_risers $x $net_i
    hline metal2 $y [mirror $x] $right
    tap [mirror $x] $y
    vline metal3 [mirror $x] [expr {$y - 0.2}] $edge_top
    lappend output_risers [mirror $x] $net_q
}

set shield_base [expr {$base + [dict get $ch3 vss1] - 0.2}]
foreach x $shields {
    vline metal3 $x $shield_base $edge_top
    vline metal3 [mirror $x] $shield_base $edge_top
}

# Bias and ground risers in the middle
set x [expr {$middle - 0.4}]
vline metal3 $x [expr {[dict get $chb ibias] - 0.2}] [expr {$base + [dict get $ch1 ibias] + 0.2}]
tap $x [dict get $chb ibias]
tap $x [expr {$base + [dict get $ch1 ibias]}]
set x [expr {$middle + 0.4}]
vline metal3 $x [expr {[dict get $chb vss] - 0.2}] [expr {$base + [dict get $ch0 vss] + 0.2}]
tap $x [dict get $chb vss]
tap $x [expr {$base + [dict get $ch0 vss]}]

# Supply risers at both edges
foreach x [list 0.6 [mirror 0.6]] {
    vline metal3 $x [expr {[dict get $chb vdd] - 0.2}] [expr {$base + [dict get $ch4 vdd] + 0.2}]
    tap $x [dict get $chb vdd]
    tap $x [expr {$base + [dict get $ch4 vdd]}]
}
hline metal2 [expr {$base + [dict get $ch4 vdd]}] 0.3 [expr {$total - 0.3}]

# Trunks, each between two grounded shields
set order {ip in qp qn}
set trunk_y {}
set ground_x [expr {$edge + [dict get $riser vss]}]
for {set index 0} {$index <= 4} {incr index} {
    set y [expr {$trunk_base + 0.2 + 1.6 * $index}]
    hline metal4 $y [expr {$ground_x - 0.2}] [expr {[mirror $ground_x] + 0.2}] 0.4
    foreach x [concat $ground_x [mirror $ground_x] $shields [lmap x $shields {mirror $x}]] {
        via via3 $x $y
    }
}
foreach net $order index {0 1 2 3} {
    set y [expr {$trunk_base + 1.0 + 1.6 * $index}]
    dict set trunk_y $net $y
    hline metal4 $y [expr {$ground_x + 0.8}] [expr {[mirror $ground_x] - 0.8}] 0.6
}
foreach {x net} $output_risers {
    via via3 $x [dict get $trunk_y $net]
}

# Buffer taps along the top edge: clk0, clk180 and feed over the I latch,
# clk90, clk270 and dummy mirrored over the Q latch
set span [expr {$left - $ground_x - 0.8}]
foreach pair {{ip in} {in ip} {ip in} {qp qn} {qn qp} {qp qn}} index {0 1 2 0 1 2} side {i i i q q q} {
    set x [expr {$ground_x + 0.8 + $span * ($index + 0.5) / 3}]
    if {$side eq "q"} {
        set x [mirror $x]
    }
    foreach net $pair offset {-0.5 0.5} {
        set position [expr {$x + $offset}]
        vline metal3 $position [expr {$trunk_base + 0.5}] $edge_top
        via via3 $position [dict get $trunk_y $net]
    }
}

# Bias channel lines
foreach name {vss vdd} {
    hline metal2 [dict get $chb $name] 0.3 [expr {$total - 0.3}]
}
set clock_y [dict get $chb clock]
set slot0 [lindex $slots 0]
set slot1 [lindex $slots 1]
hline metal2 $clock_y 14.9 [expr {$slot0 + 0.2}]
hline metal2 $clock_y [mirror [expr {$slot0 + 0.2}]] [mirror 14.9]
hline metal2 [dict get $chb ckpi_link] [expr {$slot0 - 0.2}] [expr {[mirror $slot1] + 0.2}]
hline metal2 [dict get $chb ckni_link] [expr {$slot1 - 0.2}] [expr {[mirror $slot0] + 0.2}]
hline metal2 [dict get $chb ibias] [expr {$middle - 0.6}] 43.0
hline metal2 [dict get $chl vcb] 1.0 [expr {$total - 1.0}]

# Coupling capacitors at both ends, bottom plates up to the clock lines
set cap_y [expr {$bias_top - 12.4}]
place ccp cap_mim_m3_1 1.5 $cap_y w 12 l 12
place ccn cap_mim_m3_1 [expr {$total - 1.5 - 13.86}] $cap_y w 12 l 12
foreach x [list [expr {1.5 + 13.61}] [expr {$total - 1.5 - 13.61}]] {
    vline metal3 $x [expr {$bias_top - 0.5}] [expr {$clock_y + 0.2}] 0.5
    tap $x $clock_y
}

# Resistor with its top terminal on a bias channel line and its bottom
# terminal on vcb
proc resistor {name kind x length line side} {
    set height [expr {$length + 5.29}]
    set y [expr {$::bias_top - $height}]
    place $name $kind $x $y l $length {*}[expr {$side eq "" ? "" : "via$side 100"}]
    stub [expr {$x + 1.27}] [expr {$y + $height - 1.0}] [dict get $::chb $line]
    stub [expr {$x + 1.27}] [expr {$y + 1.0}] [dict get $::chl vcb]
    if {$side ne ""} {
        set guard [expr {$side eq "gl" ? $x : $x + 2.54}]
        stub $guard [expr {$y + $height - 0.3}] [dict get $::chb vss]
    }
}

# Clock bias resistors beside the coupling capacitors
resistor rbp res_xhigh_po_1p41 16.2 10 clock gl
resistor rbn res_xhigh_po_1p41 [expr {$total - 16.2 - 2.54}] 10 clock gr

# Clock bias divider; rbot's top terminal is its ground end
resistor rtop res_xhigh_po_1p41 19.6 14 vdd gl
resistor rbot res_xhigh_po_1p41 23.0 23 vss gl

# vcb capacitor, top plate down to vcb, bottom plate up to ground
set x 26.0
set y [expr {$bias_top - 10.4}]
place cvcb cap_mim_m3_1 $x $y w 10 l 10
vline metal4 [expr {$x + 1.0}] [expr {[dict get $chl vcb] - 0.2}] [expr {$y + 1.0}] 1.0
via via3 [expr {$x + 1.0}] [expr {[dict get $chl vcb] + 0.5}]
rect metal3 [expr {$x + 0.8}] [expr {[dict get $chl vcb] - 0.2}] [expr {$x + 1.2}] [expr {[dict get $chl vcb] + 0.7}]
tap [expr {$x + 1.0}] [dict get $chl vcb]
vline metal3 [expr {$x + 11.61}] [expr {$bias_top - 0.5}] [expr {[dict get $chb vss] + 0.2}] 0.5
tap [expr {$x + 11.61}] [dict get $chb vss]

# Bias diode, two fingers of 4/0.5, gate and drain joined on top
set x 38.4
set y [expr {$bias_top - 5.26}]
place mbias nfet_01v8 $x $y w 4 l 0.5 nf 2 topc 1 botc 0 viagl 100 viagr 100
rect metal1 [expr {$x + 0.735}] [expr {$y + 4.635}] [expr {$x + 1.985}] [expr {$y + 4.865}]
rect metal1 [expr {$x + 1.245}] [expr {$y + 4.4}] [expr {$x + 1.475}] [expr {$y + 4.865}]
rect metal1 [expr {$x - 0.115}] [expr {$y + 0.1}] [expr {$x + 0.685}] [expr {$y + 0.5}]
rect metal1 [expr {$x + 2.035}] [expr {$y + 0.1}] [expr {$x + 2.835}] [expr {$y + 0.5}]
stub [expr {$x + 1.36}] [expr {$y + 4.75}] [dict get $chb ibias]
stub $x [expr {$y + 5.0}] [dict get $chb vss]

# Bias capacitor, top plate up to ibias, bottom plate up to ground
set x 41.7
set y [expr {$bias_top - 8.4}]
place cbias cap_mim_m3_1 $x $y w 8 l 8
vline metal4 [expr {$x + 1.0}] [expr {$y + 7.0}] [expr {[dict get $chb ibias] + 0.7}] 1.0
via via3 [expr {$x + 1.0}] [expr {[dict get $chb ibias] + 0.5}]
rect metal3 [expr {$x + 0.8}] [expr {[dict get $chb ibias] - 0.2}] [expr {$x + 1.2}] [expr {[dict get $chb ibias] + 0.7}]
tap [expr {$x + 1.0}] [dict get $chb ibias]
vline metal3 [expr {$x + 9.61}] [expr {$bias_top - 0.5}] [expr {[dict get $chb vss] + 0.2}] 0.5
tap [expr {$x + 9.61}] [dict get $chb vss]

# Ports
proc pin {name layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}
pin ckp metal4 [expr {1.5 + 6.2}] [expr {$cap_y + 6.2}]
pin ckn metal4 [expr {$total - 1.5 - 13.86 + 6.2}] [expr {$cap_y + 6.2}]
pin ibias metal2 $middle [dict get $chb ibias]
pin vdd metal2 $middle [dict get $chb vdd]
pin vss metal2 $middle [dict get $chb vss]
foreach net $order {
    pin $net metal4 $middle [dict get $trunk_y $net]
}

# Write the layout
save cmldiv
gds write $gds
puts "cmldiv: wrote $gds, [format %.1f $total] um wide"
quit -noprompt
