# ============================================================================
# bridge_core.tcl    bridge core drawn with the kit's generators
# ============================================================================

drc off
load bridge_core

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
# Coordinates are in um and snapped to the 5 nm grid.

proc on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc um {value} {
    return [format %.3fum [on_grid $value]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# The via generators measure the box with i2u, so they need internal units.
proc via {level x y} {
    set saved [units]
    units internal
    set cx [expr {round($x * 200.0)}]
    set cy [expr {round($y * 200.0)}]
    box [expr {$cx - 20}] [expr {$cy - 20}] [expr {$cx + 20}] [expr {$cy + 20}]
    sg13g2::via${level}_draw
    units {*}$saved
}

# Each device is made at its own spot and then moved, because two gencell
# calls at the same point keep only one instance.
set spare 0
proc place_device {name device parameters x y {turn 0}} {
    global spare
    box [um [expr {-3000.0 - 40.0 * $spare}]] [um -3000] [um [expr {-3000.0 - 40.0 * $spare}]] [um -3000]
    incr spare
    magic::gencell sg13g2::$device $name {*}$parameters
    select cell $name
    if {$turn} {
        rotate 90
    }
    lassign [select bbox] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 2.0}]
    set dy [expr {$y - ($y1 + $y2) / 2.0}]
    move [expr {$dx >= 0 ? "e" : "w"}] [um [expr {abs($dx)}]]
    move [expr {$dy >= 0 ? "n" : "s"}] [um [expr {abs($dy)}]]
    select clear
}

# ----------------------------------------------------------------------------
# Channel tracks
# ----------------------------------------------------------------------------
# Horizontal Metal3 tracks run below the arrays, one a net. Array pads come
# down to them in Metal2, switch pins come up in Metal4, so the two kinds of
# stub never meet. Tracks are 0.3 um on a 0.7 um pitch (Metal3 space 0.21).

set tracks {
    xbot ybot PX2 PX1 PX0 PY2 PY1 PY0 VT VSS X Y VDD local_a local_b
    TS0 TS1 TS2 S1 S2 S3 S4 J1 J2 J3 J4
}
set track_y [dict create]
set index 0
foreach name $tracks {
    dict set track_y $name [expr {-1.0 - 0.7 * $index}]
    incr index
}
set lowest [expr {-1.0 - 0.7 * ($index - 1)}]

set pins {}
proc pin {net track kind x y {width 0.3}} {
    global pins
    lappend pins [list $net $track $kind [on_grid $x] [on_grid $y] $width]
}

# ----------------------------------------------------------------------------
# Resistor arrays
# ----------------------------------------------------------------------------
# The ring's lower edge sits at y = 0. Offsets of pads and ring from the
# segment centre are those that the generator draws.

# rsil w 0.5: segment pitch 0.68, pad 0.36 x 0.29 at l/2 + 0.2, ring at l/2 + 1.13
# rhigh w 2: segment pitch 2.48, pad 1.86 x 0.37 at l/2 + 0.24, ring at l/2 + 1.21
set kinds {
    rsil  {pitch 0.68 pad_half_x 0.18 pad_half_y 0.145 pad_offset 0.20 ring_y 1.13 ring_x 1.03}
    rhigh {pitch 2.48 pad_half_x 0.93 pad_half_y 0.185 pad_offset 0.24 ring_y 1.21 ring_x 1.78}
}

set arrays [dict create]
proc resistor_array {name device length count x} {
    global arrays kinds
    set kind [dict get $kinds $device]
    set y [expr {$length / 2.0 + [dict get $kind ring_y]}]
    dict set arrays $name [dict merge $kind [dict create device $device length $length count $count x $x y $y]]
    # Resistor rings need 0.7 um to the body (EXTB.c); bar contacts fail CntB.h1.
    place_device $name $device [list w [expr {$device eq "rsil" ? 0.5 : 2}] l $length nx $count \
        bar 0 res_diff_spacing 0.7 end_spacing 0.7] $x $y
}

proc segment_x {name position} {
    global arrays
    set geometry [dict get $arrays $name]
    return [expr {[dict get $geometry x] + ($position - ([dict get $geometry count] - 1) / 2.0) * [dict get $geometry pitch]}]
}

