# NOR stage layout, shared by sw_norl and sw_norr. Left to right: Fb inverter,
# set gate S, set driver, reset driver, keeping pair, output inverter, Z
# inverter, reset gate Z, Rb inverter. The two cells differ only in which
# input each series PMOS column of the NOR gates takes.

source [file join [file dirname [info script]] draw.tcl]

namespace eval nor_stage {
    namespace import ::draw::*
    namespace upvar ::template \
        ring_stage_width w row_height h gate_contact_y gap ndiff_bottom n_bottom \
        track_forward fwd track_reverse rev track_ks ks track_kz kz

    # Metal2 lanes between the tracks, inside the cell only
    variable lane_zb 0.84
    variable lane_rb 1.68
    variable lane_fb 2.10
    variable lane_yb 2.94

    # contact rows: n strips sit on the VSS side, p strips on the VDD side
    variable n_contacts {0.63 0.97}
    variable p_top 3.30
    variable p_contacts {3.15 2.70}

    # wire levels between the strips
    variable low_wire 1.02
    variable high_wire 2.30
}

# transistor strip from x0, contact-gate-contact ..., returning the x of
# each item; contacts are 0.16, gates 0.13, 0.11 between them
proc nor_stage::places {x0 items} {
    set x [expr {$x0 + 0.07}]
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
    variable n_bottom
    rect ndiff $x1 $n_bottom $x2 [expr {$n_bottom + $width}]
}

proc nor_stage::pdiff {x1 x2 width} {
    variable p_top
    rect pdiff $x1 [expr {$p_top - $width}] $x2 $p_top
}

# diffusion contacts, count from the rail side, joined on Metal1
proc nor_stage::ncut {x count} {
    variable n_contacts
    set ys [lrange $n_contacts 0 [expr {$count - 1}]]
    foreach y $ys {cut ndc $x $y}
    wire m1 $x [lindex $ys 0] $x [lindex $ys end]
}

