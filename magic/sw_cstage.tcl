# sw_cstage layout: keeper, C-element stack and R inverter, left to right

source [file join [file dirname [info script]] draw.tcl]

namespace eval cstage {
    namespace upvar ::template \
        ring_stage_width w row_height h \
        track_forward fwd track_reverse rev gate_contact_y gap
}

draw::start sw_cstage $cstage::w 4 5

namespace eval cstage {
    namespace import ::draw::*

    # keeper: narrow strips, sense inverter (gate Y) then feedback (gate yb)
    set nlo 1.29; set nhi 1.44; set nc 1.29
    set plo 2.06; set phi 2.21; set pc_ 2.21
    rect ndiff 0.40 $nlo 2.58 $nhi
    rect pdiff 0.40 $plo 2.58 $phi
    foreach x {0.55 1.12 2.43} {rect ndiff [expr {$x - 0.15}] [expr {$nc - 0.15}] [expr {$x + 0.15}] $nhi}
    foreach x {0.55 1.49 2.43} {rect pdiff [expr {$x - 0.15}] $plo [expr {$x + 0.15}] [expr {$pc_ + 0.15}]}

    # sense gate: long on the PMOS, 0.13 on the NMOS
    rect poly 0.77 [expr {$nlo - 0.18}] 0.90 1.51
    rect poly 0.77 1.51 1.27 2.73
    polycut 1.02 2.58 y
    via1 1.02 $rev y
    wire m1 1.02 2.25 1.02 2.58 0.21

    # feedback gate: one long PMOS over two stacked NMOS
    rect poly 1.71 [expr {$nlo - 0.18}] 1.84 1.51
    rect poly 2.02 [expr {$nlo - 0.18}] 2.15 1.51
    rect poly 1.71 1.51 2.21 [expr {$phi + 0.18}]
    polycut 1.96 $gap x

    # yb: sense drains to feedback gate
    cut ndc 0.55 $nc
    cut pdc 0.55 $pc_
    wire m1 0.55 $nc 0.55 $pc_
    wire m1 0.55 $gap 1.96 $gap

    # supplies
    cut ndc 1.12 $nc x
    wire m1 1.12 0 1.12 $nc
    cut pdc 1.49 $pc_
    wire m1 1.49 $pc_ 1.49 $h

    # Y at the feedback drains
    cut ndc 2.43 $nc
    cut pdc 2.43 $pc_
    wire m1 2.43 $nc 2.43 $rev
    via1 2.43 $rev y

    # C-element stack, later input F next to Y
    rect ndiff 2.79 0.965 3.91 1.44
    rect pdiff 2.79 2.10 3.91 3.30
    rect poly 3.13 0.57 3.26 3.48
    rect poly 3.44 0.76 3.57 3.48
    rect poly 2.96 0.57 3.26 0.87
    cut pc 3.11 0.72
    rect poly 3.44 1.53 3.74 1.83
    cut pc 3.59 $gap x
    rect m1 3.225 1.58 3.59 1.78
    wire m1 3.33 $fwd 3.33 $gap 0.21
    via1 3.33 $fwd y

    cut ndc 2.94 1.29
    rect m1 2.69 1.16 3.02 1.42
    wire m1 2.77 0 2.77 1.29
    foreach y {2.60 3.10} {cut pdc 2.94 $y}
    wire m1 2.94 2.60 2.94 $h

    cut ndc 3.76 1.115 x
    foreach y {2.60 3.10} {cut pdc 3.76 $y x}
    foreach y {1.115 2.60 3.10} {wire m1 3.76 $y 4.00 $y}
    wire m1 4.00 1.115 4.00 3.10
    via1 4.00 $fwd y
    via1 4.00 $rev y

    # R inverter
    rect ndiff 4.41 1.04 5.22 1.44
    rect pdiff 4.41 2.70 5.22 3.30
    rect poly 4.75 0.86 4.88 3.48
    rect poly 4.85 1.53 5.15 1.83
    cut pc 5.00 $gap x
    wire m1 5.00 $gap 5.00 $rev 0.20
    via1 5.00 $rev y

    cut ndc 4.56 1.24
    cut pdc 4.56 3.00
    wire m1 4.56 0.72 4.56 3.00
    wire m1 3.11 0.72 4.56 0.72

    cut ndc 5.07 1.24 x
    wire m1 5.07 0 5.07 1.24
    cut pdc 5.07 3.00
    wire m1 5.07 3.00 5.07 $h

    # handshake tracks
    track $fwd 0 3.475
    track $fwd 3.855 $w
    track $rev 0 4.145
    track $rev 4.855 $w
    set t [expr {$::template::track_width / 2.0}]
    label F m2 0 [expr {$fwd - $t}] 3.475 [expr {$fwd + $t}] 1 input signal
    label Y m2 3.855 [expr {$fwd - $t}] $w [expr {$fwd + $t}] 3 output signal
    label Y m2 0 [expr {$rev - $t}] 4.145 [expr {$rev + $t}] 3 output signal
    label R m2 4.855 [expr {$rev - $t}] $w [expr {$rev + $t}] 2 input signal
}

set errors [draw::finish $::magdir $::gdsdir $::lefdir]