proc pad_y {name side} {
    global arrays
    set geometry [dict get $arrays $name]
    set offset [expr {[dict get $geometry length] / 2.0 + [dict get $geometry pad_offset]}]
    return [expr {[dict get $geometry y] + ($side eq "top" ? $offset : -$offset)}]
}

# Two neighbouring pads joined by a Metal2 bar that covers both pads wholly
proc bar {name first side} {
    global arrays
    set geometry [dict get $arrays $name]
    set hx [dict get $geometry pad_half_x]
    set hy [dict get $geometry pad_half_y]
    set y [pad_y $name $side]
    rect m2 [expr {[segment_x $name $first] - $hx}] [expr {$y - $hy}] \
        [expr {[segment_x $name [expr {$first + 1}]] + $hx}] [expr {$y + $hy}]
}

# A pad that goes to a channel track
proc pad_pin {name position side net track} {
    global arrays
    set geometry [dict get $arrays $name]
    set width [expr {[dict get $geometry device] eq "rsil" ? 0.36 : 0.3}]
    pin $net $track pad [segment_x $name $position] [pad_y $name $side] $width
}

# Dummy pair at an end: joined on top, both bottoms on VSS
proc dummy_pair {name first} {
    bar $name $first top
    pad_pin $name $first bottom VSS VSS
    pad_pin $name [expr {$first + 1}] bottom VSS VSS
}

# Ring tie to VSS near the lower left corner. At 0.5 um from the ring's
# side its Metal1 clears the side (M1.b) and its 0.2 um stub the first pad.
proc ring_tie {name} {
    global arrays
    set geometry [dict get $arrays $name]
    set x [expr {[segment_x $name 0] - [dict get $geometry ring_x] + 0.5}]
    via 1 $x 0
    pin VSS VSS pad $x 0 0.2
}

# ----------------------------------------------------------------------------
# Rs: 12 segments of 214.5 um in one snake
# ----------------------------------------------------------------------------

set rs_x 10.0
resistor_array rs rsil 214.5 16 $rs_x
dummy_pair rs 0
dummy_pair rs 14
for {set r 0} {$r < 11} {incr r} {
    bar rs [expr {2 + $r}] [expr {$r % 2 == 0 ? "top" : "bottom"}]
}
pad_pin rs 2 bottom VDD VDD
pad_pin rs 13 bottom VT VT
ring_tie rs

# ----------------------------------------------------------------------------
# Rp: X and Y strings interdigitated
# ----------------------------------------------------------------------------
# Every Rp string is 56 segments of 189.3 um (base 42, trim 8, 4 and 2),
# so the binary trim steps stay exact with the end resistance included.
# An even count in every section puts each tap on the lower side.
# Pair k holds one X and one Y segment of the same kind, in the order
# XY YX XY, and both strings run left to right: VT to X, VSS to Y. The
# trim segments share the right end of the array.

# Array x is its centre. Half widths to the ring's outer edge are
# (count - 1) / 2 pitches plus ring_x: 6.13 um for Rs, 40.13 um for Rp and
# 99.74 um for the rhigh array. Rings stand 3 um apart.
set rp_x [expr {$rs_x + 6.13 + 3.0 + 40.13}]
resistor_array rp rsil 189.3 116 $rp_x
dummy_pair rp 0
dummy_pair rp 114

# Top joins on two tracks above the array
set top_base [expr {2.0 * [dict get $arrays rp y] + 1.0}]
dict set track_y xtop $top_base
dict set track_y ytop [expr {$top_base + 0.7}]

proc rp_position {chain k} {
    set first [expr {2 + 2 * $k}]
    if {($k % 2 == 0) == ($chain eq "x")} {
        return $first
    }
    return [expr {$first + 1}]
}

set taps {41 2 49 1 53 0}
foreach chain {x y} {
    set upper [string toupper $chain]
    set start [expr {$chain eq "x" ? "VT" : "VSS"}]
    pad_pin rp [rp_position $chain 0] bottom $start $start
    pad_pin rp [rp_position $chain 55] bottom $upper $upper
    for {set k 0} {$k < 55} {incr k} {
        set here [rp_position $chain $k]
        set next [rp_position $chain [expr {$k + 1}]]
        if {$k % 2 == 0} {
            set net ${chain}top$k
            set track ${chain}top
            set side top
        } elseif {[dict exists $taps $k]} {
            set net P$upper[dict get $taps $k]
            set track $net
            set side bottom
        } else {
            set net ${chain}bot$k
            set track ${chain}bot
            set side bottom
        }
        pad_pin rp $here $side $net $track
        pad_pin rp $next $side $net $track
    }
}
ring_tie rp

