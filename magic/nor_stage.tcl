source [file join [file dirname [info script]] draw.tcl]

namespace eval nor_stage {
    namespace import ::draw::*
    namespace upvar ::template \
        ring_stage_width width row_height height gate_contact_y gate_contact_y \
        ndiff_bottom ndiff_bottom track_forward forward track_reverse reverse \
        track_ks ks track_kz kz

    # Metal2 lanes inside the cell
    variable lane_zb 0.84
    variable lane_rb 1.68
    variable lane_fb 2.10
    variable lane_yb 2.94

    # contact rows, from each rail
    variable n_contacts {0.63 0.97}
    variable p_top 3.30
    variable p_contacts {3.15 2.70}

    # wire levels between the strips
    variable low_wire 1.02
    variable high_wire 2.30
}

# item centres along a strip
proc nor_stage::places {start items} {
    set x [expr {$start + 0.07}]
    set places {}
    set previous ""
    foreach item $items {
        if {$item eq "c"} {
            if {$previous eq "g"} {set x [expr {$x + 0.11}]}
            lappend places [expr {$x + 0.08}]
            set x [expr {$x + 0.16}]
        } else {
            set x [expr {$x + 0.11}]
            lappend places [expr {$x + 0.065}]
            set x [expr {$x + 0.13}]
        }
        set previous $item
    }
    return $places
}

proc nor_stage::ndiff {x1 x2 width} {
    variable ndiff_bottom
    rect ndiff $x1 $ndiff_bottom $x2 [expr {$ndiff_bottom + $width}]
}

proc nor_stage::pdiff {x1 x2 width} {
    variable p_top
    rect pdiff $x1 [expr {$p_top - $width}] $x2 $p_top
}

# contacts counted from the rail
proc nor_stage::ncut {x count} {
    variable n_contacts
    set rows [lrange $n_contacts 0 [expr {$count - 1}]]
    foreach y $rows {cut ndc $x $y}
    wire m1 $x [lindex $rows 0] $x [lindex $rows end]
}

proc nor_stage::pcut {x count} {
    variable p_contacts
    set rows [lrange $p_contacts 0 [expr {$count - 1}]]
    foreach y $rows {cut pdc $x $y}
    wire m1 $x [lindex $rows 0] $x [lindex $rows end]
}

proc nor_stage::to_vss {x} {
    variable n_contacts
    wire m1 $x 0 $x [lindex $n_contacts 0]
}

proc nor_stage::to_vdd {x} {
    variable p_contacts
    variable ::template::row_height
    wire m1 $x [lindex $p_contacts 0] $x $row_height
}

proc nor_stage::gate {x bottom top {length 0.13}} {
    set half [expr {$length / 2.0}]
    rect poly [expr {$x - $half}] $bottom [expr {$x + $half}] $top
}

# Poly contact with a Via1 stacked on it. Its Metal1 is drawn 0.44 um long so
# that it meets the Metal1 minimum area.
proc nor_stage::stacked {x y} {
    polycut $x $y y
    via1 $x $y y
    rect m1 [expr {$x - 0.105}] [expr {$y - 0.22}] [expr {$x + 0.105}] [expr {$y + 0.22}]
}

# inverter, drain right or left
proc nor_stage::inverter {start n_width p_width counts {drain_side right}} {
    variable n_contacts
    variable p_contacts
    if {$drain_side eq "right"} {
        lassign [places $start {c g c}] source input drain
    } else {
        lassign [places $start {c g c}] drain input source
    }
    set end [expr {max($source, $drain) + 0.15}]
    ndiff $start $end $n_width
    pdiff $start $end $p_width
    gate $input 0.30 3.48
    lassign $counts n_source p_source n_drain p_drain
    ncut $source $n_source
    pcut $source $p_source
    to_vss $source
    to_vdd $source
    ncut $drain $n_drain
    pcut $drain $p_drain
    wire m1 $drain [lindex $n_contacts 0] $drain [lindex $p_contacts 0]
    return [list $source $input $drain]
}