proc nor_stage::pcut {x count} {
    variable p_contacts
    set ys [lrange $p_contacts 0 [expr {$count - 1}]]
    foreach y $ys {cut pdc $x $y}
    wire m1 $x [lindex $ys 0] $x [lindex $ys end]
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

# gate column over both strips, or one of them
proc nor_stage::gate {x ylo yhi {length 0.13}} {
    set half [expr {$length / 2.0}]
    rect poly [expr {$x - $half}] $ylo [expr {$x + $half}] $yhi
}

# poly contact with a stacked Via1 onto a lane or track, its Metal1 long
# enough for the minimum area
proc nor_stage::stacked {x y} {
    polycut $x $y y
    via1 $x $y y
    rect m1 [expr {$x - 0.105}] [expr {$y - 0.22}] [expr {$x + 0.105}] [expr {$y + 0.22}]
}

# inverter from x0, drain on the right or the left; counts are the contacts
# of the n source, p source, n drain and p drain
proc nor_stage::inverter {x0 nwidth pwidth counts {drain_side right}} {
    variable n_contacts
    variable p_contacts
    if {$drain_side eq "right"} {
        lassign [places $x0 {c g c}] source input drain
    } else {
        lassign [places $x0 {c g c}] drain input source
    }
    set x2 [expr {max($source, $drain) + 0.15}]
    ndiff $x0 $x2 $nwidth
    pdiff $x0 $x2 $pwidth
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

# NOR gate: n strip VSS|c1|out|c2|VSS, p strip VDD|c1|K|c2|out. The
# forward-derived input takes c1 (next to VDD) in Left and c2 in Right.
proc nor_stage::nor_gate {x0 nwidth pwidth pcount} {
    lassign [places $x0 {c g c g c}] t1 c1 mid c2 t2
    set x2 [expr {$t2 + 0.15}]
    ndiff $x0 $x2 $nwidth
    pdiff $x0 $x2 $pwidth
    gate $c1 0.30 3.48
    gate $c2 0.30 3.48
    foreach x [list $t1 $mid $t2] {ncut $x 1}
    foreach x [list $t1 $mid $t2] {pcut $x $pcount}
    to_vss $t1
    to_vss $t2
    to_vdd $t1
    return [list $t1 $c1 $mid $c2 $t2]
}

proc nor_stage::draw {cell order} {
    variable w
    variable h
    variable gap
    variable fwd
    variable rev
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

    draw::start $cell $w 6 7

    # Fb inverter
    lassign [inverter 0.30 0.70 0.40 {1 1 2 1}] source input drain
    set f_left [expr {$input - 0.15}]
    rect poly [expr {$f_left - 0.15}] [expr {$gap - 0.15}] $input [expr {$gap + 0.15}]
    polycut $f_left $gap y
    wire m1 $f_left $fwd $f_left $gap
    via1 $f_left $fwd y
    via1 $drain $lane_fb y
    set fb_start [expr {$drain - 0.15}]

    # set gate S
    lassign [nor_gate 1.32 0.30 0.50 1] t1 c1 mid c2 t2
    wire m1 $mid [lindex $n_contacts 0] $mid $high_wire
    wire m1 $mid $high_wire $t2 $high_wire
    wire m1 $t2 $high_wire $t2 3.15
    if {$order eq "left"} {
        lassign [list $c1 $c2] f_gate rb_gate
        lassign [list [expr {$c1 - 0.15}] [expr {$c2 + 0.15}]] f_x rb_x
    } else {
        lassign [list $c2 $c1] f_gate rb_gate
        lassign [list [expr {$c2 + 0.15}] [expr {$c1 - 0.15}]] f_x rb_x
    }
    rect poly [expr {min($f_x, $f_gate) - 0.15}] [expr {$fwd - 0.15}] [expr {max($f_x, $f_gate) + 0.15}] [expr {$fwd + 0.15}]
    stacked $f_x $fwd
    rect poly [expr {min($rb_x, $rb_gate) - 0.15}] [expr {$lane_rb - 0.15}] [expr {max($rb_x, $rb_gate) + 0.15}] [expr {$lane_rb + 0.15}]
    stacked $rb_x $lane_rb
    set f_end [expr {$f_x + 0.15}]
    set rb_end [expr {$rb_x - 0.15}]

    # KS, up a Via1 and Via2 stack onto its Metal3 track
    wire m1 $mid 3.15 $mid $ks
    via1 $mid $ks y
    via2 $mid $ks
    # Metal2 between the two vias stretched to its 0.144 um2 minimum area
    track $ks [expr {$mid - 0.35}] [expr {$mid + 0.35}]
    set ks_start [expr {$mid - 0.15}]
    name S m1 [expr {$mid - 0.08}] 1.2 [expr {$mid + 0.08}] 1.4

    # set driver, on the n strip after the gate's VSS contact
    set set_gate [expr {$t2 + 0.31}]
    set set_drain [expr {$set_gate + 0.31}]
    ndiff $t2 [expr {$set_drain + 0.15}] 0.50
    gate $set_gate 0.30 2.30
    rect poly [expr {$set_gate - 0.065}] 2.15 [expr {$set_gate + 0.205}] 2.45
    polycut [expr {$set_gate + 0.11}] $high_wire y
    wire m1 $t2 $high_wire [expr {$set_gate + 0.11}] $high_wire
    ncut $set_drain 1

    # reset driver, p only
    set p0 3.15
    lassign [places $p0 {c g c}] yb_x reset_gate vdd_x
    pdiff $p0 [expr {$vdd_x + 0.15}] 1.20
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
    # keeping pair: narrow strips at the gate-contact gap, sense inverter
    # (gate yb) then feedback (gate keep) onto yb
    set k0 [expr {$vdd_x + 0.15 + 0.21}]
    set nlo 1.29; set nhi 1.44; set nc 1.29
    set plo 2.06; set phi 2.21; set pc_ 2.21
    rect ndiff $k0 $nlo [expr {$k0 + 2.18}] $nhi
    rect pdiff $k0 $plo [expr {$k0 + 2.18}] $phi
    foreach r {0.15 0.72 2.03} {
        set x [expr {$k0 + $r}]
        rect ndiff [expr {$x - 0.15}] [expr {$nc - 0.15}] [expr {$x + 0.15}] $nhi
    }
    foreach r {0.15 1.09 2.03} {
        set x [expr {$k0 + $r}]
        rect pdiff [expr {$x - 0.15}] $plo [expr {$x + 0.15}] [expr {$pc_ + 0.15}]
    }
    set sense [expr {$k0 + 0.37}]
    rect poly $sense [expr {$nlo - 0.18}] [expr {$sense + 0.13}] 1.51
    rect poly $sense 1.51 [expr {$sense + 0.50}] 2.73
    set sense_x [expr {$k0 + 0.62}]
    polycut $sense_x 2.58 y
    wire m1 $sense_x 2.58 $sense_x $lane_yb
    via1 $sense_x $lane_yb y

    set feedback [expr {$k0 + 1.31}]
    rect poly $feedback [expr {$nlo - 0.18}] [expr {$feedback + 0.13}] 1.51
    rect poly [expr {$feedback + 0.31}] [expr {$nlo - 0.18}] [expr {$feedback + 0.44}] 1.51
    rect poly $feedback 1.51 [expr {$feedback + 0.50}] [expr {$phi + 0.18}]
    set feedback_x [expr {$k0 + 1.56}]
    polycut $feedback_x $gap x

    set keep_x [expr {$k0 + 0.15}]
    cut ndc $keep_x $nc
    cut pdc $keep_x $pc_
    wire m1 $keep_x $nc $keep_x $pc_
    wire m1 $keep_x $gap $feedback_x $gap

    set x [expr {$k0 + 0.72}]
    cut ndc $x $nc x
    wire m1 $x 0 $x $nc
    set x [expr {$k0 + 1.09}]
    cut pdc $x $pc_
    wire m1 $x $pc_ $x $h

    set hold_x [expr {$k0 + 2.03}]
    cut ndc $hold_x $nc
    cut pdc $hold_x $pc_
    wire m1 $hold_x $nc $hold_x $lane_yb
    via1 $hold_x $lane_yb y
    track $lane_yb [expr {$yb_x - 0.15}] [expr {$hold_x + 0.15}]

    # output inverter
    set o0 [expr {$k0 + 2.18 + 0.21}]
    lassign [inverter $o0 0.96 0.80 {2 2 2 2}] source output y_x
    via1 $y_x $fwd y
    via1 $y_x $rev y
    set yb_gate [expr {$output - 0.15}]
    rect poly [expr {$yb_gate - 0.15}] [expr {$gap - 0.15}] $output [expr {$gap + 0.15}]
    polycut $yb_gate $gap x
    wire m1 $hold_x $gap $yb_gate $gap

    # Z inverter
    set z0 [expr {$y_x + 0.15 + 0.21}]
    lassign [inverter $z0 0.80 0.30 {1 1 2 1} left] source z_gate zb_drain
    via1 $zb_drain $lane_zb y
    track $lane_zb [expr {$zb_x - 0.15}] [expr {$zb_drain + 0.15}]
    set z_x [expr {$z_gate + 0.15}]
    rect poly $z_gate [expr {$gap - 0.15}] [expr {$z_x + 0.15}] [expr {$gap + 0.15}]
    polycut $z_x $gap y
    wire m1 $z_x $low_wire $z_x $gap

    # reset gate Z; its inputs are poly contacts beyond the outer columns
    set x0 8.97
    lassign [nor_gate $x0 0.30 0.80 2] t1 c1 mid c2 t2
    wire m1 $mid [lindex $n_contacts 0] $mid $low_wire
    wire m1 $z_x $low_wire $t2 $low_wire
    wire m1 $t2 $low_wire $t2 3.15
    name Z m1 [expr {$t2 - 0.08}] 1.2 [expr {$t2 + 0.08}] 1.4
    set outer_left [expr {$t1 - 0.40}]
    set outer_right [expr {$t2 + 0.40}]
    if {$order eq "left"} {
        lassign [list $c1 $outer_left $c2 $outer_right] fb_gate fb_x r_gate r_x
    } else {
        lassign [list $c2 $outer_right $c1 $outer_left] fb_gate fb_x r_gate r_x
    }
    rect poly [expr {min($fb_x, $fb_gate) - 0.15}] [expr {$lane_fb - 0.15}] [expr {max($fb_x, $fb_gate) + 0.15}] [expr {$lane_fb + 0.15}]
    stacked $fb_x $lane_fb
    track $lane_fb $fb_start [expr {$fb_x + 0.15}]
    rect poly [expr {min($r_x, $r_gate) - 0.15}] [expr {$gap - 0.15}] [expr {max($r_x, $r_gate) + 0.15}] [expr {$gap + 0.15}]
    polycut $r_x $gap y
    wire m1 $r_x $gap $r_x $rev
    via1 $r_x $rev y
    set r_start [expr {$r_x - 0.15}]

    # KZ, through a via on its track
    via1 $mid $kz y
    set kz_start [expr {$mid - 0.15}]

    # Rb inverter
    set i0 [expr {$outer_right + 0.105 + 0.18 - 0.07}]
    lassign [inverter $i0 0.30 0.40 {1 1 1 1}] source r_in rb_drain
    via1 $rb_drain $lane_rb y
    track $lane_rb $rb_end [expr {$rb_drain + 0.15}]
    set r_pad [expr {$r_in - 0.15}]
    rect poly [expr {$r_pad - 0.15}] [expr {$rev - 0.15}] $r_in [expr {$rev + 0.15}]
    stacked $r_pad $rev

    # handshake tracks and K pins
    set t [expr {$::template::track_width / 2.0}]
    set y_start [expr {$y_x - 0.15}]
    set y_end [expr {$y_x + 0.15}]
    track $fwd 0 $f_end
    track $fwd $y_start $w
    track $rev 0 $y_end
    track $rev $r_start $w
    track $ks $ks_start $w m3
    track $kz $kz_start $w
    label F m2 0 [expr {$fwd - $t}] $f_end [expr {$fwd + $t}] 1 input signal
    label Y m2 $y_start [expr {$fwd - $t}] $w [expr {$fwd + $t}] 3 output signal
    label Y m2 0 [expr {$rev - $t}] $y_end [expr {$rev + $t}] 3 output signal
    label R m2 $r_start [expr {$rev - $t}] $w [expr {$rev + $t}] 2 input signal
    label KS m3 [expr {$w - 0.5}] [expr {$ks - $t}] $w [expr {$ks + $t}] 4 inout analog
    label KZ m2 [expr {$w - 0.5}] [expr {$kz - $t}] $w [expr {$kz + $t}] 5 inout analog

    set errors [draw::finish $::magdir $::gdsdir $::lefdir]
    return $errors
}