# ----------------------------------------------------------------------------
# rhigh array: Rn and DAC units in common centroid
# ----------------------------------------------------------------------------
# 19 unit slots of 4 segments of 130.5 um, with a dummy pair at each end.
# Four segments bring both ends of a unit down and add 0.07 % of end
# resistance.
# Each group has its centroid on the centre slot, which is a dummy unit.
# A and B of a tap sit side by side with their join switch between them.

set rh_x [expr {$rp_x + 40.13 + 3.0 + 99.74}]
resistor_array rh rhigh 130.5 80 $rh_x
dummy_pair rh 0
dummy_pair rh 78
ring_tie rh

set slots {NX1 NY1 A1 B1 NY2 NX2 A3 B3 NX3 D NY3 B4 A4 NY4 NX4 B2 A2 NY5 NX5}

# ----------------------------------------------------------------------------
# Switches
# ----------------------------------------------------------------------------
# Switches are turned by 90 degrees so that source, drain and gate each leave
# upwards as one Metal2 strap. With drain and source vias at opposite ends
# (viadrn +40, viasrc -40) the drain vias lie on the left and the source vias
# on the right. The strap edges are the generator's via edges.

set switch_row [expr {$lowest - 4.0}]

proc track_for {net} {
    if {[regexp {^(NX|NY|DA)[0-9]$} $net]} {
        return local_a
    }
    if {[regexp {^DB[0-9]$} $net]} {
        return local_b
    }
    return $net
}

proc transistor {name w nf x left right gate} {
    global switch_row
    # Gates joined on both ends (M1.b, M2.d at the gate pads)
    place_device $name sg13_lv_nmos [list w $w l 0.13 nf $nf conn_gates 1 viadrn +40 viasrc -40] \
        $x $switch_row 1
    set y $switch_row
    set reach [expr {$nf * 0.255}]
    set top [expr {$y + $reach + 0.9}]

    # Via column: 40 % of the contact length, 0.045 um of Metal2 past each end
    set span [expr {max(0.4 * ($w - 0.3625), 0.19)}]
    set outer [expr {$w / 2.0 - 0.235}]
    set inner [expr {max($w / 2.0 - 0.325 - $span, 0.25)}]
    rect m2 [expr {$x - $outer}] [expr {$y - $reach - 0.1}] [expr {$x - $inner}] [expr {$top + 0.2}]
    rect m2 [expr {$x + $inner}] [expr {$y - $reach - 0.1}] [expr {$x + $outer}] [expr {$top + 0.2}]
    pin $left [track_for $left] switch [expr {$x - ($outer + $inner) / 2.0}] $top
    pin $right [track_for $right] switch [expr {$x + ($outer + $inner) / 2.0}] $top

    # Gate bar on the right, covered wholly
    set gate_x [expr {$x + $w / 2.0 + 0.22}]
    rect m2 [expr {$gate_x - 0.145}] [expr {$y - $reach}] [expr {$gate_x + 0.145}] [expr {$y + $reach}]
    pin $gate $gate switch $gate_x $y
}

# Trim switches under the right end of Rp
set trims {
    MTX2 PX2 PX1 TS2
    MTX1 PX1 PX0 TS1
    MTX0 PX0 X   TS0
    MTY0 Y   PY0 TS0
    MTY1 PY0 PY1 TS1
    MTY2 PY1 PY2 TS2
}
set j 0
foreach {name left right gate} $trims {
    # 20 um in 4 fingers of 5 um: 0.2 % of Rp at slow_cold
    transistor $name 5 4 [expr {$rp_x + 36.0 - 7.0 * $j}] $left $right $gate
    incr j
}

