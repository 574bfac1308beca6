source [file join [file dirname [info script]] draw.tcl]

namespace eval cstage {
    namespace upvar ::template \
        ring_stage_width width row_height height \
        track_forward forward track_reverse reverse gate_contact_y gate_contact_y
}

draw::start sw_cstage $cstage::width 4 5

namespace eval cstage {
    namespace import ::draw::*

    # keeper: sense, then feedback
    set n_low 1.29; set n_high 1.44; set n_contact_y 1.29
    set p_low 2.06; set p_high 2.21; set p_contact_y 2.21
    rect ndiff 0.40 $n_low 2.58 $n_high
    rect pdiff 0.40 $p_low 2.58 $p_high
    foreach x {0.55 1.12 2.43} {rect ndiff [expr {$x - 0.15}] [expr {$n_contact_y - 0.15}] [expr {$x + 0.15}] $n_high}
    foreach x {0.55 1.49 2.43} {rect pdiff [expr {$x - 0.15}] $p_low [expr {$x + 0.15}] [expr {$p_contact_y + 0.15}]}

    # sense gate, long PMOS
    rect poly 0.77 [expr {$n_low - 0.18}] 0.90 1.51
    rect poly 0.77 1.51 1.27 2.73
    polycut 1.02 2.58 y
    via1 1.02 $reverse y
    wire m1 1.02 2.25 1.02 2.58 0.21

    # feedback gate, two stacked NMOS
    rect poly 1.71 [expr {$n_low - 0.18}] 1.84 1.51
    rect poly 2.02 [expr {$n_low - 0.18}] 2.15 1.51
    rect poly 1.71 1.51 2.21 [expr {$p_high + 0.18}]
    polycut 1.96 $gate_contact_y x

    # yb to the feedback gate
    cut ndc 0.55 $n_contact_y
    cut pdc 0.55 $p_contact_y
    wire m1 0.55 $n_contact_y 0.55 $p_contact_y
    wire m1 0.55 $gate_contact_y 1.96 $gate_contact_y

    # supply contacts
    cut ndc 1.12 $n_contact_y x
    wire m1 1.12 0 1.12 $n_contact_y
    cut pdc 1.49 $p_contact_y
    wire m1 1.49 $p_contact_y 1.49 $height

    # Y at the feedback drains
    cut ndc 2.43 $n_contact_y
    cut pdc 2.43 $p_contact_y
    wire m1 2.43 $n_contact_y 2.43 $reverse
    via1 2.43 $reverse y

    # C-element stack, later input F next to Y
    rect ndiff 2.79 0.965 3.91 1.44
    rect pdiff 2.79 2.10 3.91 3.30
    rect poly 3.13 0.57 3.26 3.48
    rect poly 3.44 0.76 3.57 3.48
    rect poly 2.96 0.57 3.26 0.87
    cut pc 3.11 0.72
    rect poly 3.44 1.53 3.74 1.83
    cut pc 3.59 $gate_contact_y x
    rect m1 3.225 1.58 3.59 1.78
    wire m1 3.33 $forward 3.33 $gate_contact_y 0.21
    via1 3.33 $forward y

    cut ndc 2.94 1.29
    rect m1 2.69 1.16 3.02 1.42
    wire m1 2.77 0 2.77 1.29
    foreach y {2.60 3.10} {cut pdc 2.94 $y}
    wire m1 2.94 2.60 2.94 $height

    cut ndc 3.76 1.115 x
    foreach y {2.60 3.10} {cut pdc 3.76 $y x}
    foreach y {1.115 2.60 3.10} {wire m1 3.76 $y 4.00 $y}
    wire m1 4.00 1.115 4.00 3.10
    via1 4.00 $forward y
    via1 4.00 $reverse y

    # R inverter
    rect ndiff 4.41 1.04 5.22 1.44
    rect pdiff 4.41 2.70 5.22 3.30
    rect poly 4.75 0.86 4.88 3.48
    rect poly 4.85 1.53 5.15 1.83
    cut pc 5.00 $gate_contact_y x
    wire m1 5.00 $gate_contact_y 5.00 $reverse 0.20
    via1 5.00 $reverse y

    cut ndc 4.56 1.24
    cut pdc 4.56 3.00
    wire m1 4.56 0.72 4.56 3.00
    wire m1 3.11 0.72 4.56 0.72

    cut ndc 5.07 1.24 x
    wire m1 5.07 0 5.07 1.24
    cut pdc 5.07 3.00
    wire m1 5.07 3.00 5.07 $height

    # handshake tracks
    track $forward 0 3.475
    track $forward 3.855 $width
    track $reverse 0 4.145
    track $reverse 4.855 $width
    set half_track [expr {$::template::track_width / 2.0}]
    label F m2 0 [expr {$forward - $half_track}] 3.475 [expr {$forward + $half_track}] 1 input signal
    label Y m2 3.855 [expr {$forward - $half_track}] $width [expr {$forward + $half_track}] 3 output signal
    label Y m2 0 [expr {$reverse - $half_track}] 4.145 [expr {$reverse + $half_track}] 3 output signal
    label R m2 4.855 [expr {$reverse - $half_track}] $width [expr {$reverse + $half_track}] 2 input signal
}

set errors [draw::finish $::magdir $::gdsdir $::lefdir]
