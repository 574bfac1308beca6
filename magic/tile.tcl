source [file join [file dirname [info script]] draw.tcl]

namespace eval tile {
    namespace import ::draw::*
    namespace upvar ::template \
        ring_stage_width stage_width row_height row_height site_width site_width \
        tapcap_sites tapcap_sites track_forward forward track_reverse reverse \
        track_width track_wire metal2_space metal2_space track_pitch track_pitch \
        rail_width rail_width nwell_overhang nwell_overhang

    # Keep the turn wires one Metal2 space clear of the row-end stage, whose K
    # pins end on its edge. The forward turn runs outside the reverse one.
    variable inner [expr {$metal2_space + $track_wire / 2.0}]
    variable outer [expr {$inner + $track_pitch}]
    variable supply_join [expr {($inner + $outer) / 2.0}]
}

# place a cell, maybe turned
proc tile::place {cell x y {turned 0}} {
    if {$turned} {
        getcell $cell 180 child 0 0 parent [format %.3f $x] [format %.3f $y]
    } else {
        getcell $cell child 0 0 parent [format %.3f $x] [format %.3f $y]
    }
}

# Via2 on a vertical wire
proc tile::via2_on_vertical {x y {metal3_along x}} {
    set half [expr {$::draw::via / 2.0}]
    draw::pad m2 $x $y y
    draw::pad m3 $x $y $metal3_along
    rect via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# turn between the rows
proc tile::turn {edge1 edge2 side} {
    variable row_height
    variable forward
    variable reverse
    variable inner
    variable outer
    variable track_wire

    set forward2 [expr {2 * $row_height - $forward}]
    set reverse2 [expr {2 * $row_height - $reverse}]
    set x_inner [expr {$edge1 + $side * $inner}]
    set x_outer [expr {$edge1 + $side * $outer}]

    # forward turn, outer climb
    wire m2 $edge1 $forward $x_outer $forward $track_wire
    wire m2 $x_outer $forward $x_outer $forward2 $track_wire
    wire m2 $x_outer $forward2 $edge2 $forward2 $track_wire

    # reverse turn, inner climb
    wire m2 $edge1 $reverse $x_inner $reverse $track_wire
    wire m2 $x_inner $reverse $x_inner $reverse2 $track_wire
    wire m2 $x_inner $reverse2 $edge2 $reverse2 $track_wire
    return $x_inner
}

# study ring of one kind
proc tile::ring {name stage {stages 17} {row_length 9}} {
    variable stage_width
    variable row_height
    variable site_width
    variable tapcap_sites
    variable rail_width
    variable track_wire
    variable nwell_overhang
    variable supply_join

    set cap_width [expr {$tapcap_sites * $site_width}]
    set second_row [expr {$stages - $row_length}]
    if {$second_row < 1 || $second_row > $row_length} {
        error "$stages stages do not fold into a first row of $row_length"
    }

    # Read the subcells read-only from their GDS, so that the ring's GDS copies
    # them unchanged. Their .mag files would lose the pSD band that draw::start
    # adds, because Magic saves MASKHINTS_PSD there as an empty property.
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

    # row 1, from stage 0
    set right1 [expr {$row_length * $stage_width}]
    place sw_tapcap [expr {-$cap_width}] 0
    for {set i 0} {$i < $row_length} {incr i} {
        place $stage [expr {$i * $stage_width}] 0
    }
    place sw_tapcap $right1 0

    # Turn row 2 by 180 degrees, so that its stages run right to left and
    # abutment still joins Y to F and R. Centre it to the site below, so that
    # the tap contacts of both rows meet on the site grid under the shared
    # rail; the two turns then differ by at most half a site.
    set left2 [expr {floor(($row_length - $second_row) * $stage_width / 2.0 / $site_width + 1e-6) * $site_width}]
    set right2 [expr {$left2 + $second_row * $stage_width}]
    place sw_tapcap $left2 [expr {2 * $row_height}] 1
    for {set j 0} {$j < $second_row} {incr j} {
        place $stage [expr {$right2 - $j * $stage_width}] [expr {2 * $row_height}] 1
    }
    place sw_tapcap [expr {$right2 + $cap_width}] [expr {2 * $row_height}] 1

    # the two turns
    turn $right1 $right2 1
    set observed [turn 0 $left2 -1]

    # rails, VSS joined right
    set half_rail [expr {$rail_width / 2.0}]
    set left [expr {-$cap_width}]
    set right [expr {$right1 + $cap_width}]
    foreach y [list 0 $row_height [expr {2 * $row_height}]] {
        rect m1 $left [expr {$y - $half_rail}] $right [expr {$y + $half_rail}]
    }
    set x [expr {$right1 + $supply_join}]
    foreach y [list 0 [expr {2 * $row_height}]] {
        via1 $x $y x
        via2_on_vertical $x $y y
        # Metal2 patch, minimum area
        track $y [expr {$x - 0.35}] [expr {$x + 0.35}]
    }
    wire m3 $x 0 $x [expr {2 * $row_height}] $::template::metal3_width

    # Y0 from the reverse turn
    set edge [expr {$left - $nwell_overhang}]
    via2_on_vertical $observed $row_height
    set half_track [expr {$track_wire / 2.0}]
    rect m3 $edge [expr {$row_height - $half_track}] [expr {$observed + 0.15}] [expr {$row_height + $half_track}]

    # ring ports
    label Y0 m3 $edge [expr {$row_height - $half_track}] [expr {$observed - 0.15}] [expr {$row_height + $half_track}] 1 output signal
    label VDD m1 $left [expr {$row_height - $half_rail}] $right [expr {$row_height + $half_rail}] 2 inout power
    label VSS m1 $left [expr {-$half_rail}] $right $half_rail 3 inout ground
    label VSS m1 $left [expr {2 * $row_height - $half_rail}] $right [expr {2 * $row_height + $half_rail}] 3 inout ground

    property LEFclass BLOCK
    return [draw::finish $::magdir $::gdsdir $::lefdir]
}
