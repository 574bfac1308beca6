# Tiler: a ring of ring stages folded into two rows that share the VDD rail.
# Row 1 runs left to right from stage 0; row 2 is turned by 180 degrees, so its
# stages run right to left and abutment still joins Y to F and Y to R. The two
# turns are drawn at the row ends, over the end caps.

source [file join [file dirname [info script]] draw.tcl]

namespace eval tile {
    namespace import ::draw::*
    namespace upvar ::template \
        ring_stage_width w row_height h site_width site tapcap_sites tapcap \
        track_forward forward track_reverse reverse track_width track_wire \
        metal2_space metal2_space track_pitch pitch rail_width rail \
        nwell_overhang nwell_overhang

    # Turn wires stand one Metal2 space clear of the row-end stage, whose K
    # pins end on its edge; the forward turn runs outside the reverse one.
    variable inner [expr {$metal2_space + $track_wire / 2.0}]
    variable outer [expr {$inner + $pitch}]
    variable supply_join [expr {($inner + $outer) / 2.0}]
}

# Place a cell with its own origin at x y, or turned by 180 degrees about it.
proc tile::place {cell x y {turned 0}} {
    if {$turned} {
        getcell $cell 180 child 0 0 parent [format %.3f $x] [format %.3f $y]
    } else {
        getcell $cell child 0 0 parent [format %.3f $x] [format %.3f $y]
    }
}

# Via2 on a vertical Metal2 wire: the Metal2 pad runs along the wire.
proc tile::via2_on_vertical {x y {metal3_along x}} {
    set half [expr {$::draw::via / 2.0}]
    draw::pad m2 $x $y y
    draw::pad m3 $x $y $metal3_along
    rect via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Turn from row 1 to row 2 at one end. edge1 and edge2 are the row-end stage
# edges in rows 1 and 2, side is -1 at the left end and 1 at the right. The
# wires run on the tracks of each row and climb on Metal2 outside the stages.
proc tile::turn {edge1 edge2 side} {
    variable h
    variable forward
    variable reverse
    variable inner
    variable outer
    variable track_wire

    set forward2 [expr {2 * $h - $forward}]
    set reverse2 [expr {2 * $h - $reverse}]
    set x_inner [expr {$edge1 + $side * $inner}]
    set x_outer [expr {$edge1 + $side * $outer}]

    # forward turn: row 1 forward track, outer climb, row 2 forward track
    wire m2 $edge1 $forward $x_outer $forward $track_wire
    wire m2 $x_outer $forward $x_outer $forward2 $track_wire
    wire m2 $x_outer $forward2 $edge2 $forward2 $track_wire

    # reverse turn: row 1 reverse track, inner climb, row 2 reverse track
    wire m2 $edge1 $reverse $x_inner $reverse $track_wire
    wire m2 $x_inner $reverse $x_inner $reverse2 $track_wire
    wire m2 $x_inner $reverse2 $edge2 $reverse2 $track_wire
    return $x_inner
}

# Study ring of one stage kind: 17 stages in rows of 9 and 8, sw_tapcap at
# every row end, the two turns, VDD and VSS rails and an observation pin Y0
# on Metal3 at the left edge, tied to stage 0's Y.
proc tile::ring {name stage {stages 17} {row_length 9}} {
    variable w
    variable h
    variable site
    variable tapcap
    variable rail
    variable track_wire
    variable nwell_overhang
    variable supply_join

    set cap [expr {$tapcap * $site}]
    set second [expr {$stages - $row_length}]
    if {$second < 1 || $second > $row_length} {
        error "$stages stages do not fold into a first row of $row_length"
    }

    # Read the subcells from their GDS, read-only, so that the ring's GDS
    # copies them unchanged. Magic saves MASKHINTS_PSD into a .mag as an
    # empty property, so a ring built from the .mag files would lose the pSD
    # band that draw::start adds.
    drc off
    gds readonly true
    gds rescale false
    foreach cell [list $stage sw_tapcap] {
        gds read [file join $::gdsdir $cell.gds]
    }

    set ::draw::cell $name
    snap internal
    load $name -silent
    select top cell
    erase *

    # row 1, left to right from stage 0
    set right1 [expr {$row_length * $w}]
    place sw_tapcap [expr {-$cap}] 0
    for {set i 0} {$i < $row_length} {incr i} {
        place $stage [expr {$i * $w}] 0
    }
    place sw_tapcap $right1 0

    # row 2, turned and centred under row 1, so that both turns are as long
    set left2 [expr {($row_length - $second) * $w / 2.0}]
    set right2 [expr {$left2 + $second * $w}]
    place sw_tapcap $left2 [expr {2 * $h}] 1
    for {set j 0} {$j < $second} {incr j} {
        place $stage [expr {$right2 - $j * $w}] [expr {2 * $h}] 1
    }
    place sw_tapcap [expr {$right2 + $cap}] [expr {2 * $h}] 1

    # turns
    turn $right1 $right2 1
    set observed [turn 0 $left2 -1]

    # rails across the whole macro, the two VSS rails joined at the right end
    set r [expr {$rail / 2.0}]
    set left [expr {-$cap}]
    set right [expr {$right1 + $cap}]
    foreach y [list 0 $h [expr {2 * $h}]] {
        rect m1 $left [expr {$y - $r}] $right [expr {$y + $r}]
    }
    set x [expr {$right1 + $supply_join}]
    foreach y [list 0 [expr {2 * $h}]] {
        via1 $x $y x
        via2_on_vertical $x $y y
        # Metal2 between the vias stretched to its 0.144 um2 minimum area
        track $y [expr {$x - 0.35}] [expr {$x + 0.35}]
    }
    wire m3 $x 0 $x [expr {2 * $h}] $::template::metal3_width

    # observation pin: stage 0's Y, up from the reverse turn to Metal3
    set edge [expr {$left - $nwell_overhang}]
    via2_on_vertical $observed $h
    set t [expr {$track_wire / 2.0}]
    rect m3 $edge [expr {$h - $t}] [expr {$observed + 0.15}] [expr {$h + $t}]

    # ports
    label Y0 m3 $edge [expr {$h - $t}] [expr {$observed - 0.15}] [expr {$h + $t}] 1 output signal
    label VDD m1 $left [expr {$h - $r}] $right [expr {$h + $r}] 2 inout power
    label VSS m1 $left [expr {-$r}] $right $r 3 inout ground
    label VSS m1 $left [expr {2 * $h - $r}] $right [expr {2 * $h + $r}] 3 inout ground

    property LEFclass BLOCK
    return [draw::finish $::magdir $::gdsdir $::lefdir]
}
