source [file join [file dirname [info script]] draw.tcl]

namespace eval rstage {
    namespace import ::draw::*
    namespace upvar ::template \
        ring_stage_width width row_height height ndiff_bottom ndiff_bottom \
        track_forward forward track_reverse reverse track_ks ks track_kz kz \
        track_rst rst track_ldhigh ldhigh track_ldlow ldlow track_width track_width \
        metal1_space metal1_space metal2_space metal2_space

    # Metal2 lanes inside the cell
    variable lane_fb 0.84
    variable lane_run 1.68
    variable lane_rb 2.10
    variable lane_z 2.52

    # contact rows, from each rail
    variable n_rows {0.63 0.97}
    variable p_top 3.30
    variable p_rows {3.15 2.70 2.25}

    # pitches along a strip; a gate narrower than a contact's diffusion sits
    # farther from its contacts
    variable left_edge 0.11
    variable gate_pitch 0.255
    variable narrow_pitch 0.285
    variable series_pitch 0.31
    variable break_pitch 0.51

    # A channel keeps its own width for this far from its centre, so that the
    # gate's poly keeps the poly to diffusion space where a neighbour is wider.
    variable channel_reach 0.135
    variable contact_width 0.30

    # a poly contact beside a diffusion contact, its pad 0.07 um from the
    # diffusion
    variable beside_contact 0.37
}

proc rstage::band {type width} {
    variable ndiff_bottom
    variable p_top
    if {$type eq "n"} {
        return [list $ndiff_bottom [expr {$ndiff_bottom + $width}]]
    }
    return [list [expr {$p_top - $width}] $p_top]
}

proc rstage::diffusion {type x1 x2 width} {
    lassign [band $type $width] y1 y2
    rect ${type}diff $x1 $y1 $x2 $y2
}

# One diffusion strip from items {c x} and {g x width}. A contact between
# gates of two widths takes the wider one outside the narrower gate's channel.
proc rstage::strip {type items} {
    variable channel_reach
    variable contact_width
    set count [llength $items]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $items $i] kind x width
        lassign [lindex $items [expr {$i + 1}]] next_kind next_x next_width
        if {$kind eq "g"} {
            diffusion $type [expr {$x - $channel_reach}] [expr {$x + $channel_reach}] $width
            if {$next_kind eq "g"} {
                if {$next_width != $width} {
                    error "series gates at $x and $next_x differ in width"
                }
                diffusion $type [expr {$x + $channel_reach}] [expr {$next_x - $channel_reach}] $width
            }
            continue
        }
        set left [expr {$x - $contact_width / 2.0}]
        set right [expr {$x + $contact_width / 2.0}]
        set height $contact_width
        lassign [lindex $items [expr {$i - 1}]] previous_kind previous_x previous_width
        if {$i > 0 && $previous_kind eq "g"} {
            set left [expr {$previous_x + $channel_reach}]
            set height [expr {max($height, $previous_width)}]
        }
        if {$next_kind eq "g"} {
            set right [expr {$next_x - $channel_reach}]
            set height [expr {max($height, $next_width)}]
        }
        diffusion $type $left $right $height
    }
}

# contacts counted from the rail, joined on Metal1
proc rstage::contacts {type x count} {
    variable n_rows
    variable p_rows
    set rows [lrange [set ${type}_rows] 0 [expr {$count - 1}]]
    foreach y $rows {cut ${type}dc $x $y}
    wire m1 $x [lindex $rows 0] $x [lindex $rows end]
}

proc rstage::supply {x n_count p_count} {
    variable n_rows
    variable p_rows
    variable height
    if {$n_count > 0} {
        contacts n $x $n_count
        wire m1 $x 0 $x [lindex $n_rows 0]
    }
    if {$p_count > 0} {
        contacts p $x $p_count
        wire m1 $x [lindex $p_rows 0] $x $height
    }
}