# Units, each with its switch under its second terminal. DAC and dummy
# switches are 4 um in 2 fingers, as in the schematic.
set s 0
foreach unit $slots {
    set first [expr {2 + 4 * $s}]
    set centre [expr {([segment_x rh $first] + [segment_x rh [expr {$first + 3}]]) / 2.0}]
    bar rh $first top
    bar rh [expr {$first + 1}] bottom
    bar rh [expr {$first + 2}] top
    set number [string index $unit end]
    switch -glob -- $unit {
        NX* {
            set ends [list VSS VSS NX$number local_a]
            transistor MDX$number 2 2 [expr {$centre + 2.5}] X NX$number VDD
        }
        NY* {
            set ends [list VT VT NY$number local_a]
            transistor MDY$number 2 2 [expr {$centre + 2.5}] NY$number Y VDD
        }
        A* {
            set ends [list VT VT DA$number local_a]
            transistor MSA$number 2 2 [expr {$centre + 2.5}] DA$number X S$number
            transistor MJ$number 2 2 [expr {$centre - 2.5}] DA$number DB$number J$number
        }
        B* {
            set ends [list VSS VSS DB$number local_b]
            transistor MSB$number 2 2 [expr {$centre + 2.5}] Y DB$number S$number
        }
        default {
            set ends [list VSS VSS VSS VSS]
        }
    }
    lassign $ends net1 track1 net2 track2
    pad_pin rh $first bottom $net1 $track1
    pad_pin rh [expr {$first + 3}] bottom $net2 $track2
    incr s
}

# ----------------------------------------------------------------------------
# Substrate tie under the switches
# ----------------------------------------------------------------------------
# The resistor rings are over 20 um from the switches (LU.b), so a tap strip
# runs under the switch row, tied to VSS at every gap between switches.

set tap_y [expr {$switch_row - 3.0}]
# from under the left end of Rp to under the right end of the rhigh array
set tap_left [expr {$rp_x - 40.0}]
set tap_right [expr {$rh_x + 99.0}]
rect psubdiff $tap_left [expr {$tap_y - 0.3}] $tap_right [expr {$tap_y + 0.3}]
rect psc [expr {$tap_left + 0.1}] [expr {$tap_y - 0.1}] [expr {$tap_right - 0.1}] [expr {$tap_y + 0.1}]
set ties {}
for {set j 0} {$j < 5} {incr j} {
    lappend ties [expr {$rp_x + 32.5 - 7.0 * $j}]
}
for {set s 0} {$s <= [llength $slots]} {incr s} {
    lappend ties [expr {[segment_x rh [expr {2 + 4 * $s}]] - 1.24}]
}
foreach x $ties {
    via 1 $x $tap_y
    rect m2 [expr {$x - 0.2}] [expr {$tap_y - 0.2}] [expr {$x + 0.2}] [expr {$tap_y + 0.2}]
    pin VSS VSS switch $x $tap_y
}

# ----------------------------------------------------------------------------
# Stubs and tracks
# ----------------------------------------------------------------------------
# Wires run 0.2 um past each via centre, which covers the via's own metal.

set spans [dict create]
foreach entry $pins {
    lassign $entry net track kind x y width
    set ty [dict get $track_y $track]
    if {$kind eq "pad"} {
        rect m2 [expr {$x - $width / 2.0}] [expr {min($y, $ty - 0.2)}] \
            [expr {$x + $width / 2.0}] [expr {max($y, $ty + 0.2)}]
        via 2 $x $ty
    } else {
        # Switch pin: stacked vias to Metal4, with 0.16 um2 of Metal3 (area rule)
        via 2 $x $y
        via 3 $x $y
        rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect m4 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$ty + 0.2}]
        via 3 $x $ty
    }
    dict lappend spans $net [list $x $ty]
}

# A track with one pin is drawn 1 um long for the Metal3 area rule.
dict for {net points} $spans {
    set xs [lsort -real [lmap point $points {lindex $point 0}]]
    set ty [lindex $points 0 1]
    set left [expr {[lindex $xs 0] - 0.2}]
    set right [expr {max([lindex $xs end] + 0.2, $left + 1.0)}]
    rect m3 $left [expr {$ty - 0.15}] $right [expr {$ty + 0.15}]
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

foreach net {VDD VSS X Y TS0 TS1 TS2 S1 S2 S3 S4 J1 J2 J3 J4 VT} {
    set xs [lsort -real [lmap point [dict get $spans $net] {lindex $point 0}]]
    set ty [dict get $track_y $net]
    box [um [lindex $xs 0]] [um [expr {$ty - 0.1}]] [um [expr {[lindex $xs 0] + 0.2}]] [um [expr {$ty + 0.1}]]
    label $net c m3
    select area label
    port make
    select clear
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
gds write bridge_core.gds
quit -noprompt