# two-input NOR gate
proc nor_stage::nor_gate {start n_width p_width p_count} {
    lassign [places $start {c g c g c}] left supply_gate middle output_gate right
    set end [expr {$right + 0.15}]
    ndiff $start $end $n_width
    pdiff $start $end $p_width
    gate $supply_gate 0.30 3.48
    gate $output_gate 0.30 3.48
    foreach x [list $left $middle $right] {ncut $x 1}
    foreach x [list $left $middle $right] {pcut $x $p_count}
    to_vss $left
    to_vss $right
    to_vdd $left
    return [list $left $supply_gate $middle $output_gate $right]
}

proc nor_stage::draw {cell order} {
    variable width
    variable height
    variable gate_contact_y
    variable forward
    variable reverse
    variable ks
    variable kz
    variable lane_zb
    variable lane_rb
    variable lane_fb
    variable lane_yb
    variable low_wire
    variable high_wire
    variable n_contacts

    if {$order ni {left right}} {
        error "order must be left or right, not $order"
    }

    draw::start $cell $width 6 7

    # Fb inverter
    lassign [inverter 0.30 0.70 0.40 {1 1 2 1}] source input drain
    set f_contact [expr {$input - 0.15}]
    rect poly [expr {$f_contact - 0.15}] [expr {$gate_contact_y - 0.15}] $input [expr {$gate_contact_y + 0.15}]
    polycut $f_contact $gate_contact_y y
    wire m1 $f_contact $forward $f_contact $gate_contact_y
    via1 $f_contact $forward y
    via1 $drain $lane_fb y
    set fb_start [expr {$drain - 0.15}]

    # set gate S
    lassign [nor_gate 1.32 0.30 0.50 1] left supply_gate middle output_gate right
    wire m1 $middle [lindex $n_contacts 0] $middle $high_wire
    wire m1 $middle $high_wire $right $high_wire
    wire m1 $right $high_wire $right 3.15
    # The order of the series PMOS alone tells Left from Right. Left puts the
    # forward input at VDD, so that K decays while the stage waits; Right puts
    # it at the output and holds K at VDD.
    if {$order eq "left"} {
        lassign [list $supply_gate $output_gate] f_gate rb_gate
        lassign [list [expr {$supply_gate - 0.15}] [expr {$output_gate + 0.15}]] f_x rb_x
    } else {
        lassign [list $output_gate $supply_gate] f_gate rb_gate
        lassign [list [expr {$output_gate + 0.15}] [expr {$supply_gate - 0.15}]] f_x rb_x
    }
    rect poly [expr {min($f_x, $f_gate) - 0.15}] [expr {$forward - 0.15}] [expr {max($f_x, $f_gate) + 0.15}] [expr {$forward + 0.15}]
    stacked $f_x $forward
    rect poly [expr {min($rb_x, $rb_gate) - 0.15}] [expr {$lane_rb - 0.15}] [expr {max($rb_x, $rb_gate) + 0.15}] [expr {$lane_rb + 0.15}]
    stacked $rb_x $lane_rb
    set f_end [expr {$f_x + 0.15}]
    set rb_end [expr {$rb_x - 0.15}]

    # KS up to Metal3
    wire m1 $middle 3.15 $middle $ks
    via1 $middle $ks y
    via2 $middle $ks
    # Stretch the Metal2 between the two vias to 0.70 um: a bare via pad is
    # short of the 0.144 um2 Metal2 minimum area.
    track $ks [expr {$middle - 0.35}] [expr {$middle + 0.35}]
    set ks_start [expr {$middle - 0.15}]
    name S m1 [expr {$middle - 0.08}] 1.2 [expr {$middle + 0.08}] 1.4

    # set driver, n only
    set set_gate [expr {$right + 0.31}]
    set set_drain [expr {$set_gate + 0.31}]
    ndiff $right [expr {$set_drain + 0.15}] 0.50
    gate $set_gate 0.30 2.30
    rect poly [expr {$set_gate - 0.065}] 2.15 [expr {$set_gate + 0.205}] 2.45
    polycut [expr {$set_gate + 0.11}] $high_wire y
    wire m1 $right $high_wire [expr {$set_gate + 0.11}] $high_wire
    ncut $set_drain 1

    # reset driver, p only
    set reset_driver_start 3.15
    lassign [places $reset_driver_start {c g c}] yb_x reset_gate vdd_x
    pdiff $reset_driver_start [expr {$vdd_x + 0.15}] 1.20
    gate $reset_gate 1.40 3.48
    pcut $yb_x 2
    pcut $vdd_x 2
    to_vdd $vdd_x
    set zb_x [expr {$reset_gate + 0.15}]
    rect poly [expr {$reset_gate - 0.065}] 1.40 [expr {$zb_x + 0.15}] 1.70
    polycut $zb_x 1.55 y
    wire m1 $zb_x $lane_zb $zb_x 1.55
    via1 $zb_x $lane_zb y
    wire m1 $set_drain [lindex $n_contacts 0] $set_drain $low_wire
    wire m1 $set_drain $low_wire $yb_x $low_wire
    wire m1 $yb_x $low_wire $yb_x 3.15
    via1 $yb_x $lane_yb y

    # keeping pair: sense, then feedback
    set keeper_start [expr {$vdd_x + 0.15 + 0.21}]
    set n_low 1.29; set n_high 1.44; set n_contact_y 1.29
    set p_low 2.06; set p_high 2.21; set p_contact_y 2.21
    rect ndiff $keeper_start $n_low [expr {$keeper_start + 2.18}] $n_high
    rect pdiff $keeper_start $p_low [expr {$keeper_start + 2.18}] $p_high
    foreach offset {0.15 0.72 2.03} {
        set x [expr {$keeper_start + $offset}]
        rect ndiff [expr {$x - 0.15}] [expr {$n_contact_y - 0.15}] [expr {$x + 0.15}] $n_high
    }
    foreach offset {0.15 1.09 2.03} {
        set x [expr {$keeper_start + $offset}]
        rect pdiff [expr {$x - 0.15}] $p_low [expr {$x + 0.15}] [expr {$p_contact_y + 0.15}]
    }
    set sense [expr {$keeper_start + 0.37}]
    rect poly $sense [expr {$n_low - 0.18}] [expr {$sense + 0.13}] 1.51
    rect poly $sense 1.51 [expr {$sense + 0.50}] 2.73
    set sense_x [expr {$keeper_start + 0.62}]
    polycut $sense_x 2.58 y
    wire m1 $sense_x 2.58 $sense_x $lane_yb
    via1 $sense_x $lane_yb y

    set feedback [expr {$keeper_start + 1.31}]
    rect poly $feedback [expr {$n_low - 0.18}] [expr {$feedback + 0.13}] 1.51
    rect poly [expr {$feedback + 0.31}] [expr {$n_low - 0.18}] [expr {$feedback + 0.44}] 1.51
    rect poly $feedback 1.51 [expr {$feedback + 0.50}] [expr {$p_high + 0.18}]
    set feedback_x [expr {$keeper_start + 1.56}]
    polycut $feedback_x $gate_contact_y x

    set keep_x [expr {$keeper_start + 0.15}]
    cut ndc $keep_x $n_contact_y
    cut pdc $keep_x $p_contact_y
    wire m1 $keep_x $n_contact_y $keep_x $p_contact_y
    wire m1 $keep_x $gate_contact_y $feedback_x $gate_contact_y

    set x [expr {$keeper_start + 0.72}]
    cut ndc $x $n_contact_y x
    wire m1 $x 0 $x $n_contact_y
    set x [expr {$keeper_start + 1.09}]
    cut pdc $x $p_contact_y
    wire m1 $x $p_contact_y $x $height

    set hold_x [expr {$keeper_start + 2.03}]
    cut ndc $hold_x $n_contact_y
    cut pdc $hold_x $p_contact_y
    wire m1 $hold_x $n_contact_y $hold_x $lane_yb
    via1 $hold_x $lane_yb y
    track $lane_yb [expr {$yb_x - 0.15}] [expr {$hold_x + 0.15}]

    # output inverter
    set output_start [expr {$keeper_start + 2.18 + 0.21}]
    lassign [inverter $output_start 0.96 0.80 {2 2 2 2}] source y_gate y_x
    via1 $y_x $forward y
    via1 $y_x $reverse y
    set yb_contact [expr {$y_gate - 0.15}]
    rect poly [expr {$yb_contact - 0.15}] [expr {$gate_contact_y - 0.15}] $y_gate [expr {$gate_contact_y + 0.15}]
    polycut $yb_contact $gate_contact_y x
    wire m1 $hold_x $gate_contact_y $yb_contact $gate_contact_y

    # Z inverter
    set z_inverter_start [expr {$y_x + 0.15 + 0.21}]
    lassign [inverter $z_inverter_start 0.80 0.30 {1 1 2 1} left] source z_gate zb_drain
    via1 $zb_drain $lane_zb y
    track $lane_zb [expr {$zb_x - 0.15}] [expr {$zb_drain + 0.15}]
    set z_x [expr {$z_gate + 0.15}]
    rect poly $z_gate [expr {$gate_contact_y - 0.15}] [expr {$z_x + 0.15}] [expr {$gate_contact_y + 0.15}]
    polycut $z_x $gate_contact_y y
    wire m1 $z_x $low_wire $z_x $gate_contact_y

    # reset gate Z
    set reset_gate_start 8.97
    lassign [nor_gate $reset_gate_start 0.30 0.80 2] left supply_gate middle output_gate right
    wire m1 $middle [lindex $n_contacts 0] $middle $low_wire
    wire m1 $z_x $low_wire $right $low_wire
    wire m1 $right $low_wire $right 3.15
    name Z m1 [expr {$right - 0.08}] 1.2 [expr {$right + 0.08}] 1.4
    set outer_left [expr {$left - 0.40}]
    set outer_right [expr {$right + 0.40}]
    if {$order eq "left"} {
        lassign [list $supply_gate $outer_left $output_gate $outer_right] fb_gate fb_x r_gate r_x
    } else {
        lassign [list $output_gate $outer_right $supply_gate $outer_left] fb_gate fb_x r_gate r_x
    }
    rect poly [expr {min($fb_x, $fb_gate) - 0.15}] [expr {$lane_fb - 0.15}] [expr {max($fb_x, $fb_gate) + 0.15}] [expr {$lane_fb + 0.15}]
    stacked $fb_x $lane_fb
    track $lane_fb $fb_start [expr {$fb_x + 0.15}]
    rect poly [expr {min($r_x, $r_gate) - 0.15}] [expr {$gate_contact_y - 0.15}] [expr {max($r_x, $r_gate) + 0.15}] [expr {$gate_contact_y + 0.15}]
    polycut $r_x $gate_contact_y y
    wire m1 $r_x $gate_contact_y $r_x $reverse
    via1 $r_x $reverse y
    set r_start [expr {$r_x - 0.15}]

    # KZ onto its track
    via1 $middle $kz y
    set kz_start [expr {$middle - 0.15}]

    # Rb inverter
    set rb_inverter_start [expr {$outer_right + 0.105 + 0.18 - 0.07}]
    lassign [inverter $rb_inverter_start 0.30 0.40 {1 1 1 1}] source rb_input rb_drain
    via1 $rb_drain $lane_rb y
    track $lane_rb $rb_end [expr {$rb_drain + 0.15}]
    set r_contact [expr {$rb_input - 0.15}]
    rect poly [expr {$r_contact - 0.15}] [expr {$reverse - 0.15}] $rb_input [expr {$reverse + 0.15}]
    stacked $r_contact $reverse

    # handshake tracks and K pins
    set half_track [expr {$::template::track_width / 2.0}]
    set y_start [expr {$y_x - 0.15}]
    set y_end [expr {$y_x + 0.15}]
    track $forward 0 $f_end
    track $forward $y_start $width
    track $reverse 0 $y_end
    track $reverse $r_start $width
    track $ks $ks_start $width m3
    track $kz $kz_start $width
    label F m2 0 [expr {$forward - $half_track}] $f_end [expr {$forward + $half_track}] 1 input signal
    label Y m2 $y_start [expr {$forward - $half_track}] $width [expr {$forward + $half_track}] 3 output signal
    label Y m2 0 [expr {$reverse - $half_track}] $y_end [expr {$reverse + $half_track}] 3 output signal
    label R m2 $r_start [expr {$reverse - $half_track}] $width [expr {$reverse + $half_track}] 2 input signal
    label KS m3 [expr {$width - 0.5}] [expr {$ks - $half_track}] $width [expr {$ks + $half_track}] 4 inout analog
    label KZ m2 [expr {$width - 0.5}] [expr {$kz - $half_track}] $width [expr {$kz + $half_track}] 5 inout analog

    set errors [draw::finish $::magdir $::gdsdir $::lefdir]
    return $errors
}