# n and p drains joined on Metal1
proc rstage::drain {x n_count p_count} {
    variable n_rows
    variable p_rows
    contacts n $x $n_count
    contacts p $x $p_count
    wire m1 $x [lindex $n_rows 0] $x [lindex $p_rows 0]
}

proc rstage::gate {x bottom top} {
    rect poly [expr {$x - 0.065}] $bottom [expr {$x + 0.065}] $top
}

proc rstage::full_gate {x} {
    gate $x 0.30 3.48
}

# poly from a gate sideways to a contact beside it
proc rstage::poly_jog {gate_x contact_x y} {
    set x1 [expr {min($gate_x - 0.065, $contact_x - 0.15)}]
    set x2 [expr {max($gate_x + 0.065, $contact_x + 0.15)}]
    rect poly $x1 [expr {$y - 0.065}] $x2 [expr {$y + 0.065}]
}

# Poly contact with a Via1 onto a lane. The Metal1 is drawn 0.43 um along
# the lane, which meets the Metal1 minimum area while staying one via pad tall.
proc rstage::lane_tap {x cut_y lane_y} {
    polycut $x $cut_y x
    via1 $x $lane_y x
    rect m1 [expr {$x - 0.215}] [expr {$lane_y - 0.105}] [expr {$x + 0.215}] [expr {$lane_y + 0.105}]
    wire m1 $x $cut_y $x $lane_y
}

# poly contact and Via1 in one 0.21 um column, long enough for the Metal1
# minimum area
proc rstage::column_tap {x cut_y via_y} {
    polycut $x $cut_y y
    via1 $x $via_y y
    set low [expr {min($cut_y, $via_y) - 0.15}]
    rect m1 [expr {$x - 0.105}] $low [expr {$x + 0.105}] [expr {max($low + 0.43, max($cut_y, $via_y) + 0.15)}]
}

# Metal2 from x along a lane to the next x, then along the next lane:
# route x lane x lane ... lane x, with a one-track hop at each x between
proc rstage::route {x args} {
    variable track_width
    set half [expr {$track_width / 2.0}]
    set last [expr {[llength $args] - 2}]
    set previous ""
    set i 0
    foreach {lane next} $args {
        set left [expr {$previous eq "" ? $x : $x - $half}]
        set right [expr {$i == $last ? $next : $next + $half}]
        if {$previous ne ""} {
            rect m2 [expr {$x - $half}] [expr {min($previous, $lane) - $half}] \
                [expr {$x + $half}] [expr {max($previous, $lane) + $half}]
        }
        track $lane $left $right
        set previous $lane
        set x $next
        incr i 2
    }
}

proc rstage::inverter {drain_x input_x n_count p_count} {
    drain $drain_x $n_count $p_count
    full_gate $input_x
}

# two-input NOR gate: the supply on the left, the output on the middle n
# contact and the right p contact, and the K node on the middle p contact
proc rstage::nor_gate {left link outer_count} {
    variable gate_pitch
    variable n_rows
    variable p_rows
    set first [expr {$left + $gate_pitch}]
    set middle [expr {$first + $gate_pitch}]
    set second [expr {$middle + $gate_pitch}]
    set right [expr {$second + $gate_pitch}]
    full_gate $first
    full_gate $second
    supply $left 1 $outer_count
    contacts n $middle 1
    contacts p $middle 1
    supply $right 1 0
    contacts p $right $outer_count
    wire m1 $middle [lindex $n_rows 0] $middle $link
    wire m1 $middle $link $right $link
    wire m1 $right $link $right [lindex $p_rows 0]
    return [list $first $middle $second $right]
}

# NAND gate: parallel PMOS between VDD contacts on both ends, series NMOS
# from VSS on the left to the output on the right, the first gate next to VSS
proc rstage::nand_gate {left} {
    variable narrow_pitch
    set first [expr {$left + $narrow_pitch}]
    set middle [expr {$first + $narrow_pitch}]
    set second [expr {$middle + $narrow_pitch}]
    set right [expr {$second + $narrow_pitch}]
    full_gate $first
    full_gate $second
    supply $left 2 1
    contacts p $middle 1
    contacts n $right 2
    supply $right 0 2
    return [list $first $middle $second $right]
}

