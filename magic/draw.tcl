# Drawing helpers shared by the slice scripts. Coordinates in micrometres.

source [file join [file dirname [info script]] .. template swdraft.tcl]

namespace eval draw {
    variable contact 0.16
    variable via 0.20
    variable via_end 0.045
    variable cell ""
    variable width 0
    namespace export rect cut polycut via1 via2 wire track label name
}

proc draw::box {x1 y1 x2 y2} {
    ::magic::box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
}

proc draw::rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    ::magic::paint $layer
}

# contact cut centred at x y, with its Metal1 pad stretched along one axis
proc draw::cut {type x y {along y}} {
    variable contact
    set h [expr {$contact / 2.0}]
    if {$along eq "y"} {
        rect m1 [expr {$x - $h}] [expr {$y - $h - 0.05}] [expr {$x + $h}] [expr {$y + $h + 0.05}]
    } else {
        rect m1 [expr {$x - $h - 0.05}] [expr {$y - $h}] [expr {$x + $h + 0.05}] [expr {$y + $h}]
    }
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# poly contact with its 0.07 poly pad
proc draw::polycut {x y {along x}} {
    variable contact
    set h [expr {$contact / 2.0}]
    rect poly [expr {$x - $h - 0.07}] [expr {$y - $h - 0.07}] [expr {$x + $h + 0.07}] [expr {$y + $h + 0.07}]
    cut pc $x $y $along
}

# metal pad around a via cut at x y, stretched along one axis
proc draw::pad {layer x y along} {
    variable via
    variable via_end
    set s [expr {$via / 2.0 + 0.005}]
    set e [expr {$via / 2.0 + $via_end + 0.005}]
    if {$along eq "x"} {
        rect $layer [expr {$x - $e}] [expr {$y - $s}] [expr {$x + $e}] [expr {$y + $s}]
    } else {
        rect $layer [expr {$x - $s}] [expr {$y - $e}] [expr {$x + $s}] [expr {$y + $e}]
    }
}

# Via1 centred at x y. The Metal1 pad runs along the given axis; the Metal2
# pad always runs along x, the direction of the template tracks.
proc draw::via1 {x y {along x}} {
    variable via
    set h [expr {$via / 2.0}]
    pad m1 $x $y $along
    pad m2 $x $y x
    rect via1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Via2 centred at x y, its Metal2 and Metal3 pads along x
proc draw::via2 {x y} {
    variable via
    set h [expr {$via / 2.0}]
    pad m2 $x $y x
    pad m3 $x $y x
    rect via2 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Metal wire of the given width, from one point to another on one axis
proc draw::wire {layer x1 y1 x2 y2 {width 0.16}} {
    set h [expr {$width / 2.0}]
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
}

# track piece, centred on a template track, from x1 to x2
proc draw::track {y x1 x2 {layer m2}} {
    set h [expr {$::template::track_width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc draw::label {name layer x1 y1 x2 y2 index class use} {
    box $x1 $y1 $x2 $y2
    ::magic::label $name FreeSans 0.1 0 0 0 c $layer
    port make $index
    # by name: the K pins of a NOR stage share one box on two metals
    port $name class $class
    port $name use $use
}

# net name that is not a port
proc draw::name {name layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    ::magic::label $name FreeSans 0.1 0 0 0 c $layer
}

# New cell of the given width, with rails, taps, well and implant bands
proc draw::start {name w vdd_index vss_index} {
    variable cell $name
    variable width $w
    namespace upvar ::template \
        row_height h rail_width rail \
        nwell_bottom nwb nwell_top nwt nwell_overhang nwo \
        psd_bottom psb psd_top pst psd_overhang pso \
        ptap_bottom ptb ptap_top ptt ntap_bottom ntb ntap_top ntt \
        ptap_psd_overhang tpo

    drc off
    snap internal
    load $name -silent
    select top cell
    erase *

    rect nwell [expr {-$nwo}] $nwb [expr {$w + $nwo}] $nwt

    # taps under the rails, one cut a site as in the kit
    rect psd 0 $ptb $w $ptt
    rect nsd 0 $ntb $w $ntt
    set pitch $::template::tap_contact_pitch
    for {set x $::template::tap_contact_offset} {$x + 0.16 < $w} {set x [expr {$x + $pitch}]} {
        rect psc $x -0.08 [expr {$x + 0.16}] 0.08
        rect nsc $x [expr {$h - 0.08}] [expr {$x + 0.16}] [expr {$h + 0.08}]
    }

    set r [expr {$rail / 2.0}]
    rect m1 0 [expr {-$r}] $w $r
    rect m1 0 [expr {$h - $r}] $w [expr {$h + $r}]
    label VDD m1 0 [expr {$h - $r}] $w [expr {$h + $r}] $vdd_index inout power
    label VSS m1 0 [expr {-$r}] $w $r $vss_index inout ground

    # Magic grows pSD only around p diffusion, so the kit's band is added as
    # mask hints; every p device stays inside it (template device bands).
    property MASKHINTS_PSD [join [list \
        [expr {-$pso}] $psb [expr {$w + $pso}] $pst \
        [expr {-$pso}] [expr {$ptb - $tpo}] [expr {$w + $pso}] [expr {$ptt + $tpo}]]]
    property FIXED_BBOX [list 0 0 $w $h]
    property LEFclass "CORE"
    property LEFsite $::template::site_name
    property LEFsymmetry "X Y"
}

proc draw::finish {magdir gdsdir lefdir} {
    variable cell
    select top cell
    drc on
    drc check
    drc catchup
    set count [drc list count total]
    if {$count > 0} {
        puts stderr "$cell: $count Magic DRC errors"
        foreach {why boxes} [drc listall why] {
            foreach b [lrange $boxes 0 5] {
                puts stderr "  $why: [lmap v $b {format %.3f $v}]"
            }
        }
    }
    cellname filepath $cell [file normalize $magdir]
    save
    gds write [file join $gdsdir $cell.gds]
    lef write [file join $lefdir $cell.lef] -hide
    return $count
}