proc rstage::draw {} {
    variable width
    variable forward
    variable reverse
    variable ks
    variable kz
    variable rst
    variable ldhigh
    variable ldlow
    variable track_width
    variable lane_fb
    variable lane_run
    variable lane_rb
    variable lane_z
    variable n_rows
    variable p_rows
    variable left_edge
    variable gate_pitch
    variable narrow_pitch
    variable series_pitch
    variable break_pitch
    variable beside_contact
    variable metal1_space
    variable metal2_space

    set half_track [expr {$track_width / 2.0}]

    draw::start sw_rstage $width 8 9

    # fb inverter, then the set gate S on its supply contacts
    set fb_x [expr {$left_edge + 0.15}]
    set f_inverter [expr {$fb_x + $gate_pitch}]
    set left_supply [expr {$f_inverter + $gate_pitch}]
    lassign [nor_gate $left_supply 2.30 1] f_set ks_x rb_set s_x
    strip n [list [list c $fb_x] [list g $f_inverter 0.70] [list c $left_supply] \
        [list g $f_set 0.30] [list c $ks_x] [list g $rb_set 0.30] [list c $s_x]]
    strip p [list [list c $fb_x] [list g $f_inverter 0.40] [list c $left_supply] \
        [list g $f_set 0.50] [list c $ks_x] [list g $rb_set 0.50] [list c $s_x]]
    inverter $fb_x $f_inverter 2 1
    via1 $fb_x $lane_fb x
    name S m1 [expr {$ks_x - 0.08}] 1.5 [expr {$ks_x + 0.08}] 1.9

    # F to both gates over one poly bridge
    set f_bridge 1.65
    rect poly $f_inverter [expr {$f_bridge - 0.15}] $f_set [expr {$f_bridge + 0.15}]
    polycut $left_supply $f_bridge y
    wire m1 $left_supply $forward $left_supply $f_bridge
    via1 $left_supply $forward y
    set f_end [expr {$left_supply + 0.15}]

    # S out on the free middle of the forward track
    via1 $ks_x $forward y
    set s_start [expr {$ks_x - 0.15}]

    # KS up to Metal3
    wire m1 $ks_x [lindex $p_rows 0] $ks_x $ks
    via1 $ks_x $ks y
    via2 $ks_x $ks
    # Stretch the Metal2 between the two vias to 0.70 um: a bare via pad is
    # short of the 0.144 um2 Metal2 minimum area.
    track $ks [expr {$ks_x - 0.35}] [expr {$ks_x + 0.35}]
    set ks_start [expr {$ks_x - 0.15}]

    # rb leaves its gate between the diffusions, just over its lane, for the
    # poly space to the RST contact below
    set rb_tap [expr {$s_x + $beside_contact}]
    set rb_cut [expr {$lane_rb + 0.06}]
    rect poly [expr {$rb_set - 0.065}] [expr {$rb_cut - 0.065}] $rb_tap [expr {$rb_cut + 0.065}]
    column_tap $rb_tap $rb_cut $lane_rb
    set rb_start [expr {$rb_tap - 0.15}]

    # run inverter, then NAND sb = NAND(S, run) on its supply contacts, then
    # Mup on the NAND's right VDD contact; 0.06 um over a gate pitch leaves
    # room for the run contact beside the RST gate
    set run_x [expr {$rb_tap + $beside_contact}]
    set rst_inverter [expr {$run_x + $gate_pitch}]
    set nand_left [expr {$rst_inverter + $gate_pitch + 0.06}]
    lassign [nand_gate $nand_left] run_nand nand_middle s_nand nand_right
    set up_x [expr {$nand_right + $gate_pitch}]
    set y_x [expr {$up_x + $gate_pitch}]
    inverter $run_x $rst_inverter 1 1
    via1 $run_x $lane_run y
    set run_start [expr {$run_x - 0.15}]
    strip n [list [list c $run_x] [list g $rst_inverter 0.30] [list c $nand_left] \
        [list g $run_nand 0.70] [list g $s_nand 0.70] [list c $nand_right]]
    strip p [list [list c $run_x] [list g $rst_inverter 0.40] [list c $nand_left] \
        [list g $run_nand 0.15] [list c $nand_middle] [list g $s_nand 0.15] [list c $nand_right] \
        [list g $up_x 1.20] [list c $y_x]]
    gate $up_x 1.70 3.48

    # RST down to the run inverter, left of the run lane. The vias sit left
    # of the contact, clear of the rb tap above it on Metal1.
    set rst_inverter_cut [expr {$run_x - $break_pitch}]
    set rst_inverter_via [expr {$rb_tap - 0.105 - $metal1_space - 0.15}]
    poly_jog $rst_inverter $rst_inverter_cut $rst
    polycut $rst_inverter_cut $rst x
    wire m1 $rst_inverter_via $rst $rst_inverter_cut $rst
    via1 $rst_inverter_via $rst x
    via2 $rst_inverter_via $rst
    # Stretch the Metal2 pad to 0.70 um for the Metal2 minimum area.
    track $rst [expr {$rst_inverter_via - 0.55}] [expr {$rst_inverter_via + 0.15}]

    # run from its lane, beside the left VDD contact
    set run_tap [expr {$nand_left + 0.08}]
    poly_jog $run_nand $run_tap 1.52
    lane_tap $run_tap 1.52 $lane_run

    # S from the forward track, below the sb link
    set s_tap [expr {$nand_middle + 0.15}]
    poly_jog $s_nand $s_tap 1.40
    column_tap $s_tap 1.40 $forward
    set s_end [expr {$s_tap + 0.15}]

    # sb: the n drain, the p drain and the Mup gate on one link
    set sb_link 1.85
    set sb_tap [expr {$nand_right + 0.115}]
    wire m1 $nand_right [lindex $n_rows 0] $nand_right $sb_link
    wire m1 $nand_middle [lindex $p_rows 0] $nand_middle $sb_link
    wire m1 $nand_middle $sb_link $sb_tap $sb_link
    poly_jog $up_x $sb_tap $sb_link
    polycut $sb_tap $sb_link x
    name sb m1 [expr {$nand_right - 0.08}] 1.2 [expr {$nand_right + 0.08}] 1.5

    # Mup drain: Y joins the reverse and forward tracks here
    contacts p $y_x 3
    wire m1 $y_x $forward $y_x [lindex $p_rows 0]
    via1 $y_x $reverse y
    via1 $y_x $forward y

    # output drivers: Mkz and Mdz on Z, Mkrun and Mdrun on run
    set z_supply [expr {$y_x + $break_pitch}]
    set z_tap [expr {$z_supply + 0.105}]
    set z_drive [expr {$z_supply + $gate_pitch}]
    set kp_x [expr {$z_drive + $gate_pitch}]
    set run_drive [expr {$kp_x + $gate_pitch}]
    set drive_supply [expr {$run_drive + $gate_pitch}]
    strip n [list [list c $z_supply] [list g $z_drive 0.90] [list g $run_drive 0.90] [list c $drive_supply]]
    strip p [list [list c $z_supply] [list g $z_drive 0.90] [list c $kp_x] [list g $run_drive 0.30] [list c $drive_supply]]
    full_gate $z_drive
    full_gate $run_drive
    contacts n $z_supply 2
    wire m1 $z_supply [lindex $n_rows 0] $z_supply $forward
    via1 $z_supply $forward x
    supply $z_supply 0 1
    contacts p $kp_x 1
    supply $drive_supply 2 1

    # Z from its lane, over the Mdz drain
    set z_cut 2.18
    poly_jog $z_drive $z_tap $z_cut
    polycut $z_tap $z_cut x
    via1 $z_tap $lane_z y
    rect m1 [expr {$z_tap - 0.13}] [expr {$z_cut - 0.08}] [expr {$z_tap + 0.13}] [expr {$lane_z + 0.15}]
    set z_start [expr {$z_tap - 0.15}]

    # run from its lane, over the VSS contact
    set run_drive_tap [expr {$run_drive + 0.10}]
    poly_jog $run_drive $run_drive_tap 1.62
    lane_tap $run_drive_tap 1.62 $lane_run

    # keeper feedback: Mkfp and Mkfn on kb
    set kp_feedback [expr {$drive_supply + $break_pitch}]
    set kb_feedback [expr {$kp_feedback + $narrow_pitch}]
    set y_feedback [expr {$kb_feedback + $narrow_pitch}]
    strip n [list [list c $kp_feedback] [list g $kb_feedback 0.15] [list c $y_feedback]]
    strip p [list [list c $kp_feedback] [list g $kb_feedback 1.20] [list c $y_feedback]]
    full_gate $kb_feedback
    contacts p $kp_feedback 3
    contacts n $kp_feedback 1
    contacts p $y_feedback 3
    supply $y_feedback 1 0

    # kp: the Mkz and Mkrun drains to the Mkfp source, above the run tap
    set kp_link 2.10
    wire m1 $kp_x [lindex $p_rows 0] $kp_x $kp_link
    wire m1 $kp_x $kp_link $kp_feedback $kp_link
    wire m1 $kp_feedback [lindex $p_rows 2] $kp_feedback $kp_link
    name kp m1 [expr {$kp_x - 0.08}] [expr {$kp_link - 0.08}] [expr {$kp_x + 0.08}] [expr {$kp_link + 0.08}]

    # Y: the Mkfp drain to the Mkfn drain over the kb gate, and onto the
    # forward track
    set y_link 1.70
    wire m1 $y_feedback [lindex $p_rows 0] $y_feedback $y_link
    wire m1 $y_feedback $y_link $kp_feedback $y_link
    wire m1 $kp_feedback [lindex $n_rows 0] $kp_feedback $y_link
    via1 $kp_feedback $forward y

    # kb to the feedback gate, under the Y link
    set kb_low 1.25
    set kb_tap [expr {$kb_feedback + 0.13}]
    poly_jog $kb_feedback $kb_tap $kb_low
    polycut $kb_tap $kb_low x

    # keeper sense and load: Mksp and Mksn on Y, Mlrun and Mksrun on run,
    # Mlldp and Mlldn on LD, then Mlrst on RST
    set kb_left [expr {$y_feedback + $break_pitch}]
    set y_sense [expr {$kb_left + $gate_pitch}]
    set kb_middle [expr {$y_sense + $gate_pitch}]
    set run_sense [expr {$kb_middle + $gate_pitch}]
    # 0.01 um over a gate pitch twice, for the run and LD contacts between
    set sense_supply [expr {$run_sense + 0.265}]
    set ld_x [expr {$sense_supply + 0.265}]
    set load_supply [expr {$ld_x + $gate_pitch}]
    set rst_load [expr {$ld_x + $series_pitch}]
    set kb_right [expr {$rst_load + $gate_pitch}]
    strip n [list [list c $kb_left] [list g $y_sense 0.30] [list g $run_sense 0.30] [list c $sense_supply] \
        [list g $ld_x 0.50] [list g $rst_load 0.50] [list c $kb_right]]
    strip p [list [list c $kb_left] [list g $y_sense 0.30] [list c $kb_middle] \
        [list g $run_sense 0.50] [list g $ld_x 0.50] [list c $load_supply]]
    foreach x [list $y_sense $run_sense $ld_x] {full_gate $x}
    foreach x [list $kb_left $kb_right] {contacts n $x 1}
    contacts p $kb_middle 1
    supply $kb_left 0 1
    supply $sense_supply 1 0
    supply $load_supply 0 1

    # kb: both n drains and the p drain on one link, and down to the
    # feedback gate
    set kb_high 2.06
    wire m1 $kb_left [lindex $n_rows 0] $kb_left $kb_high
    wire m1 $kb_left $kb_high $kb_right $kb_high
    wire m1 $kb_middle [lindex $p_rows 0] $kb_middle $kb_high
    wire m1 $kb_right [lindex $n_rows 0] $kb_right $kb_high
    wire m1 $kb_tap $kb_low $kb_left $kb_low
    name kb m1 [expr {$kb_left - 0.08}] 1.4 [expr {$kb_left + 0.08}] 1.8

    # Y from the forward track, clear of the kb drain
    set y_tap [expr {$y_sense + 0.115}]
    poly_jog $y_sense $y_tap $forward
    column_tap $y_tap $forward $forward

    # run from its lane, beside the VSS contact
    set run_sense_tap [expr {$run_sense + 0.11}]
    poly_jog $run_sense $run_sense_tap 1.52
    lane_tap $run_sense_tap 1.52 $lane_run

    # The run lane ends at the sense tap. Past it rb drops to the run lane
    # and Z rises to the KS track, one column pitch each, so that LD has a
    # column under both load lines beside the kb drain.
    set run_end [expr {$run_sense_tap + 0.15}]
    set hop_left [expr {$run_end + $metal2_space + $half_track}]
    set ld_column [expr {$hop_left + $half_track + $metal2_space + 0.15}]
    set hop_right [expr {$ld_column + 0.15 + $metal2_space + $half_track}]

    # LD from its column, under the lp diffusion
    set ld_cut 2.45
    poly_jog $ld_x $ld_column $ld_cut
    lane_tap $ld_column $ld_cut $ld_cut

    # RST down past the rb hop, and on to Mlrst over a poly bridge under the
    # kb drain
    set rst_bridge 1.40
    set rst_load_via [expr {$hop_right + $half_track + $metal2_space + 0.15}]
    set rst_cut [expr {$rst_load_via - 0.14}]
    gate $rst_load 0.30 [expr {$rst_bridge + 0.065}]
    rect poly [expr {$rst_load - 0.065}] [expr {$rst_bridge - 0.065}] [expr {$rst_cut + 0.15}] [expr {$rst_bridge + 0.065}]
    polycut $rst_cut $rst_bridge y
    wire m1 $rst_cut $rst_bridge $rst_cut $rst
    via1 $rst_load_via $rst x
    via2 $rst_load_via $rst
    rect m1 $rst_cut [expr {$rst - 0.105}] [expr {$rst_load_via + 0.15}] [expr {$rst + 0.105}]
    track $rst [expr {$rst_load_via - 0.15}] [expr {$rst_load_via + 0.55}]

    # reset gate Z, 0.04 um clear of the RST via, more than its rules need
    set right_supply [expr {$rst_load_via + 0.04}]
    lassign [nor_gate $right_supply 1.90 2] fb_reset kz_x r_reset z_x

    # rb inverter, on the reset gate's VSS diffusion
    set rb_supply [expr {$z_x + $break_pitch}]
    set r_inverter [expr {$rb_supply + $gate_pitch}]
    set rb_x [expr {$r_inverter + $gate_pitch}]
    inverter $rb_x $r_inverter 1 1
    supply $rb_supply 0 1
    via1 $rb_x $lane_rb y

    strip n [list [list c $right_supply] [list g $fb_reset 0.30] [list c $kz_x] \
        [list g $r_reset 0.30] [list c $z_x] [list g $r_inverter 0.30] [list c $rb_x]]
    strip p [list [list c $right_supply] [list g $fb_reset 0.80] [list c $kz_x] \
        [list g $r_reset 0.80] [list c $z_x]]
    strip p [list [list c $rb_supply] [list g $r_inverter 0.40] [list c $rb_x]]

    # fb from its lane, left of the RST column; its poly passes between the
    # RST contact and the reset gate's VSS diffusion
    set fb_tap [expr {$rst_cut - 0.08 - $metal1_space - 0.105}]
    set fb_cut 0.92
    rect poly $fb_tap [expr {$fb_cut - 0.065}] [expr {$fb_reset + 0.065}] [expr {$fb_cut + 0.065}]
    column_tap $fb_tap $fb_cut $lane_fb
    set fb_end [expr {$fb_tap + 0.15}]

    # Z and KZ, one above the other on the middle contact
    wire m1 $kz_x 1.90 $kz_x $lane_z
    via1 $kz_x $lane_z x
    wire m1 $kz_x [lindex $p_rows 0] $kz_x $kz
    via1 $kz_x $kz x
    set z_end [expr {$kz_x + 0.15}]
    set kz_start [expr {$kz_x - 0.15}]
    name Z m1 [expr {$kz_x - 0.08}] 1.0 [expr {$kz_x + 0.08}] 1.4

    # R to both gates over one poly bridge, cut over the rb inverter's VDD
    set r_bridge 1.45
    rect poly [expr {$r_reset - 0.065}] [expr {$r_bridge - 0.15}] [expr {$r_inverter + 0.065}] [expr {$r_bridge + 0.15}]
    polycut $rb_supply $r_bridge y
    wire m1 $rb_supply $r_bridge $rb_supply $reverse
    via1 $rb_supply $reverse x
    set r_start [expr {$rb_supply - 0.15}]
    set rb_end [expr {$rb_x + 0.15}]

    # tracks and pins
    track $forward 0 $f_end
    track $forward $s_start $s_end
    track $forward [expr {$y_x - 0.15}] $width
    track $reverse 0 [expr {$y_x + 0.15}]
    track $reverse $r_start $width
    track $kz $kz_start $width
    track $lane_fb [expr {$fb_x - 0.15}] $fb_end
    track $lane_run $run_start $run_end
    route $rb_start $lane_rb $hop_left $lane_run $hop_right $lane_rb $rb_end
    route $z_start $lane_z $hop_left $ks $hop_right $lane_z $z_end
    set ld_left [expr {$ld_column - 0.15}]
    set ld_right [expr {$ld_column + 0.15}]
    set ld_bottom [expr {$ldlow - $half_track}]
    set ld_top [expr {$ldhigh + $half_track}]
    rect m2 $ld_left $ld_bottom $ld_right $ld_top
    track $ks $ks_start $width m3
    track $rst 0 $width m3
    label F m2 0 [expr {$forward - $half_track}] $f_end [expr {$forward + $half_track}] 1 input signal
    label Y m2 [expr {$y_x - 0.15}] [expr {$forward - $half_track}] $width [expr {$forward + $half_track}] 3 output signal
    label Y m2 0 [expr {$reverse - $half_track}] [expr {$y_x + 0.15}] [expr {$reverse + $half_track}] 3 output signal
    label R m2 $r_start [expr {$reverse - $half_track}] $width [expr {$reverse + $half_track}] 2 input signal
    label KS m3 [expr {$width - 0.5}] [expr {$ks - $half_track}] $width [expr {$ks + $half_track}] 4 inout analog
    label KZ m2 [expr {$width - 0.5}] [expr {$kz - $half_track}] $width [expr {$kz + $half_track}] 5 inout analog
    label RST m3 0 [expr {$rst - $half_track}] $width [expr {$rst + $half_track}] 6 input signal
    label LD m2 $ld_left $ld_bottom $ld_right $ld_top 7 input signal

    return [draw::finish $::magdir $::gdsdir $::lefdir]
}

set errors [rstage::draw]
